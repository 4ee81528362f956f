vref top_noise: held-value noise as the difference of two samples, an estimate from .noise in phase 1 and phase 2
.include $ROOT/spice/vref_core.spice
.include $ROOT/benches/include/vref_load.spice
.include $ROOT/benches/include/trim_bits.spice

* ngspice has no periodic noise analysis, so each generator's density is written in three
* static configurations and scripts/noise_estimate.py combines the phase-1 and phase-2 ones
* over the time from p1e fall to hold fall.

* trim code, set by the model's blocks within the run
.param code=8

* working levels: vref and out in phase 2 at the nominal VREF, x on y, y on vcm
.param vref_work=0.6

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
VT0 t0_src 0 {vdd*bit(code,0)}
VT1 t1_src 0 {vdd*bit(code,1)}
VT2 t2_src 0 {vdd*bit(code,2)}
VT3 t3_src 0 {vdd*bit(code,3)}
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

* The model's core bench drives vref_core through the kit's buffer cell, so one idle buffer here
* puts that cell into this run's netlist, which the deck's model entry shares.
XBUFFER buffer_out 0 vld 0 sg13g2_buf_1

* a second array, apart from the core, for the capacitance from x to every other net
* The extraction's wiring is counted with the units, so the probe below sees all of it.
VMX mx 0 dc 0 ac 1
VMY my 0 0
VMVBE mvbe 0 0
VMCA mca 0 0
VMCF mcf 0 0
VMT0 mt0 0 0
VMT1 mt1 0 0
VMT2 mt2 0 0
VMT3 mt3 0 0
VMVSS mvss 0 0
XCAPM mx my mvbe mca mcf mt0 mt1 mt2 mt3 mvss cap_array

* DC paths for the held nodes, open above a few hertz
* The chokes hold the working levels, so that the operating points are the circuit's own: y at
* vcm as S7 leaves it, vref at its held value, and in phase 2 out at vref_work through VOFS while
* the OTA keeps x on y. VOFS is zero in phase 1, where S3 ties out to x, and in phase 2 it is
* vref_work less x of phase 1, which carries the OTA's offset as the circuit's x does.
LY xcore.xbody.vcm xcore.xbody.y 1e9
LX xcore.out xofs 1e9
VOFS xofs xcore.xbody.x 0
LV vref vwork 1e9
RWORK vwork_src vwork 1 noisy=0
VWORK vwork_src 0 {vref_work}

* phase-1 sample probe
* p1probe is minus the charge on x over CF, the part of the held value that is frozen when
* p1e falls. The control block sets the gains from the operating point: the MIM plates, the
* input device's gate (to tail and d1) and the switch parasitics on x.
EQX q1 0 xcore.xbody.x 0 -1
EQCA q2 q1 xcore.xbody.ca 0 0
EQCB q3 q2 xcore.xbody.vbe 0 0
EQT0 q4 q3 xcore.xbody.tp0 0 0
EQT1 q5 q4 xcore.xbody.tp1 0 0
EQT2 q6 q5 xcore.xbody.tp2 0 0
EQT3 q7 q6 xcore.xbody.tp3 0 0
EQCF q8 q7 xcore.xbody.cf 0 0
EQY q9 q8 xcore.xbody.y 0 0
EQTAIL q10 q9 xcore.xbody.xota.tail 0 0
EQD1 p1probe q10 xcore.xbody.xota.d1 0 0

* injections for the phase check and for y's transfers
* They carry no DC and are zero in every run but their own .ac.
IINY 0 xcore.xbody.y dc 0 ac 0
IINM2 xcore.xbody.xota.tail xcore.xbody.xota.o1 dc 0 ac 0
IINQ xcore.xbody.vbe 0 dc 0 ac 0
IINLOAD vdd xcore.out dc 0 ac 0
IINIB xcore.xbody.ib 0 dc 0 ac 0

.control
* the model's code at this corner, from its blocks alone, since the deck has no whole circuit
let model_code = -1
shell python3 $ROOT/model/deck_code.py 0 15
source model_code.ngs
if model_code < 0
  echo "top_noise: the model gave no code"
  quit
end
alterparam code=$&model_code
reset
echo "code = $&model_code"

* KLU gives wrong .noise results, so the sparse solver is forced here
option sparse

op
let corner_temp = @rwork[temp]
set corner_temp = "$&corner_temp"
let supply = v(vdd)
set supply = "$&supply"
echo "corner_temp $corner_temp" > noise_meta.txt
let vref_work = v(vwork_src)
set vref_work = "$&vref_work"
echo "vref_work $vref_work" >> noise_meta.txt

* capacitance from x to each net of the array, from the second array at 1 MHz
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_y = abs(imag(i(vmy))) / omega
set c_y = "$&c_y"
let c_vbe = abs(imag(i(vmvbe))) / omega
set c_vbe = "$&c_vbe"
let c_ca = abs(imag(i(vmca))) / omega
set c_ca = "$&c_ca"
let c_cf = abs(imag(i(vmcf))) / omega
set c_cf = "$&c_cf"
let c_t0 = abs(imag(i(vmt0))) / omega
set c_t0 = "$&c_t0"
let c_t1 = abs(imag(i(vmt1))) / omega
set c_t1 = "$&c_t1"
let c_t2 = abs(imag(i(vmt2))) / omega
set c_t2 = "$&c_t2"
let c_t3 = abs(imag(i(vmt3))) / omega
set c_t3 = "$&c_t3"
let c_array = abs(imag(i(vmx))) / omega
set c_array = "$&c_array"
setplot const
alter @vmx[acmag] = 0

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
    alter vofs = 0
    op
    noise v(xcore.xbody.y) vdd dec 20 1k 10g 1
    setplot previous
    write noise_y_{$tag}.raw onoise_spectrum
    setplot const

    * phase 1 with y frozen, sampled when p1e falls
    alter vp1y = 0
    op
    let vx = v(xcore.xbody.x)
    let vy = v(xcore.xbody.y)
    let vout = v(xcore.out)
    let vcm = v(xcore.xbody.vcm)
    let vheld = v(vref)
    echo "$tag op1 $&vx $&vy $&vout $&vcm $&vheld" >> noise_meta.txt
    set x_level = "$&vx"

    * capacitance on x: the array with its wiring, the wire estimate, the input device's gate
    * (to tail and d1) and the switch parasitics
    let c_wire = @c.xcore.xbody.xwx.c1[capacitance]
    let c_f = $c_cf
    let c_h = @c.xcore.xbody.xch.c1[capacitance]
    let gate_tail = @n.xcore.xbody.xota.xm1.nsg13_lv_pmos[cgs] + @n.xcore.xbody.xota.xm1.nsg13_lv_pmos[cgb]
    let gate_tail = gate_tail + @n.xcore.xbody.xota.xm1.nsg13_lv_pmos[cgsol]
    let gate_d1 = @n.xcore.xbody.xota.xm1.nsg13_lv_pmos[cgd] + @n.xcore.xbody.xota.xm1.nsg13_lv_pmos[cgdol]
    let switches = 0
    foreach dev xs3n.nsg13_lv_nmos xs3p.nsg13_lv_pmos xd3n.nsg13_lv_nmos xd3p.nsg13_lv_pmos
      let switches = switches + @n.xcore.xbody.xsw.{$dev}[csg] + @n.xcore.xbody.xsw.{$dev}[csb]
      let switches = switches + @n.xcore.xbody.xsw.{$dev}[cjs] + @n.xcore.xbody.xsw.{$dev}[cgsol]
    end
    * the dummies hang on x with their drains as well
    foreach dev xd3n.nsg13_lv_nmos xd3p.nsg13_lv_pmos
      let switches = switches + @n.xcore.xbody.xsw.{$dev}[cdg] + @n.xcore.xbody.xsw.{$dev}[cdb]
      let switches = switches + @n.xcore.xbody.xsw.{$dev}[cjd] + @n.xcore.xbody.xsw.{$dev}[cgdol]
    end
    let c_x = $c_array + c_wire + gate_tail + gate_d1 + switches
    echo "$tag temp $temperature" >> noise_meta.txt
    echo "$tag c_x $&c_x" >> noise_meta.txt
    echo "$tag c_array $c_array" >> noise_meta.txt
    echo "$tag c_y $c_y" >> noise_meta.txt
    echo "$tag c_wire $&c_wire" >> noise_meta.txt
    echo "$tag c_gate $&gate_tail $&gate_d1" >> noise_meta.txt
    echo "$tag c_switches $&switches" >> noise_meta.txt
    echo "$tag c_f $&c_f" >> noise_meta.txt
    echo "$tag c_h $&c_h" >> noise_meta.txt

    * probe gains, in units of CF
    let gain = -c_x / c_f
    alter @eqx[gain] = $&gain
    let gain = $c_ca / c_f
    alter @eqca[gain] = $&gain
    let gain = $c_vbe / c_f
    alter @eqcb[gain] = $&gain
    let gain = $c_t0 / c_f
    alter @eqt0[gain] = $&gain
    let gain = $c_t1 / c_f
    alter @eqt1[gain] = $&gain
    let gain = $c_t2 / c_f
    alter @eqt2[gain] = $&gain
    let gain = $c_t3 / c_f
    alter @eqt3[gain] = $&gain
    alter @eqcf[gain] = 1
    let gain = $c_y / c_f
    alter @eqy[gain] = $&gain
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
      write ac_p1_{$injection}_{$tag}.raw v(p1probe) v(xcore.xbody.y)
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
    let offset = $vref_work - $x_level
    alter vofs = $&offset
    op
    let vx = v(xcore.xbody.x)
    let vy = v(xcore.xbody.y)
    let vout = v(xcore.out)
    let vcm = v(xcore.xbody.vcm)
    let vheld = v(vref)
    echo "$tag op2 $&vx $&vy $&vout $&vcm $&vheld" >> noise_meta.txt
    noise v(vref) vdd dec 20 1k 10g 1
    setplot previous
    write noise_p2_{$tag}.raw
    setplot const

    alter @vdd[acmag] = 0
    foreach injection iny inm2 inq inload inib
      alter @i{$injection}[acmag] = 1
      ac dec 20 1k 10g
      write ac_p2_{$injection}_{$tag}.raw v(vref) v(xcore.xbody.y)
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
