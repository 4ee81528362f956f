* bias_core: PTAT current core, start-up, vb, ib and vcm outputs, bias_ok

.subckt bias_core vdd vss en enb fast fastb vb ib vcm bias_ok

* PMOS mirror, long for low output conductance
XP3 g3 g3 vdd vdd sg13_lv_pmos w=16u l=4u ng=1
XP4 g1c g3 vdd vdd sg13_lv_pmos w=16u l=4u ng=1

* weak-inversion pair, 1:8, cascoded
* In weak inversion the sg13_lv NMOS current still rises by 40 to 60 % from VDS = 0.2 V to
* 1 V at L = 1 to 2 um, so the pair and every NMOS output sit under a cascode from g1c.
XC1 g1c g1c g1 vss sg13_lv_nmos w=4u l=1u ng=1
XN1 g1 g1 vss vss sg13_lv_nmos w=4u l=2u ng=1
XC2 g3 g1c n2 vss sg13_lv_nmos w=4u l=1u ng=1
XN2 n2 g1 nr vss sg13_lv_nmos w=32u l=2u ng=8
XRC nr vss vss rppd w=0.5u l=136u

* start-up
XPU1 s1 vss vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1
XPU2 s vss s1 vdd sg13_lv_pmos w=0.3u l=20u ng=1
XSEN s g1 vss vss sg13_lv_nmos w=4u l=2u ng=1
XST g3 s nst vss sg13_lv_nmos w=0.3u l=4u ng=1
XSTEN nst en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* s is held high while en is low, so that bias_ok waits for the sensor after every enable
XSH s en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* power-down clamps
XOFF3 g3 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XOFF1 g1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XOFF1C g1c enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* unit row reference, 8x
XVBC vb g1c nvb vss sg13_lv_nmos w=32u l=1u ng=8
XVBN nvb g1 vss vss sg13_lv_nmos w=32u l=2u ng=8
XVBOFF vb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* OTA bias: 0.4x always, 3.6x more in fast mode
XIBSC ib g1c nibs vss sg13_lv_nmos w=1.9u l=1u ng=1
XIBSN nibs g1 vss vss sg13_lv_nmos w=1.9u l=2u ng=1
XIBFC ib cgf nibf vss sg13_lv_nmos w=14.8u l=1u ng=4
XIBFN nibf g1 vss vss sg13_lv_nmos w=14.8u l=2u ng=4
XFN cgf fast g1c vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XFP cgf fastb g1c vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XFOFF cgf fastb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIBOFF ib en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* vcm: replica diode over a resistor, and a follower of the same density
* The rhigh share (TC1 -2300 ppm/K) flattens vcm against the PTAT current. rhigh also moves
* further than rppd at the resistor corners, which pulls wcs-cold and bcs-hot back together.
XP5 na g3 vdd vdd sg13_lv_pmos w=16u l=4u ng=1
XREP na na nb vss sg13_lv_nmos w=4u l=1u ng=1
XRV1 nb nm vss rhigh w=0.5u l=74u
XRV2 nm vss vss rppd w=0.5u l=284u
XFOL vdd na vcm vss sg13_lv_nmos w=4u l=1u ng=1
* Self-cascoded sink: XVCC shares XVCN's gate at 40 times its W/L, so it holds
* XVCN's drain near n(kT/q)ln 40, which tracks VDSAT. vcm falls to 0.34 V at ss,
* 0 C with bcs resistors, and a cascode gate from g1c left no room there.
XVCC vcm g1 nvc vss sg13_lv_nmos w=40u l=0.5u ng=4
XVCN nvc g1 vss vss sg13_lv_nmos w=4u l=2u ng=1
* decap against the kicks of the OTA input and the vcm sampling switch
XCVCM vcm vss cap_cmim w=26u l=26u
XAOFF na enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XVCOFF vcm enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* unit replica for bias_ok
* On a slow supply ramp the centre unit of the row gets room for its current 0.1 to
* 0.2 V of supply after the core current flows. XUR copies a quarter of the core
* current into a diode-connected npn13G2 through XRR, which puts its drain 0.14 to
* 0.19 V above the unit's, so the replica runs out of room first. XRR also makes up
* for the npn running at a quarter of the unit's current density.
XUR replica g3 vdd vdd sg13_lv_pmos w=4u l=4u ng=1
XRR replica replica_base vss rhigh w=0.5u l=240u
XQR replica_base replica_base vss vss npn13G2 Nx=1 selft=0

* flow: high once the replica carries 0.6 of its full current
* The replica current is mirrored up, so only current pulls flow high. XNF sinks
* 0.6 of the replica's copy, from g1. XNL holds flow low against leakage
* while the core is off. The mirror stays at 1/1 um, because at 2/2 um bias_ok
* came 60 ns later after en at slow_cold.
XQM mirror replica_base vss vss npn13G2 Nx=1 selft=0
XPM mirror mirror vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XPF flow mirror vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XNF flow g1 vss vss sg13_lv_nmos w=1u l=5u ng=1
XNL flow vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XFLOWOFF flow enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* bias_ok = en and not s and flow
XOKP1 q1 s okp vdd sg13_lv_pmos w=1u l=0.13u ng=1
XOKP2 okp enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XOKN1 q1 s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XOKN2 q1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XOKIP q2 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XOKFP q2 flow vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XOKIN q2 q1 okn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XOKFN okn flow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XOKOP bias_ok q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XOKON bias_ok q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends bias_core
