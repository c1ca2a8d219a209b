* STAGE 1 SLICE
* One of twenty identical slices of M1 with its own source resistor. The reference
* and the replica are the same slice, so they match the stage by construction.
* Every res_generic_po carries its end resistance in r: the kit's rcp1 over the
* contacts of each end, and 0.5 um of end poly between the body and the contacts.
.include slices.spice

.subckt stage1_unit d g VSS
xm d g s VSS stage1_fet
xr s VSS sky130_fd_pr__res_generic_po w=12 l=1.65
+ r={2*rcp1/32+sw_rp1/11.93}                      ; 20 ohm with its ends at the least drawn length, the contacts of the slice add about 4
.ends stage1_unit

.subckt stage1 RFIN D1 VB1 REPG1 TP VDD VSS

* INPUT COUPLING AND GATE BIAS
xcin1 G1 RFIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28   ; 8 x 1.6 pF, 15 times the gate capacitance of G1
xcin2 G1 RFIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcin3 G1 RFIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcin4 G1 RFIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcin5 G1 RFIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcin6 G1 RFIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcin7 G1 RFIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcin8 G1 RFIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xrb1 VB1 G1 VSS sky130_fd_pr__res_high_po w=0.69 l=21  ; 11 kohm at a drawn width, noise share under 0.5%

* M1 AS TWENTY SLICES, 7.5 MA
xu1 D1 G1 VSS stage1_unit
xu2 D1 G1 VSS stage1_unit
xu3 D1 G1 VSS stage1_unit
xu4 D1 G1 VSS stage1_unit
xu5 D1 G1 VSS stage1_unit
xu6 D1 G1 VSS stage1_unit
xu7 D1 G1 VSS stage1_unit
xu8 D1 G1 VSS stage1_unit
xu9 D1 G1 VSS stage1_unit
xu10 D1 G1 VSS stage1_unit
xu11 D1 G1 VSS stage1_unit
xu12 D1 G1 VSS stage1_unit
xu13 D1 G1 VSS stage1_unit
xu14 D1 G1 VSS stage1_unit
xu15 D1 G1 VSS stage1_unit
xu16 D1 G1 VSS stage1_unit
xu17 D1 G1 VSS stage1_unit
xu18 D1 G1 VSS stage1_unit
xu19 D1 G1 VSS stage1_unit
xu20 D1 G1 VSS stage1_unit

* DRAIN LOAD
xrd VDD D1 sky130_fd_pr__res_generic_po w=16 l=36.3
+ r={2*rcp1/44+sw_rp1/15.93}                      ; 120 ohm puts D1 just above 0.9 V at tt, 16 um wide for 7.5 mA

* REFERENCE AND REPLICA
xref VB1 VB1 VSS stage1_unit                          ; diode slice, the bias forces ID1/20 into it
xrep TP REPG1 VSS stage1_unit                         ; 1:20 replica, drain on the test pad

.ends stage1
