Design review
=============

The plan went through two reviews before design work. Each took only the requirements and the plan, and worked concrete cases through the plan without a simulator. The first cut was then reviewed by reading its cells, benches and run folders, with a few single-corner runs on copies of the cells. The table keeps each failing case, its severity, the fix and the run or test that now covers it. Rows 1 to 9 are from the first review, rows 10 to 12 from the second and rows 13 to 18 from the review of the first cut. Figures named in the last column are printed by ``signoff run signoff/neeband.toml`` and ``signoff run signoff/core.toml``.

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
