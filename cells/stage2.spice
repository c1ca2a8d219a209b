* STAGE 2 SLICE
* The twenty stage slices share S2, which also carries CS2 and the global
* feedback. The reference and replica slices each have a source node of their own.
* Every res_generic_po carries its end resistance in r, as in stage1.
.include slices.spice

.subckt stage2_unit d g s VSS
xm d g s VSS stage2_fet
xr s VSS sky130_fd_pr__res_generic_po w=4 l=15.22
+ r={2*rcp1/10+sw_rp1/3.93}                       ; 228 ohm with its ends, RS2 = 11.4 ohm over 20 slices
.ends stage2_unit

.subckt stage2 D1 F2 RFOUT S2 VB2 REPG2 TP VDD VSS

* INTERSTAGE COUPLING AND GATE BIAS
xcc1 G2 D1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28      ; 4 x 1.6 pF, bottom plates on D1
xcc2 G2 D1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcc3 G2 D1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcc4 G2 D1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xrb2 VB2 G2 VSS sky130_fd_pr__res_high_po w=0.69 l=21  ; 11 kohm at a drawn width

* M2 AS TWENTY SLICES, 4.5 MA
xu1 RFOUT G2 S2 VSS stage2_unit
xu2 RFOUT G2 S2 VSS stage2_unit
xu3 RFOUT G2 S2 VSS stage2_unit
xu4 RFOUT G2 S2 VSS stage2_unit
xu5 RFOUT G2 S2 VSS stage2_unit
xu6 RFOUT G2 S2 VSS stage2_unit
xu7 RFOUT G2 S2 VSS stage2_unit
xu8 RFOUT G2 S2 VSS stage2_unit
xu9 RFOUT G2 S2 VSS stage2_unit
xu10 RFOUT G2 S2 VSS stage2_unit
xu11 RFOUT G2 S2 VSS stage2_unit
xu12 RFOUT G2 S2 VSS stage2_unit
xu13 RFOUT G2 S2 VSS stage2_unit
xu14 RFOUT G2 S2 VSS stage2_unit
xu15 RFOUT G2 S2 VSS stage2_unit
xu16 RFOUT G2 S2 VSS stage2_unit
xu17 RFOUT G2 S2 VSS stage2_unit
xu18 RFOUT G2 S2 VSS stage2_unit
xu19 RFOUT G2 S2 VSS stage2_unit
xu20 RFOUT G2 S2 VSS stage2_unit

* LOAD, LOCAL FEEDBACK AND SOURCE PEAKING
xrl VDD RFOUT sky130_fd_pr__res_generic_po w=12 l=45.9
+ r={2*rcp1/32+sw_rp1/11.93}                      ; 199 ohm puts RFOUT at 0.91 V with 4.5 mA, higher costs S22
xrf2 RFOUT F2 sky130_fd_pr__res_generic_po w=4 l=27
+ r={2*rcp1/10+sw_rp1/3.93}                       ; 372 ohm, output match from feedback rather than from RL
xcs2 S2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF, shorts RS2 above 15 GHz for peaking

* REFERENCE AND REPLICA
xref VB2 VB2 sref VSS stage2_unit                     ; diode slice, the bias forces ID2/20 into it
xrep TP REPG2 srep VSS stage2_unit                    ; 1:20 replica, drain on the test pad

.ends stage2
