Design review
=============

The plan went through two reviews before design work. Each took only the requirements and the plan, and worked concrete cases through the plan without a simulator. The first cut was then reviewed by reading its cells, benches and run folders, with a few single-corner runs on copies of the cells. The table keeps each failing case, its severity, the fix and the run or test that now covers it. Rows 1 to 9 are from the first review, rows 10 to 12 from the second, rows 13 to 18 from the review of the first cut, rows 19 to 25 from the review of the drawn core, rows 26 to 29 from the review of revision 4 of the plan, rows 30 to 34 from a fresh review of the cascode as sized, rows 35 to 41 from the review of the cascode attempt, rows 42 to 46 from the review of revision 5, row 47 from the plain slice on the landed extraction, rows 48 to 51 from the review of the stage 1 change and row 52 from a run of the extracted core with larger pads and ground inductance. Figures named in the last column are printed by ``signoff run signoff/neeband.toml`` and ``signoff run signoff/core.toml``.

.. list-table::
   :header-rows: 1
   :widths: 30 12 33 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Stage 2 DC-coupled to D1 and self-biased by RF2 has a gate pinned near 0.9 V, so gm2 is 25 to 35 mS, S21 at tt is 8 to 12 dB and ID2 moves by half over the supply.
     - blocks S21, function, P1dB
     - M2's gate is AC-coupled through Cc and biased from its own reference slice (VB2). RF2 runs from RFOUT to D1.
     - sparam and func rows at every corner; the operating-point figures of the power bench at every corner
   * - A 40 pF global-loop DC block has its corner at 20 to 30 MHz, so S11 at 50 MHz is -7.3 to -9.4 dB and K falls to 0.87 near 2.6 MHz at ff_cold.
     - blocks s11_max, k_min
     - The DC block moved into the gate (Cin against RB1). RF1 is DC-coupled from S2 to RFIN.
     - s11_50m_db and k_min from 1 MHz at ff_cold (-20.2 dB and 8.0)
   * - With 4 mA in 120 um, gm1 is 28 to 36 mS and NF at ss_hot is 5.2 to 6.3 dB.
     - blocks nf_1g
     - Stage 1 runs 6 mA in 480 um (gm1 75 mS at tt), RS1 is 3 ohm, RF1 175 ohm. The slice length is 0.2 um (see row 10).
     - nf_1g at ss_hot; the noise bench prints the main contributors
   * - Transmission gates in the replica current path drop 0.3 V at 1.62 V.
     - blocks test rows
     - Replica drains are wired to TP, and the mux switches only the replica gates.
     - test rows at every corner with 30 seeds
   * - Replica budget left out the drain offset and resistor mismatch.
     - blocks test rows
     - Unit resistors are 2 um wide (stage 2) and 4 um wide (stage 1). The slice length was chosen by simulation (row 10).
     - test rows at every corner with 30 seeds
   * - The global and RF2 loop gains never reach 0 dB, so a phase margin read at the crossover has no value.
     - blocks stability_pm as a measurement
     - The stability bench reports 180 deg where the loop gain stays below 0 dB and prints the peak loop gain and the gain margin of both loops.
     - stability_pm; tests/test_stability.py with a loop that crosses 0 dB and one that does not
   * - A start-up branch that never turns off passes the start-up ratio.
     - degrades coverage
     - The locked row startup_off holds the start-up current under 1% of the reference.
     - startup_off at every corner (0.17% at most)
   * - Stage slices sit above their diode reference in VDS, raising the stage currents and the power.
     - degrades power margin
     - Budget of 6.0 + 6.0 mA in the stages, 0.6 mA in the references and 0.03 mA in the bias core.
     - power_tt (23.0 mW)
   * - At ff_cold the self-biased stage 2 ran 17 mA with 80 mV above VDSAT.
     - degraded headroom
     - Removed by the fix of row 1.
     - m1_headroom and m2_headroom rows at every corner (0.38 V at least)
   * - The replica error cannot stay within 15% when the stage drains leave 0.9 V. With gm/gds near 12 the drain sensitivity is 0.65 per volt, and the drains span 0.55 to 1.3 V.
     - blocks test rows
     - Longer slices. At L = 0.18 um stage 1 missed (17.5% at ff_cold), at 0.25 um NF missed (5.61 dB at ss_hot), at 0.2 um both are met (13.5% and 5.24 dB). Stage 2 slices are 0.25 um (6.9%). Holding the drains at 0.9 V with a replica-load loop was not needed.
     - test rows at every corner with 30 seeds
   * - The stability bench cannot open the RF2 loop, because Cc and RF2 both end on the D1 port of stage2.
     - blocks stability_pm as a measurement
     - stage2 has a port F2 for the D1 end of RF2, joined to D1 in the top netlist. The bench puts its probe between D1 and the Cc port.
     - stability bench (pm_rf2_deg, peak_rf2_db)
   * - Blocks drawn and extracted one by one leave the wires between them (D1, S2, RFIN, VSS) out of every row.
     - blocks the extracted rows
     - stage1, stage2 and fbnet are drawn and joined as one cell, core, extracted with wire resistance (``layout/core.tcl``).
     - DRC and LVS of core in signoff/core.toml; every row of signoff/neeband.toml runs on the extracted core
   * - res_generic_po has no end resistance in the kit's model. With the kit's contact resistance per end added, ss_hot gave S11 -7.66 dB and S22 -7.38 dB.
     - blocks s11_max, s22_max
     - Every res_generic_po carries its contacts and 0.5 um of end poly in the kit's r parameter, and the circuit was re-centred with them in. Drawn resistors put their contacts 0.5 um from the body, and the extraction carries their resistance.
     - sparam and noise rows at ss_hot; rf1_input_end_ohm of ``make wiring`` against the estimate
   * - 100 fF more on D1 and RFOUT and 50 fF more on RFIN and S2 gave BW 1.53 GHz and S22 -7.91 dB at ss_hot, so the schematic had no room for its layout.
     - blocks s22_max once drawn
     - RF2 (400 ohm on the schematic, 372 ohm once drawn) sets the output match, which gave 0.6 GHz of bandwidth to spare on the schematic; the drawn D1 and RFOUT were cut down in two drawing rounds.
     - bw_3db and s22_max on the extracted core at every corner
   * - S22 was worst at 50 MHz at ss_hot, with a low-frequency output resistance near 110 ohm set mostly by RL.
     - blocks s22_max with any erosion
     - The output match comes from the RF2 loop, with RF2 at 372 ohm and RL at 197 ohm.
     - s22_max at ss_hot, and s22_mismatch over 30 seeds at tt and ss_hot
   * - Cin and Cc were single 63 um MIM plates and RB1, RB2 and the bias resistor 1 um wide res_high_po, sizes that the kit's generators do not draw.
     - blocks a clean core
     - Cin and Cc are four 28 um MIM units each, and every res_high_po is at a drawn width (0.69 and 1.41 um).
     - DRC and LVS of core
   * - 1.5/0.25 um beta-multiplier units spread the stage currents by 6 to 8% (one sigma), and some typical samples drew over 24 mW.
     - degrades power, NF and match over mismatch
     - Core units of 8/1.33 um and a mirror of 16/2 um units.
     - power_mismatch, nf_mismatch and s22_mismatch over 30 seeds at tt and ss_hot
   * - The stage 1 replica error at ff_cold was mostly drain offset (D1 at 1.12 V against the pad's 0.9 V), with 16.6% at ff, 1.98 V, -40 C and high resistors.
     - blocks test_stage1 at a crossing
     - The stage current spread was cut (row 17), the VB1 lane's drop removed, the stage 1 slice length chosen against NF with the replica error in view, and D1 centred at 0.87 V at tt (RD 127.5 ohm) so that the drain offset splits between ss_hot and ff_cold.
     - test_stage1 over 30 seeds at every corner; ``make crossings``
   * - At ff, 1.62 V, 85 C with low passives the drawn core gives S21 10.16 dB, power-up gain 10.10 dB, NF 5.60 dB and a stage 1 replica error of 28.2%. A slice's gm/gds falls to 11.7 there, so the slices' output resistance is about RD.
     - blocks s21_500m, function, nf_1g, test_stage1 at ff_hot
     - ff_hot is a locked corner. A cascode over each stage 1 slice was sized and drawn (see rows 26 to 34). It met S21 (11.84 dB) and the replica row at ff_hot but lost S11 at ss_hot, so it is not landed, and the four rows stay open at ff_hot.
     - every row at ff_hot; the four misses in ``signoff/pending``; doc/failures.md
   * - Over temperature a stage 1 slice goes from 331 to 404 uA while its gm falls from 4.52 to 4.05 mS, and no figure shows gm.
     - no figure for the constant-gm claim
     - The power bench prints gm and gds of a slice of each stage at every corner from probe devices that instantiate the slices' own subcircuits, and `make gm-temperature` runs it at -40, 27 and 85 C at tt on the extraction.
     - op_gm1_ms, op_gm2_ms, op_gds1_ms and op_gds2_ms at every corner; the datasheet's gm table
   * - D1 sits at 0.87 V at tt, not at the 0.9 V set for each drain at typical.
     - departs from the design point
     - RD is 120 ohm and RL 199 ohm: D1 sits at 0.906 V and RFOUT at 0.898 V at tt on the extraction.
     - op_d1_v and op_d2_v at tt
   * - Layout cost at tt: S21 12.84 to 11.95 dB, bandwidth 3.00 to 2.14 GHz, NF 4.13 to 4.69 dB, S11 -11.31 to -9.67 dB.
     - thins every margin
     - The compact core with short returns, gate networks contacted at both ends, substrate taps between the stage 1 devices and a larger Cin. At tt the layout costs 0.64 dB of S21, 29% of bandwidth and 0.30 dB of NF (doc/design.md, "Layout").
     - schematic and extracted columns of the results
   * - The power bench reads M1's VDSAT on a probe of L = 0.2 um while the slices are 0.18 um.
     - m1_headroom measured on another device
     - The probes instantiate the subcircuits of cells/slices.spice, which the slices use too, so they carry the slices' sizes by construction.
     - m1_headroom and m2_headroom at every corner
   * - The design notes say that the beta multiplier's devices run at the slices' current density and length. They are 8/1.33 um.
     - a false statement in the design notes
     - The note in doc/design.md is corrected.
     - doc/design.md
   * - NF is 6.0 dB at 100 MHz and 7.4 dB at 50 MHz at tt on the extraction, and flicker noise is 39% of the output noise at 100 MHz.
     - beyond the single NF row
     - The noise bench prints NF at 100 MHz (nf_100m) at every corner, 5.35 dB at tt on the extraction, and the datasheet gives the NF curve from 10 MHz to 3 GHz.
     - noise.nf_100m_db at every corner; the datasheet's NF curve
   * - The cascode stack does not fit at the lowest D1, and a VC1 of a slice VGS plus 0.25 V leaves out Mc's body effect.
     - blocks test_stage1, thins s21_500m and nf_1g at ff_hot
     - VC1 from a diode at Mc's current density over a res_high_po, so body effect is built in. On the schematic M1 and Mc keep at least 0.115 V over VDSAT at the five corners. At ss, 1.62 V, 85 C with low passives Mc keeps only 0.05 V.
     - mc1_headroom and m1_headroom of the cascoded circuit (not landed)
   * - A plain diode reference beside cascoded slices runs the stage 18% to 32% below twenty reference currents.
     - blocks s21_500m and nf_1g at ff_hot
     - The reference slice has its own Mc and its diode is taken from Mc's drain. ID1 over twenty reference currents was 0.98 to 1.03 on the schematic.
     - op_id1_ref_ratio of the cascoded circuit (not landed)
   * - VC1 is not an AC ground without decoupling.
     - blocks bw_3db
     - 11 pF of MIM from VC1 to VSS in stage 1.
     - bw_3db of the cascoded circuit (not landed)
   * - The replica budget closes against 12% only at 0.12 per volt of slice drain sensitivity.
     - misses the plan's own target
     - The cascoded slice's gds/ID seen from D1 was 0.037 to 0.095 per volt on the schematic, and the stage 1 replica error 6.6% at most over 30 seeds.
     - test rows of the cascoded circuit (not landed)
   * - No VC1 gives both M1 and Mc 0.1 V of headroom at ss, 1.62 V, 85 C with low passives, where D1 is 0.46 to 0.48 V.
     - thins a margin at a crossing
     - Not carried over: the cascode was not kept (row 48). The plain slice's M1 keeps 0.38 V over VDSAT at ff_hot.
     - make crossings
   * - At ff_hot mismatch moves D1 by 31 mV (one sigma), and 6 of 30 seeds put Mc under 0.1 V over VDSAT.
     - thins a margin at ff_hot
     - Measured with the cascode over 30 seeds: Mc1 at 0.128 V mean and 30 mV sigma at ff_hot. It missed the rule, and the cascode was not kept (row 48).
     - mc1_headroom over 30 seeds (not built)
   * - At ss_cold 7 of 30 seeds put M1 under 0.1 V over VDSAT, mostly from the VT mismatch of the 6/0.15 um VC1 diode.
     - thins a margin
     - An 18/0.15 um diode at Mc's current density kept M1 at 0.106 V in the worst seed at ss_cold (row 38). The cascode was not kept (row 48).
     - m1_headroom over 30 seeds (not built)
   * - M1's L of 0.18 um sits on a bin edge of the kit's models, and the two bins disagree at ff and ss (gds 35% apart at ff_hot).
     - degrades coverage
     - M1 is drawn at 0.23 um, clear of the edges, and the kit note gives the sweep across each edge at the five corners.
     - make kit-bins, doc/kit_bins.md; every row at ff_hot
   * - 11 pF on VC1 leaves 2.3% of the D1 swing on the Mc gates and costs 0.3 dB of D1 load at 1 GHz at ff_hot.
     - thins the S21 target
     - Not carried over: the cascode was not kept (row 48).
     - s21_500m of the cascoded circuit (not landed)
   * - The cascoded core drawn into the old floorplan gave S11 -6.09 dB at ss_hot and -6.74 dB at ss_cold on its extraction. Row 26's review had expected the cascode's lower input capacitance to help S11; it did the opposite, because M1's gate-drain capacitance, turned by the D1 pole, had held Re(Zin) near 50 ohm at 1.5 GHz.
     - blocks s11_max at ss_hot and ss_cold
     - RF1 was the lever for the cascoded slice (row 36). The cascode was then not kept for its stack (row 48), and the plain slice keeps M1's Miller capacitance.
     - s11_max at the five corners on the extracted compact core
   * - CF1 raised to 245 fF or 80 fF of MIM from D1 to G1 cost bandwidth for under 1 dB of S11 in the cascoded schematic; RF1 at about 140 ohm gave -9.57 dB.
     - the obvious knobs cost bandwidth
     - RF1 is the match lever. The cascoded schematic with the compact core's wire estimates reached -10.38 dB at 122 ohm, 4.97 dB of NF at ff_hot.
     - the cascode's sizing runs in doc/failures.md (not landed)
   * - Moving 1 mA from stage 2 to stage 1 buys 0.06 to 0.09 dB of NF but takes S22 at ss_hot to -8.33 dB and input P1dB at ss_cold to -22.67 dBm.
     - a trade that breaks two rows
     - The stage current split is kept (7.4 and 4.4 mA at tt).
     - s22_max and ip1db_1g at the five corners
   * - The VC1 generator must hold about 1.1 V within some tens of millivolts, where its diode's VT mismatch already put M1 under 0.1 V in 7 of 30 seeds at ss_cold.
     - blocks m1_headroom and mc1_headroom over mismatch
     - An 18/0.15 um diode at Mc1's current density on a 1.45 kohm res_high_po kept M1 at 0.106 V in the worst of 30 seeds at ss_cold. The cascode was not kept (row 48).
     - the cascode's headroom runs in doc/failures.md (not landed)
   * - NF at ff_hot on the cascoded schematic is worse than at ss_hot, and wire resistance adds 15 to 19% of the output noise once drawn.
     - the layout loss decides the S11 and NF pair
     - Layout-loss budget of 0.3 dB of NF at tt, ss_hot and ff_hot, with a compact core of short returns and gate networks. What the drawn core reached is in doc/design.md, "Layout".
     - schematic and extracted NF at tt, ss_hot and ff_hot in doc/design.md
   * - Input P1dB at ss_cold fell to -21.38 dBm on the cascoded schematic, because its S21 rose to 13.6 dB.
     - thins ip1db_1g at ss_cold
     - The excess gain goes into the match. The plain slice keeps 12.5 dB of S21 at ss_cold on the schematic and -20.3 dBm of P1dB.
     - ip1db_1g at the five corners
   * - M1's L of 0.18 um sits exactly on a model bin edge, where the bin above is an outlier at ff (gds 417 against 238 uS just below).
     - most of the ff_hot misses were the model's
     - Every device is drawn off the edges at 0.18 and 0.25 um: M1 at 0.23 um, the start-up nfet at 0.3 um. The kit note gives the sweep at the five corners.
     - make kit-bins and doc/kit_bins.md; every row at the five corners
   * - No RF1 of the cascoded slice meets S11 at ss_hot and NF at ff_hot together on the targets.
     - the cascoded variant cannot meet both as planned
     - The cascode's wire estimates left 0.33 dB of NF and 1.4 dB of S11 to the targets at 122 ohm, so the pair closed on the schematic; the stack did not (row 48).
     - nf_1g and s11_max at the five corners
   * - A layout budget for S11 in dB does not carry over to a new operating point.
     - a budget that can pass and still fail the row
     - The budget is the change of |S11| and |S22| at 1.5 GHz at ss_hot, at most 0.05.
     - the layout-loss table in doc/design.md
   * - The cascode stack has about 20 mV of slack at ff_hot against a D1 spread of about 30 mV at one sigma.
     - blocks the headroom rows over mismatch for the cascoded variant
     - Measured over 30 seeds with the transistor VC1 generator: Mc1 at ff_hot 0.128 V mean, 30 mV sigma, 0.067 V worst. The plain slice is drawn.
     - doc/failures.md, "Cascoded stage 1 against the plain slice"; m1_headroom at every corner
   * - S22 at ss_hot keeps under 1 dB of schematic margin, and the old layout cost about 0.7 dB of it.
     - thins s22_max at ss_hot
     - S22 is printed with every RF1 step, and its reflection change at 1.5 GHz is held to the layout budget.
     - s22_max at the five corners and s22_mismatch at tt and ss_hot
   * - NF at 100 MHz moves away from its 5.5 dB aim at tt as RF1 falls.
     - our own NF-band aim, not a locked row
     - The noise bench prints nf_100m_db at every corner and the datasheet gives the NF curve.
     - noise.nf_100m_db at the five corners
   * - On the landed extraction no plain length met NF and the stage 1 replica together: 0.17 um gave NF 5.28 and 5.40 dB but 21.5% of replica error, 0.22 um 13.6% but NF 5.68 and 5.73 dB.
     - NF wants the short length, the replica the long one
     - The plain slice, drawn at 0.23 um for the replica at ff_hot, in a compact core with substrate taps between its devices and a Cin of eight units, with D1 at 0.906 V at tt. NF on the extraction is 5.35 dB at ss_hot and 5.22 dB at ff_hot (doc/design.md, "Noise").
     - nf_1g, nf_mismatch and test_stage1 at the five corners
   * - With the cascode the stage current no longer falls as D1 falls, so D1 sits lower at ff_hot and spreads more over mismatch, and the reference's Mc1 is as tight as the stage's.
     - blocks m1_headroom and mc1_headroom at ff_hot over mismatch
     - Decided on the schematic before the redraw, with the transistor VC1 generator and both devices of the stage and the reference over 30 seeds at ff_hot and ss_cold. The cascode missed the rule and was not kept.
     - doc/design.md, "Stage 1 slice"
   * - At about 140 ohm the cascoded extraction was expected to land near -8.35 dB of S11 and 5.31 dB of NF once the layout budget is spent.
     - the targets fail and the limits keep thin margins
     - RF1 was chosen by a five-corner sweep (122 ohm) on the schematic with the wire estimates. Not drawn, since the cascode was not kept.
     - the cascode's RF1 sweep in doc/failures.md (not landed)
   * - At power-up with VC1 at 0 V the cascoded reference has no current path, so VB1 and G1 ride towards VDD.
     - the power-up rows read wrong with windows sized for the plain core
     - A clamp from VB1 to VC1 held G1 at 0.86 V at most in the cascoded schematic. The plain slice has no VC1, and its start-up and power-up rows keep their windows.
     - startup and function at every corner
   * - The plan described two VC1 generators, and a full stacked slice would spend the last 0.5 mW of power.
     - a document fault that can lead to the wrong circuit
     - Only the diode over a res_high_po was built, on a branch of 187.5 uA.
     - the cascode's sizing (not landed)
   * - README and datasheet named neither 100 fF pads nor ideal ground. With 200 fF pads and 1 nH ground bond, K falls below 1 at ff_cold.
     - document fault
     - Both name them, and exclude the package.
     - no run, documents only
