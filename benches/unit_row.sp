* unit_row: VBE and delta VBE over temperature, and the eight-unit current after the gates attach

VDD vdd 0 {vdd}

* i8 and i1 of the sequencer's steady fast-mode frame, whose phase 1 starts at 60 ns here.
* build/seq_timing.spice is written by `make rtl` from the RTL.
.include $ROOT/build/seq_timing.spice
.param t_frame = 60n
.param i8_fall = {t_frame + seq_fast_steady_i8_fall}
.param i8_rise = {t_frame + seq_fast_steady_i8_rise}
.param i1_rise = {t_frame + seq_fast_steady_i1_rise}
.param i1_fall = {t_frame + seq_fast_steady_i1_fall}
VI8 i8 0 dc 0 pwl(0 {vdd} {i8_fall} {vdd} {i8_fall + 2n} 0 {i8_rise} 0 {i8_rise + 2n} {vdd})
VI1 i1 0 dc 0 pwl(0 0 {i1_rise} 0 {i1_rise + 2n} {vdd} {i1_fall} {vdd} {i1_fall + 2n} 0)

* from the attach of the eight units to the next fall of p1e
.csparam t_to_p1e = {seq_fast_frame - seq_fast_steady_i8_rise + seq_fast_steady_p1e_fall}

* the emitter stage of the core, in fast mode with the phases idle
.include $ROOT/spice/vref_core.spice
.include $ROOT/benches/include/emitter_stage.spice
XSTAGE vdd 0 vdd vdd 0 0 0 0 0 0 0 0 0 i8 i1 bias_ok vbe ib vcm xs emitter_stage

* x held at vcm, where the OTA keeps it, and the OTA itself as the load on ib and vcm
EXS xs 0 vcm 0 1
XOTA vdd 0 vcm vcm oa ib vdd 0 vdd 0 vdd ota

.control
set num_threads=1
save v(i8) v(vbe) v(vb) @n.xstage.xfront.xrow.xu1.nsg13_lv_pmos[ids] @n.xstage.xfront.xrow.xu2.nsg13_lv_pmos[ids]
+ @n.xstage.xfront.xrow.xu3.nsg13_lv_pmos[ids] @n.xstage.xfront.xrow.xu4.nsg13_lv_pmos[ids] @n.xstage.xfront.xrow.xu6.nsg13_lv_pmos[ids]
+ @n.xstage.xfront.xrow.xu7.nsg13_lv_pmos[ids] @n.xstage.xfront.xrow.xu8.nsg13_lv_pmos[ids] @n.xstage.xfront.xrow.xu9.nsg13_lv_pmos[ids]

* attach transient at the corner's own temperature
tran 0.5n 2.5u
let vsup = v(i8)[0]
let vhalf = vsup / 2
let isum = @n.xstage.xfront.xrow.xu1.nsg13_lv_pmos[ids] + @n.xstage.xfront.xrow.xu2.nsg13_lv_pmos[ids]
+ + @n.xstage.xfront.xrow.xu3.nsg13_lv_pmos[ids] + @n.xstage.xfront.xrow.xu4.nsg13_lv_pmos[ids]
+ + @n.xstage.xfront.xrow.xu6.nsg13_lv_pmos[ids] + @n.xstage.xfront.xrow.xu7.nsg13_lv_pmos[ids]
+ + @n.xstage.xfront.xrow.xu8.nsg13_lv_pmos[ids] + @n.xstage.xfront.xrow.xu9.nsg13_lv_pmos[ids]
meas tran t_attach when v(i8)=vhalf rise=1
let t_sample = t_attach + t_to_p1e
meas tran i_sample find isum at=$&t_sample
meas tran i_settled find isum at=2.4u
let unit_error_pct = 100 * abs(i_sample - i_settled) / abs(i_settled)
set unit_error_pct = $&unit_error_pct
set vsup = $&vsup

* operating points at 0, 27 and 85 C, eight units then the centre unit
option temp=0
alter vi8 dc=$vsup
alter vi1 dc=0
op
set vbe8_0 = $&v(vbe)
let vdsat = abs(@n.xstage.xfront.xrow.xu1.nsg13_lv_pmos[vdss])
set vdsat_0 = $&vdsat
alter vi8 dc=0
alter vi1 dc=$vsup
op
set vbe1_0 = $&v(vbe)

option temp=27
alter vi8 dc=$vsup
alter vi1 dc=0
op
set vbe8_27 = $&v(vbe)
alter vi8 dc=0
alter vi1 dc=$vsup
op
set vbe1_27 = $&v(vbe)

option temp=85
alter vi8 dc=$vsup
alter vi1 dc=0
op
set vbe8_85 = $&v(vbe)
alter vi8 dc=0
alter vi1 dc=$vsup
op
set vbe1_85 = $&v(vbe)

* zero-TC weight of delta VBE and the sum it gives
let dvbe_0c_mv = 1000 * ($vbe8_0 - $vbe1_0)
let dvbe_27c_mv = 1000 * ($vbe8_27 - $vbe1_27)
let dvbe_85c_mv = 1000 * ($vbe8_85 - $vbe1_85)
let cb_over_ca = 1000 * ($vbe8_0 - $vbe8_85) / (dvbe_85c_mv - dvbe_0c_mv)
let v0_v = $vbe8_27 + cb_over_ca * dvbe_27c_mv / 1000
let unit_headroom_mv = 1000 * ($vsup - $vbe8_0 - $vdsat_0)

echo "vbe8_0c_v = $vbe8_0"
echo "vbe8_27c_v = $vbe8_27"
echo "vbe8_85c_v = $vbe8_85"
echo "dvbe_0c_mv = $&dvbe_0c_mv"
echo "dvbe_27c_mv = $&dvbe_27c_mv"
echo "dvbe_85c_mv = $&dvbe_85c_mv"
echo "cb_over_ca = $&cb_over_ca"
echo "v0_v = $&v0_v"
echo "unit_error_pct = $unit_error_pct"
echo "unit_headroom_mv = $&unit_headroom_mv"
.endc

.end
