.subckt testmux VB1 VB2 REPG1 REPG2 TEST TSEL VDD VSS

* INPUT PULL-DOWNS
* Each pin is held low by two 6 um nfets in series with their gates on VDD. The stack saturates below 10 uA
* at 1.98 V, so a driven pin sees a nearly fixed load, where a 100 kOhm res_high_po would pass 20 uA and more
* at its low corner. A single 20 um device is avoided because its model bin fails the parameter check at
* the ss corner.
XPULLTEST1 TEST VDD pulltest VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak, still decades above pin leakage
XPULLTEST2 pulltest VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; second half of the stack
XPULLTSEL1 TSEL VDD pulltsel VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; same as TEST
XPULLTSEL2 pulltsel VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; same as TEST

* DECODE
* test_ctrl as the flow synthesized it, from cells/test_decode.spice
XDECODE TEST TSEL on1 on1_b on2 on2_b VDD VSS test_decode

* REPLICA 1 GATE SWITCH
* The pfet well is tied to VB1 rather than VDD, so it needs its own n-well. Without body effect the pfet
* passes 0.93 V at ss, 1.62 V and -40 C, where the nfet half is below threshold.
XPASS1N VB1 on1 REPG1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, helps only at high supply
XPASS1P VB1 on1_b REPG1 VB1 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; settles 1 mV in tens of ns at ss cold
XCLAMP1 REPG1 on1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long channel, leaks pA from VB1 when selected

* REPLICA 2 GATE SWITCH
XPASS2N VB2 on2 REPG2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; same as replica 1
XPASS2P VB2 on2_b REPG2 VB2 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; well tied to VB2
XCLAMP2 REPG2 on2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; same as replica 1

.ends testmux
