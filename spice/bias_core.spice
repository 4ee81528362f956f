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
* XUR is a unit on the row's own gate line, so it sees the reference branch on vb. Its drain sits
* 0.18 V (slow_cold) to 0.28 V (fast_hot) above the centre unit's, which is XRR's drop less kT/q ln 4
* for XQR at a quarter of the unit's density. So on a rising supply it runs out of room after the
* unit does, and at 1.08 V it still keeps 0.19 V. XRR is rppd like XRC, so its drop is a fixed
* multiple of n(kT/q)ln 8 at every corner. At 400 um bias_ok rose at 99.5 % of the supply at which
* the unit reached 90 % (ss, 1.32 V, 0 C, 100 us ramp).
XUR rep vb vdd vdd sg13_lv_pmos w=18u l=1.5u ng=1
XRR rep rb vss rppd w=0.5u l=500u
XQR rb rb vss vss npn13G2 Nx=4 selft=0

* flow: high once the replica's quarter beats the threshold sink
* XNFC and XNF copy 0.18 of the core current, 0.71 of the quarter with the supply settled. XNF is
* cascoded, because alone it lost a third of its current at the low flow level of a slow ramp and
* let flow rise early.
XQM mirror rb vss vss npn13G2 Nx=1 selft=0
XPM mirror mirror vdd vdd sg13_lv_pmos w=2u l=2u ng=1
XPF flow mirror vdd vdd sg13_lv_pmos w=2u l=2u ng=1
XNFC flow g1c nnf vss sg13_lv_nmos w=1.3u l=1u ng=1
XNF nnf g1 vss vss sg13_lv_nmos w=1.3u l=4u ng=1
* XNL, always off, holds flow low against the leakage of XPF while the core is off.
XNL flow vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XFLOWOFF flow enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* core_on: the PTAT mirror conducts
* With en tied high on a supply ramp, s starts low and cannot clear the latch. core_on stays low
* until the mirror conducts, so the latch cannot keep a state it took before then. XCS is 1/16 of
* XP3 and XCL only leaks.
XCS core_on g3 vdd vdd sg13_lv_pmos w=1u l=4u ng=1
XCL core_on vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XCOFF core_on enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* q1 = en and not s
XOKP1 q1 s okp vdd sg13_lv_pmos w=1u l=0.13u ng=1
XOKP2 okp enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XOKN1 q1 s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XOKN2 q1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* latch: held = q1 and (flow or (held and core_on)), q2 = not held
* flow only sets it. It falls with the replica when the phase-1 attach pulls vb, and the unit row's
* reference may be gated while the core runs, so only en low, s high (the core's current lost)
* or core_on low clears it.
XLN1 q2 q1 nl vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XLN2 nl flow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XLN3 nl held nh vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XLN4 nh core_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XLP1 q2 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XLP2 q2 flow pf vdd sg13_lv_pmos w=1u l=0.13u ng=1
XLP3 pf held vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XLP4 pf core_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XHN held q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XHP held q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* output, apart from the latch's own feedback
XOKOP bias_ok q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XOKON bias_ok q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends bias_core
