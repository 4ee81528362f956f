# vref verification

vref is verified by plain ngspice decks, one per bench, and by a few command benches, all run by `signoff` at tt, slow_cold and fast_hot and on fixed-seed mismatch samples at tt. The whole-circuit decks simulate vref_top with the sequencer's RTL inside ngspice, and each deck finds its own trim code from the error model before it judges the circuit, much as a part would be trimmed. The results are in the datasheet, "Results".

## Benches

The times below are the wall time of one run at tt in the sign-off run that the datasheet's results come from, made by `.ci/run` in a fresh clone of commit e837434 on 2026-12-23 (CI time 1748 s, 168.2 CPU-minutes). That run had eight runs at a time on eight cores with one thread each, so the times are close to the CPU time of a run. Every whole-circuit deck includes about 60 s of block decks for the model's code, and top_tc also two 5 µs search transients. The last column sums every run of the bench in that CI run (corners, swept points and samples), from the times of its files.

| Bench | What it does | Figures | Time, one tt run | All runs |
|---|---|---|---|---|
| top_run | the whole circuit from enable in fast mode, 6.5 µs, at the model's code | vref_mean_v, valid_time_us, valid_error_mv, ripple_mv, model_error_mv | 121 s | 5.9 min (10.4 more in its fault) |
| top_tc | the trim search, then the code from enable at 0, 14, 27, 42, 56, 70 and 85 °C and both neighbours at 0 and 85 °C, 5 µs each (again for longer after a late start), judged on the frames after valid | code, vref_27_v, box_tc_ppm, code_margin_mv, model_error_mv, model_drift_error_mv, code_offset | 599 s | 71.5 min |
| top_modes | fast mode from enable to two frames past valid (4.6 µs), then slow mode from enable (71 µs each) at 0, 27 and 85 °C and at 1.08 and 1.32 V, judged past the first short slow-mode hold pulse | mode_delta_mv, idd_fast_ua, idd_slow_ua, ripple_mv, slow_box_tc_ppm, slow_line_mv_per_v | 391 s | 17.7 min |
| top_line | fast mode with vdd stepped to 1.08, 1.2 and 1.32 V in one run, at the code for the corner's supply | line_mv_per_v | 197 s | 9.8 min |
| top_restart | enable off for 50 ns and for 1 µs after valid, and starts with y at 0 V and at vdd | restart_*, ystart_* | 278 s | 13.8 min |
| top_noise | vref_core held in each phase, .noise at vref plus the kT/C terms, both modes (an estimate) | noise_mv_rms and its parts | 95 s | 4.8 min |
| trim_model | the model's block decks and the model (a command bench) | best_code, model_vref_v and the terms | 56 s | 20.5 min (4.6 more in its fault) |
| core_start | supply ramps of 1 and 100 µs through vref_core itself with its pins as the sequencer leaves them before the frames, en after the ramp and en following the supply, and a third core for the margin of bias_ok's qualification | unit_current_ua, bias_ok_us, ok_vdd_vs_unit90_pct, qualify_margin_pct | 94 s (both ramps) | 6.0 min |
| ota_loop | loop gain of the OTA in phase 1, phase 2 and phase 2 without CH, both modes, on vref_core's own netlist opened at the OTA output, with the load | pm_deg, a0_db | 14 s | 3.9 min (2.8 more in its faults) |
| unit_row | VBE8 and ΔVBE at 0, 27 and 85 °C, unit current error when p1e falls, headroom (run by hand, no row uses it) | vbe8_*_v, dvbe_*_mv, cb_over_ca, unit_error_pct | 6 s | not run in CI |
| seq_sim | the sequencer's Icarus testbench against its reference model | failures, min_dead_clocks | 1 s | under 0.1 min |
| seq_flow | the sequencer through OpenROAD-flow-scripts on ihp-sg13g2, timed at the slow and fast corners with a 5 % derate | setup_slack_ns, hold_slack_ns, drc_violations | 143 s | 2.4 min |

## How the trim code is found

The trim code comes from the error model in model/, which predicts VREF against temperature at every code and takes the code whose VREF moves least from 0 to 85 °C. That is the drift that the transistors check at the two ends of the range (trim_code), and for the concave bow of a trimmed reference it picks the same code as the seven-point box TC except within a few per cent of a step of the half step. The model's box TC over the seven temperatures is printed beside it. Its parameters come from four short block decks that run in the deck's own folder on the corner's libraries, with any mismatch draw taken out, and on the deck's cell netlist with the extracted array (model/blocks.py).

| Deck | What it gives | Temperatures |
|---|---|---|
| emitter | VBE at eight units and at the centre unit from operating points of the emitter-stage fixture, vcm, and the OTA's DC gain at the point where ota_loop takes a0_db | 0, 14, 27, 42, 56, 70, 85 °C |
| emitter_clocked | VBE8 when p1e falls and VBE1 when hold falls, in the second of two steady fast-mode frames of the fixture, at codes 0 and 15 | 0 and 85 °C |
| capacitors | the capacitance from x to each plate net of the array, to vref, and in all on x, from an AC run at 1 MHz, and each MIM unit | one |
| sc_core | two steady fast-mode frames of vref_core itself, its phases through the kit buffers and route loads that the sequencer drives it with: the moves of x and y between the two samples, out at hold fall and what CH keeps | 0, 42 and 85 °C |

The fixture (benches/include/emitter_stage.spice) is the core's drivers, bias core, unit row, switches and array without the OTA. Its x is held at vcm by an ideal buffer, where the OTA's loop keeps it, so CA and CB load vbe as in the core while none of the OTA's own steps reach vbe. unit_row.sp judges the same fixture. Every phase of the clocked decks and every sampling instant comes from the timing function below.

The model (model/vref_model.py) fits VBE8 and VBE1 to the usual curvature form and moves the fits onto the clocked readings, between the two codes in proportion to CB. It takes CA, CF and CB at each code from the capacitances and adds the switched-capacitor core's own errors, which are the OTA's finite gain and the core's step term, and the step from out to what CH keeps (S6's injection and the short hold pulse). The core's step term is sc_core's out at hold fall less the ideal charge sum of sc_core's own VBE at its code (8), taken whole. x's and y's readings split it into S3's step on x, the held input's move between the samples, the rest of the OTA's input move, and a remainder of −0.16 to +0.36 mV, most of which is the input pair's gate charge following its tail node as phase 2 settles (doc/notes/model.md). Only the step terms come from vref_core itself, never VBE. `trim_model` runs the model at every corner and on the 20 fixed-seed mismatch samples and prints best_code with the terms. On the samples it keeps the sample's draw in its block decks, since its figure is the spread of the code under mismatch. It also prints the finite-gain term alone as a magnitude (model_gain_error_mv), which the project's row model_gain holds to the 0.5 mV that the budget gives it.

Every whole-circuit deck takes its code within its own ngspice run. The deck first runs the block decks in its folder on its own cells and takes the code of the blocks' own model (benches/include/model_code.ngs). top_run, top_modes, top_line and top_restart run at the corners alone, where the block decks have the same libraries and no mismatch draw to share, and they stop there. top_tc, which judges the code, then trims the part at two temperatures as a tester would (benches/include/trim_search.ngs). Two transients from enable at 0 and 85 °C run at the blocks' code for 5 µs, past the third steady frame, and are written out. model/records.py reads VBE8 and VBE1 in them by time. Frames are counted from the first rise of p1 after enable, the first steady frame is the one that the timing function gives (the fifth, after three long hold pulses), and each figure is the mean over three steady frames, 1 ns before p1e and hold fall as the timing places them. A frame that does not last one frame, or whose hold pulse is not the steady one, fails the reading. The run also reads each MIM unit of its own array, with the run's mismatch draw (model/array_capacitors.py).

model/deck_code.py then builds two models on the parameters that the block decks gave earlier in the run. The run's model moves the VBE fits onto the run's own readings at the code that the search ran, carries them to the other codes with the clocked emitter stage, and puts the run's units in place of the block deck's. It chooses top_tc's code, so the code follows the run's emitter stage and capacitor ratios. The blocks' own model uses the block decks alone. Where top_tc's code or one of its neighbours is the blocks' code, the search's records serve as that code's own runs at 0 and 85 °C. The deck then sets the trim pins with alterparam. top_noise has no whole circuit and takes the code of the blocks' own model.

top_tc judges the models against the transistors, and top_run judges the blocks' own model at the code that it runs.

| Figure | What it compares |
|---|---|
| model_error_mv | VREF at the corner's temperature: at a corner the blocks' own model, on a mismatch sample the run's model (the block decks cannot share the sample's draw) |
| model_drift_error_mv | the run's model's drift from 0 to 85 °C at its code against the transistors' |
| blocks_drift_error_mv | the same for the blocks' own model, printed only |
| zero_drift_code, half_step_distance | where a line through the transistors' drifts at the code and its neighbours crosses zero, and how far that lies from the half step, in steps |
| code_offset | top_tc's code against the blocks' own model's, at which the other decks run (row code_agreement, 0 at the corners) |
| top_run's model_error_mv | the blocks' own model's VREF at the corner's temperature against top_run's settled fast-mode mean (row model_agreement_run, at most 2 mV) |

## The sequencer inside ngspice

The decks load a Verilator build of rtl/vref_seq.sv through d_cosim, clocked by an XSPICE digital oscillator. Its outputs pass through sg13g2_buf_1 cells on dvdd, so every edge that reaches vref_core is a real one. Icarus would serve the same purpose, but its simulation library runs once per ngspice process and each deck runs three transients. The Icarus testbench (tb/seq_sim.py) remains the reference for the sequencer's timing.

The sequencer's outputs leave d_cosim 9.5 ns after the clock edge. The decks limit their time step to 2 ns in fast mode and 9 ns in slow mode, because d_cosim must never cut back a time step that the Verilog has already run past (Whole-circuit decks, "Time step").

## The sequencer's timing outside the RTL

The model, the scripts and unit_row take the sequencer's timing from the RTL itself. model/seq_timing.py compiles rtl/vref_seq.sv in Icarus with a fixed stimulus (tb/vref_seq_timing.sv) and records every output at each clock. For fast and slow mode it returns the slot length and the rise and fall of each output within a frame, counted from the first clock of phase 1.

It gives two frame kinds, the first frame with a hold pulse after a start or a change (long hold) and the steady frame (short hold), and for each mode the number of the first frame with a hold pulse, the count of long hold pulses and the number of the first steady frame. The clock period comes from the d_osc model in benches/include/sequencer.spice. A missing tool, a failed compile, a missing output or an unreadable line raises an error.

| Where | What it takes |
|---|---|
| model/blocks.py, emitter_clocked and sc_core | the phase sources (steady fast-mode frames) and every sample time, each a fixed offset from an edge |
| model/records.py | the first steady frame after a start, the frame length, the steady hold pulse and the sampling instants of the trim search |
| benches/top_tc.sp and top_modes.sp | the time that the judged frames need after valid, and the length of the slow legs (first steady frame and two more), through build/seq_timing.spice |
| benches/unit_row.sp | i8 and i1 of the steady fast-mode frame and the time from i8's rise to p1e's fall, from build/seq_timing.spice, which `make rtl` writes |
| scripts/noise_estimate.py | the sample interval, from p1e's fall to hold's fall in the steady frame |
| scripts/vref_measure.py | the slow slot, to tell a slow frame from a fast one |

The stimulus dumps the whole instance, so a new output is added by naming it in OUTPUTS of seq_timing.py. A new frame kind is a named entry in FRAME_KINDS, a function that picks its frame from those that follow a start or a change of mode.

The testbench's reference model in tb/vref_seq_tb.sv keeps its own copy of the timing, so that it checks the RTL independently.
