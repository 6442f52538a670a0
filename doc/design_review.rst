Design review findings
======================

The plan was reviewed before circuit work, and a second reading of the plan added three cases
(C1 to C3). The first cut was then reviewed by reading its netlists, benches and waveforms and by
planting mutations in its measurement code (F1 to F10). C4 was found later in the waveforms of
the whole bench. The drawn core was reviewed by reading its netlists, benches, layout script and
notes, with a profile of the cal bench and fixed-seed mismatch runs (G1 to G6). Each finding is
kept here with the test or
run that covers it. A run named as still to come has not been made, and its row stays on
``signoff/pending`` until it has.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The follower's shift tracks its own overdrive, not the quad threshold. At -40 C quad_in is
       left at 0.27 V of overdrive and the z-low output device saturates; at ss, 85 C, 3.0 V the z
       gate leaves the top source too little headroom.
     - serious
     - Shift servo (lsbias) holds the quad gate common mode at vcm + Vgs of a quad replica + a
       temperature-flat rppd drop by setting every follower current.
     - ``ls`` bench (overshoot, quad overdrives, top-source Vds at -40, 27 and 85 C). The
       crossing run at ss, 85 C, 3.0 V is still to come.
   * - R2
     - Even-order quad currents pull the A and B common mode down about 19 mV, so the finite-T
       error is not a pure gain error (about 0.45 % FS after the fit).
     - serious
     - 0.5 % FS booked in the static budget, OTA gm raised for T near 3, and the model solves the
       node equations.
     - ``static`` bench (``static_err``); ``model`` bench (``model_agreement``, 0.124, 0.154 and
       0.108 % FS at tt, ss_cold and ff_hot from ``signoff sim`` at commits f2ecd27 and 9e23dcd);
       model test with the plan's quads (0.426 % FS at T = 2.4, 0.106 % FS at T = 24).
   * - R3
     - Rounding that ignores the side of each search leaves up to 1.45 steps.
     - serious
     - Both searches keep a bit while the output is below the threshold, and the code is
       floor((c1 + c2 + 2)/2), revised at G2 to c1 + c2 + 1 in half steps.
     - ``cal`` bench (``offset_cal``) and the ``logic`` bench, whose searches meet crossings at
       fractional codes with comparator offsets of both signs, each checked against the floor of
       its crossing and the pair against c1 + c2 + 1 in half steps.
   * - R4
     - Bridges fixed at 1.2 V never show the shifters at vddd = 1.08 V.
     - serious
     - Bridges take their level and threshold from the corner's vddd, and an sg13g2 inverter on
       vddd drives every up shifter.
     - ``whole`` and ``cal`` benches at every corner; block benches ``shifters_ss`` (ss, -40 C,
       vddd 1.08 V, vdda 3.0 V and 3.6 V) and ``shifters_ff`` (ff, 85 C, vddd 1.32 V, vdda 3.6 V),
       where lsup took at most 7.9 ns and lsdn 0.7 ns against 20 ns.
   * - R5
     - Calibration on a dead or half-started bias still raises ready.
     - moderate
     - The SAR waits for bias_ok held 8 cycles, restarts when it drops, and holds ready low.
     - ``startup`` bench (``bias_startup``) toggles bias_en at 3.0 V and 3.6 V. The planted
       fault ``startup_gate`` (the gate of the injection device M11 on vgn instead of su) leaves
       the bias dead at tt, where bias_startup reads 0 (``signoff sim ... startup`` on a patched
       copy). At ff_hot the same copy starts from junction leakage alone and reads 1. The
       ``logic`` bench raises en before bias_ok, drops bias_ok in a search and checks that ready
       stays low until 138 cycles after bias_ok returns.
   * - R6
     - Rail-to-rail hv devices see 3.6 V at ff_hot, above the kit's 3.3 V rating.
     - moderate
     - Rule revised: the kit rates the devices for a 3.3 V supply, and 3.6 V is that supply with its
       10 % tolerance, so no device may exceed 3.63 V between any two terminals, body included.
     - The ``whole`` bench scans every device's six terminal pairs at every native time point
       (rows ``rating`` at every corner and ``rating_cold_high`` at ss_cold, 3.6 V). See F4.
   * - R7
     - Half of the largest DAC step was larger than the offset line of the static budget.
     - moderate
     - Step at most 2.0 mV anywhere, and half of it (0.42 % FS) booked.
     - ``static`` bench, whose deck finds its trim code by the SAR's rule.
   * - R8
     - CI would miss its time aim on 2 cores.
     - moderate
     - CPU budgets per bench, a DC search in the drift bench, and a bench clock that stops once
       calibration is done.
     - CPU time per bench, recorded in the README. The drawn core, the x trim and the unit-instance
       DAC took a cal run to 6.5 CPU minutes at tt; the sign-off of commit e6cf85f took 53 minutes
       on 8 cores, and ``cpu_time`` stands on ``signoff/pending``.
   * - R9
     - The CMFB loop had no budget.
     - moderate
     - DC loop gain of at least 30 dB, crossover below the differential loop's, margin of at
       least 60 degrees, output common mode within 20 mV of vcm.
     - ``stb`` bench (``pm_cm``).
   * - C1
     - A multiplier that does not multiply passes the grid rows, because the fitted k is free.
     - serious
     - The grid error is taken against the nominal k unless the fitted k is positive and gives
       250 mV at full scale within 10 %. k is printed beside the error.
     - ``whole`` and ``static`` benches; measurement tests for a dead, inverted and half-gain
       multiplier.
   * - C2
     - bias_ok shows neither a settled bias nor a settled servo, so ready can rise on a moving
       operating point.
     - moderate
     - The bias compares a copy of its current, dropped on rhigh, with an NMOS threshold (iok trips
       at 60 to 65 % of the nominal current), and lsbias ands iok with a comparator per servo that
       sees its replica within reach of the reference.
     - ``startup`` bench for the bias and servo; the ``whole`` bench raises bias_en and en
       together and calibrates only once bias_ok has held.
   * - C3
     - Static error is budgeted and judged without mismatch, which can take it past 2 %.
     - serious
     - The cal bench steps the grid after calibration on every mismatch sample; see F2 and F7.
     - ``static_mismatch``.
   * - C4
     - The whole bench read each point of its grid 300 ns after the step, before the output had
       settled, so function carried a settling error that moved with the time steps.
     - moderate
     - Each point is held 1.2 µs (note ``whole-grid-settling``).
     - ``whole`` bench (``function``, ``function_tt``); at ff_hot the mean of the last 300 ns of a
       point equals that of its last 100 ns within 1 µV.
   * - F1
     - The trim range at ss, -40 C was only ±26 mV (0.82 mV a step), short of the OTA's and
       comparator's offsets at four sigma.
     - serious
     - ib_dac comes from the bias's Vgs/R current, so the step is 1.36 to 1.86 mV at every corner
       and temperature (±42.7 mV at ss, -40 C, benches ``trim_step_*``). The comparator's offset
       fell from about 5.5 to 1.7 to 2.1 mV sigma (``cmp_mc*``, 12 seeds); 30 seeds later gave
       2.13 to 2.78 mV (commit 0211086, listed on ``signoff/pending`` as ``cmp_offset_30``).
     - Row ``search_headroom`` (both offset searches at least 2 codes from either end, 10 samples
       a corner); the cal bench also prints the x searches' headroom. With an offset placed 3
       codes inside each end of the range at ss_cold, both searches end inside it and offset_cal
       is 0.69 and 0.67 mV (note on the offset near the ends of the trim range).
   * - F2
     - The static row trimmed with an exact comparator and no mismatch.
     - serious
     - The cal bench steps a serpentine 9 by 9 grid after ready, at the code the SAR kept, in the
       same run and mismatch sample.
     - ``static_mismatch`` (10 samples a corner), printed with gain_k and the output at x = 0 for
       y = ±FS.
   * - F3
     - The OTA's NMOS output cascode left saturation at full-scale output at 3.0 V and 85 C.
     - moderate
     - Cascodes MN3 and MN4 at 40/1 µm and vbn lowered (MB6 at 1.6/5 µm).
     - Rows ``cascode_headroom`` and ``sink_headroom`` from the static grid at ss and ff, 85 C,
       3.0 V.
   * - F4
     - The comparator's latch and two servo devices passed 3.63 V, and the stress scan could not
       see it.
     - moderate
     - The scan reads native time points and the body. The comparator, up shifters, bias, servo,
       OTA enable and the DAC's bit inverters were changed (notes ``cmp-stress`` and
       ``rating-*``).
     - Rows ``rating`` and ``rating_cold_high``, both met (figures in the README).
   * - F5
     - Mutations of the measurement code left its tests green.
     - serious
     - Known-answer tests on raw files written at test time for every post command, worst cases in
       either position, the stress scan by device and pair, and a raw reader that checks the data
       size and finiteness.
     - ``make test``.
   * - F6
     - Minor findings: quad triode margin, A and B sag, THD periods, servo overshoot at a crossing,
       vdda-level bench controls, the replica's width, stale documents.
     - minor
     - Replica M14 at quad_in's 10.2 µm; documents brought up to date; the remaining items are
       listed on ``signoff/pending`` or left to the model work. The thd bench now takes its trim
       from the DC search with both inputs at zero and reads four periods after 5 µs.
     - Row ``ls_stability_low_supply``; row ``thd`` (stretch, -57.07 dBc at tt with
       ``signoff sim ... thd --corner tt`` at commit 42905d0); note on bench controls through the up shifters; the
       quads' triode margin and the servo's overdrive in the block benches at the crossings
       (``make crossings``), which miss at ss, -40 C, 3.0 V and stand on ``signoff/pending``.
   * - F7
     - An x-equivalent offset of up to 10 mV multiplied y, and calibration at x = y = 0 could not
       see it (grid error up to 4.79 %FS on mismatch samples).
     - serious
     - Sizing could not reach it without breaking the followers (note ``ls-xoffset-sizing``). The
       x offset is trimmed at calibration with y at ±Yref from an on-chip reference (note
       ``xtrim-design``).
     - ``static_mismatch``; block bench ``xeq_share`` prints each device's share.
   * - F8
     - The calibration left two to three steps, because the strobe's kick through the exchange
       switches did not cancel between orientations.
     - serious
     - Weak tail in the StrongARM, so the pair integrates near weak inversion and the kick settles
       before the decision; the uncancelled part is 0.03 to 0.07 mV sigma (``cmp_mc*``, 30 seeds
       at commit 0211086).
     - ``offset_cal`` with its samples.
   * - F9
     - A device saw 3.87 V at ss_cold with vdda at 3.6 V.
     - moderate
     - As F4.
     - Row ``rating_cold_high``.
   * - F10
     - The gain does not follow 1/vz exactly (k·vz of 1.945, 2.040 and 2.114 V at vz = 0.4, 0.5
       and 0.6 V at tt).
     - minor
     - No limit applies, since vz is fixed at 0.5 V. The datasheet states the gain input's range.
     - None.
   * - N1
     - A core disable within about 1 µs of an enable, while the folding nodes are still high,
       lifts the offset DAC's tp and s5 above vdda (3.829 V, xdac.xmsp5 gate to source, in the
       whole bench at ss_cold with vdda at 3.6 V, sign-off run of commit c43bf50, on a false
       bias_ok).
     - serious
     - The false bias_ok is closed in lsbias: the ok stack waits about 2.5 µs after iok, on a
       ramp started by the flag comparators' tail current (M90 to M92, C17), and the whole bench at ss_cold,
       3.6 V then read 3.625 V on xcmp.xmq3 (``signoff sim ... whole --corner ss_cold --at
       vdd=3.6`` on the schematic with the extracted core; note on a false bias_ok at power-up).
       Bleeds on the flag comparators' outputs were tried first and reverted. The DAC's own
       exposure is closed at G3.
     - Rows ``rating_cold_high`` and ``dac_disable``.
   * - G1
     - CI took 108 minutes at the landing of 90aa3f8. A cal run at tt cost 72.1 million device
       evaluations (78,114 Newton iterations, 923 MOSFETs), 65 % of its time points in the 24
       trials.
     - serious
     - The core is signed off on Magic's extraction with parallel fingers merged (53 devices
       instead of 256). The DAC units are kit devices of m = 2 (groups of four raised the DNL
       sigma at the carry to 0.073 LSB). The comparator's clock filter resistor is halved, so its
       reset overlaps the trim change. A cal run at tt then costs 54.7 million evaluations
       (78,184 iterations, 700 MOSFETs, ``scripts/profile.py cal`` at commit 4d1f7a5), against the
       35.9 million of the budget. No single node holds the step in the busy cycles (note on the
       CPU time of the strobe and trim-change cycles). At commit e86a232 a cal run at tt costs
       52.5 million evaluations (74,938 iterations); the README's CPU time section keeps the
       CI times on a clean clone.
     - Note on bench cost; listed on ``signoff/pending`` as ``cpu_time``.
   * - G2
     - static_mismatch met by 0.002 % FS (1.998 % FS at ss_cold sample 7), because the rounded
       mean of two floors leaves up to one step.
     - serious
     - The SAR applies c1 + c2 + 1 in half steps through a half-weight bit of each DAC, which only
       the applied result uses. The searches keep their steps, ranges and timing (t_cal 13.8 µs).
       In the sign-off run of commit 8b76fc8 the worst of the 30 samples is 1.275 % FS (tt sample
       6), offset_cal at most 0.80 mV, and both searches of each pair keep 22 codes or more.
     - Rows ``static_mismatch``, ``offset_cal``, ``search_headroom`` and ``xsearch_headroom``
       with their samples; the cal post's known-answer test of the rule.
   * - G3
     - A core disable within about 1 µs of an enable lifted the offset DAC's tp and s5 above
       vdda.
     - moderate
     - MDP and MDM discharge tp and tm while en is low. The dac_disable bench pulses the DAC's en
       for 100 ns to 1.5 µs in 100 ns steps at ss_cold, 3.6 V: 3.611 V at every width, against
       3.655 V without the discharge (note on the DAC discharge at disable).
     - Row ``dac_disable``.
   * - G4
     - The crossing runner judges block benches by criteria of its own, beside per-corner copies
       of decks.
     - moderate
     - Not done yet. The block benches are to move into a configuration of their own, with the
       crossings as its corners and the criteria as rows.
     - Listed on ``signoff/pending`` as ``crossing_runner``.
   * - G5
     - Dummies carry the whole tap ring as source area, "vmid stack for R6" names no rating, and
       drift's trim code does not come from the SAR.
     - minor
     - The merged extraction keeps the dummies' areas (m repeats them) on nets where every
       terminal is joined, except the bias mirror dummies, whose nbs junction matters only
       after en falls (note on the merged extraction). The labels name the 3.63 V terminal
       rating. The datasheet says how drift's code is found.
     - None beyond the note.
   * - G6
     - signoff/cal_ends.toml was a configuration in signoff/ that CI did not run.
     - moderate
     - It is now ``benches/cal_ends.toml``, run by ``make cal-ends`` outside CI, with its results
       in the note on the offset near the ends of the trim range.
     - The note's record of that target's run.
