# neeband design notes

## Operating point

Stage 1 runs 7.5 mA and stage 2 4.5 mA from the bias, in 20 slices each (375 and 225 uA a slice). Each stage has one more slice, diode-connected, into which the bias forces the slice current (VB1, VB2), and one replica slice whose drain is the test pad TP. VB1 and VB2 reach the gates through 11 kohm res_high_po resistors that carry no DC current, so each stage runs at 20 times its reference.

- RD is 127.5 ohm, which puts D1 at 0.87 V at tt, 33 mV under the 0.9 V that the specification sets for each drain at typical. The drain offset of the stage 1 replica then splits between ss_hot, where D1 falls to 0.63 V, and ff_cold, where it rises to 1.06 V (see Test mode). With D1 at 0.897 V (RD 121 ohm) the stage 1 replica error reached 15.4% at ff_cold (`doc/failures.md`).
- RL is 197 ohm, which puts RFOUT near 0.9 V at tt. RF2 carries almost no DC current, because its ends sit within 30 mV of each other.
- RFIN has no DC path but RF1, so it sits at the level of S2 (54 mV at tt).
- The bias is a beta multiplier (25 uA at tt) whose NMOS devices are 8/1.33 um, far longer than the 0.18 um stage slices and at another current density. It holds the gm of its own devices to 1/R of its res_high_po resistor, and the short slices follow only partly: on the schematic at tt a stage 1 slice's gm falls from 4.52 to 4.05 mS from -40 to 85 C while its current rises from 331 to 404 uA (one probe slice, from the review of the drawn core). The core devices are large enough that mismatch spreads the stage currents by about 2% (one sigma). A PMOS mirror of 16/2 um units gives 30 units (375 uA) to the stage 1 reference and 18 units (225 uA) to stage 2.

The operating point over the corners is printed by the power bench (`op_*` figures). Extracted rows are from `make signoff` on commit 5ccdc9f (the core extracted with wire resistance and capacitance, bias and testmux as schematics). Schematic rows are from `make schematic` on the same commit.

| corner | netlist | ID1 (mA) | ID2 (mA) | D1 (V) | RFOUT (V) | VB1 (V) | VB2 (V) | S2 (mV) | M1 VDS - VDSAT (V) | M2 VDS - VDSAT (V) | power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | extracted | 7.35 | 4.49 | 0.867 | 0.894 | 0.834 | 0.866 | 54 | 0.74 | 0.73 | 22.5 |
| tt | schematic | 7.46 | 4.44 | 0.866 | 0.905 | 0.828 | 0.860 | 51 | 0.74 | 0.75 | 22.6 |
| ss_cold | extracted | 5.13 | 3.12 | 0.916 | 0.937 | 0.862 | 0.886 | 40 | 0.81 | 0.81 | 14.1 |
| ss_cold | schematic | 5.17 | 3.08 | 0.904 | 0.934 | 0.856 | 0.879 | 40 | 0.81 | 0.81 | 14.1 |
| ss_hot | extracted | 6.45 | 4.06 | 0.632 | 0.644 | 0.832 | 0.871 | 58 | 0.48 | 0.45 | 18.0 |
| ss_hot | schematic | 6.47 | 4.01 | 0.612 | 0.634 | 0.825 | 0.865 | 58 | 0.46 | 0.45 | 18.0 |
| ff_cold | extracted | 8.79 | 4.97 | 1.057 | 1.121 | 0.823 | 0.871 | 52 | 0.96 | 0.99 | 28.6 |
| ff_cold | schematic | 9.23 | 4.96 | 1.069 | 1.151 | 0.816 | 0.865 | 43 | 0.98 | 1.03 | 29.4 |

Over 30 mismatch samples at tt the extracted circuit draws 23.5 mW at most (power_mismatch). The specification sets power at tt only, and ff_cold runs 28.6 mW at 1.98 V.

## Sizing from the feedback equations

The reference thesis gives closed forms for this pair (Chapter 4.1, equations 4.1.1 to 4.1.4): A_V = -RD/RSS1, Rin = RF1 / (1 + RD/RSS1) and Rout = (RF1 + RD) / (1 + RD/RSS2). They assume gm1 RS1 and gm2 RS2 much larger than 1. Here gm1 RS1 is 0.09 and gm2 RS2 is 0.63, because the source resistors are kept small for noise, so the closed forms do not hold. The thesis reports the same gap for its own design (Section 4.1.1).

We therefore size from the low-frequency nodal equations of the four nodes RFIN, D1, S2 and RFOUT, with each stage's transconductance degenerated to G = gm / (1 + gm RS) and its output resistance raised by (1 + gm RS). `doc/handcalc.py` solves them with the slice values at tt (gm1 = 85.4 mS and gm2 = 55.7 mS over 20 slices, RS1 = 1.0 ohm, RS2 = 11.4 ohm, RD = 127.5 ohm, RL = 197 ohm, RF1 = 160 ohm, RF2 = 372 ohm): Zin = 59 ohm, Zout = 78 ohm and S21 = 15.3 dB. The schematic gives S21 12.8 dB at tt and the extracted core 11.95 dB. The equations leave out the diffusion contacts of each slice (the kit's 182 ohm a cut, 4 ohm in series with each slice's source resistor), the gate and drain capacitances at 500 MHz, and, for the extracted core, the wiring.

The equations show the roles used while sizing:
- RF1 sets Zin. The global loop, through M2 and RS2, divides it by about 1 + G1 (RD || RF2) gm2 RS2 / (1 + gm2 RS2).
- RF2 sets Zout, with RL in parallel. Holding the output match with feedback rather than with RL lets stage 2 run 4.5 mA and gives the current to stage 1.
- S21 is set by G1, the D1 load and the current gain of stage 2 into RL || 50 ohm. The spare gain was spent on the match, on bandwidth and on the 0.6 dB of noise that the layout costs.

Every res_generic_po in the schematic carries its end resistance in the kit's r parameter: rcp1 over the contacts of each end and 0.5 um of end poly. The drawn resistors put their contacts 0.5 um from the body, and the extraction carries the same resistance. `make wiring` gives 10.5 ohm for the RFIN end of RF1, against 10.0 ohm from the estimate at tt.

## Noise

The noise bench prints the largest contributors to the output noise at 1 GHz (source and load noiseless, the source noise added at 290 K). The table gives each group's share of the amplifier's own output noise. The extracted columns are from `make signoff` on commit 5ccdc9f, grouped by device size from the extracted netlist, and the schematic columns from `signoff sim signoff/neeband.toml noise --corner tt --schematic --samples 0` (and `--corner ss_hot`) on the same commit.

| contributor | tt, schematic | tt, extracted | ss_hot, schematic | ss_hot, extracted |
|---|---|---|---|---|
| M1 slices | 58% | 49% | 63% | 54% |
| wire resistance | | 19% | | 16% |
| RF1 | 15% | 10% | 11% | 8% |
| M2 slices | 7% | 8% | 7% | 9% |
| RS2 units | 7% | 5% | 6% | 5% |
| RF2 | 4% | 3% | 4% | 3% |
| RS1 units | 4% | 1% | 4% | 1% |
| RD | 4% | 3% | 4% | 3% |
| RL | 1% | 1% | 1% | 1% |
| NF | 4.13 dB | 4.69 dB | 4.83 dB | 5.44 dB |

M1 dominates, so stage 1 takes most of the current, its slices are 24 um wide and as short (0.18 um) as the replica error allows. On the extracted core the wire resistances add 16 to 19% of the noise. The largest groups at ss_hot are the stage 1 gate network (6.3%), the VSS strap and slice returns (3.4%) and S2 (1.3%). The extracted RS1 share is small because most of each slice's source resistance is in its contacts, which the extraction lists as wires. NF rises from tt to ss_hot, where the devices are at 358 K and the source is still referred to 290 K.

Over 30 mismatch samples at ss_hot the extracted NF spreads from 5.39 to 5.51 dB, and two samples exceed 5.5 dB by up to 0.006 dB (nf_mismatch, listed in `signoff/pending`).

## Bandwidth

D1 is the dominant node: RD in parallel with what RF2 presents, loaded by M2 (20 slices of 20/0.2 um), the Miller capacitance of M2, the bottom plates of Cc and the drawn D1 wiring. The bandwidth is 3.0 GHz at tt on the schematic and 2.14 GHz on the extracted core, and 2.56 and 1.85 GHz at ss_hot. CF1 (10 fF) adds a small feedback zero, and CS2 (1 pF) shorts RS2 above about 15 GHz.

## Test mode

In test mode the tester forces TP at 0.9 V, TEST is high and TSEL picks the replica. The mux switches only the replica gates, between VBk and VSS, so no test current crosses a switch. The replica sits at 0.9 V while its stage's drain sits between 0.63 V (ss_hot) and 1.06 V (ff_cold), so the replica error is the drain sensitivity of a slice times that offset, plus mismatch. The slice length trades this sensitivity against noise, and D1 is centred at 0.87 V at tt so that the error is split between the two corners.

Stage 1 replica error over 30 samples on the extracted core, from `make signoff` on commit 5ccdc9f (signed error, 20 times the replica current less the stage current, over the stage current):

| corner | D1 (V) | mean | standard deviation | largest magnitude |
|---|---|---|---|---|
| tt | 0.870 | +1.6% | 2.4% | 6.5% |
| ss_cold | 0.918 | -0.7% | 3.0% | 6.5% |
| ss_hot | 0.635 | +8.7% | 2.4% | 13.6% |
| ff_cold | 1.059 | -8.9% | 2.7% | 14.2% |

The stage 2 replica error is 10.3% at most (ff_cold). On the schematic the stage 1 error reaches 15.2% at ss_hot (`make schematic`), where its D1 sits 20 mV lower than the extracted one (0.612 against 0.632 V in the power bench).

The pass pfet of each transmission gate has its n-well tied to its own VBk rather than to VDD. With the well on VDD, at ss, 1.62 V and -40 C both halves of the gate sat below threshold and the replica gate was still 46 to 90 mV short of VBk after 200 ns. The VB1 lane in stage 1 is wide metal from the pin to the reference slice, so that the mux, which drives the replica's gate from the pin end, sees the reference's gate voltage.

## Start-up

The beta multiplier has a zero-current state. A weak pfet (0.42/16 um) and an nfet form an inverter on the NMOS gate line, whose output turns on a pull-down on the PMOS gate line until the core conducts. Once the core runs, the inverter output falls and the pull-down turns off. From a 0 V ramp the reference reaches its operating-point value at every corner, and the current left in the start-up devices is at most 0.28% of the reference (ff_cold). With the pull-down wired to the NMOS gate line instead (the planted fault), the core stays at zero current.

Power-up of the whole amplifier takes longer than the bias, because the gate-bias networks (RB1 with Cin, RB2 with Cc) settle through the global loop. The func and power benches therefore run for 2 us and read their figures after 1.6 us (func) and 1.9 us (power).

## Layout

The core is drawn by `layout/core.tcl` from the kit's device generators. Stage 1 (140 x 80 um) stands at the left and stage 2 (197 x 98 um) at the right, on one VSS strap, with a 19 um channel between them. The channel holds the D1, CC and F2 column next to stage 1 and fbnet, turned half round, next to stage 2, so that RF1's S2 end meets stage 2's S2 pin at its own height. The drawn core is 371 x 132 um. Above stage 1 the outline keeps room for a cascoded slice (the Mc1 row and a VC1 bank of eight Cin-sized MIM units, 12.8 pF), which takes it to 371 x 182 um. The TP route runs above that room.

- In each stage the 20 slices, the reference and the replica form one row in one orientation, with the reference and the replica at its centre and a dummy at each end. Each slice's source resistor sits below its transistor.
- Stage 2's row starts right after CS2, and Cc (two rows of two 28 um units) sits above CS2 and the first slices. One metal4 link takes G2 from the lower right Cc unit down to the G2 bus under the row, and metal5 doubles the bus on separate via4 squares.
- Stage 1's RD stands at the right end of its row, so D1 runs from the slice drains to RD and out to the channel column on one metal3 strap.
- RFIN leaves RF1's top end on metal5 and crosses stage 1 over the Cin top plates, where its coupling only adds to Cin, to its pin beside IN1.
- The VSS strap runs 30 um below the blocks on metal4 and metal5, joined by separate via4 squares on an 8 um pitch, because Magic reads a via array as one node. Its pin sits in the channel.
- Below 0.26 um the generator contacts each finger of a two-finger device at one end only. In stage 1 a pad of our own, merged with the kit's into one poly bar, contacts both fingers at both ends, and each device's outer source strips carry a second contact column. In stage 2 the gate bar and the metal1 ring are drawn at both ends of the fingers.

Wire resistances of the extracted core from `make wiring`, before (the core of commit a2ee5ca) and after the redraw. Each is the mean drop at the loads when one ampere leaves them in equal shares.

| path | before | after | in series with |
|---|---|---|---|
| stage 1 gate network, Cin plates to the 20 gates | 4.16 ohm | 1.97 ohm | the 50 ohm source |
| stage 2 gate network, Cc plates to the 20 gates | 2.82 ohm | 1.39 ohm | D1 |
| stage 1 return, slice resistors to the VSS pin | 0.47 ohm | 0.47 ohm | RS1 (1.0 ohm) |
| stage 2 return, slice resistors to the VSS pin | 1.30 ohm | 1.24 ohm | RS2 (11.4 ohm) |
| S2 feed, RF1's S2 end to the slice resistors | 17.5 ohm | 12.2 ohm | RF1 (160 ohm), including about 10 ohm of RF1's own end |
| RFIN end of RF1 | 10.5 ohm | 12.6 ohm | RF1 |

Most of what is left is in the first step from each device terminal, which the wiring cannot shorten. The extraction puts each finger's gate node at the middle of its poly, so a stage 1 finger has 537 ohm at each end and the 160 fingers alone give 1.68 ohm. The first step at the VSS end of the slice resistors, through the kit's contacts, is about 0.34 ohm of stage 1's 0.47 ohm and 1.08 ohm of stage 2's 1.24 ohm.

The layout loss at tt, ss_hot and ff_hot, from single-corner runs of the sparam and noise benches with and without `--schematic` (`--samples 0`), with stage 1's slices at L = 0.21 um. The core of commit a2ee5ca, with the same slices, lost 0.89 dB of S21, 29% of bandwidth and 0.53 dB of NF at tt.

| corner | S21 at 500 MHz | bandwidth | NF at 1 GHz | change of abs(S11), abs(S22) at 1.5 GHz |
|---|---|---|---|---|
| tt | 13.09 to 12.22 dB (-0.87 dB) | 2.89 to 1.98 GHz (-32%) | 4.39 to 4.86 dB (+0.46 dB) | +0.065, +0.044 |
| ss_hot | 12.93 to 12.09 dB (-0.84 dB) | 2.47 to 1.72 GHz (-30%) | 5.06 to 5.57 dB (+0.52 dB) | +0.066, +0.034 |
| ff_hot | 12.39 to 11.40 dB (-0.99 dB) | 3.10 to 2.11 GHz (-32%) | 5.07 to 5.52 dB (+0.46 dB) | +0.067, +0.057 |

The redraw did not close the layout budget (0.5 dB of S21 and 15% of bandwidth at tt, 0.3 dB of NF at each hot corner, 0.05 of reflection at ss_hot). The causes are listed in `doc/failures.md` ("Layout loss left after the compact core").

![layout of the core](layout.png)

## Model

`models/neeband.va` is the amplifier between its two ports: each port is a resistance in parallel with a capacitance (the pads included), and the output is a current a1 x + a3 x^3 of the input voltage through two real poles, each a ddt section. The model bench (`benches/model.py`) simulates the transistors at each corner, fits the port impedances, a1 and the poles to their S-parameters from 50 MHz to 3 GHz, and a3 to the stepped compression transient, then builds the model with OpenVAF and runs its S-parameters and a two-tone test at 1000 and 1010 MHz. From `make signoff` on commit c4c28d5:

| corner | a1 (mS) | a3 (A/V^3) | Rin (ohm) | Rout (ohm) | poles (GHz) | S21 error at 1 GHz (dB) | IIP3 (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 104.4 | -4.04 | 81.2 | 84.6 | 2.42, 14.0 | 0.021 | -6.4 |
| ss_cold | 98.9 | -7.32 | 86.6 | 92.3 | 2.16, 11.7 | 0.029 | -9.4 |
| ss_hot | 94.9 | -3.87 | 92.9 | 100.1 | 1.99, 12.2 | 0.035 | -7.0 |
| ff_cold | 118.7 | -4.61 | 69.9 | 72.7 | 3.08, 20.4 | 0.011 | -5.9 |

The model is one-way (S12 = 0) and DC-coupled, so it leaves out the reverse isolation (-36 dB) and the roll-off below about 10 MHz. Its cubic holds below compression only.
