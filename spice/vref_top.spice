* vref_top: the sequencer and the analog core, as placed on the chip

.subckt vref_top vdd dvdd vss rst_n enable fast_mode trim_in0 trim_in1 trim_in2 trim_in3 vref valid

* sequencer and core
XSEQ dvdd vss rst_n enable fast_mode trim_in0 trim_in1 trim_in2 trim_in3 bias_ok
+ en fast trim0 trim1 trim2 trim3 p1 p1e p1y p2 hold i8 i1 valid vref_seq

XCORE vdd vss en fast trim0 trim1 trim2 trim3 p1 p1e p1y p2 hold i8 i1 bias_ok vref vref_core

* estimated route loads
XWEN en vss cparasitic c=10f
XWFAST fast vss cparasitic c=10f
XWT0 trim0 vss cparasitic c=10f
XWT1 trim1 vss cparasitic c=10f
XWT2 trim2 vss cparasitic c=10f
XWT3 trim3 vss cparasitic c=10f
XWP1 p1 vss cparasitic c=10f
XWP1E p1e vss cparasitic c=10f
XWP1Y p1y vss cparasitic c=10f
XWP2 p2 vss cparasitic c=10f
XWHOLD hold vss cparasitic c=10f
XWI8 i8 vss cparasitic c=10f
XWI1 i1 vss cparasitic c=10f
XWOK bias_ok vss cparasitic c=10f
.ends vref_top
