* sc_switches: S1 to S7 and the static trim switches

.subckt sc_switches vdd vss vbe x y vcm out vref ca cf tp0 tp1 tp2 tp3
+ p1 p1b p1e p1eb p1y p1yb p2 p2b hold holdb t0 t0b t1 t1b t2 t2b t3 t3b

* S1, vbe to CA
* vbe reaches 0.75 V cold, where only the PMOS carries it.
XS1N vbe p1 ca vss sg13_lv_nmos w=1u l=0.13u ng=1
XS1P vbe p1b ca vdd sg13_lv_pmos w=2u l=0.13u ng=1

* S2, CA to vss
XS2 ca p2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* S3, x to out
* Kept at 2 um, because its dummies leak into x through phase 2 (tens of pA at fast_hot)
* and shift slow-mode VREF.
XS3N out p1e x vss sg13_lv_nmos w=2u l=0.13u ng=1
XS3P out p1eb x vdd sg13_lv_pmos w=2u l=0.13u ng=1

* S3 dummies, half size
XD3N x p1eb x vss sg13_lv_nmos w=1u l=0.13u ng=1
XD3P x p1e x vdd sg13_lv_pmos w=1u l=0.13u ng=1

* S7, vcm to y
* A copy of S3 and its dummies, so that y takes the same injection and leakage as x.
XS7N vcm p1y y vss sg13_lv_nmos w=2u l=0.13u ng=1
XS7P vcm p1yb y vdd sg13_lv_pmos w=2u l=0.13u ng=1
XD7N y p1yb y vss sg13_lv_nmos w=1u l=0.13u ng=1
XD7P y p1y y vdd sg13_lv_pmos w=1u l=0.13u ng=1

* S4, CF to vss
XS4 cf p1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* S5, CF to out
XS5N out p2 cf vss sg13_lv_nmos w=2u l=0.13u ng=1
XS5P out p2b cf vdd sg13_lv_pmos w=2u l=0.13u ng=1

* S6, out to vref
* Wide, because hold lasts only 40 ns in fast mode and both devices are weak near mid-supply
* at 1.08 V and 0 C. No dummies, because hold and holdb switch one inverter delay apart and
* half-size dummies doubled the edge spikes on vref.
XS6N out hold vref vss sg13_lv_nmos w=2u l=0.13u ng=1
XS6P out holdb vref vdd sg13_lv_pmos w=4u l=0.13u ng=1

* trim plates, vbe or vss
XT0N vbe t0 tp0 vss sg13_lv_nmos w=1u l=0.13u ng=1
XT0P vbe t0b tp0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XT0G tp0 t0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XT1N vbe t1 tp1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XT1P vbe t1b tp1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XT1G tp1 t1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XT2N vbe t2 tp2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XT2P vbe t2b tp2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XT2G tp2 t2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XT3N vbe t3 tp3 vss sg13_lv_nmos w=1u l=0.13u ng=1
XT3P vbe t3b tp3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XT3G tp3 t3b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends sc_switches
