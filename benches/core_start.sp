* core_start: bias_core and unit_row from a supply ramp, en held low until the ramp ends

.param ramp_us=1
.param ten={ramp_us*1u + 0.2u}
.param tstop={ramp_us*1u + 6u}

* local inverter pair, the complement after one stage and the true level after two
.subckt drive_pair a q qb vdd vss
XN1 qb a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1 qb a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends drive_pair

* supply ramp
VDD vdd 0 pwl(0 0 {ramp_us*1u} {vdd})

* controls: en and i1 rise together after the ramp, fast mode, eight outer units off
VEN en_in 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd})
XDEN en_in en enb vdd 0 drive_pair
XDI1 en_in i1 i1b vdd 0 drive_pair
XDFAST vdd fast fastb vdd 0 drive_pair
XDI8 0 i8 i8b vdd 0 drive_pair

* blocks
XBIAS vdd 0 en enb fast fastb vb ib vcm bias_ok bias_core
XROW vdd 0 vb vbe i8 i8b i1 i1b unit_row

* loads: CA, CB and CF plates on vbe, the OTA bias diode on ib, its input gate on vcm,
* and a logic input on bias_ok
XCVBE vbe 0 cap_cmim w=24.5u l=24.5u
XOTAD ib ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XOTAIN otad vcm otat vdd sg13_lv_pmos w=10u l=0.5u ng=1
XOKN okb bias_ok 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XOKP okb bias_ok vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.save v(en) v(bias_ok) v(vdd) @n.xrow.xu5.nsg13_lv_pmos[ids]
.tran 10n {tstop}

.meas tran t_en when v(en)={vdd/2} rise=1
.meas tran t_ok when v(bias_ok)={vdd/2} rise=1 from={ten}
.meas tran i_unit find @n.xrow.xu5.nsg13_lv_pmos[ids] at={tstop - 20n}
.meas tran unit_current_ua param='abs(i_unit)*1e6'
.meas tran bias_ok_us param='(t_ok - t_en)*1e6'

.end
