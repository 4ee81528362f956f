Design review
=============

The faults below were found in the plan before any design work. Every one came with a failing case, and the
plan was changed before the blocks were sized. The second part holds two cases found later by reading the
sequencer's timing. "Run" means the test or bench named in the last column has been run on the circuit as it
is now, with the result given, and "not yet run" means it exists only as planned work and stands in
signoff/pending. The circuit figures are schematic figures from the sign-off run named in the README, except
the unit_row figures, which come from `signoff sim signoff/vref.toml unit_row --corner tt`. The sequencer
figures come from seq_sim in the same sign-off run.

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
     - Every whole-circuit deck computes its code within its own ngspice run, from the emitter stage of that
       netlist at 0 and 85 °C and the charge equation, then runs with it (alterparam and reset).
     - top_tc with four mismatch samples at tt, box TC 6.6 to 23.3 ppm/°C (run). trim_code is
       still missed: the charge-equation code is not always the best of the three (listed).
   * - R7
     - medium
     - A planted fault "OTA pair of minimum length" moves vref by about 1.7 mV and the model follows it, so no
       row turns from pass to fail.
     - ota_loop prints a0_db, and the project adds its own row a0_db of at least 70 dB at every corner.
     - The a0_db row (run, tt). The fault aimed at it comes with the model (not yet run; listed as model_fault).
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
