neeband return ratios of the global loop and the RF2 loop, Tian probes
* The blocks are wired here as in top/neeband.spice, with a probe between RFIN
* and the first-stage input IN1 (global loop) and one between D1 and the Cc pin
* CC (RF2 loop). These pin pairs of the core are joined in the top level.

* SUPPLY AND CONTROL PINS
vdd VDD 0 {vdd}
vtest TEST 0 0
vtsel TSEL 0 0
vtp TP 0 0.9

* CORE WITH PROBES
xcore RFIN IN1 D1 CC D1 RFOUT VB1 VB2 REPG1 REPG2 TP VDD VDD 0 core
xbias VB1 VB2 VDD 0 bias
xtestmux VB1 VB2 REPG1 REPG2 TEST TSEL VDD 0 testmux

vprobe_global RFIN IN1 dc 0 ac 0
iprobe_global 0 RFIN dc 0 ac 0
vprobe_rf2 D1 CC dc 0 ac 0
iprobe_rf2 0 D1 dc 0 ac 0

* 50-OHM TERMINATIONS AND PADS
cpad_in RFIN 0 100f
cpad_out RFOUT 0 100f
rsource P1 0 50
cblock_in P1 RFIN 1u
cblock_out RFOUT P2 1u
rload P2 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* GLOBAL LOOP
alter @vprobe_global[acmag] = 1
ac dec 40 1e6 1e11
let vx_v = v(RFIN)
let iv_v = i(vprobe_global)
alter @vprobe_global[acmag] = 0
alter @iprobe_global[acmag] = 1
ac dec 40 1e6 1e11
let vx_i = v(RFIN)
let iv_i = i(vprobe_global)
let vx_v = ac1.vx_v
let iv_v = ac1.iv_v
wrdata stability_global.txt vx_v iv_v vx_i iv_i
alter @iprobe_global[acmag] = 0

* RF2 LOOP
alter @vprobe_rf2[acmag] = 1
ac dec 40 1e6 1e11
let vx_v = v(D1)
let iv_v = i(vprobe_rf2)
alter @vprobe_rf2[acmag] = 0
alter @iprobe_rf2[acmag] = 1
ac dec 40 1e6 1e11
let vx_i = v(D1)
let iv_i = i(vprobe_rf2)
let vx_v = ac3.vx_v
let iv_v = ac3.iv_v
wrdata stability_rf2.txt vx_v iv_v vx_i iv_i
.endc
.end
