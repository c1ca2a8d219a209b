# neeband design notes

## Operating point

Stage 1 runs 7.5 mA and stage 2 4.5 mA from the bias, in 20 slices each (375 and 225 uA a slice). Each stage has one more slice, diode-connected, into which the bias forces the slice current (VB1, VB2), and one replica slice whose drain is the test pad TP. VB1 and VB2 reach the gates through 11 kohm res_high_po resistors that carry no DC current, so each stage runs at 20 times its reference.

- RD is 120 ohm, which puts D1 at 0.906 V at tt, 6 mV above the 0.9 V that the specification sets for each drain at typical. D1 falls to 0.56 V at ff_hot, where VDD is 1.62 V and stage 1 runs 9.5 mA, and rises to 1.15 V at ff_cold. The stage 1 replica error follows that offset (see Test mode), and the 6 mV lean towards ff_hot is what the worst corner of the replica wants.
- RL is 199 ohm, which puts RFOUT at 0.898 V at tt. RF2 carries almost no DC current, because its ends sit within 10 mV of each other.
- RFIN has no DC path but RF1, so it sits at the level of S2 (55 mV at tt).
- The bias is a beta multiplier (25 uA at tt) whose NMOS devices are 8/1.33 um, far longer than the 0.23 um stage slices and at another current density. It holds the gm of its own devices to 1/R of its res_high_po resistor, and the short slices follow only partly. At tt on the extraction a stage 1 slice's gm falls from 4.26 to 3.91 mS (-8.1%) from -40 to 85 C while the stage current rises from 6.36 to 8.15 mA (`make gm-temperature` on commit 4c53f4f). The core devices are large enough that mismatch spreads the stage currents by about 2% (one sigma). A PMOS mirror of 16/2 um units gives 30 units (375 uA) to the stage 1 reference and 18 units (225 uA) to stage 2.

The operating point over the corners is printed by the power bench (`op_*` figures), with gm and gds/ID of one stage 1 slice from a probe that instantiates the slice's own transistor. Extracted rows are from `make signoff` on commit 2d0f5e8 (the core extracted with wire resistance and capacitance, bias and testmux as schematics). Schematic rows are from `make schematic` on commit 4c53f4f, whose cells are the same.

| corner | netlist | ID1 (mA) | ID2 (mA) | D1 (V) | RFOUT (V) | VB1 (V) | VB2 (V) | S2 (mV) | M1 VDS - VDSAT (V) | M2 VDS - VDSAT (V) | gm1 of a slice (mS) | gds/ID of a slice (1/V) | power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | extracted | 7.38 | 4.53 | 0.906 | 0.898 | 0.841 | 0.866 | 55 | 0.76 | 0.73 | 4.06 | 0.22 | 22.6 |
| tt | schematic | 7.44 | 4.48 | 0.912 | 0.912 | 0.840 | 0.860 | 51 | 0.77 | 0.75 | 4.05 | 0.22 | 22.6 |
| ss_cold | extracted | 5.19 | 3.15 | 0.940 | 0.938 | 0.857 | 0.886 | 41 | 0.83 | 0.81 | 3.79 | 0.22 | 14.2 |
| ss_cold | schematic | 5.20 | 3.13 | 0.933 | 0.934 | 0.855 | 0.880 | 40 | 0.83 | 0.81 | 3.69 | 0.23 | 14.2 |
| ss_hot | extracted | 6.74 | 4.10 | 0.642 | 0.637 | 0.848 | 0.871 | 58 | 0.47 | 0.45 | 3.45 | 0.21 | 18.5 |
| ss_hot | schematic | 6.75 | 4.07 | 0.624 | 0.624 | 0.846 | 0.865 | 59 | 0.45 | 0.43 | 3.37 | 0.22 | 18.5 |
| ff_cold | extracted | 8.16 | 5.00 | 1.150 | 1.146 | 0.845 | 0.871 | 52 | 1.03 | 1.01 | 4.94 | 0.26 | 27.4 |
| ff_cold | schematic | 8.35 | 5.00 | 1.183 | 1.183 | 0.843 | 0.865 | 44 | 1.07 | 1.06 | 5.05 | 0.26 | 27.7 |
| ff_hot | extracted | 9.47 | 5.81 | 0.556 | 0.549 | 0.832 | 0.858 | 66 | 0.38 | 0.35 | 4.23 | 0.29 | 26.2 |
| ff_hot | schematic | 9.64 | 5.77 | 0.591 | 0.592 | 0.829 | 0.849 | 56 | 0.42 | 0.40 | 4.31 | 0.28 | 26.4 |

Over 30 mismatch samples at tt the extracted circuit draws 23.15 mW at most (power_mismatch). The specification sets power at tt only, and ff_cold runs 27.4 mW at 1.98 V.

## Stage 1 slice

The landed slice was 24/0.18 um, exactly on an edge of the kit's model bins. At ff the bin above 0.18 um is an outlier up to about 0.19 um (`doc/kit_bins.md`), so at ff_hot a slice read almost twice the gds of its neighbours and stage 1 lost its load. Every device of the core is now drawn clear of the edges at 0.18 and 0.25 um.

Two slices were sized on the schematic side by side, each with the compact core's estimated wire loads and D1 at 0.9 V at tt, and compared at the worst of the five corners, with 30 seeds on the replica, NF and headroom rows (`doc/failures.md` gives the runs and the steps):

| slice | S21 | S11 | S22 | NF | stage 1 replica | stack at ff_hot |
|---|---|---|---|---|---|---|
| cascoded: M1 and Mc1 36/0.15 um, VC1 from an 18/0.15 um diode, RF1 122 ohm | 12.77 dB | -10.40 dB | -9.65 dB | 4.96 dB | 7.55% | Mc1 VDS - VDSAT 0.128 V mean, 30 mV sigma, 0.067 V worst |
| plain: M1 24/0.225 um, RS1 units 30 um wide, RF1 166 ohm, RS2 12.5 ohm | 11.82 dB | -8.98 dB | -9.09 dB | 5.27 dB | 11.88% | no stack |

The cascode wins every RF row, but it was to be kept only if its stack cleared 0.1 V by three sigma of D1 and the VC1 generator together, and Mc1 misses that by about 60 mV at ff_hot. The cascode takes away the pull that a falling D1 has on a plain slice's current, so D1 spreads by 27 mV (one sigma) at ff_hot through the reference and the bias mirror. The plain slice has no stack to lose. Its schematic figures met the targets but for 0.02 dB of S11. With the old floorplan's costs (about 0.5 dB of NF for either slice, and about 2 dB of S11 at ss_hot for the cascode) neither would have met them drawn, so the compact core had to win its NF back. The plain slice is the one drawn.

The drawn circuit differs from that sizing in four steps, each taken on the extraction (`doc/failures.md`). The generator centres a 0.225 um gate only on a 0.23 um grid. At 0.21 um the stage 1 replica error reached 15.9% at ff_hot and at 0.22 um still 14.7% once the rest was drawn, so M1 is 24/0.23 um, and RD (120 ohm) sits D1 6 mV above 0.9 V at tt. The 30 um source resistors made the slice taller and cost NF once drawn, so each slice has a 12 um resistor of 20 ohm with its contacts, and RS2 stays at 11.4 ohm. Cin is eight units (12.8 pF), because the drawn G1 capacitance turned the four-unit Cin into a divider that cost 0.26 dB of NF at ss_hot. RF1 is 155 ohm, which splits the margins of S11 and NF at ss_hot.

## Sizing from the feedback equations

The reference thesis gives closed forms for this pair (Chapter 4.1, equations 4.1.1 to 4.1.4): A_V = -RD/RSS1, Rin = RF1 / (1 + RD/RSS1) and Rout = (RF1 + RD) / (1 + RD/RSS2). They assume gm1 RS1 and gm2 RS2 much larger than 1. Here gm1 RS1 is 0.08 and gm2 RS2 is 0.64, because the source resistors are kept small for noise, so the closed forms do not hold. The thesis reports the same gap for its own design (Section 4.1.1).

We therefore size from the low-frequency nodal equations of the four nodes RFIN, D1, S2 and RFOUT, with each stage's transconductance degenerated to G = gm / (1 + gm RS) and its output resistance raised by (1 + gm RS). `doc/handcalc.py` solves them with the slice values at tt from the power bench's probes on the extracted core (gm1 = 81.1 mS and gm2 = 56.1 mS over 20 slices, RS1 = 1.0 ohm, RS2 = 11.4 ohm, RD = 120 ohm, RL = 199 ohm, RF1 = 155 ohm, RF2 = 372 ohm): Zin = 56 ohm, Zout = 76 ohm and S21 = 15.3 dB. The schematic gives S21 13.4 dB at tt and the extracted core 12.8 dB. The equations leave out the diffusion contacts of each slice, the gate and drain capacitances at 500 MHz, the Cin divider and, for the extracted core, the wiring.

The equations show the roles used while sizing:
- RF1 sets Zin. The global loop, through M2 and RS2, divides it by about 1 + G1 (RD || RF2) gm2 RS2 / (1 + gm2 RS2).
- RF2 sets Zout, with RL in parallel. Holding the output match with feedback rather than with RL lets stage 2 run 4.5 mA and gives the current to stage 1.
- S21 is set by G1, the D1 load and the current gain of stage 2 into RL || 50 ohm. The spare gain was spent on the match, on bandwidth and on the 0.3 dB of noise that the layout costs.

Every res_generic_po in the schematic carries its end resistance in the kit's r parameter: rcp1 over the contacts of each end and 0.5 um of end poly. The drawn resistors put their contacts 0.5 um from the body, and the extraction carries the same resistance. `make wiring` gives 11.4 ohm for the RFIN end of RF1 with the 1 ohm of the RFIN run, against 10.0 ohm from the estimate at tt.

## Noise

The noise bench prints the largest contributors to the output noise at 1 GHz (source and load noiseless, the source noise added at 290 K). The table gives each group's share of the amplifier's own output noise. The extracted columns are from `signoff sim signoff/neeband.toml sparam noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` on commit 72d5bcf, grouped by device size from the extracted netlist, and the schematic columns from `make schematic` on commit 4c53f4f, whose cells are the same.

| contributor | tt, schematic | tt, extracted | ss_hot, schematic | ss_hot, extracted |
|---|---|---|---|---|
| M1 slices | 62% | 57% | 66% | 60% |
| wire resistance | | 11% | | 9% |
| RF1 | 14% | 11% | 11% | 9% |
| M2 slices | 6% | 7% | 6% | 8% |
| RS2 units | 6% | 5% | 5% | 4% |
| RD | 4% | 3% | 4% | 3% |
| RF2 | 3% | 3% | 3% | 3% |
| RS1 units | 3% | 1% | 4% | 1% |
| RL | 1% | 1% | 1% | 1% |
| NF | 4.32 dB | 4.61 dB | 4.99 dB | 5.35 dB |

M1 dominates, so stage 1 takes most of the current and its slices are 24 um wide and as short (0.23 um) as the replica error allows. On the extracted core the wires add 9 to 11% of the noise: at ss_hot the G1 network 2.8%, the VSS returns 1.7%, S2 1.1% and RFIN 0.6%. The extracted RS1 share is small because most of each slice's source resistance is in its contacts, which the extraction lists as wires. NF rises from tt to ss_hot, where the devices are at 358 K and the source is still referred to 290 K.

Cin is eight 1.6 pF units. G1 carries about 0.86 pF once drawn (the gates, their Miller term and the wires), and Cin forms a divider with it ahead of every noise source of the amplifier but the source. With four units the divider passed 0.88 of the input and cost 0.26 dB of NF at ss_hot against eight units (`doc/failures.md`).

## Bandwidth

D1 is the dominant node: RD in parallel with what RF2 presents, loaded by M2 (20 slices of 20/0.2 um), the Miller capacitance of M2, the bottom plates of Cc and the drawn D1 wiring. The bandwidth is 2.77 GHz at tt on the schematic and 1.97 GHz on the extracted core, and 2.38 and 1.72 GHz at ss_hot. The larger Cin lets more of G1's capacitance load the input (0.81 pF in series with Cin against 0.76 pF with four units), which took 0.07 GHz off the extracted bandwidth at ss_hot. CF1 (10 fF) adds a small feedback zero, and CS2 (1 pF) shorts RS2 above about 15 GHz.

## Test mode

In test mode the tester forces TP at 0.9 V, TEST is high and TSEL picks the replica. The mux switches only the replica gates, between VBk and VSS, so no test current crosses a switch. The replica sits at 0.9 V while its stage's drain sits between 0.56 V (ff_hot) and 1.15 V (ff_cold), so the replica error is the drain sensitivity of a slice times that offset, plus mismatch. The slice length trades this sensitivity against noise: at 0.21 um the worst of 30 seeds reached 15.9% at ff_hot, and the slice is 0.23 um long with D1 6 mV above 0.9 V at tt (`doc/failures.md`).

Stage 1 replica error over 30 samples on the extracted core, from `make signoff` on commit 2d0f5e8 (signed error, 20 times the replica current less the stage current, over the stage current; D1 at the nominal sample):

| corner | D1 (V) | mean | standard deviation | largest magnitude |
|---|---|---|---|---|
| tt | 0.906 | +1.4% | 2.2% | 6.3% |
| ss_cold | 0.947 | +0.4% | 2.7% | 6.8% |
| ss_hot | 0.655 | +5.7% | 2.1% | 10.5% |
| ff_cold | 1.149 | -4.0% | 2.3% | 8.6% |
| ff_hot | 0.556 | +9.6% | 1.9% | 13.8% |

The spread (about 2% at one sigma) is the VT mismatch of the one replica slice, so the worst of 30 sits about 4 points past the mean. The stage 2 replica error is 13.0% at most (ff_hot). On the schematic the stage 1 error reaches 11.4% at ff_cold (`make schematic`), where its D1 sits 33 mV higher than the extracted one.

The pass pfet of each transmission gate has its n-well tied to its own VBk rather than to VDD. With the well on VDD, at ss, 1.62 V and -40 C both halves of the gate sat below threshold and the replica gate was still 46 to 90 mV short of VBk after 200 ns. The VB1 lane in stage 1 is 2 um of metal3 and metal4 from the pin to the reference slice (1 um where the Cin straps cross it), so that the mux, which drives the replica's gate from the pin end, sees the reference's gate voltage. The replica error at tt, 1.4% on average, holds that check.

## Start-up

The beta multiplier has a zero-current state. A weak pfet (0.42/16 um) and an nfet form an inverter on the NMOS gate line, whose output turns on a pull-down on the PMOS gate line until the core conducts. Once the core runs, the inverter output falls and the pull-down turns off. From a 0 V ramp the reference reaches its operating-point value at every corner, and the current left in the start-up devices is at most 0.28% of the reference (ff_cold). With the pull-down wired to the NMOS gate line instead (the planted fault), the core stays at zero current.

Power-up of the whole amplifier takes longer than the bias, because the gate-bias networks (RB1 with Cin, RB2 with Cc) settle through the global loop. The func and power benches therefore run for 2 us and read their figures after 1.6 us (func) and 1.9 us (power). With Cin at 12.8 pF, RB1 and Cin have a time constant of 0.14 us, and the power-up gain of a 500 MHz tone is 12.0 dB at ff_hot and 12.7 dB at tt, within 0.1 dB of S21.

## Layout

The core is drawn by `layout/core.tcl` from the kit's device generators. Stage 1 (140 x 107 um) stands at the left and stage 2 (197 x 98 um) at the right, on one VSS strap, with a 19 um channel between them. The channel holds the D1, CC and F2 column next to stage 1 and fbnet, turned half round, next to stage 2, so that RF1's S2 end meets stage 2's S2 pin at its own height. The drawn core is 371 x 140 um.

- In each stage the 20 slices, the reference and the replica form one row in one orientation, with the reference and the replica at its centre and a dummy at each end. Each slice's source resistor sits below its transistor.
- A stage 1 slice stacks its four two-finger devices with a substrate tap row in each gap between them, and one below and one above the stack. A metal line up each slice (metal2, metal1 where it crosses the D1 strap, metal4 over the transistor) ties every row to the slice's VSS pad, so no device's bulk is more than a gap from a tap.
- Every stage 1 gate is contacted at both ends. Two neighbouring stage slices share one gate rail on their common edge, and the G1 band is metal4 alone on the top tap row, reached by one via stack a rail. Each end of a slice resistor has two rows of poly contacts, and each device's outer source strips carry a second contact column with its own mcon column.
- Cin is eight 28 um units in two rows of four on one metal3 bottom plate. Each upper top plate joins the one below it on a metal4 strap, which carries on down to the G1 band across the lanes, narrowed where the straps cross them.
- Stage 2's row starts right after CS2, and Cc (two rows of two 28 um units) sits above CS2 and the first slices. One metal4 link takes G2 from the lower right Cc unit to the G2 bus under the row, narrowed where it crosses the drains, and metal5 doubles the bus on separate via4 squares. The S2 strap is doubled on metal4, 3 um from the bus.
- Stage 1's RD stands at the right end of its row, so D1 runs from the slice drains to RD and out to the channel column on one metal3 strap.
- RFIN leaves RF1's top end on metal5 and crosses stage 1 over the Cin top plates, 10 um wide, where its coupling only adds to Cin, to its pin beside IN1.
- The VSS strap runs 30 um below the blocks on metal4 and metal5, joined by separate via4 squares on an 8 um pitch, because Magic reads a via array as one node. Its pin sits below the middle of stage 1, whose return is in series with 1.0 ohm of RS1 against stage 2's 11.4 ohm of RS2.

Wire resistances of the extracted core from `make wiring`: the core of commit a2ee5ca, the first compact core (commit 2ae71bd) and the drawn core of this release (commit 4c53f4f). Each is the mean drop at the loads when one ampere leaves them in equal shares.

| path | a2ee5ca | 2ae71bd | 4c53f4f | in series with |
|---|---|---|---|---|
| stage 1 gate network, Cin plates to the 20 gates | 4.16 ohm | 1.97 ohm | 1.75 ohm | the 50 ohm source |
| stage 2 gate network, Cc plates to the 20 gates | 2.82 ohm | 1.39 ohm | 1.46 ohm | D1 |
| stage 1 return, slice resistors to the VSS pin | 0.47 ohm | 0.47 ohm | 0.32 ohm | RS1 (1.0 ohm) |
| stage 2 return, slice resistors to the VSS pin | 1.30 ohm | 1.24 ohm | 1.29 ohm | RS2 (11.4 ohm) |
| S2 feed, RF1's S2 end to the slice resistors | 17.5 ohm | 13.3 ohm | 11.9 ohm | RF1, including about 10 ohm of RF1's own end |
| RFIN end of RF1 | 10.5 ohm | 12.6 ohm | 11.4 ohm | RF1, including about 10 ohm of RF1's own end |

Most of what is left is in the first step from each device terminal, which the wiring cannot shorten. The extraction puts each finger's gate node at the middle of its poly, so the 160 stage 1 fingers alone give 1.68 ohm of the G1 network, and each end of RF1 carries its 23 contacts and 0.5 um of end poly (about 10 ohm), which the schematic counts too. In the extraction each device row's bulk is one node, joined to the next through the substrate, and the taps between the devices took the stage 1 bulk nodes from 13 to 100 ohm from the VSS pin to 9 to 19 ohm.

The layout loss at tt, ss_hot and ff_hot, schematic against extraction, from `make schematic` on commit 4c53f4f and `make signoff` on commit 2d0f5e8, whose cells and layout are the same:

| corner | S21 at 500 MHz | bandwidth | NF at 1 GHz | change of abs(S11), abs(S22) at 1.5 GHz |
|---|---|---|---|---|
| tt | 13.42 to 12.77 dB (-0.64 dB) | 2.77 to 1.97 GHz (-29%) | 4.32 to 4.61 dB (+0.30 dB) | +0.054, +0.028 |
| ss_hot | 13.21 to 12.59 dB (-0.63 dB) | 2.38 to 1.72 GHz (-28%) | 4.99 to 5.35 dB (+0.37 dB) | +0.056, +0.014 |
| ff_hot | 12.83 to 12.08 dB (-0.75 dB) | 2.96 to 2.09 GHz (-29%) | 4.95 to 5.22 dB (+0.27 dB) | +0.057, +0.044 |

Against its budget (0.5 dB of S21 and 15% of bandwidth at tt, 0.3 dB of NF at tt, ss_hot and ff_hot, 0.05 of reflection at ss_hot) the core meets NF at tt and ff_hot and the change of S22, and misses S21 at tt by 0.14 dB, bandwidth by 14 points, NF at ss_hot by 0.07 dB and the change of S11 by 0.006. The causes are in `doc/failures.md` ("Layout loss left after the redrawn core"). The compact core of commit 2ae71bd lost 0.87 dB of S21, 32% of bandwidth and 0.46 dB of NF at tt.

![layout of the core](layout.png)

## Model

`models/neeband.va` is the amplifier between its two ports: each port is a resistance in parallel with a capacitance (the pads included), and the output is a current a1 x + a3 x^3 of the input voltage through two real poles, each a ddt section. The model bench (`benches/model.py`) simulates the transistors at each corner, fits the port impedances, a1 and the poles to their S-parameters from 50 MHz to 3 GHz, and a3 to the stepped compression transient, then builds the model with OpenVAF and runs its S-parameters and a two-tone test at 1000 and 1010 MHz. From `make signoff` on commit 2d0f5e8:

| corner | a1 (mS) | a3 (A/V^3) | Rin (ohm) | Rout (ohm) | poles (GHz) | S21 error at 1 GHz (dB) | IIP3 (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 122.4 | -6.34 | 71.5 | 82.4 | 2.28, 10.7 | 0.012 | -7.2 |
| ss_cold | 114.1 | -11.02 | 76.9 | 90.1 | 2.05, 9.2 | 0.015 | -10.1 |
| ss_hot | 107.3 | -5.37 | 83.6 | 97.5 | 1.88, 9.4 | 0.017 | -7.5 |
| ff_cold | 142.7 | -8.14 | 60.9 | 69.5 | 2.77, 13.3 | 0.008 | -7.0 |
| ff_hot | 117.2 | -4.96 | 70.6 | 75.2 | 2.49, 12.8 | 0.015 | -6.2 |

At ss_cold the model's IIP3 is -10.13 dBm, 0.13 dB under the -10 dBm stretch target, because the larger Cin raised the gain there by about 0.6 dB. It is listed in `signoff/pending`.

The model is one-way (S12 = 0) and DC-coupled, so it leaves out the reverse isolation (-36 dB) and the roll-off below about 10 MHz. Its cubic holds below compression only.
