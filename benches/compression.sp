neeband input 1 dB compression at 1 GHz, eight 20 ns amplitude steps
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

* STEPPED 1 GHZ SOURCE
* Open-circuit amplitudes for -36 -30 -26 -22 -18 -14 -10 -6 dBm available.
* Each level changes at a zero crossing of the carrier, with a 0.1 ns ramp.
* The envelope is a pwl() of the B source, which sets no breakpoints. A pwl
* voltage source did, and on the extracted core the run stopped at one of them
* with "timestep too small" at some corners.
bsource src 0 v = sin(6.283185307179586e9 * time) * pwl(time,
+ 0, 0.010024, 20n, 0.010024, 20.1n, 0.02, 40n, 0.02,
+ 40.1n, 0.031698, 60n, 0.031698, 60.1n, 0.050238, 80n, 0.050238,
+ 80.1n, 0.079621, 100n, 0.079621, 100.1n, 0.126191, 120n, 0.126191,
+ 120.1n, 0.2, 140n, 0.2, 140.1n, 0.316979, 160n, 0.316979)
rsource src P1 50
cblock_in P1 RFIN 100p
cblock_out RFOUT load 100p
rload load 0 50

.control
set num_threads=1
save v(src) v(load)
* The KLU solver runs this deck faster than the default one on the extracted
* core (73 s against 239 s at tt, timed on one run of each).
option klu
tran 5p 160n 0 20p
linearize v(src) v(load)
set wr_singlescale
set wr_vecnames
wrdata compression.txt v(src) v(load)
.endc
.end
