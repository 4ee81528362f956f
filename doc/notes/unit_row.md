# unit_row

unit_row holds the nine gate-switched sg13_lv PMOS unit sources, their reference diode on vb and the diode-connected npn13G2. i8 puts the eight outer units on vbe and i1 the centre one, and the sequencer swaps them in the dead clocks, make before break. The unit_row bench runs the row with bias_core and the plate loads on vbe. It prints VBE8 and ΔVBE at 0, 27 and 85 °C from operating points, the headroom of the unit sources, and the error of the eight-unit current when p1e falls after the units attach, against the settled current.

The bench drives i8 and i1 itself through local inverter pairs, with the edges of the sequencer's steady fast-mode frame from build/seq_timing.spice, so its timing follows rtl/vref_seq.sv.

## Design failures met

- The bench's i8 and i1 sources were written by hand and were one clock off the RTL. i8 was low for 250 ns and i1 high for 270 ns, where the sequencer gives 240 and 260 ns, and the current was sampled 220 ns after i8 rose, where p1e falls 240 ns after it (i8 rises two clocks before the frame starts). The sources and the sample time now come from the RTL. In `signoff sim signoff/vref.toml unit_row --corner tt` (schematic) unit_error_pct went from 0.0627 % to 0.0628 % with the sources alone and to 0.0536 % with the sample at p1e's fall. The operating-point figures did not move.
