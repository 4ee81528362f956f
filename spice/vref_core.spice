* vref_core: the analog core with CH and the estimated wire loads

.subckt vref_core vdd vss en fast trim0 trim1 trim2 trim3 p1 p1e p1y p2 hold i8 i1 bias_ok vref
XBODY vdd vss en fast trim0 trim1 trim2 trim3 p1 p1e p1y p2 hold i8 i1 bias_ok vref out out vref_core_open
.ends vref_core

* the core with the OTA output (oa) apart from the node that the switches and CF see (out)
* vref_core ties the two. ota_loop opens the loop between them with its probe, so that the loop it
* judges is this netlist and no copy of it.
.subckt vref_core_open vdd vss en fast trim0 trim1 trim2 trim3 p1 p1e p1y p2 hold i8 i1 bias_ok vref oa out

* controls
XDRV vdd vss en fast trim0 trim1 trim2 trim3 p1 p1e p1y p2 hold i8 i1
+ en_d enb_d fast_d fastb_d trim0_d trim0b_d trim1_d trim1b_d trim2_d trim2b_d trim3_d trim3b_d
+ p1_d p1b_d p1e_d p1eb_d p1y_d p1yb_d p2_d p2b_d hold_d holdb_d i8_d i8b_d i1_d i1b_d phase_drivers

* bias and emitter stage
XFRONT vdd vss en_d enb_d fast_d fastb_d i8_d i8b_d i1_d i1b_d vb ib vcm vbe bias_ok vref_front

* amplifier and switched-capacitor network
XOTA vdd vss y x oa ib en_d enb_d fast_d p1_d p1b_d ota
XSW vdd vss vbe x y vcm out vref ca cf tp0 tp1 tp2 tp3
+ p1_d p1b_d p1e_d p1eb_d p1y_d p1yb_d p2_d p2b_d hold_d holdb_d
+ trim0_d trim0b_d trim1_d trim1b_d trim2_d trim2b_d trim3_d trim3b_d sc_switches
XCAP x y vbe ca cf tp0 tp1 tp2 tp3 vss cap_array

* hold capacitor, 1 pF MIM; a MOS capacitor would leak through its 2 nm oxide when hot
XCH vref vss cap_cmim w=25.8u l=25.8u

* estimated wire loads between the blocks
* Those of x, y, ca and cf inside the array come with the array's extraction.
XWX x vss cparasitic c=10f
XWY y vss cparasitic c=10f
XWOUT out vss cparasitic c=20f
.ends vref_core_open

* bias core and unit row with their wires, which the emitter-stage fixture of the benches shares
.subckt vref_front vdd vss en enb fast fastb i8 i8b i1 i1b vb ib vcm vbe bias_ok
XBIAS vdd vss en enb fast fastb vb ib vcm bias_ok bias_core
XROW vdd vss vb vbe i8 i8b i1 i1b unit_row
XWVBE vbe vss cparasitic c=40f
XWVB vb vss cparasitic c=30f
XWVCM vcm vss cparasitic c=20f
.ends vref_front
