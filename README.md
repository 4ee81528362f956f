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

doc/datasheet.md holds the one results table, with the curves of the same sign-off run: `.ci/run` in a fresh clone of commit e837434, verdict SIGNOFF OPEN, 29 minutes and 168 CPU-minutes on eight cores. The capacitor array is drawn and extracted there, and every other block is schematic with estimated wire loads. The same run gave SIGNOFF PASS for signoff/cap_array.toml and caught all five planted faults of signoff/vref.toml.

| Row | Limit | Worst of tt, slow_cold, fast_hot |
|---|---|---|
| Mean VREF at 27 °C | 0.582 to 0.618 V | 0.6036 V |
| Box TC, 0 to 85 °C, after trim | at most 60 ppm/°C | 8.4 ppm/°C |
| Enable to valid, fast mode | at most 5 µs | 2.87 µs |
| Line sensitivity | at most 5 mV/V | 2.96 mV/V |
| Supply current, fast and slow mode (tt) | at most 200 and 30 µA | 88.3 and 25.0 µA |
| trim_code (the code drifts less than both neighbours) | at least 0 mV | 0.32 mV |
| Model against the transistors, drift from 0 to 85 °C | at most 0.1 mV | 0.049 mV |

Two rows are open, both listed in signoff/pending: the ripple on the pin (1.43 to 1.79 mV against 0.3 mV) and the stretch row on sampled noise (1.44 to 2.30 mV rms against 1 mV). The output stage, which shares each sample onto a reservoir on the pin, is the planned fix for both and is not built yet, nor is hold mode.

## Pins

vref_top is the block as placed on the chip, with the sequencer on the digital supply.

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | analog supply, 1.08 to 1.32 V |
| dvdd | supply | supply of the sequencer and its output buffers |
| vss | supply | ground |
| rst_n | in | asynchronous reset of the sequencer, active low |
| enable | in | starts the reference, and low powers everything down |
| fast_mode | in | 1 for fast mode (250 ns slots), 0 for slow mode (5 µs slots) |
| trim_in0 to trim_in3 | in | CB trim code, taken at the next frame start |
| vref | out | the 0.600 V reference, held on CH, for gate loads no smaller than vref_load: 0.5 pF of wiring and the input gates of the ADC's reference buffer and of the brown-out comparator (the datasheet, section Pins, says what less load does) |
| valid | out | vref is within its limits, after four complete updates |

vref_seq runs from a 100 MHz clock on dvdd. Every output leaves a flop.

| Pin | Direction | Description |
|---|---|---|
| clk, rst_n | in | 100 MHz clock, asynchronous reset |
| enable, fast_mode, trim[3:0] | in | from the pins of vref_top |
| bias_ok | in | the centre unit carries its current, held until en falls or the core's current is lost; synchronised in two flops |
| en, fast, trim_q[3:0] | out | for vref_core, registered at frame starts |
| p1, p2 | out | the two phases, with two dead clocks between them |
| p1e | out | falls one clock before p1 (bottom-plate sampling) |
| p1y | out | first half of phase 1, and from enable to the first frame, when S7 samples vcm onto y |
| hold | out | late in phase 2, copies the OTA output onto CH |
| i8, i1 | out | gate enables of the eight outer units and of the centre one |
| valid | out | four complete frames since enable, bias_ok or a change |

## Getting started

Two commands do the whole set-up on a fresh machine:

```
make demo    # the whole circuit at tt from enable in fast mode: VREF, time to valid, supply current, and a plot
make test    # what CI runs: the project's tests, the pending list and the sign-off
```

`make demo` also writes build/demo/vref_tt.png with vref, vbe and the phases. `.ci/run` installs what the project uses (Debian packages and PyPI), builds from source and runs `make test`. It passes with an empty HOME.

Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which `make test` prints.

### Tools

These tools must be on the PATH, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. None of them comes from a package registry, so `.ci/run` checks for each first and names what is missing.

| Tool | Used for |
|---|---|
| `signoff` | the sign-off: every bench at every corner, mismatch, planted faults, and DRC, LVS and extraction of the drawn array |
| ngspice 45 with XSPICE, d_cosim and its vlnggen script | every bench |
| Verilator | the sequencer inside ngspice (built by vlnggen) |
| Icarus Verilog | the sequencer's own testbench |
| KLayout, Magic and Netgen | DRC, extraction and LVS of the capacitor array, run by `signoff` |
| OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), with OpenROAD and Yosys with slang | the sequencer's layout flow (seq_flow) |

`.ci/run` installs the rest itself, make and patch from Debian and requirements.txt from PyPI.

## Benches

doc/verification.md gives each bench's figures and run time, and how the benches find the trim code.

| Bench | What it does |
|---|---|
| top_run | the whole circuit from enable in fast mode |
| top_tc | the code from enable from 0 to 85 °C, and both neighbouring codes |
| top_modes | fast mode, then slow mode, across temperature and supply |
| top_line | fast mode with vdd stepped from 1.08 to 1.32 V |
| top_restart | restarts after valid, and the held OTA input starting at either rail |
| top_noise | output noise from .noise and the kT/C terms (an estimate) |
| trim_model | the model's block decks and the model |
| core_start | supply ramps of 1 and 100 µs through vref_core itself, and the margin of bias_ok's qualification |
| ota_loop | the OTA's loop gain in each feedback configuration |
| unit_row | VBE8, ΔVBE and the unit current error, run by hand |
| seq_sim | the sequencer's testbench in Icarus |
| seq_flow | the sequencer's layout flow, timed at the slow and fast corners |
| cap_ratio | the drawn array's ratios from its extraction (signoff/cap_array.toml) |

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one block a file, vref_core above them with CH and the estimated wire loads, and vref_top |
| rtl/ | the sequencer, and vref_seq_pins, its wrapper for d_cosim |
| model/ | the error model, its block decks, the trim_model bench and the sequencer's timing read from the RTL |
| flow/ | the sequencer's flow configuration and hooks, and seq_flow.py, which runs and times it |
| tb/ | the sequencer's testbench, seq_sim.py that runs it, and the stimulus that model/seq_timing.py reads |
| benches/ | one ngspice deck per bench, and in include/ what the decks share |
| scripts/ | measurements of the whole-circuit decks, the datasheet's curves and table, the gm/ID sweep and the demo |
| gmid/ | gm/ID tables of sg13_lv devices (`make gmid`), a sizing aid that no bench reads |
| layout/ | the gdstk script that draws the capacitor array |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the benches at the crossings of the ranges (`make crossings`, outside CI) |
| tests/ | the project's own tests and the planted faults |
| doc/ | the datasheet, verification, design review, crossings run and block notes |
