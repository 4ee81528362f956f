* emitter_stage: the core's emitter stage with CA and CB on vbe, its drivers and switches, without the OTA

* x, y, out and vref are one port, which the bench holds where the OTA's loop keeps x, so that CA
* and CB load vbe as in the core while none of the OTA's own steps reaches vbe.
.subckt emitter_stage vdd vss en fast trim0 trim1 trim2 trim3 p1 p1e p1y p2 hold i8 i1 bias_ok vbe ib vcm x
XDRV vdd vss en fast trim0 trim1 trim2 trim3 p1 p1e p1y p2 hold i8 i1
+ en_d enb_d fast_d fastb_d trim0_d trim0b_d trim1_d trim1b_d trim2_d trim2b_d trim3_d trim3b_d
+ p1_d p1b_d p1e_d p1eb_d p1y_d p1yb_d p2_d p2b_d hold_d holdb_d i8_d i8b_d i1_d i1b_d phase_drivers
XFRONT vdd vss en_d enb_d fast_d fastb_d i8_d i8b_d i1_d i1b_d vb ib vcm vbe bias_ok vref_front
XSW vdd vss vbe x x vcm x x ca cf tp0 tp1 tp2 tp3
+ p1_d p1b_d p1e_d p1eb_d p1y_d p1yb_d p2_d p2b_d hold_d holdb_d
+ trim0_d trim0b_d trim1_d trim1b_d trim2_d trim2b_d trim3_d trim3b_d sc_switches
XCAP x x vbe ca cf tp0 tp1 tp2 tp3 vss cap_array
.ends emitter_stage
