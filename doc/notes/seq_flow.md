# Sequencer layout flow

flow/seq_flow.py takes rtl/vref_seq.sv through the stock OpenROAD-flow-scripts flow on ihp-sg13g2 (flow/config.mk) from a clean folder under build/flow, to the flow's `finish` step. It then times the final database itself with one corner loaded at a time, setup at the slow Liberty (1.08 V, 125 °C) and hold at the fast one (1.32 V, −40 °C), each with a 5 % derate and the flow's SPEF. Both Liberty corners are wider than our 0 to 85 °C, and the flow writes one SPEF, so the same parasitics serve both corners.

The run in the working copy, and the sign-off run named in the datasheet, gave 3.68 ns of setup slack (enable to the i8 flop, 3 ns of it outside the block), 0.106 ns of hold slack (the output ports, on the flow's 0.1 ns hold margin) and no routing violations, in about 135 s on one core.

The flow's `make lvs` checks nothing on this platform as installed: it names no rule file and only prints that LVS is not supported, so the script stops at `finish`. The kit's KLayout DRC on the final GDS, run once outside the bench, reported 14 errors, all of them metal density over the whole block, because the flow adds no metal fill. They are left to the chip's fill, and there were no spacing or width errors.

## Design failures met

- **Size casts.** Yosys' default Verilog reader stops on the size casts in vref_seq.sv, so the flow reads the RTL with its slang front end (SYNTH_HDL_FRONTEND).
- **Pins at the sides.** With pins on all four edges, the detailed router spent most of its time on one spacing violation between a Metal3 pin and the via stacks of the power ring, and routing took 167 s. The pins are now kept to the top and bottom edges, and routing takes about 75 s.
