Design review
=============

The faults below were found in the plan before any design work, and later in the first cut and in two
changes of the hold timing. Every one came with a failing case, and the plan was changed before the fix was
built. "Run" means the test or bench named in the last column has been run on the circuit as it is now, with
the result given, and "not yet run" means it exists only as planned work and stands in signoff/pending. The
figures of the first two tables come from the first cut (schematic, the sign-off run of that landing), and
those of the later tables from the sign-off run named in the README, on the extracted array, unless a row
names another run.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and status
   * - R1
     - high
     - VBE slope and V0 were taken from silicon rather than from the npn13G2 model card. CB0 sized for
       CB/CA = 8 would pin the best code at 0 with about 250 ppm/°C, and CA:CF = 12:23 would give about 0.54 V.
     - CA:CF and CB0 were set from our own unit_row sweep (VBE8 0.751, 0.722, 0.656 V and ΔVBE 50.0, 55.2,
       66.5 mV at 0, 27 and 85 °C, tt). CA:CF = 12:21, CB0 = 62 units.
     - unit_row bench (run, tt). top_tc finds code 9 at tt, 7 at slow_cold, 9 at fast_hot and 7 to 10 over
       the four mismatch samples (run). vref_27c (0.596 to 0.599 V) and box_tc (at most 10.2 ppm/°C) at every corner (run).
   * - R2
     - high
     - With the default selft=1 the npn13G2's self-heating node stalls ngspice at zero emitter current and when
       cold, which is every start from en = 0 and all of slow_cold.
     - selft=0 on the device, with the reason beside it. The centre unit is on from the rise of en, so the
       emitter never idles at zero current.
     - core_start and top_run start from en = 0 at every corner, slow_cold included (run; unit current 0.80
       to 1.42 µA).
   * - R3
     - high
     - In phase 1, S3 near threshold at slow_cold with about 1 pF on x puts a pole inside the unity loop
       (PM about 25°). Widening S3 makes its charge track vdd.
     - The OTA switches extra Miller capacitance (ccp) in during p1, for a unity-feedback crossover near 9.5 MHz.
       S3 is a 2 µm transmission gate with half-size dummies (see the sc_switches note on why not wider).
     - ota_loop prints pm_deg for phase 1, phase 2 and phase 2 without CH, in both modes, with the switch
       resistances and loads, at every corner (run; at least 60.7°).
   * - R4
     - medium
     - A decap on vb makes the eight-unit current settle slowly after the gates attach, so VBE8 is sampled low in
       fast mode only and mode_delta reaches about 2.8 mV.
     - vb carries no added decap, only its gates and the 30 fF wire estimate.
     - unit_row prints the unit current error at the p1e fall in fast mode, 0.06 % at tt (run). top_modes
       mode_delta (run at every corner).
   * - R5
     - medium
     - After a short enable-off, bias_ok can still be high when enable returns, so frames start on a core that
       is restarting.
     - bias_ok is en AND the core's sensor inside bias_core, and vref_seq waits for a fresh rising edge of the
       synchronised bias_ok after every rise of enable.
     - seq_sim covers enable off for 50 ns and for 1 µs and bias_ok already high at enable (run, 0 failures).
       top_restart turns enable off for 50 ns and for 1 µs after valid, on the whole circuit. At tt valid
       returns after 2.11 µs at worst, 0.29 mV from its final value, against the project's rows
       restart_valid (5 µs) and restart_vref_at_valid (1 mV) (run, tt).
   * - R6
     - medium
     - Block decks and the whole-circuit deck draw different mismatch for the same seed, so a code taken from
       block decks is about 1.6 LSB from the sample's own best.
     - Every whole-circuit deck computes its code within its own ngspice run: the error model, with its VBE
       fits moved onto that run's emitter stage at 0 and 85 °C, then the deck runs with it (alterparam and
       reset). The model's other terms come from block decks on the same header and cells (doc/notes/model.md).
     - top_tc at the corners and on four mismatch samples at tt (run): the model's code drifts less than both
       neighbours everywhere (code margin 0.12 to 0.76 mV), and box TC is 0.4 to 11.0 ppm/°C. The model is
       within 0.78 mV of the transistors at the corners, and within 2.0 mV on the samples, whose capacitor
       draw it does not share.
   * - R7
     - medium
     - A planted fault "OTA pair of minimum length" moves vref by about 1.7 mV and the model follows it, so no
       row turns from pass to fail.
     - ota_loop prints a0_db, and the project adds its own row a0_db of at least 70 dB at every corner.
     - The a0_db row (run). The fault patch (the pair at 0.13 µm) takes a0_db to 57.7 dB in fast mode at tt,
       and the sign-off's fault check catches it on that row (run). The model's gain term comes from the same
       OTA, so it moves with the fault.
   * - R8
     - medium
     - A transistor trim search in every bench would cost hundreds of CPU minutes, a 4 µs top_run can't see
       valid near 5 µs, and an analog 100 MHz clock forces about 200 points a microsecond.
     - The code comes from two 1.6 µs transients within the run. top_run lasts 6.5 µs. The clock is an XSPICE
       digital oscillator. The slow-mode leg of top_modes starts from fast-mode valid.
     - One tt run of each bench is timed in the README (run). CI prints its own time, 479 s on this machine
       (run).

Sequencer timing, second reading
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and status
   * - S1
     - high
     - valid counted frames, but a frame that takes a trim or mode change has no hold pulse. With trim changed
       during frame 4 before valid, valid rose with CH still holding the old code's value (about 21 mV off).
     - vref_seq counts only frames that complete a hold pulse, and while valid is low a trim or mode change
       taken at a frame start clears the count.
     - seq_sim cases "trim change in frame 4" (valid after 8 frames) and "new trim at first frame" (valid
       after 5 frames) (run, 0 failures).
   * - S2
     - medium
     - With enable held high, a fall of bias_ok had no defined recovery. The sequencer either waited for an
       enable edge that never came, or let valid return a few clocks later over a sample taken with the unit
       currents collapsed.
     - A fall of the synchronised bias_ok with enable high stops the frames and clears the count. Its next
       rising edge starts four fresh updates.
     - seq_sim case "bias_ok return": frames stop within the synchroniser's delay, none run while bias_ok is
       low, and valid returns after four frames (run, 0 failures).

Second review, after the first cut ran
--------------------------------------

The first cut was reviewed again once it ran, by reading its netlists, benches and measurement code and by
running single benches, and the blocks' short benches were run at five crossings of the ranges. The plan then
took the held + input (R9, R17) and the checks below. Figures in this table come from the runs named in the
last column and are schematic unless they say "extracted".

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and status
   * - R9
     - high
     - The OTA's + input sat on vcm, a 1 µA follower with 1 pF. The OTA tail kicked vcm by 21 mV every frame,
       and vcm at hold fall was 0.12 mV above vcm at p1e fall, about +0.4 mV at vref in fast mode only.
     - The + input is the held node y. S7, a replica of S3 with its dummies, samples vcm onto CY (110 units)
       while p1y is high, the first half of phase 1.
     - top_run prints y_shift_mv and x_shift_mv between p1e fall and hold fall; top_modes mode_delta_mv
       (run: y moved by −0.03 to −0.06 mV and x by −0.03 to +0.001 mV between the samples; mode_delta 0.34 to 1.24 mV).
   * - R10
     - high
     - Slow mode's box TC and line sensitivity were never measured, while gate leakage into x integrates for
       5 µs in slow mode.
     - top_slow, a bench of its own at the code the run finds, with the project's rows slow_box_tc (60 ppm/°C)
       and slow_line_sensitivity (5 mV/V).
     - top_slow at tt, slow_cold and fast_hot (run: slow_box_tc 10.0 to 15.5 ppm/°C, slow_line_sensitivity 2.5 to 3.6 mV/V, both met).
   * - R11
     - high
     - VREF rippled 0.82 mV peak to peak every frame at tt in fast mode: hold closed while out was short of
       final, and S6 added +0.30 mV when it opened.
     - The hold pulse moved to the last quarter of phase 2 (H1 to H5 below), and S6 was resized. The project's
       row ripple (0.3 mV) judges the worse of the two modes in top_modes.
     - top_run ripple_mv, top_modes ripple_fast_mv and ripple_slow_mv (run: 1.42 to 1.80 mV, missed and listed, doc/notes/held_input.md).
   * - R12
     - high
     - The noise estimate took one sample, while the held value is the difference of two samples Δ apart.
     - top_noise takes each generator through its phase-1 and phase-2 transfers and combines them with Δ
       (doc/notes/top_noise.md).
     - top_noise at every corner, both modes, and at 85 °C (run: 1.6 to 3.8 mV rms, the stretch row missed and listed).
   * - R13
     - high
     - Box TC from 0, 27 and 85 °C read 25 % low when the bow of a trimmed reference peaks between them.
     - top_tc runs the code at 0, 14, 27, 42, 56, 70 and 85 °C, and the neighbours at 0 and 85 °C.
     - The measurement's test with a bow that peaks at 56 °C (run, passes); top_tc (run: box TC 0.4 to 11.0 ppm/°C at the corners, 4.2 to 8.7 ppm/°C on the samples).
   * - R14
     - high
     - core_start held en low until the supply ramp had ended, so the core never started during a ramp.
     - core_start also raises en with the supply through the pin's 1 kΩ, for both ramps.
     - core_start unit_current_ua for both cases at every corner (run: 0.80 to 1.42 µA in every case).
   * - R15
     - medium
     - The OTA's gain had no margin: 69.4 dB at ss and ff, 85 °C, 1.08 V, and the mirror and the vcm sink had
       no headroom in slow mode at slow_cold.
     - Longer pair, cascodes, second stage and PMOS mirror, cascode bias moved into a density step, and the
       vcm sink without its cascode (doc/notes/ota.md, doc/notes/bias_core.md).
     - ota_loop a0_db at the corners and at the crossings (run: at least 72.4 dB at the corners and 71.6 dB at the crossings).
   * - R16
     - medium
     - ota_loop's phase-2 loop was not the circuit's: S6 and the vref wire differed, CB went to ground.
     - ota_loop instantiates vref_core's blocks with the load on vref.
     - ota_loop pm_deg (run: at least 61.0° at the corners and 59.6° at the crossings).
   * - R17
     - high
     - With S7 on p1e, y froze at the same instant as x while x still lagged y, 0.4 to 0.6 mV at vref in fast
       mode only.
     - S7 has its own phase p1y, the first half of phase 1, so y freezes ten clocks (fast) or 247 clocks (slow)
       before p1e falls.
     - seq_sim checks that p1y lies within p1e and falls before it (run, 0 failures).
   * - R18
     - medium
     - The noise budget missed the OTA's two different loops and would have dropped the vcm term.
     - As R12, printed at every corner and at 85 °C, both modes.
     - top_noise (run: 1.6 to 3.8 mV rms, the stretch row missed and listed).
   * - R19
     - medium
     - Box TC and line in both modes at seven temperatures did not fit the CPU budget.
     - Slow mode runs at the found code only, at 0, 27 and 85 °C and at both supply ends, at the three
       corners and not on the mismatch samples.
     - CI time printed by .ci/run (run: 1392 s in the fresh clone of e95823b).

Review of the shorter hold pulse
--------------------------------

With the held input and the drawn array, out was still 2 to 6 mV short of final when hold closed at position
37, and VREF rippled 3 to 7 mV (doc/notes/held_input.md). The plan was changed to a hold pulse in the last
quarter of phase 2 (positions 43 to 46 in fast mode, 875 to 996 in slow mode), and the change was reviewed
on its own, by hand calculation, before it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and status
   * - H1
     - medium
     - At position 43 out is still 0.4 to 1.8 mV short if the emitter node settles with τ of 35 to 50 ns, so
       the dip when S6 closes exceeds the 0.3 mV ripple budget.
     - The array's wiring on vbe was cut from 355 to 177 fF (extracted). No further fix.
     - top_modes ripple_fast_mv (run: 1.42 to 1.80 mV, missed as R11).
   * - H2
     - high
     - Four 40 ns pulses may not charge CH from 0 V before valid rises at slow_cold, which would miss VREF
       within 1 mV at valid.
     - S6 widened to 2 µm NMOS and 4 µm PMOS. A 1 µm TG left CH 8 mV short after seven frames at slow_cold
       (run-folder check). The 2 µm TG still left VREF 1.07 mV from final at valid at slow_cold, so the
       first three hold pulses after a start or a change are long again (V1 below).
     - top_run valid_error_mv and top_restart ystart_valid_error_mv at every corner (run: 0.41 to 0.75 mV and 0.41 to 0.75 mV).
   * - H3
     - high
     - With τ of 50 ns on the emitter node, out is 0.8 mV short at hold fall in fast mode and settled in slow
       mode, which takes the mode delta past its budget.
     - As H1; the OTA's Miller capacitor was cut to 13 µm square for a faster phase-2 loop.
     - top_modes mode_delta_mv at every corner (run: 0.34 to 1.24 mV).
   * - H4
     - low
     - The gap between hold pulses in slow mode grows from 7.5 to 8.8 µs, and the droop with it.
     - None needed if the slow-mode ripple holds.
     - top_modes ripple_slow_mv (run: 1.42 to 1.78 mV, missed as R11).
   * - H5
     - low
     - After a trim step with valid high, the first short pulse leaves part of the step on CH.
     - None; the fast-mode benches judge the frames after the second hold pulse that follows a change.
     - top_tc's settled check, frame means within 20 µV (run: every record of every corner and sample settles).

Review of the hold window that depends on the start
---------------------------------------------------

The 40 ns hold pulse missed VREF within 1 mV at valid at slow_cold (1.07 mV), so the plan was changed again:
the hold pulse runs from the middle of phase 2 while valid is low and from the last quarter once valid is
high. That change was reviewed on its own, by hand calculation, before it was built. The review's own fix for
V1 (short pulses from the fourth frame on) is what was built, with the count restarted at every start and
every change of trim or mode, so that V4 is covered by the same rule.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and status
   * - V1
     - medium
     - The held value steps by 0.4 to 1 mV when the pulse shortens right after valid, which takes up the
       allowance for VREF at valid.
     - Long pulses for the first three hold pulses after a start or a change, short from the fourth, which
       is the one that raises valid.
     - seq_sim compares every hold pulse with its reference model, which carries the same rule (run, 0
       failures; a copy with the rule moved by one pulse gave 525 failures). top_run valid_error_mv
       (run: 0.41 to 0.75 mV).
   * - V2
     - high
     - A trim change taken in frame 4 before valid would let valid rise on the old code.
     - Already in the sequencer (S1): while valid is low a change taken at a frame start clears the count.
     - seq_sim "trim change in frame 4" (run, 0 failures).
   * - V3
     - high
     - A fall of bias_ok with enable high was taken to leave the frames running.
     - Already in the sequencer (S2): a fall of the synchronised bias_ok stops the frames and clears the count.
     - seq_sim "bias_ok return" (run, 0 failures).
   * - V4
     - high
     - After a large trim step with valid high, short pulses close only about 75 % of the step per frame at
       slow_cold, so VREF stays over 1 mV off for about 1.5 µs with valid high.
     - Every change of trim or mode restarts the three long pulses. valid stays high through a change, as the
       plan states.
     - seq_sim (run, 0 failures); top_tc's code steps, judged after the third hold pulse (run: every record settles).
   * - V5
     - low
     - The first short pulse after valid moves VREF inside the ripple window of top_run.
     - None; the ripple row is not met for another reason (edge spikes, doc/notes/held_input.md).
     - top_run ripple_mv (run: 1.42 to 1.79 mV, missed as R11).
   * - V6
     - medium
     - The short window itself leaves 0.6 to 1.1 mV between the fast-mode held value and settled out, which
       the slow mode does not have, so the mode delta budget is tight.
     - None beyond the cut of the vbe wiring (H1).
     - top_modes mode_delta_mv at every corner (run: 0.34 to 1.24 mV).

Third review, after the array, the model and the flow landed
-------------------------------------------------------------

The landing was read again with the sign-off run's waveforms, netlists, measurement code and documents, and
single benches were run. The rows below are those that the repairs before the output stage cover. The output
stage and hold mode of the same review (R20 to R23, R26, R30 to R34) are later work and stand in
signoff/pending. Figures are extracted (the array) with the other blocks schematic, from the runs named.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and status
   * - R24
     - medium
     - Mean VREF was centred 1.2 % low (0.5931 V at tt), because CA:CF = 12:21 aimed at 0.596 V and the
       effective V0 on the extracted array is 1.038 V.
     - CA:CF = 11:19 with CY equal to the total on x, on a new 12 by 17 array (doc/notes/cap_array.md). With
       whole units the zero-drift CB then fell near half a unit at every corner, so CB0 is 56 units and a
       half-size unit (R24a below).
     - top_tc vref_27_v and cap_ratio (see R24a for the runs).
   * - R24a
     - high
     - Found while centring: with CB0 = 57 whole units the zero-drift code fell at 6.54, 5.42 and 7.55 at tt,
       slow_cold and fast_hot, where the two nearest codes drift almost alike and the model's drift error of
       0.16 to 0.24 mV picked the worse one. trim_code read −0.08 to −0.13 mV at the three corners.
     - CB0 takes a half-size unit beside 56 whole ones, and CY likewise, so the zero-drift code lies near a
       whole step at every corner.
     - top_tc code_margin_mv at the three corners (see the README's results).
   * - R25
     - high
     - The noise figure (3.79 mV at slow_cold) came from an operating point that fell back to a transient one,
       with out at 37 mV and y 0.29 V below vcm, and the probe left out the array's wiring on x.
     - Chokes hold y on vcm, vref at 0.600 V and, in phase 2, out at 0.600 V while the OTA keeps x on y. The
       script refuses the estimate when an operating point is off its working level, or when the log shows the
       transient fallback. A second array instance in the deck gives every capacitance on x, wiring included.
     - tests/test_noise_estimate.py feeds it operating points off their levels (out at 37 mV, y 0.29 V below
       vcm, among others) and a log with the fallback, and each fails (run). top_noise at the three corners
       (run: 1.31 to 2.21 mV rms, out within 0.042 mV of its level, doc/notes/top_noise.md). The stretch row is
       missed and listed.
   * - R27
     - medium
     - ota_loop rebuilt vref_core by hand and had drifted from it.
     - vref_core ties the OTA output to the node that the switches see through vref_core_open, and ota_loop
       instantiates vref_core_open three times with its probe between the two nodes.
     - ota_loop at tt (run: a0_db 75.7 and 84.7 dB, worst PM 68.0°, against 69.7° from the copy), and at
       ss, 1.08 V, 0 °C with bcs passives, where the copy's operating point failed (run: 74.2 dB, PM 69.5°).
   * - R28
     - medium
     - The sequencer's timing was written in five places, so the model kept old timing silently if the RTL
       changed.
     - model/seq_timing.py runs the RTL in Icarus and gives the slot lengths and every edge. sc_core,
       unit_row, the noise estimate and the measurement code take their timing from it. The testbench keeps
       its own reference model.
     - tests/test_seq_timing.py moves FAST_SLOT in a copy of the RTL and sees sc_core's phases and sample times
       follow, and fails on a missing output or a garbled file (run).
   * - R29
     - high
     - The slow legs ended at 45.5 µs, so they judged the long hold pulses after the change only.
     - The slow legs run from enable for 71 µs, past the first short slow-mode hold pulse near 50.4 µs, and are
       judged on the two frames after it, found by the pulses' widths. top_slow's legs joined top_modes.
     - tests/test_vref_measure.py: a leg that ends on its long pulses fails (run). top_modes at tt (see the
       README's results).
   * - V1
     - high
     - signoff/pending gave wrong causes for the ripple and the noise.
     - Both rows now say what the runs show (held_input and top_noise notes).
     - signoff/pending (read).
   * - V2
     - medium
     - The worse of fast- and slow-mode ripple was tested in one order only.
     - A test with the fast mode worse and one with the slow mode worse.
     - tests/test_vref_measure.py (run, both pass).
   * - V3
     - medium
     - No run showed a figure of the model moving under the OTA-pair fault.
     - trim_model prints model_gain_error_mv, the project's row model_gain holds it to 0.5 mV, and the fault
       has a second entry aimed at that row.
     - trim_model at tt with the fault's patch applied (run: 1.51 mV, the row fails; 0.18 to 0.19 mV without
       it). The fault check in the sign-off run (see the README).
   * - V4
     - medium
     - doc/crossings.md said that nothing had changed since its run.
     - The crossings configuration now runs the extracted array, as CI does, and doc/crossings.md names the
       run of each figure.
     - doc/crossings.md (read).
   * - V5
     - low
     - Stale or false statements, and a datasheet column written by hand.
     - The README says what sc_core drives vbe with and what the model shares with a run. R8's figures are
       those of today's decks. The datasheet's "Figure from" comes from the netlist that each bench ran. The
       model's block decks have tests. The gm/ID tables are a design aid that no bench reads, which the README
       now says.
     - tests/test_blocks.py, tests/test_datasheet.py (run).
   * - S1
     - medium
     - The top decks repeated their supplies, pins and top instance six times, with two trim-bit decoders and
       two drive pairs, and vref_top carried the bench's load and probe ports. trim_in0 named the raw pin and
       the registered code.
     - benches/include/stimulus.spice holds the supplies, pins, decoder, vref_top and load. vref_top is the
       sequencer and the core, the decks probe its inner nets by name, and the sequencer's simulation model is
       the bench's. unit_row and core_start drive their blocks through phase_drivers. The sequencer's nets keep
       their names into phase_drivers, whose outputs carry a _d suffix.
     - Every whole-circuit deck at tt (run).
   * - S2
     - low
     - Documents pointed to a plan outside the repository, and the unit row's sizes had no reasons.
     - Documents stand alone, and unit_row.spice gives the reasons beside its devices.
     - The documents and unit_row.spice (read).

Fourth review, after the repairs and the re-centring landed
-----------------------------------------------------------

The landing was read in three passes (analog design, truth of each figure and pending row, style and
structure) against a fresh-clone sign-off run that ended open on trim_code at slow_cold (−0.222 mV). The
change to the plan that followed (the model and the trim, bias_ok) was reviewed on its own before it was
built, and R40 to R45 come from that review. Figures are extracted (the array) with the other blocks
schematic, from the runs named; "c673e1e" is `signoff sim signoff/vref.toml top_tc --corner
tt,slow_cold,fast_hot` on that commit.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and status
   * - R35
     - high
     - The trim search counted edges from t = 0, where a residue of 1e-18 V counted a false fall at 0 °C,
       so the cold VBE was read in a frame behind a long hold pulse and the model's drift read about 0.13 mV
       high. The model picked the worse neighbour at slow_cold (−0.222 mV).
     - The search writes its transients and model/records.py reads VBE by time in the first three steady
       frames after enable, with the frame count and every edge from the timing function. top_tc saves vbe,
       x and y. The measurements that counted frames (the fifth hold pulse, the 71 µs slow leg) take the
       count from the timing function or follow valid.
     - tests/test_records.py puts a false rise at t = 0 into a record (run, passes). trim_code at c673e1e:
       0.82, 0.22 and 0.80 mV at tt, slow_cold and fast_hot (run, met).
   * - R36
     - high
     - The model's sc deck rebuilt vref_core from its parts and its held-input step differed from the whole
       circuit's, and vbe is still settling at the samples.
     - The core bench is vref_core itself, driven through the kit buffers and route loads of vref_top at the
       whole-circuit time step. VBE comes from the emitter-stage fixture at the sampling instants of steady
       frames. model/blocks.py rebuilds no part of the core, and unit_row.sp judges the same fixture.
     - model_drift_error_mv at c673e1e: 0.074, 0.030 and 0.087 mV (run, met against 0.1 mV). In the
       fresh-clone run of abeee4f, after the bias_ok and y-start merges, 0.123, 0.082 and 0.117 mV (run,
       missed, in signoff/pending). The step terms
       of the core bench against the whole circuit's records at fast_hot are in doc/notes/model.md.
   * - R37
     - medium
     - The model picked the code of least seven-point box TC while trim_code judges the drift from 0 to
       85 °C.
     - The model picks the code of least drift from 0 to 85 °C and prints its box TC beside it.
     - tests/test_model.py has a bow where the two choices differ (run, passes). box_tc at c673e1e: 4.7, 6.3
       and 8.2 ppm/°C (run, met).
   * - R38
     - medium
     - The bias_ok replica hung on g3, so bias_ok rose at 96.9 % of the supply at which the centre unit
       reaches half its current, and the row's 95 % let it pass.
     - A copy of the unit PMOS on vb, 0.18 to 0.28 V above the unit's drain through an rppd resistor and an
       npn, qualifies the rise against a threshold of 0.18 of the core current (doc/notes/bias_core.md).
       bias_ok_with_current judges the supply at which the centre unit reaches 90 % of its current, at
       least 100 %, and bias_ok_margin the qualification's margin at slow_cold and on four samples.
     - core_start at the three corners on db60c2c (run): 100 to 110.5 %, margin 40.4 to 47.3 %, 35.2 to
       87.6 % on the samples, every crossing met. On the 1 µs ramp at fast_hot bias_ok still rises 55 ns
       before the 90 % point in time, because both fall after the supply has settled; that stands in
       signoff/pending.
   * - R39
     - high
     - The start with y at vdd converged at slow_cold only through the transient fallback, with y at
       0.678 V.
     - The y starts set the supplies at their settled level from t = 0 with a 1 TΩ shunt, and the
       measurement refuses a run whose log shows the fallback or whose y leaves 0 V or vdd by 10 mV before
       enable.
     - tests/test_vref_measure.py with the cases under tests/cases/top_restart (run, passes). Once really
       simulated, the start from vdd missed ystart_vref_at_valid at slow_cold (3.69 mV): CY dumped its
       charge onto vcm at the first p1y and the follower sank it slowly. The sequencer now keeps S7 closed
       from enable to the first frame, so y settles onto vcm first. top_restart on 35b099b (run): 0.44,
       0.59 and 0.76 mV at slow_cold, tt and fast_hot, with no fallback.
   * - R40
     - high
     - Block benches copied a sample's header and drew a third set of devices.
     - The block benches run on the corner's libraries with the mismatch sections taken out. On a sample the
       run's own VBE and MIM units feed the model, and model_error_mv says which model it judges.
     - tests/test_blocks.py (run, passes). model_agreement_mismatch on the four samples at tt on e9bcd37
       (run): 0.001 to 0.123 mV. trim_code_mismatch missed there on sample 1 (−0.071 mV, 0.04 of a step
       from the half step). In the fresh-clone run of abeee4f the samples drew differently and
       trim_code_mismatch was met on all four (0.29 to 0.68 mV, run).
   * - R41
     - high
     - With the core bench as vref_core, a model with no run VBE would take its VBE from the whole
       circuit's own core.
     - VBE comes from the emitter-stage fixture only, with x held at vcm by an ideal buffer. The first
       fixture with x tied to vcm read VBE1 0.98 mV high (doc/notes/model.md).
     - model_error_mv from the blocks alone at c673e1e: 0.14, 0.16 and 0.26 mV (run, met against 2 mV).
   * - R42
     - high
     - A bias_ok made from a vb replica would fall at each phase-1 start and in hold.
     - The replica qualifies the rise only. A latch set by en, the start-up sensor and the replica holds
       bias_ok until en falls or a sense of the core current drops. A project row counts the falls of
       bias_ok from valid to the end of top_run.
     - bias_ok_holds at tt (run on abeee4f: 0 falls). In top_run at slow_cold on db60c2c bias_ok rose once,
       344 ns after enable, and never fell while the replica's node dipped at each phase-1 start (run).
   * - R43
     - medium
     - A drift error of 0.1 mV still fails trim_code near the half step, and reltol = 1e-4 allows 60 to
       75 µV a node.
     - model_drift_error_mv is a project row of at most 0.1 mV at the corners and is printed on the samples
       with the distance of the zero-drift point from the half step. The emitter stage is read at codes 0
       and 15.
     - top_tc at tt with reltol = 1e-5 and half the time step, outside CI: the drift error moved by 2 µV
       (doc/notes/model.md, run).
   * - R44
     - medium
     - CB0 might be re-centred to pass trim_code.
     - CB0's half unit was first drawn for trim_code (doc/notes/cap_array.md). It stays because it puts
       the corners' zero-drift codes at 6.6 to 8.0, around the middle (7.5) of the trim range, where 57
       whole units put them at 5.4 to 7.6. The miss on mismatch sample 1 is analysed and stands in
       signoff/pending, and CB0 was not moved for it.
     - trim_code at c673e1e (run, met).
   * - R45
     - medium
     - A start one slot late left top_tc's fixed 4.6 µs run without its judged frames.
     - top_tc judges the frames that follow valid, and a run whose valid leaves too little time runs again
       for 7 µs, enough for a valid 5 µs after enable. The trim search does the same.
     - benches/include/start_run.ngs in every top_tc run (run at the corners).
   * - V6
     - high
     - trim_code had been put into the pending list after it failed.
     - It left the pending list and is met again (R35 to R37).
     - trim_code at c673e1e (run, met).
   * - V7
     - medium
     - Pending figures and attempts that no run or note held, and top_noise at a fixed code.
     - top_noise takes the code of the model's blocks within its run. Every pending figure names its run.
     - top_noise at tt: code 7 (run).
   * - V8
     - medium
     - model_agreement moved the model's VBE onto the run's own, so it did not test the model's main term.
     - At the corners model_error_mv is the blocks' own model. The run's VBE still chooses the code.
     - model_agreement at c673e1e (run, met). The planted fault tests/faults/trim_bits_swapped.patch
       swaps two trim bits between the sequencer and the core, which only the transistors see.
   * - S3
     - medium
     - Facts were copied: two results tables, frame counts assumed in several places, benches that rebuilt
       the core, i8 naming two nets.
     - One results table (the datasheet's). The counts come from the timing function. Benches instantiate
       vref_core or the emitter-stage fixture, and i8 names the sequencer's net everywhere.
     - tests/test_seq_timing.py, tests/test_blocks.py (run).
   * - S4
     - low
     - scripts/ mixed post-processors, whole benches and generators, comments were mostly sentences, and
       the README ran to 3,700 words.
     - seq_flow.py sits in flow/ and seq_sim.py in tb/, most comments are labels, and the README points to
       doc/verification.md and the datasheet.
     - The files (read), the sequencer's tests (run).

Review of the change to the trim and the CI budget
--------------------------------------------------

The landing of 19315ee failed CI: three planted faults no longer applied after the OTA's comments were
shortened, and CI took 65 minutes and 242 CPU-minutes against 30 minutes and 180. The planned change
(the trim search in top_tc alone, the core's step term taken whole, the trim-bit fault moved to top_run,
the KLU solver) was reviewed before it was built, by a reviewer who read only the specification and the
changed plan. C1 to C10 are that review's findings. "2dff21e" is `signoff sim signoff/vref.toml top_tc
--corner tt,slow_cold,fast_hot --samples 0` on that commit (extracted array, other blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and status
   * - C1
     - high
     - A core term taken whole from the core bench is a reading and no longer tests the charge equation.
     - The gap was traced. Over phase 2 it follows the move of x against the input pair's tail, and a fit
       gives 0.41 pF to the tail (the pair's gate) but leaves ±50 µV at the sample, changing with
       temperature, so a linear capacitance does not close it. The step term stays whole from sc_core,
       which is vref_core as the plan asks for every step term, and x's readings split it, with the rest
       printed as model_remainder_mv. VBE, the capacitor ratios at every code and the gain stay equations.
     - model_drift at 2dff21e (run, met: 0.018, 0.059 and 0.015 mV) and in the fresh-clone run of e837434,
       with the search at the blocks' code (run, met: 0.013, 0.049 and 0.015 mV). tests/test_model.py gives the
       bench's output back at its code and moves every code by a shift of it (run).
   * - C2
     - high
     - A swap inside vref_core would also reach the core bench and be absorbed.
     - The swap is in vref_top, between vref_seq's trim outputs and vref_core's pins, and the core bench
       drives vref_core's pins itself. The patch's first lines say so.
     - The fault check in the fresh-clone run of e837434 (run, caught).
   * - C3
     - high
     - A swap of two bits does nothing where they are equal, and trim0 with trim1 moves one step only.
     - The patch swaps trim2 and trim3, four steps at every code from 4 to 11. The corners choose 7 and 8.
     - top_tc at 2dff21e (codes 7, 7 and 8, run).
   * - C4
     - high
     - top_tc's code and the other decks' code can differ at a corner.
     - top_tc prints the blocks' code beside its own and their difference (code_offset). The project
       row code_agreement holds it to 0 at the corners, so no deck runs at a code that top_tc did not judge.
     - code_agreement in the fresh-clone run of e837434 (run, met: 0 at the three corners). At the crossing
       sf the codes differ by one, 0.02 of a step from the half step (`make crossings` on e837434), which
       stands in signoff/pending.
   * - C5
     - medium
     - With the output stage's direct frames the 5 µs search records leave too few averaging frames.
     - The output stage is not built yet. Its pending row says that the search length must then come from
       the timing function.
     - signoff/pending (output_stage).
   * - C6
     - medium
     - No CPU total was given, and the coming benches and faults were not counted.
     - The CPU of each bench from the fresh-clone run is in vref verification, "Benches". The output
       stage's and hold mode's faults are to be aimed at their block bench and at seq_sim.
     - CI time and CPU-minutes printed by .ci/run: 1748 s and 168.2 CPU-minutes for e837434 (run).
   * - C7
     - medium
     - A 12 % gain from the solver does not fit 90 % of the time in the device models.
     - A second back-to-back run of the same whole-circuit transient took 55.7 s with the sparse solver and
       58.4 s with KLU (device loading 48.6 and 50.7 s), so the first gain was the noise of a loaded
       machine. KLU is not used.
     - Both runs on one top_tc transient at tt (run, no gain).
   * - C8
     - low
     - model_agreement_run names no mode or temperature.
     - It compares top_run's settled fast-mode mean at the corner's temperature with the blocks' model,
       whose core bench runs at 0, 42 and 85 °C and is interpolated between.
     - signoff/vref.toml, the row's about line (read).
   * - C9
     - low
     - The core bench runs at one code and its term is used at every code.
     - Not changed. The corners choose codes 7 and 8 and the four samples 5 to 7, and the run's model's
       drift error there is at most 0.059 mV.
     - model_drift at 2dff21e (run, met). The samples' figures were recomputed on the folders of the
       fresh-clone run of abeee4f (0.006 to 0.053 mV).
   * - C10
     - low
     - The agreement rows and figures were named differently in the bench table and the fault text.
     - top_tc's model_error_mv feeds model_agreement and model_agreement_mismatch, top_run's feeds
       model_agreement_run, and vref verification lists both.
     - doc/verification.md (read).

Review of the pin's rating
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and status
   * - D1
     - medium
     - With CH alone on vref at fast_hot, VREF is more than 1 mV from final when valid rises.
     - The Pins tables rate vref for no less than vref_load.
     - A review run outside the benches; no bench judges less.
