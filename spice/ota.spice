* ota: two-stage Miller OTA with PMOS input pair and switched compensation
.subckt ota vdd vss inp inn out ib en enb fast p1 p1b

* bias mirror, gm/ID near 19
* L = 1 um doubles the load's output resistance, worth about 2 dB of gain at ff, 85 C.
xmbias ib ib vdd vdd sg13_lv_pmos w=24u l=1u ng=4
xmtail tail ib vdd vdd sg13_lv_pmos w=60u l=1u ng=12
xmcasb vc ib vdd vdd sg13_lv_pmos w=24u l=1u ng=4
xmload out ib vdd vdd sg13_lv_pmos w=300u l=1u ng=60

* input pair, weak inversion
* xm2 sets the first stage's gain with only 0.31 V across it at ff, 85 C, hence L = 2 um.
* Longer, it loads x and slows phase 2.
xm1 d1 inn tail tail sg13_lv_pmos w=37u l=2u ng=4
xm2 o1 inp tail tail sg13_lv_pmos w=37u l=2u ng=4

* cascoded mirror load
* NMOS gm/gds is only 30 to 50, so the load is cascoded and the gain path is at L = 2 um
* or longer. xm3c in triode only shifts the offset that auto-zero removes.
xm3c d1 vc s3 vss sg13_lv_nmos w=32u l=2u ng=8
xm4c o1 vc s4 vss sg13_lv_nmos w=32u l=2u ng=8
xm3 s3 d1 vss vss sg13_lv_nmos w=8u l=2u ng=2
xm4 s4 d1 vss vss sg13_lv_nmos w=8u l=2u ng=2

* cascode gate bias
* xmcb1 at six times xm4c's current density holds xm3 and xm4 30 mV above VDSAT in slow
* mode at slow_cold. xmcb2 in triode adds a drop that grows with the fast-mode current.
xmcb1 vc vc sc vss sg13_lv_nmos w=1u l=0.5u ng=1
xmcb2 sc vc vss vss sg13_lv_nmos w=2u l=2u ng=1

* second stage
* A smaller W/L would take room from xm2 at ff, 85 C. Only xm6 conducts in slow mode, because
* its VGS is all the room that xm4 and xm4c share. xm6f is 13 um wide rather than 12 um to make
* up for its source switch.
xm6 out o1 vss vss sg13_lv_nmos w=6u l=3u ng=1
xm6f out o1 s6 vss sg13_lv_nmos w=13u l=3u ng=2
xm6s s6 fast vss vss sg13_lv_nmos w=20u l=0.13u ng=1

* Miller compensation
* rz is about 1.6/gm of xm6, so the zero sits in the left half-plane. xrzs adds about 10 kOhm
* in slow mode, where gm is ten times lower, and xrzf shorts it in fast mode.
xrzs o1 mz vss rppd w=0.5e-6 l=20e-6
xrzf o1 fast mz vss sg13_lv_nmos w=2u l=0.13u ng=1
xrz mz m vss rppd w=0.5e-6 l=7e-6
xcc m out cap_cmim w=13e-6 l=13e-6

* ccp, 8 MHz crossover
xsn m p1 mp vss sg13_lv_nmos w=4u l=0.13u ng=1
xsp m p1b mp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xccp mp out cap_cmim w=26e-6 l=26e-6
* Outside p1 ccp is shorted to out rather than left floating, so it holds no stale charge.
xshn mp p1b out vss sg13_lv_nmos w=1u l=0.13u ng=1
xshp mp p1 out vdd sg13_lv_pmos w=1u l=0.13u ng=1

* power down
xmoff ib en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmvc vc enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmo1 o1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmout out enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends ota
