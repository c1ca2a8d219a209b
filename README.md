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
| stage1 | Cin (four 28 um MIM units), RB1, M1 as 20 slices (nfet_01v8 24/0.18 um with a 20 ohm source resistor each), RD, reference and replica slices | RFIN D1 VB1 REPG1 TP VDD VSS |
| stage2 | Cc (four 28 um MIM units), RB2, M2 as 20 slices (nfet_01v8 20/0.2 um, 228 ohm each to VSS from S2), CS2, RL, RF2, reference and replica slices | D1 F2 RFOUT S2 VB2 REPG2 TP VDD VSS |
| fbnet | RF1 parallel CF1 | S2 RFIN |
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

Every locked transistor row is met on the extracted core at the first four locked corners. The locked limits have since gained a fifth corner, ff_hot (ff, 1.62 V, 85 C, low resistors and capacitors), where this core misses S21 (10.16 dB), the power-up gain (10.10 dB), NF (5.60 dB) and the stage 1 replica error (28.2%), each listed in `signoff/pending` with its figure (`signoff sim signoff/neeband.toml BENCH --corner ff_hot` on the extracted core). The ff_hot column of the table below comes from the `.ci/run` on a clean clone of commit d5a52b8 (the same extracted core, 30 mismatch samples on the test rows); the other columns are from the runs named next. The extracted columns come from `make signoff` on commit c4c28d5 (2026-12-23), whose figures agree within 0.1% with those of the same run on commit 5ccdc9f, before the power and start-up decks dropped KLU: the core extracted by Magic with wire resistance and capacitance, bias and testmux as schematics. The schematic columns come from `make schematic` on commit 5ccdc9f, which runs every bench at the same corners on the schematic netlists, so the cost of the layout can be read across. The worst corner is the corner of the worst extracted value, and test-mode figures are the worst of 30 mismatch samples at each corner.

| row | limit | tt, extracted | worst of four, extracted | worst corner | ff_hot, extracted | tt, schematic | worst of four, schematic | status |
|---|---|---|---|---|---|---|---|---|
| S21 at 500 MHz | at least 11 dB | 11.95 dB | 11.92 dB | ss_cold | **10.16 dB** | 12.84 dB | 12.77 dB | met at four corners, missed at ff_hot and listed in `signoff/pending` |
| -3 dB bandwidth | at least 1.5 GHz | 2.14 GHz | 1.85 GHz | ss_hot | 2.40 GHz | 3.00 GHz | 2.56 GHz | met |
| largest S11, 50 MHz to 1.5 GHz | at most -8 dB | -9.67 dB | -8.32 dB | ss_hot | -9.05 dB | -11.31 dB | -9.73 dB | met |
| largest S22, 50 MHz to 1.5 GHz | at most -8 dB | -10.86 dB | -8.65 dB | ss_hot | -12.17 dB | -12.06 dB | -9.37 dB | met |
| smallest Rollett K, 1 MHz to 10 GHz | above 1 | 6.93 | 6.51 | ss_hot | 8.51 | 6.39 | 5.94 | met |
| NF at 1 GHz | at most 5.5 dB | 4.69 dB | 5.44 dB | ss_hot | **5.60 dB** | 4.13 dB | 4.83 dB | met at four corners, missed at ff_hot and listed in `signoff/pending` |
| input P1dB at 1 GHz | at least -22 dBm | -16.4 dBm | -19.3 dBm | ss_cold | -13.7 dBm | -17.3 dBm | -20.4 dBm | met |
| test mode, stage 1 replica error | at most 15% | 6.5% | 14.2% | ff_cold | **28.2%** | 7.3% | 15.2% (ss_hot) | met at four corners, missed at ff_hot and listed in `signoff/pending` |
| test mode, stage 2 replica error | at most 15% | 4.6% | 10.3% | ff_cold | 11.2% | 4.8% | 8.9% | met |
| power in normal mode | at most 24 mW at tt | 22.5 mW | | tt only | | 22.6 mW | | met |
| power-up from 0 V, gain of a 500 MHz tone | at least 11 dB | 11.88 dB | 11.85 dB | ss_cold | **10.10 dB** | 12.78 dB | 12.71 dB | met at four corners, missed at ff_hot and listed in `signoff/pending` |
| phase margin, global and RF2 loops | at least 45 deg | 180 deg | 180 deg | all | 180 deg | 180 deg | 180 deg | met (loop gain peaks at -5.8 dB, ff_cold) |
| bias after start-up over operating point | 0.95 to 1.05 | 1.000 | 1.000 | all | 1.000 | 1.000 | 1.000 | met |
| start-up current left | at most 1% | 0.12% | 0.28% | ff_cold | 0.029% | 0.12% | 0.28% | met |
| model S21 against transistors at 1 GHz | at most 0.5 dB | 0.021 dB | 0.035 dB | ss_hot | 0.018 dB | | | met, model against extracted |
| IIP3 of the model at 1 GHz (stretch) | at least -10 dBm | -6.4 dBm | -9.4 dBm | ss_cold | -4.2 dBm | | | met, model |
| logic bench failures | 0 | 0 | | | | | | met, Icarus |
| outputs unknown or not in normal mode after reset, pins undriven | 0 | 0 | | | | | | met, Icarus |
| flow: worst setup or hold slack, slow corner, 5% derate | at least 0 ns | 0.896 ns | | | | | | met, routed test_ctrl |
| flow: worst setup or hold slack, fast corner, 5% derate | at least 0 ns | 0.316 ns | | | | | | met, routed test_ctrl |
| flow: routed DRC and antenna violations | 0 | 0 | | | | | | met, routed test_ctrl |

The model rows come from the model bench of `make signoff` on commit c4c28d5, which simulates the transistors at each corner, fits the Verilog-A model to them and runs it. The logic and flow rows have no corner. They come from the same run (the flow with its own slow and fast Liberty corners), and agree with the `signoff sim` runs made when the test logic was added. The datasheet, `doc/datasheet.md`, gives every figure over the four corners with its source, and `doc/model_records.md` the longer records on the model.

Our own rows, from the same runs as the transistor rows:

| row | limit | tt, extracted | worst, extracted | worst corner | status |
|---|---|---|---|---|---|
| M1 VDS - VDSAT | at least 0.1 V | 0.74 V | 0.48 V | ss_hot | met |
| M2 VDS - VDSAT | at least 0.1 V | 0.73 V | 0.45 V | ss_hot | met |
| power over 30 mismatch samples | at most 24 mW | 23.5 mW | | tt (ss_hot 18.8 mW) | met |
| NF over 30 mismatch samples | at most 5.5 dB | 4.75 dB | 5.51 dB | ss_hot | missed by 0.006 dB in 2 of 30 samples, listed in `signoff/pending` |
| S22 over 30 mismatch samples | at most -8 dB | -10.71 dB | -8.53 dB | ss_hot | met |

On the schematic the stage 1 replica error reaches 15.2% at ss_hot, which the extracted core, the netlist that is signed off, meets with 13.6%. The operating point, noise contributors, test-mode spread and wire resistances are in `doc/design.md`, and each design failure with its cause and fix in `doc/failures.md`.

`doc/sparam_tt.png` shows the S-parameters and K at tt on the extracted core. It was made by `make sparam` on commit 5ccdc9f and is replaced by running that target again. `doc/layout.png` shows the drawn core (`make layout-plot`).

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
make datasheet # doc/datasheet.md and its curves from the last make signoff, outside CI
make touchstone # build/touchstone/neeband_CORNER.s2p at each locked corner, outside CI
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
