* phase_drivers: local inverters giving both polarities of every control

* small inverter, 10 fF loads
.subckt phase_inv a y vdd vss
XN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends phase_inv

* complement, then true level
.subckt phase_pair a q qb vdd vss
X1 a qb vdd vss phase_inv
X2 qb q vdd vss phase_inv
.ends phase_pair

.subckt phase_drivers vdd vss en fast trim0 trim1 trim2 trim3 p1 p1e p1y p2 hold i8 i1
+ en_d enb_d fast_d fastb_d trim0_d trim0b_d trim1_d trim1b_d trim2_d trim2b_d trim3_d trim3b_d
+ p1_d p1b_d p1e_d p1eb_d p1y_d p1yb_d p2_d p2b_d hold_d holdb_d i8_d i8b_d i1_d i1b_d

* mode and trim
XEN en en_d enb_d vdd vss phase_pair
XFAST fast fast_d fastb_d vdd vss phase_pair
XT0 trim0 trim0_d trim0b_d vdd vss phase_pair
XT1 trim1 trim1_d trim1b_d vdd vss phase_pair
XT2 trim2 trim2_d trim2b_d vdd vss phase_pair
XT3 trim3 trim3_d trim3b_d vdd vss phase_pair

* phases
XP1 p1 p1_d p1b_d vdd vss phase_pair
XP1E p1e p1e_d p1eb_d vdd vss phase_pair
XP1Y p1y p1y_d p1yb_d vdd vss phase_pair
XP2 p2 p2_d p2b_d vdd vss phase_pair
XHOLD hold hold_d holdb_d vdd vss phase_pair

* unit gate enables
XI8 i8 i8_d i8b_d vdd vss phase_pair
XI1 i1 i1_d i1b_d vdd vss phase_pair
.ends phase_drivers
