Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had only the requirements and the
plan, worked concrete cases by hand (network equations with harmonics, kit device data) and reported
only faults they could show with a failing case. A second reading of the plan later added cases S1 to
S4. Severity is high where a row fails or a block does not work, and medium where the margin is gone
at a corner.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 29 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - With a tuned secondary and no shunt at the primary, the network at 3f0 was 31 + j7 ohm at code
       000, so the third-harmonic current was 0.84 of the fundamental. The detector then read the
       crest of a distorted wave, and a trim at 2.0 V left the loop at 9.4 to 10.6 dBm at 2.5 V.
     - high
     - The secondary is left untuned and the detector tap has a two-pole RC low-pass. The detector
       holds its trip within 0.1 dB with a third harmonic of half the carrier at every corner. The
       network's own ratio is 1.62 at code 000 (tt) against 2, so that part is still open.
     - ``benches/network.sp`` (row ``harmonic_rule``), ``benches/det_harmonic.sp`` (row
       ``trip_harmonic``), loop bench at 1.5, 2.0 and 2.5 V
   * - R2
     - The follower gates recovered through 200 kohm (40 to 57 ns) while REF followed VB at once, and
       the first decision came at about 300 ns, before the bias had settled. At 2.5 V the loop read a
       stale DET, stepped once too far and held 13.5 to 14.0 dBm.
     - high
     - Gate bias through at most 50 kohm, bias within 5 % by 200 ns, and a hold-off of 12 ticks in the
       logic so that the first decision falls about 420 ns after release. The hold-off is now seven
       ticks, which still puts the first decision at least 234 ns after release against a bias
       start-up of at most 219 ns, with the code at 000, at least 1 dB below the trip (L7).
     - loop bench ``t_settle_ns`` at both supply ends and every corner, startup bench, and the
       hold-off checks of ``tests/rtl/gigtune_pcl_tb.sv`` and ``benches/logic_cosim.sp`` (row
       ``logic_holdoff``)
   * - R3
     - At 1.5 V, 6 to 9 pF of stage gate costs 45 to 96 mW of drive against 14 to 15 mW delivered,
       so the efficiency is 9 to 11 % at tt. Even a driver that costs nothing beyond charging the
       gates gives 14.6 %.
     - high
     - No fix reaches 15 % yet. Gated unit segments replace series switches, and off segments stop
       toggling. Three attempts are recorded in the design notes, and the third, the lv drive chain,
       gives about 11 % at 1.5 V in open loop. The 14.6 % bound for a free driver was the plan's
       estimate. The built stage gives 28 % at tt, 1.5 V, code 111 with a chain that costs nothing
       (L3), so the chain's share, not a physical limit, sets the figure. The row stays binding and
       open.
     - loop bench ``eff_pct`` at 1.5 V, with ``pdrv_mw``, ``pstage_mw`` and ``paux_mw`` printed apart
   * - R4
     - Series MIMs at ff, 2.5 V, code 111 carried the stage's 1.25 V mean as DC plus 2.5 to 3.0 V of
       signal, 3.7 to 4.3 V in all.
     - high
     - The primary takes its DC from the stage's mean through kit resistors, so no capacitor carries
       DC, and every MIM stays under 3.1 V. The primary itself peaks 3.85 V above the substrate
       terminal of its bias resistor at ff, 2.5 V, code 111, which is still open.
     - stress bench at ff, 2.5 V, all eight codes, every device of the core
   * - R5
     - At ff, low-code steps of 1.5 to 1.6 dB and a trip error of 0.25 dB let a store droop settle at
       13.1 dBm. No trip point fits both edges of the window.
     - high
     - Largest landing step plus twice the trip error must stay within 1.8 dB. The network values
       were changed for smaller steps and the trip error budget is 0.15 dB.
     - loop bench at every supply and corner with mismatch samples at tt, openloop bench
       ``step_max_db``
   * - R6
     - Series switches with 2 ohm of resistance put 0.5 to 0.74 C_i of junction on each floating
       unit, so the range fell to 5.0 dB at tt, 2.0 V.
     - high
     - Each unit is switched by its own gated segment with no series switch, and the tuning law
       includes the off-unit parasitic and a 10 % capacitor spread.
     - openloop bench ``range_db`` on the full bank with its switches
   * - R7
     - At ss, -20 C, 1.5 V the sum of thresholds is about 1.55 V, so a self-biased input stage fed
       with a 0.3 V carrier has a gain below one.
     - high
     - The carrier is a 0 to 1.2 V square per side from the LO buffer. hv inverters had no gain left
       at 2.45 GHz on a 1.5 V store, so the chain is now sg13_lv on the 1.2 V rail (G rows below),
       and it switches at every corner.
     - ``benches/drv_edges.sp`` at ss (row ``driver_edges``)
   * - R8
     - 15 closed-loop points of about 15 CPU-minutes each, in two waves on 8 cores, used the whole CI
       budget before anything else ran.
     - medium
     - A point ran a trim table (eight codes of 16 ns), an offset ramp of 24 tester decisions and
       780 ns of closed loop at a 10 ps step, about 40 minutes with every core busy, so a
       clean-clone ``.ci/run`` took 89 minutes. It now costs about 23 CPU-minutes (L2, L7).
     - ``.ci/run`` prints the time of each configuration
   * - S1
     - A slow part at 85 C and 1.5 V has 13 to 14 ohm of switch resistance, so code 111 gives about
       10 dBm and the loop has no code left. The locked corners pair slow only with -20 C.
     - high
     - With the lv drive and the five-stage chain, code 111 gives 12.39 dBm at ss, 85 C, 1.5 V with
       cap wcs and 11.15 dBm with cap bcs, and the closed loop locks there at 11.86 and 11.15 dBm.
     - ``make crossed``: openloop and the loop bench at ss, 85 C, 1.5 V, both capacitor extremes
       (row ``slow_hot_power``)
   * - S2
     - Comparator noise of a tenth of the detector step gives a false "below" about once in 75,000
       decisions at 2.5 V. The loop then steps up and never steps back.
     - high
     - Detector and comparator noise together must stay under 1/40 of the smallest detector step
       (280 uV for the 11.3 mV step of the ss trim table). Together they are 224 to 243 uV, an
       estimate from .noise, and six sigma of it is under 0.05 dB.
     - ``benches/det_noise.sp`` (rows ``noise_budget`` and ``noise_trip_share``),
       ``benches/cmp_noise.sp`` (row ``comparator_noise``)
   * - S3
     - The trim table is swept on the core and detector alone, so the comparator's offset is never
       trimmed and a 10 mV offset moves the trip by 0.3 dB.
     - high
     - The trim reads the reference through the comparator: the first code above the trip is held
       while IREF ramps under a tester clock, and the flip gives the offset that the reference
       then carries. ``make trimcheck`` then found that a part holding its code trips 0.58 to 0.76
       dB low, because DET is still about 20 mV short of its settled value 16 ns after a code step,
       where the table and the loop read it. The trim and the loop now read settled values (L1).
     - loop bench (``cmp_offset_mv``) and its mismatch rows, ``make trimcheck`` (three trimmed
       mismatch samples, outside CI)
   * - S4
     - A weak-inversion peak follower reads below the crest by a term that grows with temperature,
       which the DC replica lacks, so a trim at 27 C drifts by -0.26 dB cold and +0.29 dB hot.
     - high
     - R_REF is rppd in series with rhigh, about -630 ppm/K in all. The trip stays within 0.03 dB
       from -20 to 85 C at tt with one trim.
     - ``benches/det_temp.sp`` at -20, 27 and 85 C with one fixed IREF (row ``trip_temperature``)

Review of the gate-drive change
-------------------------------

The first cut showed that an sg13_hv inverter chain cannot switch at 2.45 GHz from a 1.5 V store,
so the drive moved to an sg13_lv chain on the 1.2 V rail, with every hv switch gate AC-coupled and
biased from the store. The change was reviewed in the same way before it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 29 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - G1
     - Off segments had their gates pulled to VSS or the store while R_b still tied them to BN or
       BP, so BN and BP were loaded by about a milliampere a gate and collapsed at code 000.
     - high
     - The bias end of each segment's R_b is a local line, switched between BN and VSS (NMOS gates)
       or BP and the store (PMOS gates). BN has 45 pF and BP 30 pF, each with its own buffer. The
       selectors are lv devices in each line's own bias domain, because hv pass devices between
       BP and the store have no overdrive at 1.5 V.
     - ``benches/bias_step.sp`` (rows ``gate_bias_step_n`` and ``gate_bias_step_p``),
       ``benches/unit_step.sp`` and the loop bench at every corner
   * - G2
     - The shared lv chain kept toggling with the carrier in power-down, which alone would have
       broken a 1 uA limit counted on the rail.
     - high
     - PD stops the chain's first stage and every gated stage. The power-down row is the store
       pins alone and the rail's current is printed beside it.
     - ``benches/pdown.sp`` at ff, 85 C, 2.5 V with the carrier running (``istore_ua`` and
       ``irail_ua``)
   * - G3
     - With the biases near threshold the gates had little overdrive at ss, 85 C, 1.5 V, and the
       drive and stage together left efficiency at about 16 % with no margin.
     - medium
     - Biases sit about 0.2 to 0.37 V above the replica threshold at every corner and the off level
       stays more than 0.1 V below threshold. At ss, 85 C, 1.5 V code 111 gives 12.39 dBm with
       cap wcs and 11.15 dBm with cap bcs in open loop, and the closed loop locks at 11.86 and
       11.15 dBm. Efficiency is not met (efficiency attempt 3 in the design notes).
     - ``benches/openloop.sp`` and the loop bench at ss, 85 C, 1.5 V (``make crossed``, row
       ``slow_hot_power``), loop bench ``eff_pct`` at 1.5 V at every corner
   * - G4
     - A newly enabled unit restores its gate bias through R_b behind the level shifter, so at the
       decision 15.6 ns after the code change its gates were short of their bias and the detector
       read low.
     - medium
     - R_b(C_c + C_gate) is 1.8 ns at tt, and the level shifter flips in 1.7 ns at ss, -20 C.
       The bias buffers are faster and the P selectors no longer wait for ENSB, which took the
       error from 5.3 % to 4.68 %. The loop now decides 46.9 ns after a step, where the row reads
       2.35 % at ss, -20 C, because BN and BP take about 60 ns to recover from the unit's gate
       charge. The row stays open after four recorded attempts.
     - ``benches/unit_step.sp`` at ss (row ``unit_gate_bias``), ``benches/ls_flip.sp`` (rows
       ``level_shifter_rise`` and ``level_shifter_fall``, 3 ns)
   * - G5
     - At ff, 2.5 V, code 111 the primary peaks near 4 V against the substrate terminals of the
       resistors on it.
     - medium
     - The DC resistors on the primary sit over a well held at the stage's mean (node MID). The
       largest voltage across any device is 3.31 V.
     - stress bench at ff, 2.5 V, every code, every device of the core (row ``device_stress``)

Review of the corners work and of settled decisions
---------------------------------------------------

The corners work landed with every closed-loop point of CI inside the window on the schematic. Its
review read the netlists, design notes and runs, and a second review, new to the plan, read the
planned change (decisions on settled readings, a cheaper loop point) and worked its cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 29 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - L1
     - A trimmed part that holds its code while the store sags stepped up 0.58 to 0.76 dB below the
       11.6 dBm trip, one sample at 10.84 dBm. The table and the loop read DET 16 ns after a step,
       about 20 mV short of what a held code reads.
     - high
     - The logic blanks the tick after each step, so a decision reads DET 46.9 ns after it. The
       detector's bleed is 4 uA. The trim reads the two codes around the trip at the end of their
       own holds, as a held code reads them. ``make trimcheck`` gives -0.105 to +0.071 dB over three tt samples and
       one ss and one ff part.
     - ``make trimcheck`` (outside CI), row ``detector_settling`` (openloop) at every corner
   * - L2
     - CI took 89 minutes on 8 cores, with a loop point at about 40 CPU-minutes, before the
       extracted core, the model bench and the flow are added.
     - high
     - A loop point costs about 23 CPU-minutes (design notes, "A loop point's budget"), and
       ``.ci/run`` prints the minutes and CPU-minutes of each configuration. The run of f4c475c
       took 43 minutes and 300 CPU-minutes on 8 cores. A 2-core machine would need about 150
       minutes.
     - ``.ci/run``'s printed times
   * - L3
     - R3 and the design notes said that a driver costing nothing beyond the gates gives 14.6 %, so
       the efficiency row was out of reach. The built design gives 10.4 % at tt, 1.5 V, code 111 and
       28 % with a free chain.
     - high
     - The record is corrected (design notes, "Efficiency"). The openloop bench prints every share
       of the store power at code 111: stage, power into the primary, transformer loss, drive chain
       and auxiliary blocks. The row stays open with its three attempts.
     - openloop (``pload_mw``, ``pstage_mw``, ``ppri_mw``, ``pxfmr_mw``, ``pdrv_mw``,
       ``paux_mw``, ``pstore_mw``)
   * - L4
     - The openloop bench gave each code 12 ns before its window, and at ss the stage's power takes
       about 30 ns to settle after a step.
     - medium
     - Each slot is one CLK32 tick. At ss every code's power is within 0.014 dB of its value with
       slots twice as long.
     - openloop at ss, run with both slots (design notes)
   * - L5
     - Once the table is read settled, a ramp that starts at the table value and only rises starts
       at its own flip for most parts, and the trim fails.
     - high
     - The ramp is centred 10 mV above the upper code's table value, where its held DET lies, and
       spans 24 mV in 16 decisions. A ramp that does not flip is followed by one shifted by half its
       width, up to three times. The typical IREF is 10.37 uA (loop, tt, 2.0 V).
     - the loop bench at every point, ``make trimcheck``
   * - L6
     - With the trip at 11.6 dBm, a wake-up that lands on the largest step reaches 13.06 dBm, and a
       decision 47 ns after a step still reads short.
     - high
     - The trip is 11.345 dBm, 12 dBm less half the largest landing step of 1.31 dB. The bottom
       edge is 11.345 - 0.15 = 11.195 dBm. The top edge is 11.345 + 1.31 + 0.15 plus the decision's
       shortfall after the largest unit's step, which is at most 0.163 dB (ss), so 12.97 dBm.
     - row ``detector_settling`` (at most 0.19 dB), the loop bench at every point
   * - L7
     - Settled decisions lengthen the loop point: seven steps with blanked ticks end about 840 ns
       after release, and eight settled table slots take about 400 ns.
     - high
     - The hold-off is seven ticks (the first decision comes at least 234 ns after release, against
       a bias start-up of at most 219 ns), the closed loop ends two ticks after its last step, the
       table's slots are 20 ns and only pick the bracket, and the step is 12 ps with a 10 ps rerun.
     - design notes, "A loop point's budget"; ``.ci/run``'s printed times

Finding on the drawn core
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 29 20

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - D1
     - Range 5.90 dB finger by finger. The benches summed each switch, with nine times the stage's
       drawn RGO.
     - medium
     - Switches folded per drawn instance. Bank fingers contacted over 40 %, each unit 2^i unit switches.
     - ``open_loop_range``, ``open_loop_range_fingers``
