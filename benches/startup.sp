neeband bias start-up from a 0 V supply ramp against the operating point
.include top/neeband.spice

* SUPPLY AND CONTROL PINS
* The operating point sees the DC value, the transient the 1 us ramp from 0 V.
vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
vtest TEST 0 0
vtsel TSEL 0 0
vtp TP 0 0.9

* DEVICE UNDER TEST, RF PORTS TERMINATED
x1 RFIN RFOUT TP TEST TSEL VDD 0 neeband
cpad_in RFIN 0 100f
cpad_out RFOUT 0 100f
rsource P1 0 50
cblock_in P1 RFIN 100p
cblock_out RFOUT P2 100p
rload P2 0 50

.control
set num_threads=1

* REFERENCE AT THE OPERATING POINT
op
let iref_op = @m.x1.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]

* RAMP WITH EVERY NODE AT 0 V
save @m.x1.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
save @m.x1.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
save @m.x1.xbias.xmsp.msky130_fd_pr__pfet_01v8[id]
* The default solver. With KLU the power deck, which ramps the supply in the
* same way, stalled for over 15 minutes at ss_hot on one extraction of the core.
tran 2n 6u uic
let iref = @m.x1.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let istartup = abs(@m.x1.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xbias.xmsp.msky130_fd_pr__pfet_01v8[id])
meas tran iref_end find iref at=6u
meas tran istartup_end find istartup at=6u
meas tran istartup_peak max istartup

let ratio = iref_end / op1.iref_op
let leak = 100 * istartup_end / iref_end
let iref_ua = 1e6 * iref_end
echo "iref_ratio = $&ratio"
echo "leak_pct = $&leak"
echo "iref_ua = $&iref_ua"
.endc
.end
