# neeband

Neeband is a 50-ohm wideband low-noise amplifier for the front end of a multistandard low-IF receiver, on SKY130. It gives more than 11 dB of gain that stays within 3 dB from 50 MHz to beyond 1.5 GHz, so one amplifier serves every band. A DC test mode lets a production tester read a 1:20 replica of each stage's current on one pad.

The amplifier is a pair of common-source stages with dual-loop resistive feedback, after the Kukielka configuration (*Investigation of a New Configuration of a Two-Stage CMOS Wideband Amplifier and a New CMOS Wideband RF Front-End for Multistandard Low-IF Wireless Receivers*, Chapter 4.1). Stage 1 has local series feedback from its source resistor. Stage 2 has local shunt feedback (RF2) and a source resistor RS2. The global resistor RF1, taken from the second stage's source back to the input, sets the input and output match. A constant-gm beta multiplier with a start-up circuit biases both stages through diode-connected reference slices, so the stage transconductance holds over temperature.

## Block diagram

```
               VB1                        VB2
                |                          |
               RB1                        RB2          VDD         VDD
                |                          |            |           |
 RFIN --Cin--- G1 -- M1 --- D1 ---Cc------ G2 -- M2 --- RFOUT ----- RL
  |                  |      | |                  |      |
  |                 RS1     RD F2 ----- RF2 -----|------+
  |                  |      |                    |
  |                 VSS    VDD                   S2 --- RS2 || CS2 --- VSS
  |                                              |
  +------------------- RF1 || CF1 ---------------+

 bias:     beta multiplier with start-up, PMOS mirror -> reference slice 1 (VB1), reference slice 2 (VB2)
 testmux:  TEST, TSEL -> test_decode (test_ctrl from the flow) -> replica gates REPG1, REPG2 switched between VBk and VSS
 replicas: one stage slice each, drains wired to TP
```

Each leaf block is one SPICE subcircuit in `cells/`. stage1, stage2 and fbnet are drawn in Magic from the kit's device generators and joined into one cell, `core` (`cells/core.spice`, `layout/core.tcl`). `top/neeband.spice` only wires core, bias and testmux.

| block | contents | ports |
|---|---|---|
| stage1 | Cin (eight 28 um MIM units, 12.8 pF), RB1, M1 as 20 slices (nfet_01v8 24/0.23 um with a 20 ohm source resistor each), RD (120 ohm), reference and replica slices | RFIN D1 VB1 REPG1 TP VDD VSS |
| stage2 | Cc (four 28 um MIM units), RB2, M2 as 20 slices (nfet_01v8 20/0.2 um, 228 ohm each to VSS from S2), CS2, RL, RF2, reference and replica slices | D1 F2 RFOUT S2 VB2 REPG2 TP VDD VSS |
| fbnet | RF1 (155 ohm) parallel CF1 (10 fF) | S2 RFIN |
| core | stage1, stage2 and fbnet, drawn | RFIN IN1 D1 CC F2 RFOUT VB1 VB2 REPG1 REPG2 TP VDD1 VDD2 VSS |
| bias | beta multiplier (res_high_po), start-up, PMOS mirror with 375 uA and 225 uA outputs | VB1 VB2 VDD VSS |
| testmux | pull-downs on TEST and TSEL, the decode test_decode, a transmission gate and a clamp for each replica gate | VB1 VB2 REPG1 REPG2 TEST TSEL VDD VSS |
| test_decode | `rtl/test_ctrl.sv` synthesized by the kit's stock OpenROAD flow, written as sky130_fd_sc_hd cells by `flow/decode_spice.py` (generated, `make decode`) | TEST TSEL ON1 ON1_B ON2 ON2_B VDD VSS |

Three groups of core pins are drawn side by side and joined by the level above: RFIN with IN1 (the input of Cin), D1 with CC (the input of Cc) and F2 (the D1 end of RF2), and VDD1 (RD) with VDD2 (RL). The stability bench opens the global and RF2 loops at the first two, and the test-mode and power benches read each stage's drain current from ammeters in VDD1, VDD2 and the F2 link.

## Pins

| pin | function |
|---|---|
| RFIN | RF input, 50 ohm. Sits at the DC level of S2 (about 60 mV), so the board needs a DC block |
| RFOUT | RF output, 50 ohm. Sits near 0.9 V at typical, so the board needs a DC block |
| TP | tester pad, forced at 0.9 V in test mode |
| TEST | high for test mode, pulled down inside |
| TSEL | low selects the stage 1 replica, high the stage 2 replica, pulled down inside |
| VDD, VSS | 1.62 to 1.98 V supply |

## Results

Every locked row is met on the extracted core at the five locked corners, with 100 fF on each RF pin and ideal supply and ground at the pins. The extracted columns come from `make signoff` on commit 2d0f5e8 (2026-12-24): the core extracted by Magic with wire resistance and capacitance, bias and testmux as schematics, 30 mismatch samples on the test rows. The schematic columns come from `make schematic` on commit 4c53f4f, whose cells are those of 2d0f5e8. It runs every bench at the same corners on the schematic netlists, so the cost of the layout can be read across. The worst corner is the corner of the worst extracted value, and test-mode figures are the worst of 30 mismatch samples at each corner.

| row | limit | tt, extracted | worst of five, extracted | worst corner | tt, schematic | worst of five, schematic | status |
|---|---|---|---|---|---|---|---|
| S21 at 500 MHz | at least 11 dB | 12.77 dB | 12.08 dB | ff_hot | 13.42 dB | 12.83 dB | met |
| -3 dB bandwidth | at least 1.5 GHz | 1.97 GHz | 1.72 GHz | ss_hot | 2.77 GHz | 2.38 GHz | met |
| largest S11, 50 MHz to 1.5 GHz | at most -8 dB | -9.81 dB | -8.41 dB | ss_hot | -11.40 dB | -9.81 dB | met |
| largest S22, 50 MHz to 1.5 GHz | at most -8 dB | -11.43 dB | -9.17 dB | ss_hot | -12.39 dB | -9.54 dB | met |
| smallest Rollett K, 1 MHz to 10 GHz | above 1 | 6.10 | 5.97 | ss_hot | 5.79 | 5.63 | met |
| NF at 1 GHz | at most 5.5 dB | 4.61 dB | 5.35 dB | ss_hot | 4.32 dB | 4.99 dB | met |
| input P1dB at 1 GHz | at least -22 dBm | -17.2 dBm | -20.1 dBm | ss_cold | -17.7 dBm | -20.8 dBm | met |
| test mode, stage 1 replica error | at most 15% | 6.3% | 13.8% | ff_hot | | 11.4% (ff_cold) | met |
| test mode, stage 2 replica error | at most 15% | 6.1% | 13.0% | ff_hot | | 11.1% (ff_cold) | met |
| power in normal mode | at most 24 mW at tt | 22.6 mW | | tt only | 22.6 mW | | met |
| power-up from 0 V, gain of a 500 MHz tone | at least 11 dB | 12.72 dB | 12.00 dB | ff_hot | 13.37 dB | 12.77 dB | met |
| phase margin, global and RF2 loops | at least 45 deg | 180 deg | 180 deg | all | 180 deg | 180 deg | met (loop gain peaks at -3.9 dB, ff_cold) |
| bias after start-up over operating point | 0.95 to 1.05 | 1.000 | 1.000 | all | 1.000 | 1.000 | met |
| start-up current left | at most 1% | 0.12% | 0.28% | ff_cold | 0.12% | 0.28% | met |
| model S21 against transistors at 1 GHz | at most 0.5 dB | 0.012 dB | 0.017 dB | ss_hot | | | met, model against extracted |
| IIP3 of the model at 1 GHz (stretch) | at least -10 dBm | -7.2 dBm | -10.1 dBm | ss_cold | | | stretch missed at ss_cold by 0.13 dB, listed in `signoff/pending` |
| logic bench failures | 0 | 0 | | | | | met, Icarus |
| outputs unknown or not in normal mode after reset, pins undriven | 0 | 0 | | | | | met, Icarus |
| flow: worst setup or hold slack, slow corner, 5% derate | at least 0 ns | 0.896 ns | | | | | met, routed test_ctrl |
| flow: worst setup or hold slack, fast corner, 5% derate | at least 0 ns | 0.316 ns | | | | | met, routed test_ctrl |
| flow: routed DRC and antenna violations | 0 | 0 | | | | | met, routed test_ctrl |

Every row at each of the five locked corners, extracted (the model rows from the model fitted to the extracted core), from the same `make signoff` on commit 2d0f5e8. The schematic figures at each corner are in `doc/datasheet.md`.

| row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S21 at 500 MHz (dB) | 12.77 | 12.65 | 12.59 | 12.99 | 12.08 |
| -3 dB bandwidth (GHz) | 1.97 | 1.82 | 1.72 | 2.28 | 2.09 |
| largest S11 (dB) | -9.81 | -9.11 | -8.41 | -11.14 | -9.80 |
| largest S22 (dB) | -11.43 | -10.14 | -9.17 | -14.44 | -12.87 |
| smallest K | 6.10 | 6.18 | 5.97 | 6.05 | 6.46 |
| NF at 1 GHz (dB) | 4.61 | 3.94 | 5.35 | 3.75 | 5.22 |
| input P1dB (dBm) | -17.2 | -20.1 | -17.5 | -17.0 | -16.1 |
| power-up gain (dB) | 12.72 | 12.63 | 12.54 | 12.93 | 12.00 |
| start-up current left (%) | 0.117 | 0.002 | 0.030 | 0.283 | 0.029 |
| M1 VDS - VDSAT (V) | 0.76 | 0.83 | 0.47 | 1.03 | 0.38 |
| M2 VDS - VDSAT (V) | 0.73 | 0.81 | 0.45 | 1.01 | 0.35 |
| model IIP3 at 1 GHz (dBm) | -7.2 | -10.1 | -7.5 | -7.0 | -6.2 |
| model S21 error at 1 GHz (dB) | 0.012 | 0.015 | 0.017 | 0.008 | 0.015 |
| stage 1 replica error, worst of 30 (%) | 6.3 | 6.8 | 10.5 | 8.6 | 13.8 |
| stage 2 replica error, worst of 30 (%) | 6.1 | 6.7 | 10.1 | 10.3 | 13.0 |

The model rows come from the model bench of the same run, which simulates the transistors at each corner, fits the Verilog-A model to them and runs it. The larger Cin raised the gain by 0.6 dB, which took the model's IIP3 at ss_cold just under its stretch target. The logic and flow rows have no corner; they come from the same run (the flow with its own slow and fast Liberty corners). The datasheet, `doc/datasheet.md`, gives every figure over the five corners with its source, and `doc/model_records.md` the longer records on the model.

Our own rows, from the same runs as the transistor rows:

| row | limit | tt, extracted | worst, extracted | worst corner | status |
|---|---|---|---|---|---|
| M1 VDS - VDSAT | at least 0.1 V | 0.76 V | 0.38 V | ff_hot | met |
| M2 VDS - VDSAT | at least 0.1 V | 0.73 V | 0.35 V | ff_hot | met |
| power over 30 mismatch samples | at most 24 mW | 23.15 mW | | tt (ss_hot 18.95 mW) | met |
| NF over 30 mismatch samples | at most 5.5 dB | 4.66 dB | 5.40 dB | ss_hot | met |
| S22 over 30 mismatch samples | at most -8 dB | -11.24 dB | -9.04 dB | ss_hot | met |

The design targets of the stage 1 change were not all reached. At the worst of the five corners S11 is -8.41 dB against -9 dB and NF 5.35 dB against 5.3 dB, which RF1 trades at about 0.14 dB of NF a dB of S11, and the worst replica errors are 13.8% (stage 1) and 13.0% (stage 2) against 12%. The other targets hold (S21 12.08 dB, bandwidth 1.72 GHz, S22 -9.17 dB, P1dB -20.1 dBm, 22.6 mW at tt and 23.15 mW at most over the samples). The operating point, the choice of the stage 1 slice, noise contributors, test-mode spread and the layout loss are in `doc/design.md`, and each design failure with its cause and fix in `doc/failures.md`.

`doc/sparam_tt.png` shows the S-parameters and K at tt on the extracted core, plotted by `analysis.plot_sparam` from the touchstone file of `make signoff` on commit 2d0f5e8. `make sparam` runs the same bench and plot on the working tree. `doc/layout.png` shows the drawn core (`make layout-plot`).

![S-parameters at tt](doc/sparam_tt.png)

![layout of the core](doc/layout.png)

Runs at the crossings of the ranges outside the locked corners are in `doc/crossings.md`. The remaining open items are listed in `signoff/pending`, which CI prints after every run.

## Building and testing

Everything is judged with `signoff`, the project's sign-off tool, which must be installed on the machine (`signoff help`). It has two configurations: `signoff/core.toml` (kind analog: DRC, LVS and extraction of the drawn core, with one row on the core alone) and `signoff/neeband.toml` (kind models: every locked row, simulated on the extracted core with bias and testmux as schematics). Only the last line SIGNOFF PASS of a run is a sign-off. SIGNOFF OPEN means every failing item is on the pending list.

On a fresh machine with the EDA image (ngspice 45, Magic, Netgen, KLayout, OpenVAF, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, the sky130A kit in `$PDK_ROOT` and `signoff`), these commands do everything, each setting up its Python environment from `requirements.txt` first:

```
make layout    # Magic draws the core into build/gds/core.gds
make sparam    # S-parameter bench at tt, plot in build/sparam_tt.png
make test      # pytest suite, the layout, then signoff run on both configurations
make wiring    # extracts the core and prints its gate-network, return and feed resistances
make schematic # every bench at the locked corners on the schematic netlists, outside CI
make crossings # every bench at the crossings of the ranges, outside CI
make layout-plot # doc/layout.png from the GDS
make decode    # synthesizes rtl/test_ctrl.sv and writes cells/test_decode.spice
make datasheet # doc/datasheet.md and its curves from the last make signoff, make schematic and make gm-temperature, outside CI
make touchstone # build/touchstone/neeband_CORNER.s2p at each locked corner, outside CI
make gm-temperature # the power bench at -40, 27 and 85 C at tt on the extracted core, for the datasheet's gm table
make kit-bins  # the kit's model bins across the L edges at the five corners (doc/kit_bins.md)
make model-records # the model's records at tt into doc/model_records.md, outside CI
```

`make crossings` and `make schematic` fail when a run crashes or a figure is not measured, and print missed rows with the others.

`.ci/run` installs what it needs, runs `make test` and prints `signoff/pending`. While designing, `signoff sim signoff/neeband.toml BENCH --corner CORNER` runs one bench at one corner, and `--schematic` runs it on the schematics.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit for each leaf block, the drawn core and the generated test decode |
| rtl/ | test_ctrl, the test-mode decode in SystemVerilog |
| flow/ | the OpenROAD flow of test_ctrl and the generator of cells/test_decode.spice |
| models/ | the Verilog-A model, fitted and run by the model bench |
| layout/ | Magic Tcl scripts that draw stage1, stage2 and fbnet and join them into the core, and the layout plot |
| top/ | the top-level netlist |
| benches/ | ngspice decks, one for each bench, and the command benches of the logic and the flow |
| sweeps/ | configurations for runs outside CI: the crossings and the datasheet's noise sweep |
| analysis/ | measurement scripts run after the benches (numpy, scikit-rf) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement scripts, with their inputs in tests/cases/, the Icarus benches of the logic in tests/logic/ and the planted faults in tests/faults/ |
| doc/ | the datasheet and its template, design notes, the design review, the design failures, the crossings and the model records |
