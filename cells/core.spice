* DRAWN CORE
* Three pairs of pins are drawn side by side and joined by the level above:
* RFIN with IN1 and D1 with CC and F2, where the stability bench opens the
* global and RF2 loops, and VDD1 with VDD2, whose currents give the stage
* currents in the test-mode and power benches.
.include stage1.spice
.include stage2.spice
.include fbnet.spice

.subckt core RFIN IN1 D1 CC F2 RFOUT VB1 VB2 REPG1 REPG2 TP VDD1 VDD2 VSS
xstage1 IN1 D1 VB1 REPG1 TP VDD1 VSS stage1
xstage2 CC F2 RFOUT S2 VB2 REPG2 TP VDD2 VSS stage2
xfbnet S2 RFIN fbnet
.ends core
