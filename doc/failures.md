# Design failures

Each entry is a case where a block or bench missed, with its cause and fix.

## NF of 6.3 dB with the planned stage 1

With the planned 4 mA in 20 slices of 12/0.25 um and RS1 = 7 ohm, NF at tt was 6.3 dB and 7.4 dB at ss_hot (plain ngspice, ideal bias). M1 gave 64% of the output noise and RS1 12%. We moved to 6 mA in slices of 24 um, RS1 = 3 ohm and RF1 = 175 ohm, with 6 mA (not 7.5 mA) in stage 2 to stay within the power limit.

## Replica error against noise at the slice length

At L = 0.18 um the stage 1 replica error reached 17.5% at ff_cold, where D1 sits near 1.12 V while the replica sits at 0.9 V. At 0.25 um the error fell to 8.2% but NF at ss_hot rose to 5.61 dB. L = 0.2 um meets both (13.5% and 5.24 dB). The margin on both rows is small, so extraction may move either one.

## Replica error at a crossing of the ranges

At ff, 1.98 V, -40 C with high resistors (outside the locked corners) the stage 1 replica error reached 16.6% in 2 of 30 samples. D1 sits at 1.18 V there, 0.28 V above the pad, and the slice's drain sensitivity is about 0.35 per volt. It was not mended then, because a longer slice cost NF at ss_hot. With the slices at 0.23 um and the NF won back by the larger Cin and the substrate taps, `make crossings` on commit 2d0f5e8 gives 12.5% at most over the three crossings (`doc/crossings.md`).

## Power-up settling longer than the bench

The first func and power benches measured at 500 to 600 ns after a 100 ns supply ramp. ID2 was still 4.4 mA against 6.0 mA, and the tone gain read 14.8 dB against 15.7 dB of S21. The gate bias networks (10 kohm with 8 pF) ring through the global loop and settle in about 1.5 us. Both benches now run for 2 us.

## Transmission gate too weak at ss, 1.62 V, -40 C

With its n-well on VDD, a 1/0.5 um pass pfet left the replica gate 46 to 90 mV short of VBk after 200 ns, because both halves of the gate sat below threshold. The pfet is now 4/0.15 um with its well tied to VBk, and settles within 1 mV in 19.5 ns.

## Beta multiplier with multi-finger devices

A single multi-finger device for the K = 8 side of the beta multiplier did not scale like eight copies of the unit in the kit's models (44% less current at ss, 85 C), and the bias current fell from cold to hot instead of rising. The K side is now eight repeated unit devices.

## Bench traps met

- `meas ... when` on the vectors of an `sp` analysis crashes ngspice 45 (segmentation fault). The band edge is found by the sparam script instead.
- ngspice in `ngbehavior=hsa`, which the sign-off tool sets, gave S21 0.9 dB lower than the default mode on the same netlist. Every design run is made in that mode.
- In that mode vector names keep their case, so the benches write lower-case node names for the figures' vectors.
- An nfet_01v8 whose width is passed as a parameter expression (w={W} with W = 30) runs 9% less current at ff_hot and 4% less at ss_hot than the same device with w=30 written out, and the same at tt (one operating point each, 30/0.18 um at VGS 0.8 V). A sweep of M1's width through a parameter gave 0.6 dB more S21 at ff_hot than the same width written out. Every cell and bench writes device sizes out, as the extraction does, and sweeps substitute the numbers into the text.
- `make schematic` ran each bench once a corner into one folder, and `signoff sim` empties its folder at each call, so only ff_hot was left for the datasheet's schematic column. Each bench now runs its five corners in one call.
- `signoff run signoff/neeband.toml --only faults` writes to the same folder as the full run and empties it first, so it removed the figures of the last `make signoff`. The full run was made again on commit 2d0f5e8, and the partial run is not used while a full run's figures are still needed.
- The stage 1 replica row over 30 seeds draws its mismatch per device of the netlist, so a layout change that adds or reorders devices draws other seeds for every device. Between two drawings at 0.22 um the mean moved from 9.5% to 10.4% and the worst sample from 12.6% to 14.7%. Its margin is read from the mean and sigma as well as the worst sample.

## Match lost to the poly contact resistance

The res_generic_po model has no end resistance. With the kit's contact resistance over each end's contacts added to every res_generic_po of the first cut, ss_hot gave S11 -7.6 dB and S22 -7.3 dB, and RS1 grew from 3 to about 4 ohm. Every res_generic_po now carries its end resistance in the kit's r parameter (rcp1 over the contacts of each end, and the end poly), the resistors that carry a stage current are 12 and 16 um wide so the ends are a smaller share, and the circuit was re-centred with the ends in.

## Output impedance set by RL

With RL at 150 ohm and RF2 at 1.1 kohm, Zout at ss_hot was 115 ohm below 1 GHz (S22 -8.1 dB), and Zin 88 ohm. Every impedance scales with the resistor corner (+15% at ss_hot), so both were centred too high at tt (74 and 96 ohm). The global loop also works against the RF2 loop at the output. RF2 at 400 ohm then took over the output match, with RF1 at 150 ohm for the input.

## Re-centring attempts that missed

Single-corner `signoff sim` runs on variants of the cells, outside the repository, with the contact estimate and wire loads in. Figures are at ss_hot, the worst corner for each.

| attempt | S11 (dB) | S22 (dB) | NF (dB) | what missed |
|---|---|---|---|---|
| L1 = 0.25 um, 7 mA in stage 1, RF2 600 ohm | -7.95 | -7.95 | 5.60 | match and NF |
| RF2 450 to 550 ohm, RS2 10 to 13 ohm, RF1 150 to 165 ohm, 6 mA in each stage | -8.6 to -10.5 | -9.6 to -11.1 | 5.45 to 5.61 | NF over the 5.35 dB aim |
| slices 32 or 40 um wide in stage 1, 7 mA | -8.7 to -9.3 | -8.5 to -8.7 | 5.18 to 5.30 | S22 and bandwidth (1.67 GHz) |

The schematic that came out of these attempts moved current from stage 2 to stage 1 (7 and 5 mA), kept 24 um slices at L = 0.2 um in stage 1, shortened stage 2 slices to L = 0.2 um, and used RF2 400 ohm, RF1 150 ohm, RS1 1.6 ohm and RS2 11.4 ohm. The drawn core then moved it again (the sections below): 7.5 and 4.5 mA, stage 1 slices at L = 0.18 um with RS1 1.0 ohm, RF1 160 ohm, RF2 372 ohm and RD 127.5 ohm.

## Bias-core mismatch

With 1.5/0.25 um beta-multiplier units the stage currents spread by 8.6% (one sigma) at tt over 30 samples. Units of 6/1 um gave 3.2%, and 8/1.33 um units with a mirror of 16/2 um units give 2.0% (stage 1) and 2.7% (stage 2), from the test-mode bench at tt with 30 seeds.

## Start-up current left with the larger core

The larger core runs nbias lower, which opens the weak pull-up of the start-up inverter further. The current left rose to 0.53% at ff_cold and 0.99% at ff, 1.98 V, -40 C with high resistors. The pull-up is now 0.42/16 um, which halves it (0.28% and 0.53%).

## Resistor ends drawn by the generator

The kit's generator puts the contacts of a res_generic_po 1.985 um from the body. That poly adds about 12 ohm to each end of an 8 um wide resistor, so an extracted end came to 22 ohm against 7 ohm of contacts. Both DRC decks pass with the contacts 0.5 um from the body, which every drawn res_generic_po now uses, and the estimate in the schematic carries the same 0.5 um.

## Noise and gain lost in the first drawn core

The first extraction of the drawn core (wire resistance and capacitance) gave, at ss_hot, S21 11.65 dB against 12.72 dB on the schematic, NF 5.98 dB against 5.25 dB, and S11 -8.52 dB. Shorting one group of extracted wire resistors at a time in a copy of the netlist showed where it went: the shared VSS strap between the stage 1 sources and the VSS pin cost 0.95 dB of S21 and 0.23 dB of NF, the G1 network 0.24 dB of NF, and the source connections inside the stage 1 slices 0.34 dB of S21 and 0.16 dB of NF. The diffusion contacts of a slice (the kit's 182 ohm per cut) alone add 4 to 9 ohm in series with each source resistor, which no schematic carries.

- The core's VSS strap now runs 30 um below the blocks on metal4 and metal5, with separate via4 squares, and its pin sits on metal4 in the channel between the stages. The effective return of the stage 1 resistors went from 0.96 to 0.56 ohm.
- The second drawing of stage 1 brought the G1 network from 4.7 to 1.5 ohm and D1 to G1 from 24 to 8 fF, and that of stage 2 the G2 network from 13.4 to 2.8 ohm and RFOUT from 150 to 89 fF.
- Stage 1's source resistors are now at the least drawn length (1.65 um), so that the slice contacts take the place of part of the body.

## A joined pin pair made by a wire end

The first core script drew its short joins with a wire helper that runs half a width past each end. At stage 2's right edge the TP extension ran 1 um into the block and touched the VB2 route inside it, and LVS of the core reported VB2 and TP shorted. Joins onto a block's pin now stop at the pin box.

## Via arrays read as one node

Magic's resistance extraction reads a contact array as one node. The first VSS strap joined metal4 and metal5 with one via4 area across the whole core, and the extraction gave the same return resistance with or without it. The strap now uses separate via4 squares on an 8 um pitch.

## Test-mode offset from the VB1 lane

On the extracted core at tt, twenty times the stage 1 replica current was 4.1% above the stage current with no mismatch. The bias mirror's current reaches the reference slice through 18.8 ohm of VB1 lane, while the test mux drives the replica's gate from the pin end of that lane, so the replica's gate sat 6.6 mV above the stage's. At ss_hot this adds to the drain offset (9.9% with no mismatch). The lane is now wide metal from the pin to the reference.

## Transients too slow on the extracted core

With about 7,800 wire resistors in the extracted core, one compression run took 834 s and the power-up run did not finish in 15 minutes. ngspice's KLU solver and a maximum step of 20 ps (compression) and 200 ps (power-up, whose tone starts at 1.6 us) brought them to about 90 s each. On the schematic the two changes moved the input P1dB by 0.02 dB and the power-up gain by 0.01 dB. The noise bench keeps the default solver, because KLU breaks .noise. The test-mode deck keeps it too: with KLU one of its runs took 7 to 10 minutes, against 12 s with the default solver. Timed at tt on one run each, KLU is faster for compression (73 against 239 s), power-up (252 against 490 s), power (401 against 460 s with 30 mismatch samples) and start-up (100 against 245 s). It was then dropped from the power and start-up decks: in a CI run, the power runs at ss_hot with mismatch took over 15 minutes each with KLU on that run's extraction of the core, against 47 s for one of them with the default solver, while the earlier runs of the same deck had taken about a minute. That run's extraction, from the same layout script, named and ordered the pieces of the resistor network differently from the earlier extractions, and KLU's time follows the netlist.

## Stage lengths against the test rows

On the extracted core at ss_hot, with the other sizes fixed, a shorter stage 1 slice lowers NF (L = 0.2, 0.18 and 0.15 um gave 5.52, 5.38 and 5.11 dB) and a shorter stage 2 slice improves S22. Both raise the replicas' drain sensitivity. With six mismatch seeds, stage 2 at L = 0.15 um gave a stage 2 replica error of 14.2% at ff_cold, which 30 seeds would take over the limit, so stage 2 stays at 0.2 um. Stage 1 at 0.18 um gave 12.6% at most (six seeds) and was taken for the noise figure.

## Stage 1 gates contacted at both ends

The G1 network of the drawn core is 4.16 ohm, with each two-finger slice device contacted at one end of each finger. Drawn as single-finger devices, contacted at both ends, it fell to 2.23 ohm (`make wiring`), but at ss_hot on the extracted core NF moved only from 5.43 to 5.42 dB, while the extra drain strips loaded D1: the bandwidth fell from 1.88 to 1.72 GHz and S11 from -8.28 to -7.89 dB, a miss. Stage 1 keeps the two-finger devices. The runs were single-corner `signoff sim` runs of the noise and sparam benches on a copy of the repository with `fet_nf 1` in layout/stage1.tcl.

## Stage 1 replica error at ff_cold on the extracted core

The first full run on the extracted core (`make signoff`, RD 121 ohm) missed test_stage1 with 15.44% at ff_cold (sample 30 of 30). At ff_cold D1 sat at 1.085 V, 0.185 V above the pad, and the 30 samples had a mean of -10.3% and a standard deviation of 2.6%, while at ss_hot (D1 at 0.668 V) the mean was +7.6%. The drain offset moves the error in opposite directions at the two corners, so D1 is now centred at 0.87 V at tt rather than at the pad's 0.9 V. RD went from 121 to 127.5 ohm (126 ohm was also tried). In single-corner runs on a copy of the repository, test_stage1 over the 30 seeds came to 14.17% at ff_cold and 13.58% at ss_hot, and NF at ss_hot moved from 5.434 to 5.440 dB.

## NF over mismatch on the extracted core

The nf_mismatch row (the specification's 5.5 dB over 30 seeds at tt and ss_hot) was missed at ss_hot by the cores before this release. NF at ss_hot on the extracted core, from `signoff sim` runs of the noise bench and the `make signoff` runs named in each section above:

| attempt | NF at ss_hot, nominal | worst of 30 samples | what else moved |
|---|---|---|---|
| first drawn core | 5.98 dB | not run | S21 11.65 dB |
| second drawing of the blocks, VSS strap on metal4 and metal5 | 5.72 dB | not run | |
| re-centred for the drawn core: stage 1 at 7.5 mA and L = 0.18 um, RF1 160 ohm, RF2 372 ohm | 5.43 dB | 5.50 dB | |
| stage 1 gates contacted at both ends | 5.42 dB | 5.48 dB | S11 -7.89 dB, a miss |
| D1 centred at 0.87 V (RD 127.5 ohm), the circuit that landed | 5.44 dB | 5.51 dB | test_stage1 met |

About 16% of the output noise at ss_hot comes from the wire resistance of the extracted core, spread over the G1 network, the VSS strap and S2, and no single group holds more than 6.3%. The row was listed in `signoff/pending` until the compact core with substrate taps and the larger Cin, which meets it with 5.40 dB as the worst of 30 samples at ss_hot (`make signoff` on commit 2d0f5e8).

## Compression run stopped at a source breakpoint

At the crossing ss, 1.98 V, -40 C with high resistors (`make crossings`), the compression run on the extracted core stopped at 160 ns, its stop time and the last breakpoint of the stepped source, with "timestep too small" on an S2 node, so P1dB was not measured. Moving the stop to 161 ns mended that corner, but then ss_hot stopped the same way at 80 ns, another breakpoint. Gear integration stopped at 100 ns at the crossing. The envelope is now a pwl() inside the B source, which sets no breakpoints, and every corner runs through. Against the runs that finished before, P1dB moved by 0.001 dB at ss_hot.

## Cascode as wide as the plan's three times M1

With Mc at 72/0.15 um (three times the 24 um M1 of the drawn core), the cascoded schematic lost a quarter of its bandwidth, because every Mc drain strip and Mc's gate-drain overlap sit on D1. On the schematic with every other size fixed, Mc at 36, 48, 72 and 96 um gave 2.92, 2.63, 2.20 and 1.90 GHz at tt and 2.31, 2.05, 1.69 and 1.45 GHz at ss_hot, with S11 at ss_hot going from -8.07 to -5.73 dB. Mc is 36/0.15 um, which still leaves its VDS - VDSAT at 0.115 V at ff_hot. The runs were `signoff sim` runs of the sparam bench on copies of the cells outside the repository.

## VC1 from a device in triode

The first cascode bias stacked a diode-connected Mc copy on an nfet whose gate sat on VC1, so that the lower device ran in triode and set M1's drain. M1's drain then followed the triode resistance, which rises hot while the constant-gm current also rises: it sat at 0.15 V at ss_cold and 0.30 V at ff_hot, and M1's VDS - VDSAT was 0.054 V at ss_cold. A res_high_po under the diode instead gives a drop of the bias current times a resistor of the beta multiplier's kind, which follows the slices' overdrive. M1's drain now spans 0.20 to 0.29 V over the five corners and both margins stay above 0.11 V on the schematic. A stacked copy whose lower device has its gate on VB1, as first planned, has no defined drain voltage: at its share of the current it either drops into triode or lets its drain run up.

## Longer stage 1 slices against NF

With the cascode, M1's length no longer sets the replica error, so longer slices were tried for their lower flicker noise. At L = 0.25 um (30 and 36 um wide) NF at 1 GHz rose by 0.5 to 0.6 dB at every corner on the schematic (5.30 to 5.38 dB at ss_hot and ff_hot), and NF at 100 MHz rose too. At 0.22 um it rose by 0.3 dB. M1 stays at 0.18 um and was widened from 24 to 36 um instead, which lowered NF by 0.1 dB at 1 GHz and 0.15 dB at 100 MHz and cost 3% of bandwidth.

## Input match with the cascode

The cascode removes M1's gate-drain Miller capacitance from the input. In the drawn core that capacitance pulled the real part of Zin down as the frequency rose (86 to 65 ohm from 50 MHz to 1.5 GHz at ss_hot on the schematic). Without it the real part follows the global loop gain, which falls with the D1 pole, so Zin rose from 72 to 95 ohm over the band at ss_hot and S11 there came to -8.1 dB on the schematic, against -9.7 dB before. In the cascoded circuit, stage 2's source resistors went from 11.4 to 13 ohm (more global loop gain, which also gave back bandwidth) before it was drawn.

## Cascoded core drawn into today's floorplan

The cascoded stage 1 (M1 36/0.18 um, Mc 36/0.15 um on VC1, 11 pF of MIM on VC1, RS2 13 ohm, RL 200 ohm, RD 124 ohm) was drawn into the present core and passed DRC and LVS (`signoff run signoff/core.toml`, SIGNOFF PASS core, its layout fault caught). On its extraction, single-corner `signoff sim` runs of the sparam and noise benches gave S11 -6.09 dB at ss_hot, -6.74 dB at ss_cold and -8.13 dB at tt, against -8.32 dB at ss_hot for the landed core, so the circuit was not landed. S21 was 11.84 dB at ff_hot (10.16 dB for the landed core), and NF 5.39 dB at ss_hot and 5.52 dB at ff_hot.

Without M1's gate-drain Miller capacitance the real part of the input impedance follows the global loop gain, which falls with the D1 pole. At ss_hot the parallel input resistance rose from 76 ohm at 50 MHz to 129 ohm at 1.5 GHz on the extraction. Runs on edited copies of the extracted netlist at ss_hot showed that no single group of wires holds the loss (shorting each group in turn moved S11 by at most 0.6 dB, all wires together by 1.5 dB). The circuit's own knobs trade S11 against NF at about 0.15 dB of NF for each dB of S11. RF1 down to 17 um reached S11 -8.03 dB with NF 5.68 dB, and a 150 fF capacitor from D1 to G1, which puts a Miller term back, reached S11 -8.45 dB with NF 5.74 dB and S21 11.95 dB. Wire resistance carries 14.8% of the output noise at ss_hot (the VSS return 5.9%, the G1 network 4.0%), so the cascode needs the shorter returns and gate network of a compact core before it can meet S11 and NF together.

The same edited netlists give an estimate for a compact core. With the wires of the VSS return and the G1 network shorted (an optimistic stand-in, since it also removes the slice resistors' VSS contacts), NF at ss_hot fell to 4.93 dB but S11 stayed at -6.05 dB, and with the 100 fF Miller capacitor added S11 reached only -7.02 dB with NF 5.11 dB. The input match of the cascoded amplifier therefore needs more global loop gain at 1.5 GHz, or another input network, and not only a shorter layout.

## Layout loss left after the compact core

The compact core (stage 2's slices beside stage 1's, fbnet at S2, both gate ends contacted) lost 0.87 dB of S21, 32% of bandwidth and 0.46 dB of NF at tt against the schematic, and the reflections at 1.5 GHz at ss_hot moved by 0.066 (S11) and 0.034 (S22). The old core with the same slices lost 0.89 dB, 29% and 0.53 dB. The S2 feed fell from 17.5 to 12.2 ohm, and with it RF1's extracted value, so part of the gain that the old S2 wire had kept is gone as well. The runs were single-corner `signoff sim` runs of the sparam and noise benches at tt, ss_hot and ff_hot with and without `--schematic`.

Copies of the extracted netlist at tt, edited one group at a time and run through the same decks, show where the loss sits:

- Without any wire capacitance S21 was 12.50 dB and the bandwidth 2.63 GHz (12.09 dB and 2.00 GHz as extracted). No group holds most of it. D1's own wiring (153 fF, of which 112 fF couple D1 to the stage 1 source nodes inside the slice devices) was worth 13% of bandwidth, G2's (82 fF to VSS, 78 fF to S2, 35 fF to RFOUT) 10% and G1's 5%.
- Without any wire resistance S21 was 12.72 dB. Shorting the VSS wires gave 0.71 dB and the stage 1 source nodes 0.57 dB, but most of both is the first step from each device terminal, through the kit's contacts. At the VSS end of a stage 1 slice resistor that step is about 9.7 ohm, against 6.5 ohm that the schematic carries for the contacts and the end poly.
- Between the transistor and the resistor of one stage 1 slice the extraction gave 18.9 ohm, 11 to 12 ohm of it from the finger terminals to their source strips. A second contact column on each outer source strip brought that to 11.4 ohm and S21 up by 0.14 dB. Drawing the strip contacts as separate cuts with wider gaps changed nothing (19.6 ohm).

Wire resistance now carries 14% of the output noise at tt (17% in the old core): the VSS wires 5.3%, the G1 network 3.3%, the stage 1 source nodes 1.6% and S2 1.4%. The layout budget is not met, and the remaining terms are inside the slice devices and the kit's contacts rather than in the routing between the blocks.

## Layout loss left after the redrawn core

The drawn core of this release loses 0.64 dB of S21, 29% of bandwidth and 0.30 dB of NF at tt against its schematic, and 0.37 dB of NF and 0.056 of abs(S11) at 1.5 GHz at ss_hot (`doc/design.md`, "Layout"). Copies of the extracted netlist at tt from `make signoff` on commit 2d0f5e8, rerun through the sparam deck with one group scaled by 0.001, show where it sits (extracted as drawn: S21 12.77 dB, bandwidth 1.97 GHz):

- Without any wire capacitance S21 is 13.11 dB and the bandwidth 2.66 GHz. The capacitance of D1, CC and F2 alone is worth 0.29 GHz and that of G2 0.19 GHz. Most of D1's share is inside the slices: the extraction gives about 5.5 fF between a stage 1 slice's drain and source nets in the devices themselves, and the strap adds 0.65 fF a slice. Cc's bottom plates put 55 fF from CC to VSS.
- Without any wire resistance S21 is 13.07 dB. At ss_hot wire resistance carries 8.6% of the output noise: the G1 network 2.8%, which the extraction puts mostly in the finger poly (its gate node at the middle of each finger, 1.68 ohm of the network's 1.75 ohm), the VSS returns 1.7%, S2 1.1% and RFIN 0.6%.

The bandwidth is the largest miss. Shorter D1 wiring cannot win it, since the drain-source capacitance of the slice devices and Cc's bottom plates are the kit's own, and a smaller Cc would cut the gain that the Cc divider passes to G2. The loss is recorded against its budget and left there.

## Wiring targets under the contact floor

The G1 network came to 1.97 ohm, the stage 1 return 0.47 ohm and the stage 2 return 1.24 ohm (`make wiring`), against targets of 1.5, 0.25 and 0.6 ohm. The extraction puts each finger's gate node at the middle of its poly, so a 3 um stage 1 finger has 537 ohm at each end even when contacted at both ends, and the 160 fingers alone give 1.68 ohm. The first step at the VSS ends of the slice resistors is 0.34 ohm for stage 1 and 1.08 ohm for stage 2. Each target lies under that floor, which only narrower fingers or wider resistors would lower. The redraw cut the G1 network from 4.16 ohm and the G2 network from 2.82 ohm, both by contacting every gate at both ends.

## Faults met while drawing the compact core

- The RFIN via stack first stood 1.0 um from the Cin bottom plate (capm.2b, capm.11). The left margin of the core is now 8 um, which puts it 2.3 um away.
- The via3 that joins fbnet's S2 strap to stage 2's S2 pin overlapped fbnet's own via3 under CF1 (via3.1, via3.2). It now covers the half of the strap beside it.
- With fbnet turned half round, the extraction lists RF1 with its RFIN end first, and `analysis.wiring` refused the netlist. It now finds RF1 as the resistor between S2 and RFIN in either order.
- A metal4 copy of the S2 strap beside the G2 bus added 9 fF of G2 to S2 and took only 0.2 ohm off the S2 feed, which is in series with RF1. It was removed.

## Cascoded stage 1 against the plain slice, on the schematic

Both slices were sized on the schematic, side by side, with the same estimated wire loads of the compact core in copies of the cells (G1 network 1.5 ohm and 40 fF, stage 1 return 0.25 ohm, the slice source contacts at 182 ohm a cut, D1 0.3 ohm and 80 fF, G2 network 1.5 ohm, stage 2 return 0.6 ohm, S2 feed 3 ohm, RFOUT 60 fF, RFIN 30 fF), D1 centred at 0.9 V at tt, from `signoff sim --schematic` runs of every bench at the five corners and 30 seeds on the test rows, the NF rows and the headroom. The cascoded slice lost, for its stack.

The cascoded slice had M1 and Mc1 both 36/0.15 um (nf=12), VC1 from an 18/0.15 um diode on a 2.85 x 11.5 um res_high_po fed with 187.5 uA from the bias mirror, 11 pF of MIM on VC1, a VB1 clamp to VC1 for power-up and RF1 at 122 ohm. Every RF row met its five-corner target (S21 12.77 dB, bandwidth 2.28 GHz, S11 -10.40 dB, S22 -9.65 dB, NF 4.96 dB, stage 1 replica error 7.55%). Over 30 seeds of the power bench at ff_hot, Mc1's VDS - VDSAT had a mean of 0.128 V, a sigma of 30 mV and a worst sample of 0.067 V, so the stack misses 0.1 V with 3 sigma to spare by about 63 mV, and a 30-seed headroom row would fail. D1 spreads by 27 mV (one sigma) at ff_hot, because the stage current spreads by 2.8% through the reference slice and the bias mirror and the cascode no longer pulls D1 back. M1 at ss_cold (mean 0.120 V, sigma 6 mV) leaves no room to lower VC1, because the drop of the VC1 resistor rises by 45% from ss_cold to ff_hot while M1's VDSAT rises by only about 47 mV.

- RF1 at 160 ohm gave S11 -7.77 dB at ss_hot, from the lost Miller capacitance of M1. 140, 131 and 122 ohm gave -8.87, -9.56 and -10.38 dB with NF at ff_hot of 4.73, 4.84 and 4.97 dB.
- Mc1 at 48/0.15 um, with the VC1 diode at 24 um, took 15 mV off Mc1's VDSAT but cost 0.2 GHz of bandwidth and 0.8 dB of S11 at ss_hot, and the stack still missed by about 50 mV (Mc1 mean 0.139 V, worst 0.078 V at ff_hot).
- With the VC1 resistor at 11 um instead of 11.5 um, Mc1 kept 11 mV more at ff_hot, but M1 at ss_cold fell to a worst sample of 0.098 V.

The stack would close only with a smaller spread of D1, which needs a bias mirror and reference of lower mismatch at a cost in power and area, or with more D1 at ff_hot, which moves D1 off 0.9 V at tt. The plain slice was drawn instead (doc/design.md, "Stage 1 slice").

## Plain stage 1 slice off the bin edge, on the schematic

The plain slice was sized with the same wire estimates. The S11 and NF figures below are at ss_hot and ff_hot, the replica error is the worst of 30 seeds at ff_hot.

| attempt | S11 (dB) | NF (dB) | stage 1 replica | what missed |
|---|---|---|---|---|
| 24/0.18 um, the landed sizes | | | 21.3% | S21 10.73 dB at ff_hot, from the bin edge |
| 24/0.21 um, RS1 unit 20 ohm, RF1 160 ohm, RS2 11.4 ohm | -9.17 | 5.24, 5.26 | 13.2% | replica over the 12% aim |
| 30/0.21 um (nf=10) | -8.93 | 5.16, 5.17 | not run | S11, from M1's gate capacitance |
| 36/0.21 um (nf=12) | -8.56 | 5.15, 5.15 | not run | S11 and bandwidth |
| 24/0.22 um | -9.07 | 5.32, 5.34 | 12.1% | NF and replica |
| 24/0.23 um | -8.95 | 5.40, 5.42 | 11.2% | NF and S11 |

A longer M1 lowers the replica error but adds gate capacitance, which sets S11 at 1.5 GHz (Zin near 62 - j40 ohm at ss_hot), and costs NF. A wider source resistor (lower RS1) wins back NF and a little S11 for about 0.2 points of replica error a step, and a larger RS2 moves S11 against S22 at no NF cost, so the slice is 24/0.225 um with RS1 units 30 um wide, RF1 166 ohm and RS2 12.5 ohm.

## Stage 1 at 0.21 um against the replica at ff_hot, on the extraction

The slice drawn at 24/0.21 um met S21 at ff_hot on the compact core (11.48 dB), but over 30 seeds of the test-mode bench at ff_hot the stage 1 replica error reached 15.9% (mean 11.4%, sigma 2.0%), over the specification's 15%. D1 sits at 0.55 V there against the pad's 0.9 V: VDD is 1.62 V and the constant-gm bias runs stage 1 at 9.35 mA against 7.37 mA at tt. The other corners stayed under 12% (ss_hot 11.9%, ff_cold 10.0%). The run was `signoff sim signoff/neeband.toml` of every bench at the five corners on the compact core of commit 2ae71bd.

- At 0.20 um NF at ss_hot fell from 5.52 to 5.45 dB and at ff_hot from 5.46 to 5.38 dB, but the nominal replica error at ff_hot rose from 10.9% to 11.9%, so it was not tried over the seeds.
- At 0.22 um the worst of 30 seeds at ff_hot was 12.6% (mean 9.5%, sigma 1.9%), at a cost of about 0.06 dB of NF at the hot corners. Once the source paths, the G1 side and Cin were redrawn (below), the same run gave 14.7% (mean 10.4%, sigma 2.2%): D1 sat 6 mV lower, the slices lost about 4 ohm of source resistance, and the seeds fell on other devices of the new netlist.
- At 0.23 um the worst was 13.8% (mean 9.4%), and with RD shortened to lift D1 by 8 mV at 0.22 um 14.4% (mean 10.0%). The slice is drawn at 0.23 um with RD at 120 ohm, which leaves the replica more than a point under the limit for about 0.07 dB of NF at the hot corners. The 12% aim is not met. The spread over the seeds (2% one sigma, the VT mismatch of one slice) alone takes the worst of 30 about 4 points over the mean, and the mean is the drain sensitivity of a slice times 0.34 V between D1 and the pad.
- A W/NF of 3 um is also a bin edge of the kit. A one-off sweep of the slice at 2.99, 3.0 and 3.01 um fingers (L 0.21 and 0.22 um, tt, ss_hot and ff_hot) showed gds within 1.3% across it, so the fingers stay at 3 um.

## S11 and NF at ss_hot on the compact core

With the slice at 0.21 um the compact core missed S11 at ss_hot (-7.68 dB, the specification's -8 dB) and met NF there only within 0.02 dB (5.52 dB, 5.5 dB), while the schematic gave -9.18 and 5.02 dB. The parallel input resistance was 94 to 97 ohm from 50 MHz to 1.5 GHz and the input capacitance 0.92 pF (0.75 pF on the schematic). Each attempt below is a single-corner run of the sparam and noise benches at ss_hot and ff_hot on the extraction, `--samples 0`.

| attempt | S11 at ss_hot | NF at ss_hot | NF at ff_hot | what it cost |
|---|---|---|---|---|
| as drawn, RF1 166 ohm | -7.68 dB | 5.52 dB | 5.46 dB | |
| RF1 150 ohm (l 21.45 um) | -8.43 dB | 5.65 dB | 5.60 dB | 0.12 dB of NF, S21 at ff_hot 11.21 dB |
| RS1 units 16 um wide (15 ohm) | -7.61 dB | 5.57 dB | 5.53 dB | the taller slice added more than the lower RS1 saved |
| RS1 units 20 um wide (12 ohm) | -7.64 dB | 5.57 dB | 5.53 dB | the same |
| Cin of four 20 um units (3.2 pF) | -7.35 dB | 6.02 dB | 6.06 dB | S21 fell by 1 dB |
| RS2 units 16.7 um long, on the netlist only | -7.83 dB | 5.53 dB | | S21 at ss_hot 11.82 dB, S22 -8.52 dB |

Copies of the extracted netlist at ss_hot with one group of wires scaled by 0.001 and rerun through the same decks gave where the loss sat: all wire resistance 0.23 dB of NF and 0.85 dB of S11, all wire capacitance 0.22 dB and 1.0 dB, the G1 capacitance 0.12 dB and 0.37 dB. Wire resistance carried 11.6% of the output noise (VSS 4.3%, the G1 network 2.9%, the slice source nets 1.4%, S2 1.1%). CF1 from 0 to 20 fF moved S11 by under 0.02 dB.

The Cin run gave the cause that mattered most. G1's own capacitance on the extraction, the gate, the Miller term and the wires together, is about 0.86 pF, so the four Cin units (6.4 pF) passed only 0.88 of the input voltage to the gates, and everything after G1 was referred to the input through that divider. On the schematic, with less G1 capacitance, the divider had looked harmless. Eight units (12.8 pF) took NF at ss_hot from 5.58 to 5.32 dB with the 0.22 um slice, and S21 up by 0.57 dB, for 0.07 GHz of bandwidth at ss_hot.

The wiring was redrawn in three parts at the same time (S11 and NF at ss_hot, from -7.68 dB and 5.52 dB each):

- A second row of poly contacts at each end of the slice resistors and an mcon column over the second source contact column of the slice transistors cut about 4 ohm from each slice's source path: -7.71 dB, 5.50 dB. Shortening the end poly to 0.2 um would save another 1.2 ohm a end, but it lowers RS1 itself, and it was not taken.
- The G1 band on metal4 alone over one via stack a gate rail, one rail shared by two neighbouring slices, and the lanes narrowed where the Cin straps cross them, took 31 fF off G1 and the G1 network from 1.97 to 1.84 ohm: -7.78 dB, 5.49 dB.
- A wider S2 link and RFIN run took 2.4 ohm off RF1's branch and the VSS pin moved below stage 1: -7.78 dB, 5.53 dB. The S2 and RFIN wiring acts as part of RF1, so it trades NF for S11 at the circuit's own rate, about 0.14 dB of NF a dB of S11.

Together they took S11 at ss_hot to -7.89 dB and NF to 5.29 dB with the eight Cin units and the 0.22 um slice. In the extraction each device row's bulk was one node, joined to the next through the substrate at the pwell sheet resistance, so the middle devices of a stage 1 slice had their bulk up to 100 ohm from the VSS pin. Tap rows between the four devices of every slice, tied to VSS by metal in every slice, took that to 9 to 19 ohm and moved NF at ss_hot by -0.07 dB, S11 by -0.21 dB and S22 by -0.52 dB (at 0.23 um, RF1 166 ohm: -7.97 dB and 5.28 dB). RF1 then sets the split: 155 ohm gave -8.41 dB and 5.35 dB at ss_hot, 5.22 dB at ff_hot. The targets of -9 dB of S11 and 5.3 dB of NF are not met together. On this core RF1 trades them at about 0.14 dB of NF a dB of S11, so S11 at -9 dB would put NF at about 5.44 dB, and NF at 5.3 dB would put S11 at about -8.0 dB.
