* ota_loop: OTA loop gain in its three feedback configurations, fast and slow mode
.include $ROOT/spice/vref_core.spice
.include $ROOT/benches/include/vref_load.spice
.include $ROOT/benches/include/trim_bits.spice

* Loop gain is found by Tian's method. Each configuration is vref_core's own netlist with its
* loop opened between the OTA output (oa) and the node that the switches see (out) by a zero-volt
* source (vz*), driven once by it and once by a current (iz*) into the same node, so the loads on
* the output stay in place. The controls are static levels and vref drives its load.

* supplies, mode and a mid-range trim code
.param code=9 fast_level={vdd}
vsupply vdd 0 {vdd}
vload vld 0 {vdd}
vfast fast_in 0 {fast_level}
vt0 t0 0 {vdd*bit(code,0)}
vt1 t1 0 {vdd*bit(code,1)}
vt2 t2 0 {vdd*bit(code,2)}
vt3 t3 0 {vdd*bit(code,3)}

* phase 1: p1 and p1e high, S7 open, unity feedback through S3, eight units on vbe
xcore1 vdd 0 vdd fast_in t0 t1 t2 t3 vdd vdd 0 0 0 vdd 0 ok1 vref1 oa1 ob1 vref_core_open
xload1 vld 0 vref1 vref_load
vz1 ob1 oa1 dc 0 ac 0
iz1 0 oa1 dc 0 ac 0

* phase 2 late: CF through S5, CH and the load through S6, the centre unit on vbe
xcore2 vdd 0 vdd fast_in t0 t1 t2 t3 0 0 0 vdd vdd 0 vdd ok2 vref2 oa2 ob2 vref_core_open
xload2 vld 0 vref2 vref_load
vz2 ob2 oa2 dc 0 ac 0
iz2 0 oa2 dc 0 ac 0
ldc2 ob2 l2 1e9
vofs2 l2 xcore2.x 0.2

* phase 2 before hold
xcore3 vdd 0 vdd fast_in t0 t1 t2 t3 0 0 0 vdd 0 0 vdd ok3 vref3 oa3 ob3 vref_core_open
xload3 vld 0 vref3 vref_load
vz3 ob3 oa3 dc 0 ac 0
iz3 0 oa3 dc 0 ac 0
ldc3 ob3 l3 1e9
vofs3 l3 xcore3.x 0.2

* DC paths for the held nodes, open above a few hertz
* y holds what S7 sampled from vcm, and vref what S6 last took from out. Without
* the second path the operating point fails at fast_hot.
ly1 xcore1.vcm xcore1.y 1e9
ly2 xcore2.vcm xcore2.y 1e9
ly3 xcore3.vcm xcore3.y 1e9
lv1 ob1 vref1 1e9
lv2 ob2 vref2 1e9
lv3 ob3 vref3 1e9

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
