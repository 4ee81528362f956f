# Whole-circuit decks

The whole-circuit decks (top_run, top_tc, top_modes, top_slow, top_line, top_restart) instantiate vref_top, the block as it is placed on the chip, and load vref with vref_load. They all include benches/include/stimulus.spice, which holds the supplies, the firmware pins through 1 kΩ with 1 ns edges, the trim-bit decoder, vref_top and the load. A deck changes only the defaults it needs (a supply step, an enable-off window, the time of the change to slow mode) with `.param` lines or alterparam. The sequencer's simulation model (benches/include/sequencer.spice) runs vref_seq inside ngspice through d_cosim, clocked by an XSPICE digital oscillator at 100 MHz, with kit buffers on dvdd for its outputs. Each deck first takes the code of the blocks' own model from block decks in its own run (benches/include/model_code.ngs). top_tc then trims the part from two short transients at 0 and 85 °C (benches/include/trim_search.ngs) and judges the code that the run's model picks; the other decks run at the blocks' code at the corner's temperature.

## Time step

Every sequencer output leaves d_cosim 9.5 ns after its clock edge, so the delay covers any step up to 9 ns. Fast-mode transients step at most 2 ns and slow-mode legs at most 9 ns. In fast mode most time points fall in bursts of picosecond steps at the switching edges themselves (66 to 113 points an edge), so a longer step saves little there, and it costs accuracy: at slow_cold, 85 °C and code 6, the settled fast-mode VREF read 602.197 mV with 9 ns steps, 602.098 mV with 5 ns and 602.025 mV with 2 ns, for 38 to 41 CPU-s each (single transients from the header and cells of a top_tc run, schematic blocks with the extracted array). The output delay itself made no difference (602.024 mV with 2.5 ns and 2 ns steps). In slow mode the quiet stretches between edges dominate, and 9 ns steps cut the time points from 559 to 173 per µs (top_modes at tt) while the settled slow-mode VREF moved by 9 µV (602.917 mV at 9 ns, 602.921 mV at 5 ns and 602.926 mV at 2 ns, for 48, 61 and 107 CPU-s, slow_cold, 85 °C, code 6, same header and cells). A looser trtol or slower bridge edges did not change the step count.

## Design failures met

- The trim search took the last p1e and hold falls of a 3.4 µs transient, which at tt are those of the fifth frame and of the fourth hold pulse. A shorter transient would have moved them silently to an earlier frame, so the search now names them (p1e fall 5, hold fall 4) and runs 3.3 µs. Taking VBE8 from the fourth frame instead read 0.16 mV lower at tt and 0 °C, because that frame follows a long hold pulse.
- The slow legs of top_modes and top_slow ended at 45.5 µs, so they judged only the long hold pulses after the change (R29). They now run past the first short slow-mode hold pulse and judge the two frames after it (scripts/vref_measure.py, steady_window), which tells the short pulses from the long ones by their width. The first frame after a start or a change takes the new code or mode and has no hold pulse, so the first short pulse falls in the fifth slow frame: near 54.4 µs after a change at 4.2 µs, and near 50.4 µs from enable.

- The first top_run stopped in its operating point with every node of the core at NaN. With the supplies present at t = 0 and the core disabled, the solver found no DC solution (gmin and source stepping both failed). The supplies now ramp from 0 V in 100 ns, the reset is released at 200 ns and enable rises at 300 ns, so the starting point is the trivial one at 0 V and the supply is settled long before enable.
- With Icarus behind d_cosim, the shim stopped with "time reversal" errors near clock edges. d_cosim had run the Verilog past the end of an analog step and then shortened that step, because the sequencer's outputs changed less than the output delay before the step's end. The output delay is now 2.5 ns and every deck limits its time step to 2 ns, so the delay always covers the step and d_cosim never cuts one back.
- Icarus' libvvp runs once per ngspice process. The second transient of the code search printed "This VVP simulation has already run and can not be reused" and the run had no sequencer. The decks therefore load a Verilator build of the same RTL (rtl/vref_seq.sv, wrapped with one input and one output vector in rtl/vref_seq_pins.sv), made by ngspice's vlnggen script in `make rtl`. The Icarus testbench stays the reference for the sequencer's timing and its reset test.
- Figures measured in one analysis vanished in the next, because each transient makes a new current plot. The code search now keeps each VBE as a string variable.
- Once the code search moved into a sourced script, it read the same VBE at 0 and 85 °C and the code came out as 0. Inside a sourced script ngspice ignores `option temp`. The script now sets the temperature with `set temp`, and it ends the run with no figures when VBE8 does not fall by at least 50 mV from 0 to 85 °C.
- `@rvdd[temp]` read before any analysis gives -273.15 (no temperature set yet). The corner's temperature is read after the first operating point.
- The start of top_restart with y at vdd never had y there. Its `.ic` set y to vdd while the supplies still stood at 0 V before their ramp, which forward-biases the drains of S7 and its dummy into their n-well. At tt the operating point converged by gmin stepping with 42 mA through those junctions, and y fell to 0.87 V within 1 ns. At slow_cold it failed, and ngspice's transient fallback left y at 0.678 V. The start with y at 0 V drifted too, to 35 mV at tt during the ramp. The rows ystart_valid and ystart_vref_at_valid passed on both (`signoff sim signoff/vref.toml top_restart` at tt and slow_cold, commit 26029c3, schematic blocks with the extracted array). The two y starts now set every supply to its settled level from t = 0 (alter on each ramp's PWL), as after a long enable-off. They also run with rshunt (1 TΩ at first, now 100 GΩ), because with the supplies up and the core off the operating point failed where gmin stepping ends, as in the first top_run. Their operating point now converges by dynamic gmin stepping at tt, slow_cold and fast_hot, and y stays within 0.1 mV of 0 V and of vdd until enable rises, except for 3.2 mV of leakage from vdd at fast_hot. scripts/vref_measure.py refuses a top_restart run whose run.log holds "Transient op started" or "Transient op finished", and a y more than 10 mV from 0 V or vdd before enable rises.
- With y really starting at vdd, the row ystart_vref_at_valid was missed at slow_cold. VREF was 3.69 mV from its final value when valid rose, where the specification allows 1 mV, against 0.50 mV at tt and 0.78 mV at fast_hot (`signoff sim signoff/vref.toml top_restart --corner CORNER` at commit eee1923, codes 6, 7 and 8, schematic blocks with the extracted array). The start with y at 0 V gave 0.46, 0.59 and 0.76 mV. At the first p1y, CY (0.84 pF at 1.08 V) shares its charge with vcm, which rose from 0.60 to 0.92 V in a 3.2 µs rerun of that start at code 6, from the header and cells of a slow_cold run, with vcm saved. The vcm follower sinks only its bias current, so vcm falls by about 0.6 V/µs between p1y pulses, and each p1y charges it again from CY. In the bench's record y stood at 0.774, 0.644, 0.514 and 0.428 V at the first four hold falls against 0.397 V settled, so the frame before valid still sampled y 31 mV high. The sequencer now keeps S7 closed from enable until the first frame, which meets the row at every corner (Held + input and the phase-2 settling, under Design failures met).
- **top_line not settled at fast_hot after the later start.** Once bias_ok waited for the unit replica and S7 held y on vcm until the first frame, valid rose about 0.2 µs later, and in the fresh-clone run of abeee4f the segment at 1.2 V (supply steps at 5 and 8 µs) still moved by 24 µV between its first and last judged frame at fast_hot, so the measurement refused it (line_sensitivity, no figure). The steps now come at 6 and 9.5 µs and the run lasts 13 µs, so every segment is judged later after its step.
- **top_tc past signoff's time-out.** CI failed on 684cb88 after 4482 s and 429.8 CPU-minutes with SIGNOFF FAIL on spec, although its benches were those of 0b5bde2, which had passed CI in 1746 s. The part of CI's output that was read does not name the failing item. On this machine (2.0 GHz Xeon, eight runs at a time) `signoff sim signoff/vref.toml top_tc top_modes top_restart top_line --corner tt,slow_cold,fast_hot -j 8` on 684cb88 gave the same figures as before, but each top_tc run took 1263 to 1641 s, the longest (1561 to 1641 s) on the samples whose code lies two steps from the blocks', where none of the search's records serves and the run has 13 transients instead of 11 (599 s at tt in the run of e837434). A host 10 % slower again takes such a run past 1800 s, signoff's default time-out for a run, and a run that times out fails. top_tc now has `minutes = 60` in signoff/vref.toml; no other run took more than 906 s.
- **A vector index inside echo.** The late-start message of benches/include/start_run.ngs first printed `$&high[$&last]`, which ngspice cannot expand, and its "Error:" voided every whole-circuit run that took the longer branch (de9ca80). The message now prints a plain vector.

## Looser tolerances for CPU

CI was over its CPU budget, so two cheaper settings were tried on one top_tc transient at tt (5 µs from enable) and then on top_tc. The KLU solver gave the same figures but no gain once the two runs were repeated back to back (55.7 s sparse, 58.4 s KLU), because about 90 % of the time goes to loading the device models. reltol = 2e-4 took 22 % off the transient and moved its settled VREF by 3 µV, but on top_tc at fast_hot it moved the transistors' drift from 0 to 85 °C by 28 µV (model_drift_error_mv 0.015 against 0.043 mV, zero-drift code 8.09 against 8.12; `signoff sim signoff/vref.toml top_tc --corner tt,slow_cold,fast_hot --samples 0` on 2dff21e, both tolerances). That is too much of the 0.1 mV row, so the decks keep reltol = 1e-4.

Three fresh-clone CI runs of the same benches gave 1748 s and 168.2 CPU-minutes (e837434), 1764 s and 167.1 CPU-minutes (f28d182) and 1953 s and 194.6 CPU-minutes (989437d, which only drops one operating point from top_tc's search). The 41 row figures were identical in all three, and every bench ran 10 to 35 % longer in the third, top_modes most (16.2 against 22.2 CPU-minutes), so the machine's speed varies by that much and the budget of 30 minutes and 180 CPU-minutes is met with no margin for it. In the emitter deck, switching i8 and i1 with `alter` on their sources instead of alterparam and reset gave identical figures in 9.4 s against 13.8 s (tt, one run), which is about 3.5 CPU-minutes of CI. That change is not made yet.
