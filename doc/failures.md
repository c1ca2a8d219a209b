# Design failures

Each entry is a case where a block or bench missed, with its cause and fix.

## NF of 6.3 dB with the planned stage 1

With the planned 4 mA in 20 slices of 12/0.25 um and RS1 = 7 ohm, NF at tt was 6.3 dB and 7.4 dB at ss_hot (plain ngspice, ideal bias). M1 gave 64% of the output noise and RS1 12%. We moved to 6 mA in slices of 24 um, RS1 = 3 ohm and RF1 = 175 ohm, with 6 mA (not 7.5 mA) in stage 2 to stay within the power limit.

## Replica error against noise at the slice length

At L = 0.18 um the stage 1 replica error reached 17.5% at ff_cold, where D1 sits near 1.12 V while the replica sits at 0.9 V. At 0.25 um the error fell to 8.2% but NF at ss_hot rose to 5.61 dB. L = 0.2 um meets both (13.5% and 5.24 dB). The margin on both rows is small, so extraction may move either one.

## Replica error at a crossing of the ranges

At ff, 1.98 V, -40 C with high resistors (outside the locked corners) the stage 1 replica error reached 16.6% in 2 of 30 samples. D1 sits at 1.18 V there, 0.28 V above the pad, and the slice's drain sensitivity is about 0.35 per volt. Not mended yet, because a longer slice costs NF at ss_hot. The case is listed in `signoff/pending`.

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

## Match lost to the poly contact resistance

The res_generic_po model has no end resistance. With the kit's contact resistance over each end's contacts added to every res_generic_po of the first cut, ss_hot gave S11 -7.6 dB and S22 -7.3 dB, and RS1 grew from 3 to about 4 ohm. Every res_generic_po now carries its end resistance in the kit's r parameter (rcp1 over the contacts of each end, and the end poly), the resistors that carry a stage current are 12 and 16 um wide so the ends are a smaller share, and the circuit was re-centred with the ends in.

## Output impedance set by RL

With RL at 150 ohm and RF2 at 1.1 kohm, Zout at ss_hot was 115 ohm below 1 GHz (S22 -8.1 dB), and Zin 88 ohm. Every impedance scales with the resistor corner (+15% at ss_hot), so both were centred too high at tt (74 and 96 ohm). The global loop also works against the RF2 loop at the output. RF2 at 400 ohm now sets the output match, with RF1 at 150 ohm for the input.

## Re-centring attempts that missed

Single-corner `signoff sim` runs on variants of the cells, outside the repository, with the contact estimate and wire loads in. Figures are at ss_hot, the worst corner for each.

| attempt | S11 (dB) | S22 (dB) | NF (dB) | what missed |
|---|---|---|---|---|
| L1 = 0.25 um, 7 mA in stage 1, RF2 600 ohm | -7.95 | -7.95 | 5.60 | match and NF |
| RF2 450 to 550 ohm, RS2 10 to 13 ohm, RF1 150 to 165 ohm, 6 mA in each stage | -8.6 to -10.5 | -9.6 to -11.1 | 5.45 to 5.61 | NF over the 5.35 dB aim |
| slices 32 or 40 um wide in stage 1, 7 mA | -8.7 to -9.3 | -8.5 to -8.7 | 5.18 to 5.30 | S22 and bandwidth (1.67 GHz) |

The circuit that landed moves current from stage 2 to stage 1 (7 and 5 mA), keeps 24 um slices at L = 0.2 um in stage 1, shortens stage 2 slices to L = 0.2 um, and uses RF2 400 ohm, RF1 150 ohm, RS1 1.6 ohm and RS2 11.4 ohm.

## Bias-core mismatch

With 1.5/0.25 um beta-multiplier units the stage currents spread by 8.6% (one sigma) at tt over 30 samples. Units of 6/1 um gave 3.2%, and 8/1.33 um units with a mirror of 16/2 um units give 2.0% (stage 1) and 2.7% (stage 2), from the test-mode bench at tt with 30 seeds.

## Start-up current left with the larger core

The larger core runs nbias lower, which opens the weak pull-up of the start-up inverter further. The current left rose to 0.53% at ff_cold and 0.99% at ff, 1.98 V, -40 C with high resistors. The pull-up is now 0.42/16 um, which halves it (0.28% and 0.53%).

## Resistor ends drawn by the generator

The kit's generator puts the contacts of a res_generic_po 1.985 um from the body. That poly adds about 12 ohm to each end of an 8 um wide resistor, so an extracted end came to 22 ohm against 7 ohm of contacts. Both DRC decks pass with the contacts 0.5 um from the body, which every drawn res_generic_po now uses, and the estimate in the schematic carries the same 0.5 um.
