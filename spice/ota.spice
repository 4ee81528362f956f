* ota: two-stage Miller OTA with PMOS input pair and switched compensation
.subckt ota vdd vss inp inn out ib en enb p1 p1b

* bias mirror from the ib diode (4 uA fast, 0.4 uA slow)
* All four share 0.33 uA/um at L = 0.5u, near gm/ID 19, so the tail keeps
* saturation with 0.15 V at 1.08 V, 0 C, vcm 0.45 V.
xmbias ib ib vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2
xmtail tail ib vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
xmcasb vc ib vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2
xmload out ib vdd vdd sg13_lv_pmos w=150u l=0.5u ng=30

* input pair
* Weak inversion and bulk on the source keep VSG low for the tail's headroom.
xm1 d1 inn tail tail sg13_lv_pmos w=28u l=1.5u ng=4
xm2 o1 inp tail tail sg13_lv_pmos w=28u l=1.5u ng=4

* cascoded mirror load
* The NMOS gm/gds is only 30 to 40, so the load is cascoded to reach 70 dB, and
* every NMOS in the gain path is at L = 1 um or longer. xm3c runs in triode on the
* diode side, which only shifts the offset that auto-zero removes.
xm3c d1 vc s3 vss sg13_lv_nmos w=16u l=1u ng=4
xm4c o1 vc s4 vss sg13_lv_nmos w=16u l=1u ng=4
xm3 s3 d1 vss vss sg13_lv_nmos w=8u l=2u ng=2
xm4 s4 d1 vss vss sg13_lv_nmos w=8u l=2u ng=2

* cascode gate bias
* The long device runs in triode and sets about 0.2 V across xm3 and xm4.
xmcb1 vc vc sc vss sg13_lv_nmos w=6.4u l=0.5u ng=2
xmcb2 sc vc vss vss sg13_lv_nmos w=1u l=2u ng=1

* second stage
* Sized for VGS near 0.44 V so the cascode keeps its headroom at the fast corner.
xm6 out o1 vss vss sg13_lv_nmos w=12u l=2u ng=3

* Miller compensation
* rz is about 1.6/gm of xm6 in fast mode, so the zero sits in the left half-plane
* and wins back the phase lost to the long devices. ccp adds to cc during p1
* for a 10 MHz unity-gain crossover, and its switch resistance adds to rz there.
* Outside p1 ccp is shorted to out rather than left floating, so it holds no stale
* charge.
xrz o1 m vss rppd w=0.5e-6 l=7e-6
xcc m out cap_cmim w=14e-6 l=14e-6
xsn m p1 mp vss sg13_lv_nmos w=4u l=0.13u ng=1
xsp m p1b mp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xccp mp out cap_cmim w=26e-6 l=26e-6
xshn mp p1b out vss sg13_lv_nmos w=1u l=0.13u ng=1
xshp mp p1 out vdd sg13_lv_pmos w=1u l=0.13u ng=1

* power down
xmoff ib en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmvc vc enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmo1 o1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmout out enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends ota
