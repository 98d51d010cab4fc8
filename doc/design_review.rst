=====================================
bucket-scope design review record
=====================================

1. Scope
========

The architecture of bucket-scope was reviewed twice before design work by
reviewers who had no part in it, and the first transistor-level cut was then
reviewed against its own waveforms. Each finding below gives the failing case,
its severity, the fix or the reason for none, and the run or test that covers
it. Figures quoted here come from the schematic netlists of the first cut at
the corner named, as printed by the bench named.

2. First review of the architecture
===================================

The findings of the first review are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Cells 0 to 2 opened at FIRE and tracked only 0.5, 1.0 and 1.5 ns, and
       cells 13 to 15 had fewer neighbours opening. At ss_cold with a 300 ps
       tracking constant, cell 0 keeps 81 % of a step, an 18.6 % gain spread.
     - Three lead-in taps, so that every cell tracks from tap k-3 to tap k,
       and three trailing dummy cells on SBUS.
     - strobe bench, track_K_ns for every cell (1.36 to 1.42 ns at tt, 1.73 to
       1.81 ns at ss_cold); mismatch bench, gain_spread_pct; capture bench,
       hold_KK_ns.
   * - R2
     - serious
     - In cycle 0 the cells were reset through refbus with the 1 mA sink on,
       which pulled the 10 to 20 kOhm VREF node towards 0 V and reset every
       hold capacitor there.
     - SINK_EN separate from ARM, the sink never on while refbus is on, and the
       sequence rewritten.
     - capture bench, vref_excursion_mv, quiet_sbus_offset_mv and
       cell_reset_offset_mv. The sink fault is gone, but the first cut shows
       the same symptom for another cause (finding F2 below).
   * - R3
     - serious
     - A precharge level two Vgs above VREF needed 1.92 V at ss_cold, 1.62 V,
       -20 C, so the replica starved and VREF fell to about 0.2 V.
     - N1 is precharged one Vgs above VREF, from the replica's diode node.
     - frontend bench (make corners), replica_headroom_v, 0.43 V at ss_cold
       against at least 0.3 V.
   * - R4
     - serious
     - A diode charging N1 alone ends its pulse in weak inversion, 0.1 V high,
       and the quiet OUT left the ADC range.
     - Precharge from the replica's diode node, quiet SBUS within 25 mV of
       VREF, CDS gain 3.
     - capture and capture_r2 benches, quiet_sbus_offset_mv at every corner.
   * - R5
     - serious
     - The follower's threshold-dependent gate charge is not seen by the
       re-sample (0.54 mV rms on 0.2 pF), and a floating COL at capture moved
       the hold node by about 70 mV.
     - COL held from cycle 0 by its source and the park follower, C_hold
       0.3 pF and the follower sized for under 0.25 mV rms.
     - mismatch bench, offset_after_cds_mv and offset_before_cds_mv; droop
       bench, last_cell_mv.
   * - R6
     - moderate
     - ARM gated the re-sample too, so no cell was re-sampled during readout.
     - S_k = (tap k-3 and not tap k and ARM) or RESAMPLE_k.
     - mismatch bench, gain_KK of the +200 mV step run for every channel.
   * - R7
     - moderate
     - An NMOS clamp is off at ss_cold and a small PMOS clamp near 5 kOhm left
       about 20 degrees of phase margin.
     - Transmission-gate clamp under 1 kOhm at ss_cold, and an ota bench with
       the clamp, COL and the 2 pF load.
     - ota bench, phase_margin_deg at every corner.
   * - R8
     - moderate
     - Four to six chained whole-macro runs of 3 to 6 minutes each overran a
       command bench's time limit.
     - Separate capture and capture_r2 benches, block runs of 50 ns or less,
       and the time of one whole-macro run measured.
     - CPU time of one whole-macro run, design note "Whole-macro transient at
       the benches' tolerance".

3. Second review of the architecture
====================================

The second review and a reading of the changed plan gave the findings in the
following table. Parts that are not built yet are named in the last column and
stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R9
     - serious
     - Offset after CDS, gain spread and droop are bound on extracted layout,
       and 0.4 fF of extra coupling from a neighbour's strobe moves a hold node
       by 2.4 mV, 7 mV at the rail, which CDS cannot remove.
     - The drawn array replaces the schematic cell in the models
       configuration, with every hold node shielded from other strobes.
     - offset_after_cds, gain_spread and droop_last_cell are judged on the
       extracted array in the models configuration; signoff/sample_array.toml
       signs the drawn array off on its own (DRC, LVS, extraction and the
       droop row). The extraction shows each hold node coupled only to its
       own strobe, 0.077 fF.
   * - R10
     - serious
     - SAMPLE fell on the clock edge that closes the clamp, while the closing
       clamp moves OUT by tens of millivolts within a nanosecond.
     - SAMPLE clocked on the falling edge, high for 200 ns, ending half a cycle
       before the clamp closes. Every bench reads OUT at the SAMPLE fall.
     - capture bench (OUT read at each SAMPLE fall); seq_bench, which checks
       that SAMPLE is high for exactly 200 ns and falls 50 ns before the clamp
       closes.
   * - R11
     - serious
     - The shared residuals of model and reconstruction were budgeted at
       6.1 mV rms against the 3 mV model agreement limit.
     - Residuals budgeted to 2.1 mV, with a cubic transfer curve.
     - Reconstruction and the model use the cubic from the chain run (capture
       bench, curve_c0 to curve_c3); model_agreement at every corner
       (finding F12).
   * - R12
     - serious
     - A 200 mV ring that starts from a quiet rail peaked at 116 mV, so full
       scale was never applied.
     - The ring is defined by its first peak, 200 mV on range 1 and 450 mV on
       range 2, 100 MHz, 10 ns decay.
     - capture and capture_r2 benches, first_peak_mv and first_trough_mv;
       tests of ring_amplitude.
   * - R13
     - serious
     - The droop bench compared cell 15 unselected with cell 15 selected,
       which differ by about 2 mV on the hold node with no leakage at all.
     - Both instants unselected, referred through that range's gain, worse
       range printed.
     - droop bench, droop_r1_mv, droop_r2_mv and last_cell_mv.
   * - R14
     - serious
     - The opening instant and reset level were left out of the single-pole
       equation, 1.3 mV rms at ss_cold.
     - Each cell's opening instant and reset level are in the equation.
     - Reconstruction tests (reset level in the filter); capture bench,
       tau_track_ps.
   * - R15
     - serious
     - Hold instants from a delay-line block run miss the 100 ps of the
       sequencer, bridge and receiver path in the whole macro.
     - Hold instants measured in the quiet whole-macro run.
     - capture bench, hold_KK_ns.
   * - R16
     - serious
     - The delay line's window grows with AVDD at a fixed current, 9.54 ns at
       ff_hot.
     - Window designed to 12 % with the AVDD dependence removed.
     - strobe bench, window_ns at every corner and crossing. The row is met
       (finding F3); the 12 % goal is not.
   * - R17
     - moderate
     - A 6.4 ns window ends before the ring's first trough.
     - t0 is the first hold edge minus 1.5 ns.
     - capture bench, first_peak_channel and first_trough_channel.
   * - R18
     - moderate
     - Range 2 allows 33 pA of hold leakage where 40 pA was budgeted.
     - Cell leakage budget 30 pA at ff_hot, droop run on both ranges.
     - droop bench at ff_hot, both ranges.
   * - R19
     - moderate
     - The readout gain was never measured per corner.
     - A chain run at each corner captures five rail levels and reads them
       through the CDS stage with the real read timing.
     - capture bench, curve_c0 to curve_c3.
   * - R20
     - moderate
     - The array's own configuration needs the front end to refer droop to
       the rail.
     - Its deck includes the front end's netlists as plain files.
     - benches/droop_array.sp in signoff/sample_array.toml, with the
       attenuator, input buffer, bias, OTA and CDS stage netlists included as
       plain files.
   * - R21
     - moderate
     - A fixed 2 pF load hides the kick of the ADC's capacitor, still holding
       the previous channel, when it is switched onto OUT.
     - The capture benches model the ADC as 2 pF behind a transmission gate
       driven by SAMPLE; the ota bench keeps the fixed 2 pF.
     - capture bench (whole-macro fixture).

4. Review of the first cut
==========================

The first transistor-level cut was read against its own waveforms and the
sign-off runs at tt, ss_cold and ff_hot. The findings are given in the
following table, and each has a note of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - Every run at ss that left the delay line disarmed failed its operating
       point. The W=0.42 L=20 sense pull-down has no solution in the kit's
       continuous ss model when it is in triode.
     - The pull-down is two W=0.42 L=10 devices in series, within 1.3 % of the
       old current at every corner.
     - capture, capture_r2 and strobe benches now run at ss_cold.
   * - F2
     - serious
     - The bias starts with BUSY_A in cycle 0, and VREF, loaded by 19 hold
       capacitors through refbus, is only 0.23 V at the end of cycle 0. Every
       cell is reset 212 mV below the final VREF at tt and 387 mV below at
       ss_cold.
     - VREF is driven by a copy of the follower with its drain on AVDD, which
       charges the hold capacitors within cycle 0, and the bias master is
       larger so that VBP settles about 20 ns after VBN. The frontend bench
       resets the cells within 0.003 mV of VREF at every corner and
       crossing. In the whole macro they are still left 0.5 to 1.2 mV above
       the settled VREF (capture benches, schematic front end).
     - capture bench, cell_reset_offset_mv and vref_excursion_mv (now from
       the last 20 ns of cycle 0); frontend bench, cell_reset_offset_mv; the
       0.1 mV target in the whole macro is listed in signoff/pending.
   * - F3
     - serious
     - The strobe window is 10.39 ns at ss_cold, over the 9.6 ns limit, with
       0.19 ns of margin left at ff_hot.
     - Larger switches at L = 0.25 um and larger starvers, so that the
       switch capacitance dominates the ramp nodes and AVDD no longer slows
       the line: 7.36, 9.17 and 6.68 ns at tt, ss_cold and ff_hot, and 7.01 to
       7.76 ns at the crossings. The 12 % design goal is still missed at
       ss_cold and ff_hot after three attempts.
     - strobe bench, window_ns; the crossing record of make crossings.
   * - F4
     - moderate
     - The strobe bench biased the delay line from stand-ins whose switches
       never closed, and loaded it with a W=3 switch where the cell has W=5.
     - The bench uses the bias cell, the receivers and the sample array.
     - strobe bench.
   * - F5
     - moderate
     - A whole-macro transient took 4 minutes 46 seconds on one thread at tt,
       over the 3-minute budget.
     - Trapezoidal integration, the KLU solver, device bypass and a 5 ns
       maximum step. Hold instants then differ by up to 35 ps from a run at
       a relative tolerance of 1e-4, which the model agreement row will
       need to revisit.
     - CPU time of one whole-macro run, design notes "Whole-macro transient
       time" and "Whole-macro transient at the benches' tolerance".
   * - F6
     - serious
     - Offset after CDS is 7.1 to 19.5 mV over 8 mismatch samples against
       5 mV, and the gain spread 1.28 to 2.43 % against 1.5 %. Without
       mismatch, channels 0, 14 and 15 sit 8 to 9 mV away from the others,
       held on the capacitor at capture.
     - The offsets came from the opening cells' charge. Every cell that opens
       during the capture shares its charge with SBUS, and with the cells
       reset about 0.2 V below VREF (F2) and the dummies never reset (F8)
       that kick reached the cells that held next. With F2 and F8 mended the
       quiet channels lie within -3.7 to +3.5 mV without mismatch (capture
       bench at tt, extracted array), and within 4.0 mV of the mean in two
       mismatch samples. The gain spread remains (F9).
     - mismatch bench, offset_after_cds_mv, offset_before_cds_mv and
       gain_spread_pct.
   * - F8
     - serious
     - The three dummy cells had no reset path, so they opened during the
       capture with whatever their capacitors held (0 V after power-up) and
       pulled SBUS down just before cells 14 and 15 held, which sat 22 to
       30 mV (at the rail) below the others.
     - The dummy strobes are ORed with RESAMPLE_0 and RESAMPLE_15 together,
       which are both asserted only in the cell reset, so the dummies are
       reset and released with the cells. A first fix that ORed them with the
       inverse of ARM released them after the sink had started to pull SBUS
       down, 35 mV below the cells, and cells 14 and 15 still sat 3 to 4 mV
       low.
     - mismatch bench, offset_14_mv and offset_15_mv.
   * - F9
     - serious
     - With mismatch the 16 hold intervals scatter by about 40 ps rms (399 to
       528 ps in one sample at tt). A cell that opens draws charge from SBUS
       for a few hundred picoseconds, in proportion to the signal, so the
       SBUS level at the next hold edge depends on the time since the last
       opening, and the scatter becomes a gain spread of 1.8 to 3.8 % against
       1.5 %.
     - The delay line's switches are at L = 0.25 um, which cuts the interval
       scatter to 10 to 23 ps rms, and the whole-macro runs use a relative
       tolerance of 1e-4, which removed errors of up to 3 mV at OUT. The
       spread is then 1.42 to 1.93 % in three samples, with channel 0 about
       1 % above the others because no cell closes before its hold edge.
       Still open.
     - mismatch bench, gain_spread_pct; strobe bench, interval_rms_ps;
       listed in signoff/pending.
   * - F10
     - serious
     - With the extracted array, the droop of the last cell was 5.20 mV on
       range 2 at ff_hot against 5 mV. The park follower held COL 15 mV above
       the level of a re-sampled cell, so the first read stepped COL and every
       idle hold node followed by about 3 % of the step.
     - The park follower is 3.3 um wide, so COL rests at a re-sampled cell's
       level. The droop is then 2.44 mV, and 0.49 mV once the whole-macro
       runs use a relative tolerance of 1e-4 (droop bench at ff_hot,
       extracted array).
     - droop bench in both configurations, last_cell_mv.
   * - F11
     - serious
     - At the default relative tolerance of 1e-3 the whole-macro runs left
       errors of up to 3 mV at OUT on single clamp releases and a false
       drift of the idle hold nodes of about 18 pA, as large as the offset
       and droop rows allow and about 1.5 % of the mismatch bench's 200 mV
       step.
     - The whole-macro runs and the chain run use a relative tolerance of
       1e-4, about a third more CPU time.
     - mismatch bench (channel 4 no longer stands out), droop bench.
   * - F7
     - moderate
     - The quiet SBUS level is 161 mV below VREF on range 2 at ss_cold and
       52 mV above it on range 1 at ff_hot, against 25 mV.
     - The precharge level comes from a leg that is an exact copy of the
       VREF follower's gate leg, so the drain-voltage error of the diode is
       common and cancels, and the precharge switch is a W=4 NMOS with an
       8/0.35 low-threshold PMOS. The quiet level is 3 to 8 mV above VREF on
       both ranges at every corner and crossing (frontend bench, schematic).
     - capture and capture_r2 benches, quiet_sbus_offset_mv; frontend bench
       at the crossings (crossing record of make crossings).

5. Review of the whole
======================

The real-number model, the sequencer's bench and flow, and the capture
benches' use of the model were read against the specification and run. The
findings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F12
     - serious
     - The channel equation left 3.41, 3.59 and 3.00 mV rms of capture error
       on range 1 at tt, ss_cold and ff_hot, and the model agreed with the
       transistors to 3.36 to 3.64 mV, against 3 mV. The ring reaches OUT with
       2.3 to 3.1 % less gain than the chain run's curve predicts, because
       each opening cell draws charge from SBUS as the cell three taps earlier
       closes, and a channel read in the whole macro gives about 2 % more OUT
       for the same hold level than in the chain run.
     - Each channel's gain on the curve comes from a third whole-macro run
       with the rail stepped by half of full scale, in the model and in
       reconstruction alike. The capture error is then 1.46 mV rms at tt
       (capture bench, extracted array), and the model agrees to 1.41 mV.
     - capture and capture_r2 benches, error_mv, model_error_mv and
       gain_KK; note "Channel gain in the channel equation".
   * - F13
     - moderate
     - The model's OUT fell to AVSS for zero time at each BUSY rise, because
       the supply check and the output level were evaluated in the same time
       step in either order. The sequencer bench reported two failures.
     - The capture conditions are judged once at the BUSY rise and held until
       the next, and the output level no longer depends on BUSY itself.
     - seq_bench, failures (0 with the fix); note "Model OUT at the BUSY
       rise".
   * - F14
     - moderate
     - The 0.1 mV budget of the bias section is for VREF at the end of a
       re-sample cycle. VREF ends the re-sample cycles within 0.035 mV at tt,
       but the first one at ff_hot ends 0.24 mV low, after the first SAMPLE
       switches the ADC's 2 pF, still at its initial level, onto OUT. The
       cycle-0 reset level (0.5 to 1.2 mV above VREF, finding F2) decays by
       exp(-1.5 ns / tau), under 1e-4, before any hold edge, so it reaches no
       figure.
     - None yet. The first channel's offset carries the error, which the
       quiet run measures.
     - capture benches, vref_resample_mv; listed in signoff/pending.

6. Third and fourth reviews
===========================

The first design was read again against its netlists, benches, waveforms,
records and CI script. The findings are given in the following table, with the
run that is to cover each. Their fixes are being built, and their figures are
recorded after the next whole sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R22
     - serious
     - The gain spread is 1.04 to 1.93 % over 8 mismatch samples at tt, and 43
       of 64 samples are over 1.5 %. Channels 1 to 15 alone span 0.86 to
       1.58 %, so a leading dummy for channel 0 cannot close it. A cell that
       opens 500 ps before another cell's hold edge moves that cell's held
       gain by about 0.02 % per ps of interval, and the 10 to 23 ps rms
       interval scatter under mismatch gives the measured 0.29 % rms.
     - Every cell and dummy opens with OPEN in the release cycle and closes
       at its own tap, S_k = (OPEN and not tap k) or RESAMPLE_k, so that no
       switch opens inside the window.
     - mismatch bench, gain_spread at every corner with 8 samples each;
       make mc, 64 samples at tt.
   * - R23
     - serious
     - The gain_spread row had no corners key, and a row with samples then
       runs at the typical corner only.
     - The locked row lists tt, ss_cold and ff_hot.
     - mismatch bench, gain_spread at every corner.
   * - R24
     - serious
     - The OTA's output sink, its tail and the VREF sink share the VBN diode.
       At ff_hot the first SAMPLE switches the ADC's 2 pF onto OUT, VBN steps
       14 mV and VREF is still 0.43 mV low 12 ns before the end of the
       re-sample cycle. The ota and readout benches bias the OTA from an ideal
       diode and cannot see it.
     - The OTA's tail and output sink get a master of their own, and the ota
       and readout benches use the real bias block.
     - capture and capture_r2 benches, vref_resample_mv at most 0.1 mV at
       every corner; readout bench (make corners).
   * - R25
     - serious
     - The ADC capacitor of the whole-macro fixture starts at whatever the
       operating point leaves between two open switches, so the first read's
       kick depends on nothing the chip defines.
     - The first read settles from any prior ADC level between AVSS and AVDD,
       and the benches state the starting level.
     - readout bench, OUT at the first SAMPLE fall from both ADC rails
       (make corners).
   * - R26
     - moderate
     - The frontend bench loads SBUS with 100 fF and the refbus switch, where
       the array puts 19 cells (6 pF) on it.
     - The frontend bench loads SBUS with the array, every cell open.
     - frontend bench (make corners and make crossings).
   * - R27
     - serious
     - VREF depends on VG, whose current is mirrored from VBP, whose master
       sits on VBN, so a mirror error moves VREF about seven times more
       through VG than through the sink. A first read from the far rail makes
       the kick larger.
     - No leg that sets VREF shares a node with the stage that takes the
       kick, and VG is held or filtered during the readout.
     - readout bench, VREF at the end of the first re-sample from both ADC
       rails at ss_cold and ff_hot (make corners).
   * - R28
     - serious
     - Bus and switch give cell 0 a tracking time constant of 0.26 to 0.30 ns
       against 0.2 ns, and the two-pole residual adds about 1 % of each early
       sample.
     - R_follower C_SBUS + R_switch C_hold under 200 ps at ss_cold, Cbot
       sized with N1's real capacitance, and the tracking term in the
       residual budget.
     - capture and capture_r2 benches, tau_KK_ps of every cell at every
       corner; capture_error_r1; model_agreement.
   * - R29
     - moderate
     - The CPU budget came from a run with mismatch at tt only, and the
       mismatch runs at ss_cold and ff_hot add about 80 CPU-minutes.
     - Eight samples stay at every corner, and the CI time is budgeted again
       (finding R32).
     - the CI time of the last run, recorded with the run named.
   * - R30
     - moderate
     - SINK_EN stayed on in cycle 4, a 3 to 4 mA sink for 0.4 us, about
       0.08 mA of the 1 mA average.
     - SINK_EN falls with FIRE at the start of cycle 4, and OPEN falls on the
       falling clock edge of cycle 3.
     - supply_average; seq_bench checks the order.
   * - R31
     - moderate
     - Channel 0's 1 % excess gain was put down to the absence of an earlier
       closing, but that closing's residual is about 0.002 % of gain, so the
       cause is unknown.
     - A run without mismatch must show channel 0 within 0.2 % of the mean
       before layout, with a leading dummy that closes on the last lead-in
       tap as the fallback.
     - capture bench, gain_KK of every channel at every corner, channel 0
       within 0.2 % of the mean.
   * - R32
     - serious
     - CPU-minutes do not measure CI's limit, because user time grows with
       the load (86 and 162.5 CPU-minutes for the same tree on 8 cores).
     - The budget is wall time: CI ends within 30 minutes on 8 cores and
       within 60 minutes pinned to 2 cores.
     - wall time of one clean-clone run of .ci/run on 8 cores and one pinned
       to 2 cores, recorded with the run named.
   * - R33
     - serious
     - With 6 pF on SBUS the follower needs about 5 to 7 mA to reach the
       tracking target, which takes up to 0.2 mA of the average and leaves
       about 7 % of the 1 mA limit.
     - Follower at 5 to 7 mA or a wider cell switch, the sink falling with
       OPEN. If supply_average would keep less than 5 % margin, cell 0's
       time constant may exceed 200 ps with tau_k in the equation.
     - capture bench, tau_KK_ps of every cell at ss_cold; supply_average.
   * - R34
     - serious
     - The whole-macro benches start the ADC capacitor at one level in the
       quiet and the ring run, so an incomplete first read is calibrated into
       channel 0's quiet level.
     - The capture benches start the ADC capacitor at AVSS in the quiet run
       and at AVDD in the ring run.
     - capture_error_r1, capture_error_r2 and model_agreement at every corner.
   * - R35
     - serious
     - The starving-device fault patches the delay line's schematic, which is
       no longer simulated once the delay line is drawn.
     - The starving-current fault (faults/starving_master.patch) doubles the
       VBN master diode in the bias block, which stays schematic, so every
       starving device runs at half its current. Every patch is re-based on
       the redrawn schematics.
     - faults check of signoff run (starving_master fails strobe_window).
   * - R36
     - moderate
     - .ci/run named its two configurations, so another configuration would
       never gate a landing.
     - .ci/run runs every configuration in signoff/ that is not a limits
       file.
     - .ci/run.
   * - R37
     - minor
     - The model accepted IBIAS from 8 to 12 uA with the 10 uA hold instants,
       and 5 % off moves the ring by over 10 mV.
     - Model and datasheet narrowed to 10 uA ±2 %.
     - strobe_bias rows.
   * - R38
     - minor
     - The datasheet said that the specification gives the offset after CDS
       at tt, and the mismatch records named no corner.
     - The offset row runs at every corner, and every mismatch record names
       its corner.
     - offset_after_cds; record tests.

7. Runs that cover the findings
===============================

CI runs ``.ci/run``, which holds the tests and a whole ``signoff run`` of every
configuration. The frontend and readout benches serve no row of
signoff/bucket_scope.toml, so sign-off does not run them (its run notes them
as not run), and the crossings are
run by ``make crossings`` alone. The findings are covered by the runs in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Run
     - In CI
     - Findings
   * - signoff run of signoff/bucket_scope.toml: capture, capture_r2, strobe,
       strobe_bias and ota benches at tt, ss_cold and ff_hot, mismatch
       bench, droop bench at ff_hot, seq_bench, seq_flow and the faults check
     - yes
     - R1, R2, R4 to R7, R9 to R19, R21 to R24, R28, R30, R31, R33 to R35,
       R37, R38, F1, F2 (whole macro), F3 (corners), F4, F6, F7 (capture benches),
       F8 to F14
   * - signoff run of signoff/sample_array.toml: DRC, LVS, extraction and the
       droop deck
     - yes
     - R9, R20, F10
   * - signoff run of signoff/delay_line.toml: DRC, LVS, extraction, the
       strobe deck on the extracted line and the layout fault
     - yes
     - R35
   * - make test: reconstruction, model and record tests
     - yes
     - R12 (ring_amplitude), R14 (reset level in the filter)
   * - .ci/run itself, and its wall time
     - yes
     - R29, R32, R36
   * - make corners: frontend and readout benches at tt, ss_cold and ff_hot
     - no
     - R3, R24 (readout bench), R25, R26, R27, F2 (frontend bench)
   * - make crossings: strobe, ota, frontend and readout benches at the
       crossings
     - no
     - R16 and F3 (crossings), R26, F7 (frontend bench)
   * - make mc: 64 mismatch samples at tt
     - no
     - R22 (64 samples)
   * - timed runs recorded in the design notes
     - no
     - R8, F5

8. State at this release
========================

The state of every finding at this release is given in the following table.
Closed means that the fix is built and the covering run passes in sign-off.
Closed outside sign-off means that the fix is built and its covering run
passed in ``make corners`` or ``make crossings``, which CI does not run.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Findings
     - State
     - Remark
   * - R1, R2, R4 to R15, R17 to R21, R37, R38
     - closed
     - Covering runs as listed above.
   * - R3
     - closed outside sign-off
     - replica_headroom_v of the frontend bench, 0.43 V at ss_cold against
       0.3 V, comes from make corners. No row of the sign-off run uses the
       frontend bench.
   * - R16, F3
     - closed
     - The strobe_window row is met at every corner, and at every crossing
       in make crossings. The 12 % design goal of the delay line is missed at
       ss_cold (+14.6 %) and ff_hot (-16.5 %) after three recorded attempts.
   * - F1, F4 to F6, F8, F10 to F13
     - closed
     - Covering runs as listed above.
   * - F7
     - closed
     - quiet_sbus_offset_mv of the capture benches in sign-off. The quiet
       level at the crossings comes from make crossings.
   * - F2
     - closed in part
     - The cells are reset to VREF within cycle 0. The level they keep is
       judged under F14.
   * - F9
     - closed
     - gain_spread is met at every corner, 0.26 to 0.71 % over 8 samples at
       each of tt, ss_cold and ff_hot (recorded sign-off run).
   * - F14
     - closed
     - vref_resample_mv is at most 0.012 mV on both ranges at every corner
       (capture benches of the recorded sign-off run).
   * - R22, R23, R24, R28, R30, R33, R34
     - closed
     - Every cell opens with OPEN. gain_spread is met at every corner,
       vref_resample_mv is at most 0.012 mV, cell 0's time constant is at
       most 178 ps at ss_cold (tau_00_ps of the capture bench), the supply
       average is 0.873 mA at tt, and capture_error_r1 and model_agreement
       are met at every corner with the ADC starting from AVSS in the quiet
       run and from AVDD in the ring run (recorded sign-off run).
   * - R25, R26, R27
     - closed outside sign-off
     - readout bench from both ADC rails and frontend bench on the open
       array, run by signoff sim at tt, ss_cold and ff_hot while designing
       (see the notes on the OTA bias master and the follower's strength).
   * - R31
     - open
     - Without mismatch channel 0's gain lies within 0.2 % of the mean of
       the others on range 1 at tt (0.02 %) and ss_cold (0.10 %), but 0.25 %
       at ff_hot, and 0.20 % on range 2 at tt (capture benches of the release
       run, gain_00_dev_pct). The leading dummy is not built. Listed in
       signoff/pending.
   * - R29, R32
     - open
     - CI wall times are recorded in the README with the runs named. With the
       delay line extracted, a clean clone of commit 6a5881a took 79 minutes
       41 seconds pinned to 2 cores, over the 60-minute budget of R32, and
       32 minutes 3 seconds pinned to 6 cores; commit aa13864 took
       26 minutes 43 seconds on all 8 cores. A clean clone of commit
       0da5e61 took 20 minutes 51 seconds on all 8 cores and, run alone,
       85 minutes 22 seconds pinned to 2 cores; commit 0e71732 took
       33 minutes 9 seconds on 8 cores while the machine ran a reference deck
       about 40 % slower. With the strobe_bias bench, commit 29a3a80 took
       27 minutes 21 seconds on 8 cores and commit 13d47f5 88 minutes
       24 seconds pinned to 2 cores. The attempts at a cheaper
       whole-macro run (tolerances, integration, step, clock source, bridge
       delays) and tracking run are recorded in the design note on CI wall
       time; each either moved the figures or saved too little, and none is
       used.
       Listed in signoff/pending (ci_wall_time).
   * - R35
     - closed
     - The starving-current fault is planted in the bias block, which stays
       schematic. In the faults check of the signoff run of
       signoff/bucket_scope.toml, with the delay line extracted, it moved the
       window to 13.32 to 15.83 ns over tt, ss_cold and ff_hot (7.21 to
       8.53 ns without it), so strobe_window fails and the fault is caught.
       The layout fault open_stub_on_arm of signoff/delay_line.toml is
       caught by LVS in the same CI run.
   * - R36
     - closed
     - .ci/run runs every configuration in signoff/: bucket_scope,
       delay_line and sample_array all ended in SIGNOFF PASS in the CI run of
       a clean clone of commit 6a5881a.
