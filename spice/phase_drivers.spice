* phase_drivers: local inverters giving both polarities of every control

* small inverter; the loads are a few switch gates of about 10 fF each
.subckt phase_inv a y vdd vss
XN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends phase_inv

* one control: the complement after one stage, the true level after two
.subckt phase_pair a q qb vdd vss
X1 a qb vdd vss phase_inv
X2 qb q vdd vss phase_inv
.ends phase_pair

.subckt phase_drivers vdd vss en_in fast_in trim_in0 trim_in1 trim_in2 trim_in3
+ p1_in p1e_in p1y_in p2_in hold_in i8_in i1_in
+ en enb fast fastb t0 t0b t1 t1b t2 t2b t3 t3b
+ p1 p1b p1e p1eb p1y p1yb p2 p2b hold holdb i8 i8b i1 i1b

* mode and trim
XEN en_in en enb vdd vss phase_pair
XFAST fast_in fast fastb vdd vss phase_pair
XT0 trim_in0 t0 t0b vdd vss phase_pair
XT1 trim_in1 t1 t1b vdd vss phase_pair
XT2 trim_in2 t2 t2b vdd vss phase_pair
XT3 trim_in3 t3 t3b vdd vss phase_pair

* phases
XP1 p1_in p1 p1b vdd vss phase_pair
XP1E p1e_in p1e p1eb vdd vss phase_pair
XP1Y p1y_in p1y p1yb vdd vss phase_pair
XP2 p2_in p2 p2b vdd vss phase_pair
XHOLD hold_in hold holdb vdd vss phase_pair

* unit gate enables
XI8 i8_in i8 i8b vdd vss phase_pair
XI1 i1_in i1 i1b vdd vss phase_pair
.ends phase_drivers
