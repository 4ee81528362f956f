* ota_loop: OTA loop gain in its three feedback configurations, fast and slow mode

* Loop gain is found by Tian's method. Each loop is broken at the OTA output by a
* zero-volt source (vz*) and driven once by it and once by a current (iz*) into
* the same node, so the loads on the output stay in place.

.subckt tgate a b on onb vdd vss wn=1u wp=1u
xn a on b vss sg13_lv_nmos w={wn} l=0.13u ng=1
xp a onb b vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends tgate

.subckt inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends inverter

* supply
vsupply vdd 0 {vdd}

* enable and phase levels through local inverters
xinven vdd enb vdd 0 inverter
xinven2 enb en vdd 0 inverter
xinvp1 0 p1on vdd 0 inverter
xinvp1b p1on p1onb vdd 0 inverter
xinvp2 vdd p1off vdd 0 inverter
xinvp2b p1off p1offb vdd 0 inverter

* common mode from a 10 kohm source, one for each OTA
vcommon cm 0 0.4
xrcm1 cm vcm1 0 rppd w=0.5e-6 l=19e-6
xrcm2 cm vcm2 0 rppd w=0.5e-6 l=19e-6
xrcm3 cm vcm3 0 rppd w=0.5e-6 l=19e-6

* bias current sinks, cascoded so that ib sees the set current
.subckt sink ib vdd vss iset=4u
iref vdd nref {iset}
xmc nref nref ncasc vss sg13_lv_nmos w=20u l=1u ng=2
xmr ncasc ncasc vss vss sg13_lv_nmos w=20u l=2u ng=2
xmoc ib nref nout vss sg13_lv_nmos w=20u l=1u ng=2
xmo nout ncasc vss vss sg13_lv_nmos w=20u l=2u ng=2
.ends sink

* phase 1: unity feedback through S3, 0.9 pF on x
xsink1 iba vdd 0 sink
xota1 vdd 0 vcm1 x1 oa1 iba en enb p1on p1onb ota
vz1 ob1 oa1 dc 0 ac 0
iz1 0 oa1 dc 0 ac 0
xs3 ob1 x1 vdd 0 vdd 0 tgate wn=2u wp=2u
xcx1 x1 0 cap_cmim w=24.3e-6 l=24.3e-6
xwo1 ob1 0 cparasitic c=20f

* phase 2: CF through S5, CH through S6
* The 1 GH choke closes the loop for DC only and sets out 0.15 V above x.
xsink2 ibb vdd 0 sink
xota2 vdd 0 vcm2 x2 oa2 ibb en enb p1off p1offb ota
vz2 ob2 oa2 dc 0 ac 0
iz2 0 oa2 dc 0 ac 0
xs5 ob2 f2 vdd 0 vdd 0 tgate wn=2u wp=2u
xcf2 f2 x2 cap_cmim w=10.4e-6 l=10.4e-6
xcx2 x2 0 cap_cmim w=22.1e-6 l=22.1e-6
xwx2 x2 0 cparasitic c=30f
xs6 ob2 h2 vdd 0 vdd 0 tgate wn=1u wp=1u
xch2 h2 0 cap_cmim w=25.6e-6 l=25.6e-6
xwo2 ob2 0 cparasitic c=20f
ldc2 ob2 l2 1e9
vofs2 l2 x2 0.15

* phase 2 without CH
xsink3 ibc vdd 0 sink
xota3 vdd 0 vcm3 x3 oa3 ibc en enb p1off p1offb ota
vz3 ob3 oa3 dc 0 ac 0
iz3 0 oa3 dc 0 ac 0
xs5c ob3 f3 vdd 0 vdd 0 tgate wn=2u wp=2u
xcf3 f3 x3 cap_cmim w=10.4e-6 l=10.4e-6
xcx3 x3 0 cap_cmim w=22.1e-6 l=22.1e-6
xwx3 x3 0 cparasitic c=30f
xwo3 ob3 0 cparasitic c=20f
ldc3 ob3 l3 1e9
vofs3 l3 x3 0.15

.control
set num_threads=1
save oa1 ob1 oa2 ob2 oa3 ob3 vz1#branch vz2#branch vz3#branch
let mode = 0
while mode < 2
  if mode = 0
    alter @i.xsink1.iref[dc] = 4u
    alter @i.xsink2.iref[dc] = 4u
    alter @i.xsink3.iref[dc] = 4u
    set tag = fast
  else
    alter @i.xsink1.iref[dc] = 0.4u
    alter @i.xsink2.iref[dc] = 0.4u
    alter @i.xsink3.iref[dc] = 0.4u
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

  * DC gain at out = 0.55 V, where the choke gives unity feedback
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
