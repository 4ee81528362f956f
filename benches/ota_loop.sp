* ota_loop: OTA loop gain in its three feedback configurations, fast and slow mode
.include $ROOT/spice/vref_load.spice

* Loop gain is found by Tian's method. Each loop is broken at the OTA output by a
* zero-volt source (vz*) and driven once by it and once by a current (iz*) into
* the same node, so the loads on the output stay in place.

* One copy of vref_core's blocks, CH, wire loads and the load on vref, with the OTA
* output brought out as oa apart from the node out that the switches see
.subckt loop_core vdd vld vss fast_in p1_in p1e_in p2_in hold_in i8_in i1_in oa out x vref

* controls
XDRV vdd vss vdd fast_in vdd vss vss vdd p1_in p1e_in vss p2_in hold_in i8_in i1_in
+ en enb fast fastb t0 t0b t1 t1b t2 t2b t3 t3b
+ p1 p1b p1e p1eb p1y p1yb p2 p2b hold holdb i8 i8b i1 i1b phase_drivers

* bias and emitter stage
XBIAS vdd vss en enb fast fastb vb ib vcm bias_ok bias_core
XROW vdd vss vb vbe i8 i8b i1 i1b unit_row

* amplifier and switched-capacitor network
XOTA vdd vss y x oa ib en enb fast p1 p1b ota
XSW vdd vss vbe x y vcm out vref ca cf tp0 tp1 tp2 tp3
+ p1 p1b p1e p1eb p1y p1yb p2 p2b hold holdb t0 t0b t1 t1b t2 t2b t3 t3b sc_switches
XCAP x y vbe ca cf tp0 tp1 tp2 tp3 vss cap_array

* hold capacitor and the load on vref
XCH vref vss cap_cmim w=25.8u l=25.8u
XLOAD vld vss vref vref_load

* estimated wire loads
XWX x vss cparasitic c=20f
XWY y vss cparasitic c=20f
XWVBE vbe vss cparasitic c=40f
XWOUT out vss cparasitic c=20f
XWVB vb vss cparasitic c=30f
XWCA ca vss cparasitic c=10f
XWCF cf vss cparasitic c=10f
XWVCM vcm vss cparasitic c=20f

* DC paths for the held nodes, open above a few hertz
* y holds what S7 sampled from vcm, and vref what S6 last took from out. Without
* the second path the operating point fails at fast_hot.
LY vcm y 1e9
LV out vref 1e9
.ends loop_core

* supplies and mode
.param fast_level={vdd}
vsupply vdd 0 {vdd}
vload vld 0 {vdd}
vfast fast_in 0 {fast_level}

* trim code 9 (1001), mid-range, is wired in loop_core

* phase 1: p1 and p1e high, S7 open, unity feedback through S3, eight units on vbe
xcore1 vdd vld 0 fast_in vdd vdd 0 0 vdd 0 oa1 ob1 x1 vref1 loop_core
vz1 ob1 oa1 dc 0 ac 0
iz1 0 oa1 dc 0 ac 0

* phase 2 late: CF through S5, CH and the load through S6, the centre unit on vbe
xcore2 vdd vld 0 fast_in 0 0 vdd vdd 0 vdd oa2 ob2 x2 vref2 loop_core
vz2 ob2 oa2 dc 0 ac 0
iz2 0 oa2 dc 0 ac 0
ldc2 ob2 l2 1e9
vofs2 l2 x2 0.2

* phase 2 before hold
xcore3 vdd vld 0 fast_in 0 0 vdd 0 0 vdd oa3 ob3 x3 vref3 loop_core
vz3 ob3 oa3 dc 0 ac 0
iz3 0 oa3 dc 0 ac 0
ldc3 ob3 l3 1e9
vofs3 l3 x3 0.2

.control
set num_threads=1
save oa1 ob1 oa2 ob2 oa3 ob3 vz1#branch vz2#branch vz3#branch
* Slow mode starts from a fresh operating point: from the fast-mode solution
* Newton fails at ss, 0 C with bcs resistors.
let mode = 0
while mode < 2
  if mode = 0
    set tag = fast
  else
    alterparam fast_level=0
    reset
    set tag = slow
  end

  * voltage injection
  alter vz1 acmag = 1
  alter vz2 acmag = 1
  alter vz3 acmag = 1
  alter iz1 acmag = 0
  alter iz2 acmag = 0
  alter iz3 acmag = 0
  ac dec 40 1k 1g
  set vplot = $curplot

  * current injection
  alter vz1 acmag = 0
  alter vz2 acmag = 0
  alter vz3 acmag = 0
  alter iz1 acmag = 1
  alter iz2 acmag = 1
  alter iz3 acmag = 1
  ac dec 40 1k 1g

  * loop gain, with ti the ratio of current into the OTA to current into the load
  let tv1 = -{$vplot}.v(oa1)/{$vplot}.v(ob1)
  let tv2 = -{$vplot}.v(oa2)/{$vplot}.v(ob2)
  let tv3 = -{$vplot}.v(oa3)/{$vplot}.v(ob3)
  let ti1 = (1 + vz1#branch)/(-vz1#branch)
  let ti2 = (1 + vz2#branch)/(-vz2#branch)
  let ti3 = (1 + vz3#branch)/(-vz3#branch)
  let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
  let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
  let t3 = (tv3*ti3 - 1)/(tv3 + ti3 + 2)
  let mag1 = db(t1)
  let mag2 = db(t2)
  let mag3 = db(t3)
  let phase1 = 180/pi*cph(t1)
  let phase2 = 180/pi*cph(t2)
  let phase3 = 180/pi*cph(t3)
  meas ac fc1 when mag1=0 fall=1
  meas ac fc2 when mag2=0 fall=1
  meas ac fc3 when mag3=0 fall=1
  meas ac ph1 find phase1 at=fc1
  meas ac ph2 find phase2 at=fc2
  meas ac ph3 find phase3 at=fc3
  * Wrap each margin into -180 to 180 deg. cph runs on past -180 deg, so without the
  * wrap a loop that has turned unstable reads 280 deg instead of -80 deg.
  let pm1 = 180 + ph1 - 360*floor((360 + ph1)/360)
  let pm2 = 180 + ph2 - 360*floor((360 + ph2)/360)
  let pm3 = 180 + ph3 - 360*floor((360 + ph3)/360)
  let fcm1 = fc1/1e6
  let fcm2 = fc2/1e6
  let fcm3 = fc3/1e6
  echo "pm_deg = $&pm1"
  echo "pm_deg = $&pm2"
  echo "pm_deg = $&pm3"
  echo "pm_p1_{$tag}_deg = $&pm1"
  echo "pm_p2_{$tag}_deg = $&pm2"
  echo "pm_p2_noch_{$tag}_deg = $&pm3"
  echo "fc_p1_{$tag}_mhz = $&fcm1"
  echo "fc_p2_{$tag}_mhz = $&fcm2"
  echo "fc_p2_noch_{$tag}_mhz = $&fcm3"

  * DC gain with out 0.2 V above x, where the choke gives unity feedback
  alter iz3 acmag = 0
  alter vz3 acmag = 1
  ac lin 1 1m 1m
  set vplot = $curplot
  alter vz3 acmag = 0
  alter iz3 acmag = 1
  ac lin 1 1m 1m
  let tv3 = -{$vplot}.v(oa3)/{$vplot}.v(ob3)
  let ti3 = (1 + vz3#branch)/(-vz3#branch)
  let t3 = (tv3*ti3 - 1)/(tv3 + ti3 + 2)
  let gain0 = db(t3)
  let a0r = mean(gain0)
  echo "a0_db = $&a0r"
  echo "a0_{$tag}_db = $&a0r"

  let mode = mode + 1
end
.endc
.end
