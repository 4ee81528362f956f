* cap_array: MIM unit array CA, CB0, trim units, CF and CY

* unit, top plate on x
.subckt cap_unit top bottom
XC1 top bottom cap_cmim w=2.3u l=2.3u
.ends cap_unit

* four units side by side
.subckt cap_quad top bottom
XU1 top bottom cap_unit
XU2 top bottom cap_unit
XU3 top bottom cap_unit
XU4 top bottom cap_unit
.ends cap_quad

.subckt cap_array x y vbe ca cf tp0 tp1 tp2 tp3 vss

* CA, 11 u
* CA/CF = 0.579 takes the extracted array's V0 of 1.038 V to 0.601 V.
XA1 x ca cap_quad
XA2 x ca cap_quad
XA3 x ca cap_unit
XA4 x ca cap_unit
XA5 x ca cap_unit

* CF, 19 u
XF1 x cf cap_quad
XF2 x cf cap_quad
XF3 x cf cap_quad
XF4 x cf cap_quad
XF5 x cf cap_unit
XF6 x cf cap_unit
XF7 x cf cap_unit

* CB0, 56.5 u on vbe
* With 57 whole units the zero-drift code fell near half a step at every corner (6.54, 5.42 and
* 7.55), where two codes drift alike. The half unit moves it to about 7.0, 5.9 and 8.0.
XB1 x vbe cap_quad
XB2 x vbe cap_quad
XB3 x vbe cap_quad
XB4 x vbe cap_quad
XB5 x vbe cap_quad
XB6 x vbe cap_quad
XB7 x vbe cap_quad
XB8 x vbe cap_quad
XB9 x vbe cap_quad
XB10 x vbe cap_quad
XB11 x vbe cap_quad
XB12 x vbe cap_quad
XB13 x vbe cap_quad
XB14 x vbe cap_quad
* half unit, MIM.a and MIM.d
XB15 x vbe cap_cmim w=2.3u l=1.15u

* binary trim units
XT0 x tp0 cap_unit
XT1A x tp1 cap_unit
XT1B x tp1 cap_unit
XT2 x tp2 cap_quad
XT3A x tp3 cap_quad
XT3B x tp3 cap_quad

* CY, 101.5 u on y
* As many units as hang on x at every code, so both OTA inputs see the same capacitance and
* top-plate parasitics.
XY1 y vss cap_quad
XY2 y vss cap_quad
XY3 y vss cap_quad
XY4 y vss cap_quad
XY5 y vss cap_quad
XY6 y vss cap_quad
XY7 y vss cap_quad
XY8 y vss cap_quad
XY9 y vss cap_quad
XY10 y vss cap_quad
XY11 y vss cap_quad
XY12 y vss cap_quad
XY13 y vss cap_quad
XY14 y vss cap_quad
XY15 y vss cap_quad
XY16 y vss cap_quad
XY17 y vss cap_quad
XY18 y vss cap_quad
XY19 y vss cap_quad
XY20 y vss cap_quad
XY21 y vss cap_quad
XY22 y vss cap_quad
XY23 y vss cap_quad
XY24 y vss cap_quad
XY25 y vss cap_quad
XY26 y vss cap_unit
XY27 y vss cap_cmim w=2.3u l=1.15u
.ends cap_array
