* core_start: bias_core and unit_row from a supply ramp, with en after the ramp and with en rising with it

.param ramp_us=1
.param ten={ramp_us*1u + 0.2u}
.param tstop={ramp_us*1u + 6u}

* bias core, unit row and their loads: CA, CB and CF plates on vbe, the OTA bias diode
* on ib, its input gate on vcm, and a logic input on bias_ok
* The core's own drivers take en and i1 from en_in, in fast mode with the phases idle.
.subckt start_case vdd vss en_in bias_ok
XDRV vdd vss en_in vdd vss vss vss vss vss vss vss vss vss vss en_in
+ en enb fast fastb t0 t0b t1 t1b t2 t2b t3 t3b
+ p1 p1b p1e p1eb p1y p1yb p2 p2b hold holdb i8 i8b i1 i1b phase_drivers
XBIAS vdd vss en enb fast fastb vb ib vcm bias_ok bias_core
XROW vdd vss vb vbe i8 i8b i1 i1b unit_row
XCVBE vbe vss cap_cmim w=24.5u l=24.5u
XOTAD ib ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XOTAIN otad vcm otat vdd sg13_lv_pmos w=10u l=0.5u ng=1
XOKN okb bias_ok vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XOKP okb bias_ok vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends start_case

* supply ramp, one source for each case
VDD vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
VDDR vddr 0 pwl(0 0 {ramp_us*1u} {vdd})

* en after the ramp, with i1, in fast mode with the eight outer units off
VEN en_in 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd})
XLATE vdd 0 en_in bias_ok start_case

* en tied high on the board, so the pin follows the supply through its 1 kOhm source
VENR en_src 0 pwl(0 0 {ramp_us*1u} {vdd})
RENR en_src en_pin 1k
XRAMP vddr 0 en_pin bias_ok_ramp start_case

.save v(xlate.en) v(bias_ok) v(bias_ok_ramp) v(vdd) v(vddr)
+ @n.xlate.xrow.xu5.nsg13_lv_pmos[ids] @n.xramp.xrow.xu5.nsg13_lv_pmos[ids]
.tran 10n {tstop}

* Measures run in the control block: ngspice drops .meas param lines after a run
* started there.
.control
run
let last = length(time) - 1
let half = v(vdd)[last]/2
let sample = time[last] - 20n

* en after the ramp: unit current, and bias_ok after en
meas tran t_en when v(xlate.en)=$&half rise=1
meas tran t_ok when v(bias_ok)=$&half rise=1 from=$&t_en
meas tran i_late find @n.xlate.xrow.xu5.nsg13_lv_pmos[ids] at=$&sample
let unit_late = abs(i_late)*1e6
let ok_late = (t_ok - t_en)*1e6

* en with the ramp: unit current, and bias_ok from the start of the ramp
meas tran t_ok_ramp when v(bias_ok_ramp)=$&half rise=1
meas tran i_ramp find @n.xramp.xrow.xu5.nsg13_lv_pmos[ids] at=$&sample
let unit_ramp = abs(i_ramp)*1e6
let ok_ramp = t_ok_ramp*1e6

* supply at the last rise of bias_ok through half the supply, against the supply at
* which the centre unit reaches half its final current
* Only the last rise counts: the sequencer clears its count at every fall of bias_ok,
* and below about 0.5 V every node of the logic floats near half the supply. The
* first two points are set low, because meas finds no rise between them and a
* bias_ok that is high from the start must still show its rise.
let over = v(bias_ok_ramp) - 0.5*v(vddr)
let over[0] = -1
let over[1] = -1
meas tran t_ok_edge when over=0 rise=last
let unit_now = abs(@n.xramp.xrow.xu5.nsg13_lv_pmos[ids])
let unit_half = unit_now[last]/2
meas tran t_unit_half when unit_now=$&unit_half rise=1
meas tran vdd_ok find v(vddr) at=t_ok_edge
meas tran vdd_unit_half find v(vddr) at=t_unit_half
let ok_supply = 100*vdd_ok/vdd_unit_half

* the row's figure once for each case, and each case under its own name
echo "unit_current_ua = $&unit_late"
echo "unit_current_ua = $&unit_ramp"
echo "unit_current_late_ua = $&unit_late"
echo "unit_current_ramp_ua = $&unit_ramp"
echo "bias_ok_us = $&ok_late"
echo "bias_ok_ramp_us = $&ok_ramp"
echo "ok_vdd_vs_unit_half_pct = $&ok_supply"
.endc

.end
