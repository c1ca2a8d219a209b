neeband noise figure at 100 MHz and 1 GHz
.include top/neeband.spice

* SUPPLY AND CONTROL PINS
vdd VDD 0 {vdd}
vtest TEST 0 0
vtsel TSEL 0 0
vtp TP 0 0.9

* DEVICE UNDER TEST WITH PAD LOADS
x1 RFIN RFOUT TP TEST TSEL VDD 0 neeband
cpad_in RFIN 0 100f
cpad_out RFOUT 0 100f

* SOURCE AND LOAD
* Both terminations are noiseless. The analysis adds the source noise at 290 K,
* and the load's own noise is no part of the amplifier's noise factor.
vin SRC 0 dc 0 ac 1
rsource SRC P1 50 noisy=0
cblock_in P1 RFIN 1u
cblock_out RFOUT P2 1u
rload P2 0 50 noisy=0

.control
set num_threads=1
noise v(P2) vin dec 1 1e8 1e9 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt all
.endc
.end
