# vref

vref is a 0.600 V switched-capacitor bandgap reference for an IHP SG13G2 microcontroller. It feeds the chip's 1.2 V ADC and brown-out comparator from one 1.08 to 1.32 V supply, over 0 to 85 °C, and is valid within 5 µs of enable in fast mode.

One diode-connected npn13G2 is fed 8 µA in phase 1 and 1 µA in phase 2 by nine gate-switched sg13_lv PMOS unit sources, so no switch carries the emitter current and ΔVBE = (kT/q)·ln 8 comes from a single device. Capacitor ratios weight VBE and ΔVBE: an auto-zeroed two-stage Miller OTA forms CF·vout = CA·VBE8 + CB·ΔVBE in phase 2, and the output is copied to a 1 pF hold capacitor that drives the vref pin. CB has a 4-bit trim. A mode bit divides the OTA and bias currents by about ten. A SystemVerilog sequencer makes the phases from a 100 MHz clock.

```
          vdd                                       trim[3:0]
   +-------+--------+                                   |
   |  9 unit PMOS   |<-- i8, i1 (gate switches)    +----+------------------+
   |  row + vb line |                              | cap_array: CA CB CF   |
   +-------+--------+                              | sc_switches S1..S6    |--> vref (CH)
           | vbe                                   +----+--------+---------+
        npn13G2 (diode)                               x |        | out
                                                   +---v--------+---+
   bias_core: PTAT core, start-up, vcm, bias_ok    | ota (2-stage   |
   -> ibias to unit row and ota (fast: x10)        |  Miller, AZ)   |
                                                   +----------------+
   vref_seq (SystemVerilog, 100 MHz): p1 p1e p2 hold i8 i1 en fast trim, valid
```

## Results

The table comes from the `signoff run signoff/vref.toml` that `.ci/run` made in a fresh clone of commit e95823b on 2026-12-23 (CI time 1392 s, exit 0), and was written by `make datasheet` from that run. The capacitor array is drawn and extracted, every other block is schematic with estimated wire loads, and the trim code of every whole-circuit bench is the model's. Each row holds at tt, slow_cold (ss, 1.08 V, 0 °C) and fast_hot (ff, 1.32 V, 85 °C) unless it names fewer corners, and the mismatch rows come from fixed-seed samples at tt. The verdict was SIGNOFF OPEN: the ripple row is missed and stands in signoff/pending, and the stretch row of noise is missed. The same run gave SIGNOFF PASS for signoff/cap_array.toml (DRC, LVS, extraction and the ratio row of the array alone), and all three planted faults of vref.toml were caught.

| Row | Limit | Worst | Unit | Where | Status | Figure from |
|---|---|---|---|---|---|---|
| Mean VREF at 27 C | at least 0.582, at most 0.618 | 0.59218 | V | slow_cold | pass | extracted |
| Box temperature coefficient, 0 to 85 C, after trim | at most 60 | 11.002 | ppm/C | fast_hot | pass | extracted |
| Fast-mode mean VREF against slow-mode mean VREF | at most 2 | 1.2367 | mV | slow_cold | pass | extracted |
| Enable to valid, fast mode, supply settled | at most 5 | 2.6371 | us | slow_cold | pass | extracted |
| VREF against its final value when valid rises | at most 1 | 0.74865 | mV | fast_hot | pass | extracted |
| Line sensitivity, 1.08 to 1.32 V | at most 5 | 2.9366 | mV/V | fast_hot | pass | extracted |
| Analog supply current, fast mode | at most 200 | 86.936 | uA | tt | pass | extracted |
| Analog supply current, slow mode | at most 30 | 23.585 | uA | tt | pass | extracted |
| Sampled output noise, an estimate from .noise | at most 1 | 3.7852 | mV rms | slow_cold | open (stretch) | extracted |
| Best trim code over the fixed-seed mismatch run | at least 2, at most 13 | 9 |  | tt sample 15 | pass (stretch) | model |
| Whole circuit, mean VREF at the typical corner | at least 0.582, at most 0.618 | 0.59313 | V | tt | pass | extracted |
| Whole circuit, mean VREF at every corner | at least 0.582, at most 0.618 | 0.59216 | V | slow_cold | pass | extracted |
| Box temperature coefficient under mismatch | at most 60 | 8.7153 | ppm/C | tt sample 3 | pass | extracted |
| Mean VREF at 27 C under mismatch | at least 0.582, at most 0.618 | 0.59283 | V | tt sample 1 | pass | extracted |
| OTA phase margin in every feedback configuration | at least 45 | 60.956 | deg | fast_hot | pass | extracted |
| Unit current after supply ramps of 1 and 100 us | at least 0.5, at most 2 | 0.80001 | uA | slow_cold ramp_us=1 | pass | schematic |
| Drift of the model's code against its neighbours, 0 and 85 C | at least 0 | 0.12016 | mV | fast_hot | pass | model against extracted |
| Model mean VREF against the transistors | at most 2 | 0.77703 | mV | slow_cold | pass | model against extracted |
| Sequencer bench failures, reset test included | at most 0 | 0 |  | tt | pass | RTL |
| Least dead time between the phases | at least 2 | 2 | clocks | tt | pass | RTL |
| Sequencer setup slack, slow corner, 5 % derate | at least 0 | 3.6803 | ns | tt | pass | layout flow |
| Sequencer hold slack, fast corner, 5 % derate | at least 0 | 0.1059 | ns | tt | pass | layout flow |
| Sequencer routing violations | at most 0 | 0 |  | tt | pass | layout flow |
| Box temperature coefficient in slow mode at the code found, 0, 27 and 85 C | at most 60 | 15.543 | ppm/C | fast_hot | pass | extracted |
| Line sensitivity in slow mode at the code found, 1.08 and 1.32 V | at most 5 | 3.5549 | mV/V | fast_hot | pass | extracted |
| Enable to valid after enable off for 50 ns and for 1 us, fast mode, the worse | at most 5 | 2.1371 | us | slow_cold | pass | extracted |
| VREF against its final value when valid rises after a restart, the worse | at most 1 | 0.75762 | mV | fast_hot | pass | extracted |
| Enable to valid with the held OTA input starting at 0 V and at vdd, fast mode, the worse | at most 5 | 2.6371 | us | slow_cold | pass | extracted |
| VREF against its final value when valid rises, the held OTA input starting at 0 V and at vdd, the worse | at most 1 | 0.7542 | mV | fast_hot | pass | extracted |
| OTA open-loop DC gain | at least 70 | 72.396 | dB | fast_hot | pass | extracted |
| OTA open-loop DC gain at both ends of the supply and temperature ranges | at least 70 | 71.594 | dB | fast_hot temp=85 vdd=1.08 | pass | extracted |
| OTA phase margin at both ends of the supply and temperature ranges | at least 45 | 59.646 | deg | fast_hot temp=85 vdd=1.08 | pass | extracted |
| VREF ripple peak to peak in steady state, the worse of fast and slow mode | at most 0.3 | 1.7973 | mV | fast_hot | open | extracted |

doc/datasheet.md has the same table with the curves of the same run: VREF against temperature and supply at each corner, and the start from enable with the phases.

## Getting started

Two commands do the whole set-up on a fresh machine:

```
make demo    # the whole circuit at tt from enable in fast mode: VREF, time to valid, supply current, and a plot
make test    # what CI runs: the project's tests, the pending list and the sign-off
```

`make demo` prints VREF, the time from enable to valid and the analog supply current, and writes build/demo/vref_tt.png with vref, vbe and the phases. `.ci/run` installs what the project uses (Debian packages and PyPI), builds from source and runs `make test`. It passes with an empty HOME.

### Tools

The machine must carry these tools on the PATH, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. `.ci/run` checks for each of them first and stops with a message naming what is missing, because none of them comes from a package registry.

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: every bench at every corner, the mismatch runs, the planted faults, DRC, LVS and extraction of the drawn array, and the comparison with the locked limits |
| ngspice 45 with XSPICE, d_cosim and its vlnggen script | every bench |
| Verilator | the sequencer inside ngspice (built by vlnggen) |
| Icarus Verilog | the sequencer's own testbench |
| KLayout, Magic and Netgen | DRC, extraction and LVS of the capacitor array, run by `signoff` |
| OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), with OpenROAD and Yosys with its slang front end | the sequencer's layout flow on the ihp-sg13g2 platform (seq_flow) |

`.ci/run` installs the rest itself: make and patch from Debian, and numpy, scipy, matplotlib, pytest and gdstk from PyPI (requirements.txt).

The last line of `signoff run signoff/vref.toml` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which `make test` prints.

## Pins

vref_top is the block as it is placed on the chip: the sequencer on the digital supply and the analog core on its own.

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | analog supply, 1.08 to 1.32 V |
| dvdd | supply | supply of the sequencer and its output buffers |
| vss | supply | ground |
| rst_n | in | asynchronous reset of the sequencer, active low |
| enable | in | starts the reference; low powers everything down |
| fast_mode | in | 1 for fast mode (250 ns slots), 0 for slow mode (5 µs slots) |
| trim_in0 to trim_in3 | in | CB trim code, taken at the next frame start |
| vref | out | the 0.600 V reference, held on CH; drives gates only |
| valid | out | vref is within its limits; rises after four complete updates |

vref_seq runs from a 100 MHz clock on dvdd. Every output leaves a flop.

| Pin | Direction | Description |
|---|---|---|
| clk | in | 100 MHz |
| rst_n | in | asynchronous reset, active low |
| enable, fast_mode, trim[3:0] | in | from the pins of vref_top |
| bias_ok | in | the centre unit carries its current, held until en falls or the core's current is lost; synchronised in two flops |
| en, fast, trim_q[3:0] | out | enable, mode and trim code for vref_core, registered at frame starts |
| p1, p2 | out | the two phases, never high together, two dead clocks between them |
| p1e | out | falls one clock before p1 (bottom-plate sampling) |
| p1y | out | first half of phase 1, when S7 samples vcm onto the held input y |
| hold | out | late in phase 2, copies the OTA output onto CH |
| i8, i1 | out | gate enables of the eight outer unit sources and of the centre one |
| valid | out | four complete frames since enable, bias_ok or a change of trim or mode |

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one block a file: bias_core, unit_row, ota, cap_array, sc_switches, phase_drivers; vref_core above them with CH and the estimated wire loads (and vref_core_open, the same core with its OTA output apart, which vref_core ties and ota_loop opens); vref_top, the sequencer and the core as placed on the chip |
| rtl/ | the sequencer, and vref_seq_pins, its wrapper for d_cosim |
| model/ | the error model (vref_model.py), its block decks (blocks.py), the trim_model bench, the whole-circuit decks' entry (deck_code.py), the array's units as a run drew them (array_capacitors.py) and the sequencer's timing read from the RTL (seq_timing.py) |
| flow/ | the sequencer's OpenROAD-flow-scripts configuration, constraints and hooks |
| tb/vref_seq_tb.sv | its self-checking testbench, with a reference model of the timing and a reset test |
| tb/vref_seq_timing.sv | the fixed stimulus (a start in fast mode, then a change to slow mode) from which seq_timing.py reads the sequencer's edges |
| benches/ | one ngspice deck per bench; benches/include/ holds what the decks share: the stimulus of the whole-circuit decks (stimulus.spice), the sequencer's simulation model (sequencer.spice), the load on vref (vref_load.spice), the trim-bit decoder and the trim search |
| scripts/ | gm/ID sweep, measurements of the whole-circuit decks, the sequencer's bench and flow runners, the datasheet's curves and table, the demo |
| gmid/ | gm/ID tables of sg13_lv devices, generated by scripts/gmid_tables.py (`make gmid`) from ngspice sweeps, a sizing aid that no bench or test reads |
| layout/ | cap_array.py, the gdstk script that draws the capacitor array |
| signoff/ | the sign-off configurations (the whole circuit, and the drawn array alone), the locked limits and the pending list |
| crossings/ | the configuration that runs the benches at the crossings of the ranges (`make crossings`, outside CI) |
| tests/ | tests of the measurement code, the model and its block decks, the array's drawn units, the sequencer's timing, the noise estimate, the ratio bench's script, the flow's report parsing, the datasheet script and the array's unit counts, and the planted faults |
| doc/ | the datasheet, the design review table, the crossings run, and the notes on the blocks and their design failures |

## Benches

The times are the wall time of one run at tt in the sign-off run named under Results, with eight runs at a time on eight cores and one thread each, so they are close to the CPU time of a run. The whole-circuit decks include the model's code (two 3.4 µs transients and about 25 s of block decks).

| Bench | What it does | Figures | Time, one tt run |
|---|---|---|---|
| top_run | the whole circuit from enable in fast mode, 6.5 µs, at the model's code | vref_mean_v, valid_time_us, valid_error_mv, ripple_mv | 142 s |
| top_tc | the code from enable at 0, 14, 27, 42, 56, 70 and 85 °C and both neighbours at 0 and 85 °C, 4.6 µs each | code, vref_27_v, box_tc_ppm, code_margin_mv, model_error_mv | 616 s |
| top_modes | fast mode from enable to two frames past valid (4.6 µs), then slow mode from enable (71 µs each) at 0, 27 and 85 °C and at 1.08 and 1.32 V, judged past the first short slow-mode hold pulse | mode_delta_mv, idd_fast_ua, idd_slow_ua, ripple_mv, slow_box_tc_ppm, slow_line_mv_per_v | 612 s |
| top_line | fast mode with vdd stepped to 1.08, 1.2 and 1.32 V in one run, at the code for the corner's supply | line_mv_per_v | 177 s |
| top_restart | enable off for 50 ns and for 1 µs after valid, and starts with y at 0 V and at vdd | restart_*, ystart_* | 271 s |
| top_noise | vref_core held in each phase, .noise at vref plus the kT/C terms, both modes (an estimate) | noise_mv_rms and its parts | 84 s |
| trim_model | the model's block decks and the model (a command bench) | best_code, model_vref_v and the terms | 23 s |
| core_start | supply ramps of 1 and 100 µs with vref_core's pins as the sequencer leaves them before the frames, en after the ramp and en following the supply, and a third core for the margin of bias_ok's qualification | unit_current_ua, bias_ok_us, ok_vdd_vs_unit90_pct, qualify_margin_pct | 85 s (both ramps) |
| ota_loop | loop gain of the OTA in phase 1, phase 2 and phase 2 without CH, both modes, on vref_core's own netlist opened at the OTA output, with the load | pm_deg, a0_db | 13 s |
| unit_row | VBE8 and ΔVBE at 0, 27 and 85 °C, unit current error when p1e falls, headroom (run by hand; no row uses it) | vbe8_*_v, dvbe_*_mv, cb_over_ca, unit_error_pct | 6 s |
| seq_sim | the sequencer's Icarus testbench against its reference model | failures, min_dead_clocks | 1 s |
| seq_flow | the sequencer through OpenROAD-flow-scripts on ihp-sg13g2, timed at the slow and fast corners with a 5 % derate | setup_slack_ns, hold_slack_ns, drc_violations | 122 s |

## How the trim code is found

The trim code comes from the error model in model/, which predicts VREF against temperature at every code and takes the code with the least box TC from 0 to 85 °C. Its parameters come from three short block decks that run on the corner's own header and cell netlist, the extracted array included (model/blocks.py):

| Deck | What it gives | Temperatures |
|---|---|---|
| emitter | VBE at eight units and at the centre unit (operating points of bias_core and unit_row), vcm, and the OTA's DC gain at the point where ota_loop takes a0_db | 0, 14, 27, 42, 56, 70, 85 °C |
| capacitors | the capacitance from x to each plate net of the array, to vref, and in all on x, from an AC run at 1 MHz, and each MIM unit as this deck drew it | one |
| sc_core | two fast-mode frames of bias_core, unit_row, OTA, switches, array, CH and load, driven by ideal phases: the moves of x and y between the two samples, out at hold fall and what CH keeps | 0, 42 and 85 °C |

The model (model/vref_model.py) fits VBE8 and VBE1 to the usual curvature form, takes CA, CF and CB at each code from the capacitances, and adds the switched-capacitor core's own errors: the OTA's finite gain, S3's step on x, the held input's move between the samples, the rest of the OTA's input move, and the step from out to what CH keeps (S6's injection and the short hold pulse). `trim_model` runs this at every corner and on the 20 fixed-seed mismatch samples and prints best_code with the terms. It also prints the finite-gain term alone as a magnitude (model_gain_error_mv), which the project's row model_gain holds to the 0.5 mV that the budget gives it.

Every whole-circuit deck takes its code the same way within its own ngspice run. Two 3.3 µs transients at 0 and 85 °C give VBE at one unit when the fourth hold pulse falls (the first short one) and at eight units when p1e falls in the frame after it, since the long hold pulses before them kick vbe through x and CB. The run also reads each MIM unit of its own array, with the run's mismatch draw (model/array_capacitors.py). benches/include/trim_search.ngs passes both to model/deck_code.py, which runs the block decks in the deck's own folder, moves the VBE fits onto the run's VBE and puts the run's units in place of the block deck's own draw. The code therefore follows the run's emitter stage and capacitor ratios. The block decks' other devices (OTA, switches) keep their own draw, which the model does not share with the run. The deck then sets the trim pins with alterparam. top_tc also compares the model's VREF at the corner's temperature with the transistors' (model_error_mv), at the corners and on the mismatch samples.

## The sequencer inside ngspice

The decks load a Verilator build of rtl/vref_seq.sv through d_cosim, clocked by an XSPICE digital oscillator. Its outputs pass through sg13g2_buf_1 cells on dvdd, so every edge that reaches vref_core is a real one. Icarus would serve the same purpose, but its simulation library runs once per ngspice process and each deck runs three transients. The Icarus testbench (`scripts/seq_sim.py`) remains the reference for the sequencer's timing. The sequencer's outputs leave d_cosim 9.5 ns after the clock edge and the decks limit their time step to 2 ns in fast mode and 9 ns in slow mode, because d_cosim must never cut back a time step that the Verilog has already run past (doc/notes/whole_circuit_decks.md, Time step).

## The sequencer's timing outside the RTL

The model, the scripts and unit_row take the sequencer's timing from the RTL itself. model/seq_timing.py compiles rtl/vref_seq.sv in Icarus with a fixed stimulus (tb/vref_seq_timing.sv), records every output at each clock, and returns for fast and slow mode the slot length and the rise and fall of each output within a frame, counted from the first clock of phase 1. It gives two frame kinds, the first frame with a hold pulse after a start or a change (long hold) and the steady frame (short hold). The clock period comes from the d_osc model in benches/include/sequencer.spice. A missing tool, a failed compile, a missing output or an unreadable line raises an error. The stimulus dumps the whole instance, so a new output is added by naming it in OUTPUTS of seq_timing.py. A new frame kind is a named entry in FRAME_KINDS, a function that picks its frame from those that follow a start or a change of mode.

| Where | What it takes |
|---|---|
| model/blocks.py, sc_core | the phase sources (two steady fast-mode frames) and every sample time, each a fixed offset from an edge |
| benches/unit_row.sp | i8 and i1 of the steady fast-mode frame and the time from i8's rise to p1e's fall, from build/seq_timing.spice, which `make rtl` writes |
| scripts/noise_estimate.py | the sample interval, from p1e's fall to hold's fall in the steady frame |
| scripts/vref_measure.py | the slow slot, to tell a slow frame from a fast one |

The testbench's reference model in tb/vref_seq_tb.sv keeps its own copy of the timing, so that it checks the RTL independently.
