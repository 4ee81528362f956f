* core_start: vref_core from a supply ramp, with en after the ramp and with en following the supply
.include $ROOT/spice/vref_core.spice

.param ramp_us=1
.param ten={ramp_us*1u + 0.2u}
.param tstop={ramp_us*1u + 6u}
.param tsweep={ramp_us*1u + 3u}
.param isweep=0.5u
.csparam sweep_start={tsweep}

* the core as the sequencer leaves it before the frames start
* en and i1 from one source, fast at the supply, i8, the phases and the trim bits low, every pin
* through 1 kOhm. bias_ok drives its route and a logic input.
.subckt start_case vdd vss en_src fast_src bias_ok
REN en_src en 1k
RI1 en_src i1 1k
RFAST fast_src fast 1k
RI8 i8 vss 1k
RP1 p1 vss 1k
RP1E p1e vss 1k
RP1Y p1y vss 1k
RP2 p2 vss 1k
RHOLD hold vss 1k
RT0 trim0 vss 1k
RT1 trim1 vss 1k
RT2 trim2 vss 1k
RT3 trim3 vss 1k
XCORE vdd vss en fast trim0 trim1 trim2 trim3 p1 p1e p1y p2 hold i8 i1 bias_ok vref vref_core
XWOK bias_ok vss cparasitic c=10f
XOKN okb bias_ok vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XOKP okb bias_ok vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends start_case

* supply ramp, one source for each case
VDD vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
VDDR vddr 0 pwl(0 0 {ramp_us*1u} {vdd})

* en after the ramp, with 1 ns edges
VEN en_late 0 pwl(0 0 {ten} 0 {ten + 1n} {vdd})
XLATE vdd 0 en_late vdd bias_ok start_case

* a third core as the first, with a slow ramp of sink current added at flow from tsweep on
* The probe pulls flow below ground once it has won, so it stays out of the first case.
XMARGIN vdd 0 en_late vdd bias_ok_margin start_case
IMARGIN xmargin.xcore.xbody.xfront.xbias.flow 0 pwl(0 0 {tsweep} 0 {tstop} {isweep})

* en tied high on the board, so the pins follow the supply through their 1 kOhm
XRAMP vddr 0 vddr vddr bias_ok_ramp start_case

.save v(xlate.en) v(bias_ok) v(bias_ok_ramp) v(vdd) v(vddr)
+ @n.xlate.xcore.xbody.xfront.xrow.xu5.nsg13_lv_pmos[ids] @n.xramp.xcore.xbody.xfront.xrow.xu5.nsg13_lv_pmos[ids]
+ v(xmargin.xcore.xbody.xfront.xbias.flow) @n.xmargin.xcore.xbody.xfront.xbias.xnf.nsg13_lv_nmos[ids]
+ @n.xmargin.xcore.xbody.xfront.xbias.xpf.nsg13_lv_pmos[ids]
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
meas tran i_late find @n.xlate.xcore.xbody.xfront.xrow.xu5.nsg13_lv_pmos[ids] at=$&sample
let unit_late = abs(i_late)*1e6
let ok_late = (t_ok - t_en)*1e6

* en with the ramp: unit current, and bias_ok from the start of the ramp
meas tran t_ok_ramp when v(bias_ok_ramp)=$&half rise=1
meas tran i_ramp find @n.xramp.xcore.xbody.xfront.xrow.xu5.nsg13_lv_pmos[ids] at=$&sample
let unit_ramp = abs(i_ramp)*1e6
let ok_ramp = t_ok_ramp*1e6

* supply at the last rise of bias_ok through half the supply, against the supply at
* the last rise of the centre unit through 90 % of its final current
* Only the last rise counts: the sequencer clears its count at every fall of bias_ok,
* and below about 0.5 V every node of the logic floats near half the supply. The
* first two points are set low, because meas finds no rise between them and a
* bias_ok that is high from the start must still show its rise.
let over = v(bias_ok_ramp) - 0.5*v(vddr)
let over[0] = -1
let over[1] = -1
meas tran t_ok_edge when over=0 rise=last
let unit_now = abs(@n.xramp.xcore.xbody.xfront.xrow.xu5.nsg13_lv_pmos[ids])
let unit_90 = 0.9*unit_now[last]
meas tran t_unit_90 when unit_now=$&unit_90 rise=last
meas tran vdd_ok find v(vddr) at=t_ok_edge
meas tran vdd_unit_90 find v(vddr) at=t_unit_90
let ok_supply = 100*vdd_ok/vdd_unit_90

* static margin of the qualification, en high and the supply settled
* IMARGIN only brings flow of the third core down through half the supply. There both XPF and the
* threshold sink XNF are saturated, and the margin is how far XPF's current, the replica's
* quarter as mirrored, exceeds XNF's, in % of XNF's. The probe's own current at that instant
* would read several points high, since flow's capacitance takes part of it while flow falls.
meas tran t_flip when v(xmargin.xcore.xbody.xfront.xbias.flow)=$&half fall=1 from=$&sweep_start
meas tran i_threshold find @n.xmargin.xcore.xbody.xfront.xbias.xnf.nsg13_lv_nmos[ids] at=t_flip
meas tran i_copy find @n.xmargin.xcore.xbody.xfront.xbias.xpf.nsg13_lv_pmos[ids] at=t_flip
let margin = 100*(abs(i_copy) - abs(i_threshold))/abs(i_threshold)

* the row's figure once for each case, and each case under its own name
echo "unit_current_ua = $&unit_late"
echo "unit_current_ua = $&unit_ramp"
echo "unit_current_late_ua = $&unit_late"
echo "unit_current_ramp_ua = $&unit_ramp"
echo "bias_ok_us = $&ok_late"
echo "bias_ok_ramp_us = $&ok_ramp"
echo "ok_vdd_vs_unit90_pct = $&ok_supply"
echo "qualify_margin_pct = $&margin"
.endc

.end
