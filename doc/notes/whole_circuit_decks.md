# Whole-circuit decks

The whole-circuit decks (top_run, top_tc, top_modes, top_line) run vref_seq inside ngspice through d_cosim, clocked by an XSPICE digital oscillator at 100 MHz, with kit buffers on dvdd between the sequencer and vref_core. Each deck first finds its own trim code (benches/include/trim_search.ngs) from two short transients at 0 and 85 °C, then runs at the corner's temperature with that code.

## Design failures met

- The first top_run stopped in its operating point with every node of the core at NaN. With the supplies present at t = 0 and the core disabled, the solver found no DC solution (gmin and source stepping both failed). The supplies now ramp from 0 V in 100 ns, the reset is released at 200 ns and enable rises at 300 ns, so the starting point is the trivial one at 0 V and the supply is settled long before enable.
- With Icarus behind d_cosim, the shim stopped with "time reversal" errors near clock edges. d_cosim had run the Verilog past the end of an analog step and then shortened that step, because the sequencer's outputs changed less than the output delay before the step's end. The output delay is now 2.5 ns and every deck limits its time step to 2 ns, so the delay always covers the step and d_cosim never cuts one back.
- Icarus' libvvp runs once per ngspice process. The second transient of the code search printed "This VVP simulation has already run and can not be reused" and the run had no sequencer. The decks therefore load a Verilator build of the same RTL (rtl/vref_seq.sv, wrapped with one input and one output vector in rtl/vref_seq_pins.sv), made by ngspice's vlnggen script in `make rtl`. The Icarus testbench stays the reference for the sequencer's timing and its reset test.
- Figures measured in one analysis vanished in the next, because each transient makes a new current plot. The code search now keeps each VBE as a string variable.
- Once the code search moved into a sourced script, it read the same VBE at 0 and 85 °C and the code came out as 0. Inside a sourced script ngspice ignores `option temp`. The script now sets the temperature with `set temp`, and it ends the run with no figures when VBE8 does not fall by at least 50 mV from 0 to 85 °C.
- `@rvdd[temp]` read before any analysis gives -273.15 (no temperature set yet). The corner's temperature is read after the first operating point.
