vref top_noise: held-value noise as the difference of two samples, an estimate from .noise in phase 1 and phase 2
.include $ROOT/spice/vref_core.spice
.include $ROOT/spice/vref_load.spice

* ngspice has no periodic noise analysis, so each generator's density is written in three
* static configurations and scripts/noise_estimate.py combines the phase-1 and phase-2 ones
* over the time from p1e fall to hold fall.

* capacitor units on x, as placed in cap_array
.csparam ca_units=11
.csparam cb0_units=57
.csparam trim_units=15
.csparam cf_units=19
.param code=8
.param bit0='code-2*floor(code/2)' bit1='floor(code/2)-2*floor(code/4)'
.param bit2='floor(code/4)-2*floor(code/8)' bit3='floor(code/8)'

* supplies
* VDD only serves as the input source that .noise asks for.
VDD vdd 0 dc {vdd} ac 1
VLD vld 0 {vdd}

* control levels, set per configuration by alter
VEN en_src 0 {vdd}
VFAST fast_src 0 {vdd}
VP1 p1_src 0 0
VP1E p1e_src 0 0
VP1Y p1y_src 0 0
VP2 p2_src 0 {vdd}
VHOLD hold_src 0 {vdd}
VI8 i8_src 0 0
VI1 i1_src 0 {vdd}
VT0 t0_src 0 {vdd*bit0}
VT1 t1_src 0 {vdd*bit1}
VT2 t2_src 0 {vdd*bit2}
VT3 t3_src 0 {vdd*bit3}
XREN en_src en 0 rppd w=0.5u l=4u
XRFAST fast_src fast 0 rppd w=0.5u l=4u
XRP1 p1_src p1 0 rppd w=0.5u l=4u
XRP1E p1e_src p1e 0 rppd w=0.5u l=4u
XRP1Y p1y_src p1y 0 rppd w=0.5u l=4u
XRP2 p2_src p2 0 rppd w=0.5u l=4u
XRHOLD hold_src hold 0 rppd w=0.5u l=4u
XRI8 i8_src i8 0 rppd w=0.5u l=4u
XRI1 i1_src i1 0 rppd w=0.5u l=4u
XRT0 t0_src trim0 0 rppd w=0.5u l=4u
XRT1 t1_src trim1 0 rppd w=0.5u l=4u
XRT2 t2_src trim2 0 rppd w=0.5u l=4u
XRT3 t3_src trim3 0 rppd w=0.5u l=4u

XCORE vdd 0 en fast trim0 trim1 trim2 trim3 p1 p1e p1y p2 hold i8 i1 bias_ok vref vref_core
XLOAD vld 0 vref vref_load

* one array unit alone, whose capacitance the probe gains count in
* The array may be extracted and flattened, so its own instances have no fixed names.
XCUNIT cunit 0 cap_cmim w=2.3u l=2.3u

* DC paths for the held nodes
* x, y and (in phase 1) vref float in the circuit. 1 GOhm from out and 2 GOhm to vss put out
* near its working level of 1.5 vcm against the gate leakage into x, 1 GOhm ties y to vcm and
* 1 GOhm ties vref to out. All are noiseless and only shape the spectra below 1 kHz, where the
* integration starts. Without RVREF the phase-1 operating point fails at 85 C.
RXOUT xcore.out xcore.x 1e9 noisy=0
RXVSS xcore.x 0 2e9 noisy=0
RYVCM xcore.vcm xcore.y 1e9 noisy=0
RVREF xcore.out vref 1e9 noisy=0

* phase-1 sample probe
* p1probe is minus the charge on x over CF, the part of the held value that is frozen when
* p1e falls. The control block sets the gains from the operating point: the MIM plates, the
* input device's gate (to tail and d1) and the switch parasitics on x.
EQX q1 0 xcore.x 0 -1
EQCA q2 q1 xcore.ca 0 0
EQCB q3 q2 xcore.vbe 0 0
EQT0 q4 q3 xcore.tp0 0 0
EQT1 q5 q4 xcore.tp1 0 0
EQT2 q6 q5 xcore.tp2 0 0
EQT3 q7 q6 xcore.tp3 0 0
EQCF q8 q7 xcore.cf 0 0
EQTAIL q9 q8 xcore.xota.tail 0 0
EQD1 p1probe q9 xcore.xota.d1 0 0

* injections for the phase check and for y's transfers
* They carry no DC and are zero in every run but their own .ac.
IINY 0 xcore.y dc 0 ac 0
IINM2 xcore.xota.tail xcore.xota.o1 dc 0 ac 0
IINQ xcore.vbe 0 dc 0 ac 0
IINLOAD vdd xcore.out dc 0 ac 0
IINIB xcore.ib 0 dc 0 ac 0

.control
* KLU gives wrong .noise results, so the sparse solver is forced here
option sparse

op
let corner_temp = @rxout[temp]
set corner_temp = "$&corner_temp"
let supply = v(vdd)
set supply = "$&supply"
echo "corner_temp $corner_temp" > noise_meta.txt

* at the corner's temperature, then at 85 C
set at = ""
foreach temperature $corner_temp 85
  option temp=$temperature

  foreach fast_level 1 0
    if $fast_level = 1
      set mode = fast
      alter vfast = $supply
    else
      set mode = slow
      alter vfast = 0
    end
    set tag = "{$mode}{$at}"

    * first half of phase 1: S7 closed, y tracks vcm
    alter vp1 = $supply
    alter vp1e = $supply
    alter vp1y = $supply
    alter vp2 = 0
    alter vhold = 0
    alter vi8 = $supply
    alter vi1 = 0
    op
    noise v(xcore.y) vdd dec 20 1k 10g 1
    setplot previous
    write noise_y_{$tag}.raw onoise_spectrum
    setplot const

    * phase 1 with y frozen, sampled when p1e falls
    alter vp1y = 0
    op
    let vx = v(xcore.x)
    let vy = v(xcore.y)
    let vout = v(xcore.out)
    echo "phase 1 $tag: x $&vx V, y $&vy V, out $&vout V at $temperature C"

    * capacitance on x
    let c_unit = @c.xcunit.c1[capacitance]
    let c_wire = @c.xcore.xwx.c1[capacitance]
    let c_f = cf_units * c_unit
    let c_h = @c.xcore.xch.c1[capacitance]
    let gate_tail = @n.xcore.xota.xm1.nsg13_lv_pmos[cgs] + @n.xcore.xota.xm1.nsg13_lv_pmos[cgb]
    let gate_tail = gate_tail + @n.xcore.xota.xm1.nsg13_lv_pmos[cgsol]
    let gate_d1 = @n.xcore.xota.xm1.nsg13_lv_pmos[cgd] + @n.xcore.xota.xm1.nsg13_lv_pmos[cgdol]
    let switches = 0
    foreach dev xs3n.nsg13_lv_nmos xs3p.nsg13_lv_pmos xd3n.nsg13_lv_nmos xd3p.nsg13_lv_pmos
      let switches = switches + @n.xcore.xsw.{$dev}[csg] + @n.xcore.xsw.{$dev}[csb]
      let switches = switches + @n.xcore.xsw.{$dev}[cjs] + @n.xcore.xsw.{$dev}[cgsol]
    end
    * the dummies hang on x with their drains as well
    foreach dev xd3n.nsg13_lv_nmos xd3p.nsg13_lv_pmos
      let switches = switches + @n.xcore.xsw.{$dev}[cdg] + @n.xcore.xsw.{$dev}[cdb]
      let switches = switches + @n.xcore.xsw.{$dev}[cjd] + @n.xcore.xsw.{$dev}[cgdol]
    end
    let c_mim = (ca_units + cb0_units + trim_units + cf_units) * c_unit
    let c_x = c_mim + c_wire + gate_tail + gate_d1 + switches
    echo "$tag temp $temperature" >> noise_meta.txt
    echo "$tag c_x $&c_x" >> noise_meta.txt
    echo "$tag c_mim $&c_mim" >> noise_meta.txt
    echo "$tag c_wire $&c_wire" >> noise_meta.txt
    echo "$tag c_gate $&gate_tail $&gate_d1" >> noise_meta.txt
    echo "$tag c_switches $&switches" >> noise_meta.txt
    echo "$tag c_f $&c_f" >> noise_meta.txt
    echo "$tag c_h $&c_h" >> noise_meta.txt

    * probe gains, in units of CF
    let gain = -c_x / c_f
    alter @eqx[gain] = $&gain
    let gain = ca_units / cf_units
    alter @eqca[gain] = $&gain
    let gain = cb0_units / cf_units
    alter @eqcb[gain] = $&gain
    let gain = 1 / cf_units
    alter @eqt0[gain] = $&gain
    let gain = 2 / cf_units
    alter @eqt1[gain] = $&gain
    let gain = 4 / cf_units
    alter @eqt2[gain] = $&gain
    let gain = 8 / cf_units
    alter @eqt3[gain] = $&gain
    alter @eqcf[gain] = 1
    let gain = gate_tail / c_f
    alter @eqtail[gain] = $&gain
    let gain = gate_d1 / c_f
    alter @eqd1[gain] = $&gain

    noise v(p1probe) vdd dec 20 1k 10g 1
    setplot previous
    write noise_p1_{$tag}.raw
    setplot const

    * transfers of single injections, for the phase check and for y
    alter @vdd[acmag] = 0
    foreach injection iny inm2 inq inload inib
      alter @i{$injection}[acmag] = 1
      ac dec 20 1k 10g
      write ac_p1_{$injection}_{$tag}.raw v(p1probe) v(xcore.y)
      setplot const
      alter @i{$injection}[acmag] = 0
    end
    alter @vdd[acmag] = 1

    * phase 2 with hold closed, sampled when hold falls
    alter vp1 = 0
    alter vp1e = 0
    alter vp2 = $supply
    alter vhold = $supply
    alter vi8 = 0
    alter vi1 = $supply
    op
    let vx = v(xcore.x)
    let vy = v(xcore.y)
    let vout = v(xcore.out)
    echo "phase 2 $tag: x $&vx V, y $&vy V, out $&vout V at $temperature C"
    noise v(vref) vdd dec 20 1k 10g 1
    setplot previous
    write noise_p2_{$tag}.raw
    setplot const

    alter @vdd[acmag] = 0
    foreach injection iny inm2 inq inload inib
      alter @i{$injection}[acmag] = 1
      ac dec 20 1k 10g
      write ac_p2_{$injection}_{$tag}.raw v(vref) v(xcore.y)
      setplot const
      alter @i{$injection}[acmag] = 0
    end
    alter @vdd[acmag] = 1
  end
  set at = "_85c"
end
echo "done" >> noise_meta.txt
.endc
.end
