vref top_restart: enable off for 50 ns and for 1 us after valid, fast mode, at the model's trim code
.include $ROOT/benches/include/stimulus.spice

* enable off from 3.5 to 3.55 us and from 7 to 8 us; restarts=0 moves both past the run
.param restarts=0
.param off1_start={3.5u + (1 - restarts)*1m} off1_width=50n
.param off2_start={7u + (1 - restarts)*1m} off2_width=1u

* the held + input y before the first frame, 0 V or vdd (yhigh=1)
* CY keeps y there, as after a long enable-off, until the first p1y. The y starts run with every
* supply at its level from t = 0, because on the ramp from 0 V a y at vdd forward-biases the drains
* of S7 and its dummy into their n-well, and the operating point then leaves y one junction drop up.
.param yhigh=0
.ic v(xtop.xcore.xbody.y)={yhigh*vdd}

.control
set wr_singlescale
set wr_vecnames

* the model's trim code, from this run's block decks
set code_low = 0
set code_high = 15
set root = "$ROOT"
source $ROOT/benches/include/model_code.ngs

* the run itself, at the corner's temperature
alterparam code=$code
alterparam restarts=1
reset
option temp=$corner_temp
tran 1n 12u 0 2n
wrdata top_restart.txt v(dvdd) v(enable) v(valid) v(xtop.p1) v(xtop.p2) v(xtop.hold) v(vref)

* one start each with y at 0 V and at vdd, with no restart
* Each start holds the three supplies at their settled level, the fourth number of each ramp, from
* t = 0. With the supplies up and the core off, the operating point fails where gmin stepping ends,
* so rshunt puts 100 GOhm on every node, which on CY is a time constant of 90 ms. At 1 TOhm the start
* with y at 0 V still failed at tt.
alterparam restarts=0
reset
foreach source vdd vdvdd vld
  let ramp = @{$source}[pwl]
  let settled = ramp[3]
  alter @{$source}[pwl] = [ 0 $&settled 1 $&settled ]
end
option rshunt=1e11
tran 1n 5u 0 2n
wrdata top_restart_ylow.txt v(dvdd) v(vdd) v(enable) v(valid) v(xtop.p1) v(xtop.hold) v(vref) v(xtop.xcore.xbody.y)
alterparam yhigh=1
reset
foreach source vdd vdvdd vld
  let ramp = @{$source}[pwl]
  let settled = ramp[3]
  alter @{$source}[pwl] = [ 0 $&settled 1 $&settled ]
end
option rshunt=1e11
tran 1n 5u 0 2n
wrdata top_restart_yhigh.txt v(dvdd) v(vdd) v(enable) v(valid) v(xtop.p1) v(xtop.hold) v(vref) v(xtop.xcore.xbody.y)
.endc
.end
