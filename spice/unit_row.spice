* unit_row: nine gate-switched PMOS unit sources, their reference diode and the npn13G2

.subckt unit_row vdd vss vb vbe i8 i8b i1 i1b

* reference diode, eight units
* Eight copies put vb at the units' own VSG at every corner. 18/1.5 um runs a unit at about 1 uA
* in weak inversion (IC near 0.3), with VDSAT near 0.1 V, which keeps the units saturated above VBE
* at 1.08 V, 0 C, slow. L = 1.5 um holds the 8:1 ratio across the VSD step.
XREF1 vb vb vdd vdd sg13_lv_pmos w=18u l=1.5u ng=1
XREF2 vb vb vdd vdd sg13_lv_pmos w=18u l=1.5u ng=1
XREF3 vb vb vdd vdd sg13_lv_pmos w=18u l=1.5u ng=1
XREF4 vb vb vdd vdd sg13_lv_pmos w=18u l=1.5u ng=1
XREF5 vb vb vdd vdd sg13_lv_pmos w=18u l=1.5u ng=1
XREF6 vb vb vdd vdd sg13_lv_pmos w=18u l=1.5u ng=1
XREF7 vb vb vdd vdd sg13_lv_pmos w=18u l=1.5u ng=1
XREF8 vb vb vdd vdd sg13_lv_pmos w=18u l=1.5u ng=1

* row D U U U U 1 U U U U D
XDUMA vdd vdd vdd vdd sg13_lv_pmos w=18u l=1.5u ng=1
XU1 vbe g1 vdd vdd sg13_lv_pmos w=18u l=1.5u ng=1
XU2 vbe g2 vdd vdd sg13_lv_pmos w=18u l=1.5u ng=1
XU3 vbe g3 vdd vdd sg13_lv_pmos w=18u l=1.5u ng=1
XU4 vbe g4 vdd vdd sg13_lv_pmos w=18u l=1.5u ng=1
XU5 vbe g5 vdd vdd sg13_lv_pmos w=18u l=1.5u ng=1
XU6 vbe g6 vdd vdd sg13_lv_pmos w=18u l=1.5u ng=1
XU7 vbe g7 vdd vdd sg13_lv_pmos w=18u l=1.5u ng=1
XU8 vbe g8 vdd vdd sg13_lv_pmos w=18u l=1.5u ng=1
XU9 vbe g9 vdd vdd sg13_lv_pmos w=18u l=1.5u ng=1
XDUMB vdd vdd vdd vdd sg13_lv_pmos w=18u l=1.5u ng=1

* gate switches, vb or vdd
* Minimum width, because vb has no decap and every attach pulls the units' gate charge from it.
* The kick must settle before p1e falls.
XSN1 g1 i8 vb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XSP1 g1 i8b vb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XSU1 g1 i8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XSN2 g2 i8 vb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XSP2 g2 i8b vb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XSU2 g2 i8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XSN3 g3 i8 vb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XSP3 g3 i8b vb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XSU3 g3 i8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XSN4 g4 i8 vb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XSP4 g4 i8b vb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XSU4 g4 i8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XSN5 g5 i1 vb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XSP5 g5 i1b vb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XSU5 g5 i1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XSN6 g6 i8 vb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XSP6 g6 i8b vb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XSU6 g6 i8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XSN7 g7 i8 vb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XSP7 g7 i8b vb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XSU7 g7 i8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XSN8 g8 i8 vb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XSP8 g8 i8b vb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XSU8 g8 i8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XSN9 g9 i8 vb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XSP9 g9 i8b vb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XSU9 g9 i8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* emitter stage
* selft=0, because the self-heating node stalls ngspice at zero current and when cold. The
* heating itself is under 0.1 K.
XQ vbe vbe vss vss npn13G2 Nx=1 selft=0

.ends unit_row
