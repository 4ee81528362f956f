vref top_noise: sampled output noise at vref, an estimate from .noise in phase 2 plus kT/C
.include $ROOT/spice/vref_core.spice
.include $ROOT/spice/vref_load.spice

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
XRP1Y 0 p1y 0 rppd w=0.5u l=4u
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

XCORE vdd 0 en fast trim0 trim1 trim2 trim3 p1 p1e p1y p2 hold i8 i1 bias_ok vref vref_core
XLOAD vld 0 vref vref_load

* x has no DC path in phase 2, so 1 GOhm from out and 2 GOhm to vss give it one and put out
* near its working level of 1.5 vcm. Gate leakage into x (the input pair, S3 and its dummies,
* 8 to 20 pA at tt and up to 130 pA at fast_hot) drove out into the rail through the 1 TOhm
* we tried first. Both resistors are noiseless because the chip has neither, and they only
* shape the noise below 1 kHz, where the integration starts.
RXOUT xcore.out xcore.x 1e9 noisy=0
RXVSS xcore.x 0 2e9 noisy=0
RYVCM xcore.vcm xcore.y 1e9 noisy=0

.control
set num_threads=1
* KLU gives wrong .noise results, so the sparse solver is forced here
option sparse
let boltzmann = 1.380649e-23

* noise generators of the kit's MOS model, and the devices of each block
set mos_parts = ( idid flicker igig igs igd ibs ibd rgate ididedge rbulk rdrain rsource rjund rjuns rwell )
set bias_pmos = ( xp3 xp4 xp5 xpu1 xpu2 xsh xoff3 xvboff xfp xiboff xokp1 xokp2 xokip xokop )
set bias_nmos = ( xc1 xn1 xc2 xn2 xsen xst xsten xoff1 xoff1c xvbc xvbn xibsc xibsn xibfc xibfn
+ xfn xfoff xrep xfol xvcc xvcn xaoff xvcoff xokn1 xokn2 xokin xokon )
set bias_poly = ( xrc xrv1 xrv2 )
set ota_pmos = ( xmbias xmtail xmcasb xmload xm1 xm2 xsp xshp xmoff )
set ota_nmos = ( xm3c xm4c xm3 xm4 xmcb1 xmcb2 xm6 xsn xshn xmvc xmo1 xmout )
set ota_poly = ( xrz )
set row_pmos = ( xref1 xref2 xref3 xref4 xref5 xref6 xref7 xref8 xduma xdumb
+ xu1 xu2 xu3 xu4 xu5 xu6 xu7 xu8 xu9 xsp1 xsp2 xsp3 xsp4 xsp5 xsp6 xsp7 xsp8 xsp9
+ xsu1 xsu2 xsu3 xsu4 xsu5 xsu6 xsu7 xsu8 xsu9 )
set row_nmos = ( xsn1 xsn2 xsn3 xsn4 xsn5 xsn6 xsn7 xsn8 xsn9 )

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
  * Both are kept as strings, because the noise analysis makes a new current plot.
  let kt = boltzmann * (corner_temp + 273.15)
  let ktc_x_mv = 1000 * sqrt(kt * c_x) / c_f
  let ktc_ch_mv = 1000 * sqrt(kt / c_h)
  set ktc_x_mv = "$&ktc_x_mv"
  set ktc_ch_mv = "$&ktc_ch_mv"

  * what the loop passes to vref in phase 2, with the summary of every generator
  noise v(vref) vdd dec 20 1k 10g 1
  let loop_mv = 1000 * onoise_total

  * bias core
  let bias_sq = 0
  foreach dev $bias_pmos
    foreach part $mos_parts
      set name = "onoise_total_n.xcore.xbias.{$dev}.nsg13_lv_pmos_{$part}"
      let bias_sq = bias_sq + "$name"^2
    end
  end
  foreach dev $bias_nmos
    foreach part $mos_parts
      set name = "onoise_total_n.xcore.xbias.{$dev}.nsg13_lv_nmos_{$part}"
      let bias_sq = bias_sq + "$name"^2
    end
  end
  foreach dev $bias_poly
    set name = "onoise_total_n.xcore.xbias.{$dev}.nr1_body thermal noise"
    let bias_sq = bias_sq + "$name"^2
    set name = "onoise_total_n.xcore.xbias.{$dev}.nr1_body 1/f noise"
    let bias_sq = bias_sq + "$name"^2
    set name = "onoise_total_n.xcore.xbias.{$dev}.nr1_end 1 resistance thermal noise"
    let bias_sq = bias_sq + "$name"^2
    set name = "onoise_total_n.xcore.xbias.{$dev}.nr1_end 2 resistance thermal noise"
    let bias_sq = bias_sq + "$name"^2
  end

  * OTA
  let ota_sq = 0
  foreach dev $ota_pmos
    foreach part $mos_parts
      set name = "onoise_total_n.xcore.xota.{$dev}.nsg13_lv_pmos_{$part}"
      let ota_sq = ota_sq + "$name"^2
    end
  end
  foreach dev $ota_nmos
    foreach part $mos_parts
      set name = "onoise_total_n.xcore.xota.{$dev}.nsg13_lv_nmos_{$part}"
      let ota_sq = ota_sq + "$name"^2
    end
  end
  foreach dev $ota_poly
    set name = "onoise_total_n.xcore.xota.{$dev}.nr1_body thermal noise"
    let ota_sq = ota_sq + "$name"^2
    set name = "onoise_total_n.xcore.xota.{$dev}.nr1_body 1/f noise"
    let ota_sq = ota_sq + "$name"^2
    set name = "onoise_total_n.xcore.xota.{$dev}.nr1_end 1 resistance thermal noise"
    let ota_sq = ota_sq + "$name"^2
    set name = "onoise_total_n.xcore.xota.{$dev}.nr1_end 2 resistance thermal noise"
    let ota_sq = ota_sq + "$name"^2
  end

  * emitter stage, the npn13G2 and the unit sources
  let row_sq = onoise_total_q.xcore.xrow.xq.qnpn13g2^2
  foreach dev $row_pmos
    foreach part $mos_parts
      set name = "onoise_total_n.xcore.xrow.{$dev}.nsg13_lv_pmos_{$part}"
      let row_sq = row_sq + "$name"^2
    end
  end
  foreach dev $row_nmos
    foreach part $mos_parts
      set name = "onoise_total_n.xcore.xrow.{$dev}.nsg13_lv_nmos_{$part}"
      let row_sq = row_sq + "$name"^2
    end
  end

  * the rest: switches, drivers, control ties and the load on vref
  let bias_mv = 1000 * sqrt(bias_sq)
  let ota_mv = 1000 * sqrt(ota_sq)
  let row_mv = 1000 * sqrt(row_sq)
  let other_mv = 1000 * sqrt(abs(onoise_total^2 - bias_sq - ota_sq - row_sq))
  let total_mv = sqrt(loop_mv^2 + $ktc_x_mv^2 + $ktc_ch_mv^2)

  * A poly resistor that stays silent means the kit's resistor model lost its noise, and then
  * the total is withheld so that the row fails.
  set name = "onoise_total_n.xcore.xbias.xrc.nr1_body thermal noise"
  let core_r_uv = 1e6 * "$name"
  set name = "onoise_total_n.xcore.xota.xrz.nr1_body thermal noise"
  let zero_r_uv = 1e6 * "$name"
  echo "rppd_core_{$tag}_uv_rms = $&core_r_uv"
  echo "rppd_zero_{$tag}_uv_rms = $&zero_r_uv"
  if core_r_uv > 0 & zero_r_uv > 0
    echo "noise_mv_rms = $&total_mv"
    echo "noise_{$tag}_mv_rms = $&total_mv"
  else
    echo "poly resistors are silent in .noise, no total"
  end
  echo "noise_loop_{$tag}_mv_rms = $&loop_mv"
  echo "noise_bias_{$tag}_mv_rms = $&bias_mv"
  echo "noise_ota_{$tag}_mv_rms = $&ota_mv"
  echo "noise_emitter_{$tag}_mv_rms = $&row_mv"
  echo "noise_other_{$tag}_mv_rms = $&other_mv"

  let mode = mode + 1
end

echo "noise_ktc_x_mv_rms = $ktc_x_mv"
echo "noise_ktc_ch_mv_rms = $ktc_ch_mv"
.endc
.end
