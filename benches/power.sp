neeband supply power in normal mode and operating-point table
* The blocks are wired here as in top/neeband.spice, with ammeters in the load
* supplies and in the link from RF2 to D1, as in the test-mode bench.
.include top/neeband.spice

* SUPPLY RAMP AND CONTROL PINS
vdd VDD 0 pwl(0 0 100n {vdd})
vtest TEST 0 0
vtsel TSEL 0 0
vtp TP 0 0.9

* BLOCKS WITH AMMETERS, RF PORTS TERMINATED, NO INPUT
xcore RFIN RFIN D1 D1 F2 RFOUT VB1 VB2 REPG1 REPG2 TP VDD1 VDD2 0 core
xbias VB1 VB2 VDD 0 bias
xtestmux VB1 VB2 REPG1 REPG2 TEST TSEL VDD 0 testmux
vload1 VDD VDD1 0
vload2 VDD VDD2 0
vrf2 F2 D1 0
cpad_in RFIN 0 100f
cpad_out RFOUT 0 100f
rsource P1 0 50
cblock_in P1 RFIN 100p
cblock_out RFOUT P2 100p
rload P2 0 50

* HEADROOM PROBES
* One kit device of each slice size is driven at the terminal voltages of a
* slice of its stage once the run has settled, and gives VDSAT. The extracted
* core renumbers its devices, so its own VDSAT cannot be read. Stage 1's source
* voltage is read on the reference slice, which carries the current of each
* stage slice, since the twenty stage slices' source nets have no names once
* extracted.
xprobe1 pd1 pg1 ps1 0 sky130_fd_pr__nfet_01v8 w=24 l=0.21 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
xprobe2 pd2 pg2 ps2 0 sky130_fd_pr__nfet_01v8 w=20 l=0.2 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48
vpd1 pd1 0 0
vpg1 pg1 0 0
vps1 ps1 0 0
vpd2 pd2 0 0
vpg2 pg2 0 0
vps2 ps2 0 0

.control
set num_threads=1
save i(vdd) v(vdd) v(d1) v(rfout) v(vb1) v(vb2) v(xcore.s2) i(vload1) i(vload2) i(vrf2)
save v(xcore.xstage1.g1) v(xcore.xstage1.xref.s) v(xcore.xstage2.g2)
* The default solver. With KLU, runs of this deck at ss_hot on one extraction
* of the core took over 15 minutes each, against 47 s without.
tran 1n 2u uic

* SUPPLY POWER OVER THE LAST 100 NS
meas tran idd_avg avg i(vdd) from=1.9u to=2u
meas tran vsupply find v(vdd) at=2u
let total = -1e3 * idd_avg * vsupply
echo "total_mw = $&total"

* OPERATING POINT AT THE END OF THE RUN
let id1 = 1e3 * (i(vload1) + i(vrf2))
let id2 = 1e3 * (i(vload2) - i(vrf2))
meas tran op_id1_ma find id1 at=2u
meas tran op_id2_ma find id2 at=2u
meas tran op_d1_v find v(d1) at=2u
meas tran op_d2_v find v(rfout) at=2u
meas tran op_vb1_v find v(vb1) at=2u
meas tran op_vb2_v find v(vb2) at=2u
meas tran op_s2_v find v(xcore.s2) at=2u
meas tran g1_v find v(xcore.xstage1.g1) at=2u
meas tran s1_v find v(xcore.xstage1.xref.s) at=2u
meas tran g2_v find v(xcore.xstage2.g2) at=2u

* VDSAT OF EACH SLICE AT ITS TERMINAL VOLTAGES
set vd1 = $&op_d1_v
set vg1 = $&g1_v
set vs1 = $&s1_v
set vd2 = $&op_d2_v
set vg2 = $&g2_v
set vs2 = $&op_s2_v
alter vpd1 dc = $vd1
alter vpg1 dc = $vg1
alter vps1 dc = $vs1
alter vpd2 dc = $vd2
alter vpg2 dc = $vg2
alter vps2 dc = $vs2
op
let m1_margin = $vd1 - $vs1 - @m.xprobe1.msky130_fd_pr__nfet_01v8[vdsat]
let m2_margin = $vd2 - $vs2 - @m.xprobe2.msky130_fd_pr__nfet_01v8[vdsat]
echo "op_m1_vds_margin_v = $&m1_margin"
echo "op_m2_vds_margin_v = $&m2_margin"
.endc
.end
