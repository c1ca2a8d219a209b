neeband test mode, replica currents on the tester pad at 0.9 V
* The blocks are wired here as in top/neeband.spice, with ammeters in the two
* load supplies (VDD1 feeds RD, VDD2 feeds RL) and in the link from RF2 to D1.
* A stage's drain current is its load current plus or minus the RF2 current,
* so the figures need no device probe and hold on the extracted core.
.include top/neeband.spice

* SUPPLY AND TESTER
* TEST is high until 200 ns. TSEL selects replica 1, then replica 2 from 100 ns.
vdd VDD 0 {vdd}
vtest TESTD 0 {vdd}
vtsel TSELD 0 pwl(0 0 100n 0 101n {vdd})
rtest TESTD TEST 1k
rtsel TSELD TSEL 1k
vtp TP 0 0.9

* BLOCKS WITH AMMETERS
xcore RFIN RFIN D1 D1 F2 RFOUT VB1 VB2 REPG1 REPG2 TP VDD1 VDD2 0 core
xbias VB1 VB2 VDD 0 bias
xtestmux VB1 VB2 REPG1 REPG2 TEST TSEL VDD 0 testmux
vload1 VDD VDD1 0
vload2 VDD VDD2 0
vrf2 F2 D1 0

* RF PORTS TERMINATED
cpad_in RFIN 0 100f
cpad_out RFOUT 0 100f
rsource P1 0 50
cblock_in P1 RFIN 100p
cblock_out RFOUT P2 100p
rload P2 0 50

.control
set num_threads=1
save v(d1) v(rfout) i(vtp) i(vload1) i(vload2) i(vrf2)
* The default solver: with KLU one run of this deck on the extracted core
* took 7 to 10 minutes, against 12 s without.
tran 0.5n 200n

* STAGE AND REPLICA CURRENTS
let istage1 = i(vload1) + i(vrf2)
let istage2 = i(vload2) - i(vrf2)
let ipad = -i(vtp)
meas tran stage1_ma find istage1 at=90n
meas tran replica1_ma find ipad at=90n
meas tran d1_v find v(d1) at=90n
meas tran stage2_ma find istage2 at=190n
meas tran replica2_ma find ipad at=190n
meas tran d2_v find v(rfout) at=190n

let stage1_err = 100 * abs(20 * replica1_ma - stage1_ma) / stage1_ma
let stage2_err = 100 * abs(20 * replica2_ma - stage2_ma) / stage2_ma
let i1 = 1e3 * stage1_ma
let r1 = 1e3 * replica1_ma
let i2 = 1e3 * stage2_ma
let r2 = 1e3 * replica2_ma
echo "stage1_err_pct = $&stage1_err"
echo "stage2_err_pct = $&stage2_err"
echo "stage1_id_ma = $&i1"
echo "replica1_id_ma = $&r1"
echo "stage2_id_ma = $&i2"
echo "replica2_id_ma = $&r2"

* NORMAL MODE LEAKAGE INTO THE PAD
* Taken from an operating point, since the transient's current error is larger than the leakage.
alter vtest dc = 0
op
let tp_leak = -1e9 * i(vtp)
echo "tp_normal_leak_na = $&tp_leak"
.endc
.end
