.subckt bias VB1 VB2 VDD VSS

* BETA MULTIPLIER CORE
* Probe the reference current at @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
* The core devices are 8/1.33 um, at the W/L of the earlier 1.5/0.25 um units but
* with 28 times their gate area, so that their offset spreads the stage currents
* by under 3% (one sigma). K = 8 is built from repeated copies of xmn1, because a
* single multi-finger device of the same total width does not scale in the models.
xmn1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1.33 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 25 uA
xmn2a pbias nbias degen VSS sky130_fd_pr__nfet_01v8 w=8 l=1.33 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; K unit 1 of 8
xmn2b pbias nbias degen VSS sky130_fd_pr__nfet_01v8 w=8 l=1.33 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; K unit 2 of 8
xmn2c pbias nbias degen VSS sky130_fd_pr__nfet_01v8 w=8 l=1.33 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; K unit 3 of 8
xmn2d pbias nbias degen VSS sky130_fd_pr__nfet_01v8 w=8 l=1.33 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; K unit 4 of 8
xmn2e pbias nbias degen VSS sky130_fd_pr__nfet_01v8 w=8 l=1.33 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; K unit 5 of 8
xmn2f pbias nbias degen VSS sky130_fd_pr__nfet_01v8 w=8 l=1.33 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; K unit 6 of 8
xmn2g pbias nbias degen VSS sky130_fd_pr__nfet_01v8 w=8 l=1.33 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; K unit 7 of 8
xmn2h pbias nbias degen VSS sky130_fd_pr__nfet_01v8 w=8 l=1.33 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; K unit 8 of 8
xrs degen VSS VSS sky130_fd_pr__res_high_po w=1.41 l=18.2                                          ; about 4.8 kohm, 25 uA at tt
xmp1 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74      ; two mirror units of 12.5 uA, L = 2 for matching
xmp2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74      ; same, VSG 1.2 V at ss cold

* OUTPUT MIRROR
* Every mirror finger is 8 um wide, so the ratios hold whatever the model bin.
xmo1 VB1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=480 l=2 nf=60 ad=69.6 as=71.92 pd=17.4 ps=33.98   ; 30 units, 375 uA into the stage 1 reference
xmo2 VB2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=288 l=2 nf=36 ad=41.76 as=44.08 pd=10.44 ps=27.02  ; 18 units, 225 uA into the stage 2 reference

* START-UP
* Probe the start-up current at @m.xbias.xmsu.msky130_fd_pr__nfet_01v8[id] and the sense current at @m.xbias.xmsp.msky130_fd_pr__pfet_01v8[id]
xmsp kick nbias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak pull-up, under 0.1 uA once running
xmsn kick nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; overpowers xmsp once nbias rises, clear of the 0.25 um bin edge
xmsu pbias kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; pulls pbias down, 50 to 170 uA peak

.ends bias
