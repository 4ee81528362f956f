vref top_noise: sampled output noise at vref, an estimate from .noise in phase 2 plus kT/C
.include $ROOT/spice/vref_core.spice
.include $ROOT/benches/include/vref_load.spice

* ngspice has no periodic noise analysis and its devices are silent in transient, so this is
* an estimate. The .noise run gives what the loop passes to vref in phase 2, and the charge
* that sampling freezes on x and on CH is added as kT/C in the control block.

* capacitor units on x, as placed in cap_array
.csparam ca_units=12
.csparam cb0_units=62
.csparam trim_units=15
.csparam cf_units=21
.param code=8 fast_level=1
.param bit0='code-2*floor(code/2)' bit1='floor(code/2)-2*floor(code/4)'
.param bit2='floor(code/4)-2*floor(code/8)' bit3='floor(code/8)'

* supplies
VDD vdd 0 dc {vdd} ac 1
VLD vld 0 {vdd}

* phase 2 with hold closed: en, p2, hold and i1 high, p1, p1e and i8 low
XREN vdd en 0 rppd w=0.5u l=4u
XRP2 vdd p2 0 rppd w=0.5u l=4u
XRHOLD vdd hold 0 rppd w=0.5u l=4u
XRI1 vdd i1 0 rppd w=0.5u l=4u
XRP1 0 p1 0 rppd w=0.5u l=4u
XRP1E 0 p1e 0 rppd w=0.5u l=4u
XRI8 0 i8 0 rppd w=0.5u l=4u

* mode and trim code
VFAST fast_src 0 {vdd*fast_level}
VT0 t0_src 0 {vdd*bit0}
VT1 t1_src 0 {vdd*bit1}
VT2 t2_src 0 {vdd*bit2}
VT3 t3_src 0 {vdd*bit3}
XRFAST fast_src fast 0 rppd w=0.5u l=4u
XRT0 t0_src trim0 0 rppd w=0.5u l=4u
XRT1 t1_src trim1 0 rppd w=0.5u l=4u
XRT2 t2_src trim2 0 rppd w=0.5u l=4u
XRT3 t3_src trim3 0 rppd w=0.5u l=4u

XCORE vdd 0 en fast trim0 trim1 trim2 trim3 p1 p1e p2 hold i8 i1 bias_ok vref vref_core
XLOAD vld 0 vref vref_load

* x has no DC path in phase 2. 10 GOhm from out and 20 GOhm to vss give it one and put out
* at its working level of 1.5 vcm (0.6 V). At 1 TOhm the input pair's gate leakage of 0.2 pA
* moved out by 0.2 V. Both are noiseless, since the chip has neither.
RXOUT xcore.out xcore.x 10e9 noisy=0
RXVSS xcore.x 0 20e9 noisy=0

.control
set num_threads=1
option sparse
let boltzmann = 1.380649e-23

let mode = 0
while mode < 2
  if mode = 0
    set tag = fast
  else
    alterparam fast_level=0
    reset
    set tag = slow
  end

  * operating point in phase 2
  op
  let corner_temp = @rxout[temp]
  let vx = v(xcore.x)
  let vout = v(xcore.out)
  let vvcm = v(xcore.vcm)
  echo "phase 2 $tag: x $&vx V, out $&vout V, vcm $&vvcm V at $&corner_temp C"

  * capacitances at this corner, from the kit's own devices
  let c_unit = @c.xcore.xcap.xa1.xu1.xc1.c1[capacitance]
  let c_wire = @c.xcore.xwx.c1[capacitance]
  let c_x = (ca_units + cb0_units + trim_units + cf_units) * c_unit + c_wire
  let c_f = cf_units * c_unit
  let c_h = @c.xcore.xch.c1[capacitance]

  * charge sampled on x when p1e falls, and the voltage left on CH when hold falls
  let kt = boltzmann * (corner_temp + 273.15)
  let ktc_x_mv = 1000 * sqrt(kt * c_x) / c_f
  let ktc_ch_mv = 1000 * sqrt(kt / c_h)

  * what the loop passes to vref in phase 2, with the summary for the resistor check
  noise v(vref) vdd dec 20 1k 10g 1
  let loop_mv = 1000 * onoise_total
  let rcore_uv = 1e6 * "onoise_total_n.xcore.xbias.xrc.nr1_body thermal noise"
  let rzero_uv = 1e6 * "onoise_total_n.xcore.xota.xrz.nr1_body thermal noise"
  let total_mv = sqrt(loop_mv^2 + ktc_x_mv^2 + ktc_ch_mv^2)

  * A poly resistor that makes no noise means the kit's resistor model lost it in .noise,
  * so the totals are withheld and the row fails.
  echo "rppd_core_noise_{$tag}_uv_rms = $&rcore_uv"
  echo "rppd_zero_noise_{$tag}_uv_rms = $&rzero_uv"
  if rcore_uv > 0 & rzero_uv > 0
    echo "noise_mv_rms = $&total_mv"
    echo "noise_{$tag}_mv_rms = $&total_mv"
    echo "noise_loop_{$tag}_mv_rms = $&loop_mv"
  else
    echo "poly resistors are silent in .noise, no total"
  end

  let mode = mode + 1
end

echo "noise_ktc_x_mv_rms = $&ktc_x_mv"
echo "noise_ktc_ch_mv_rms = $&ktc_ch_mv"
.endc
.end
