neeband drawn core alone, S-parameters with bench bias currents
* The references take their currents from bench sources at the values of the
* bias mirror (375 uA and 225 uA), and both replicas are off.

* SUPPLY, BIAS AND PAD
vdd VDD 0 {vdd}
ibias1 VDD VB1 375u
ibias2 VDD VB2 225u
vtp TP 0 0.9

* CORE WITH ITS SPLIT PINS JOINED
xcore RFIN RFIN D1 D1 D1 RFOUT VB1 VB2 0 0 TP VDD VDD 0 core
cpad_in RFIN 0 100f
cpad_out RFOUT 0 100f

* 50-OHM PORTS BEHIND DC BLOCKS
cblock_in P1 RFIN 1u
cblock_out P2 RFOUT 1u
vport1 P1 0 dc 0 ac 1 portnum 1 z0 50
vport2 P2 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
sp dec 40 1e6 1e10
set wr_singlescale
set wr_vecnames
wrdata sparam.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
