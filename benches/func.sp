neeband power-up from 0 V and gain of a small 500 MHz tone
.include top/neeband.spice

* SUPPLY RAMP AND CONTROL PINS
* Every node starts at 0 V and the supply rises in 100 ns.
vdd VDD 0 pwl(0 0 100n {vdd})
vtest TEST 0 0
vtsel TSEL 0 0
vtp TP 0 0.9

* DEVICE UNDER TEST WITH PAD LOADS
x1 RFIN RFOUT TP TEST TSEL VDD 0 neeband
cpad_in RFIN 0 100f
cpad_out RFOUT 0 100f

* 500 MHZ TONE, -36 DBM AVAILABLE, FROM 1.6 US
vsource src 0 sin(0 0.010024 500meg 1.6u)
rsource src P1 50
cblock_in P1 RFIN 100p
cblock_out RFOUT load 100p
rload load 0 50

.control
set num_threads=1
save v(src) v(load)
* The KLU solver runs this deck faster than the default one on the extracted
* core (252 s against 490 s at tt, timed on one run of each).
option klu
tran 20p 2u 0 200p uic
linearize v(src) v(load)
set wr_singlescale
set wr_vecnames
wrdata func.txt v(src) v(load)
.endc
.end
