vref top_modes: fast mode, then slow mode at 0, 27 and 85 C and at 1.08 and 1.32 V, each from enable, at the model's trim code
.include $ROOT/benches/include/stimulus.spice

* slow legs end two frames after the first steady frame, which starts near 40 us from enable
.include $ROOT/build/seq_timing.spice
.csparam slow_leg = {(seq_slow_first_steady + 2)*seq_slow_frame + 1u}
.csparam corner_vdd = {vdd}

.control
set wr_singlescale
set wr_vecnames

* the model's trim code, from this run's block decks
set code_low = 0
set code_high = 15
set root = "$ROOT"
source $ROOT/benches/include/model_code.ngs

* fast mode at the corner's temperature, two frames past valid
alterparam code=$code
reset
option temp=$corner_temp
tran 1n 4.6u 0 2n
wrdata top_modes_fast.txt v(dvdd) v(enable) v(valid) v(xtop.p1) v(xtop.hold) v(vref) i(vdd)

* slow mode from enable
* The first frame takes the trim code and has no hold pulse, and long hold pulses follow until the
* first steady frame, so each leg ends after the two frames that its short hold pulse and the next
* one hold. Box TC is taken at the corner's supply, line sensitivity at the
* corner's temperature, and the leg at both is the one that fast mode is judged against. Slow
* frames are quiet between their edges, where 9 ns steps cost a third of the time points of 2 ns
* and move VREF by a few microvolts; in fast mode they moved it by up to 0.17 mV.
alterparam tslow=10n
reset
foreach temperature 0 27 85
  option temp=$temperature
  tran 1n $&slow_leg 0 9n
  wrdata top_modes_slow_{$temperature}c.txt v(dvdd) v(enable) v(valid) v(fast_mode) v(xtop.p1) v(xtop.hold) v(vref) i(vdd)
end
* A supply end that is the corner's own was run above, at the corner's temperature.
foreach supply 1.08 1.32
  let level = $supply
  if abs(level - corner_vdd) < 1e-6
    shell cp top_modes_slow_{$corner_temp}c.txt top_modes_slow_vdd{$supply}.txt
  else
    alterparam supply1=$supply
    reset
    option temp=$corner_temp
    tran 1n $&slow_leg 0 9n
    wrdata top_modes_slow_vdd{$supply}.txt v(dvdd) v(enable) v(valid) v(fast_mode) v(xtop.p1) v(xtop.hold) v(vref)
  end
end
.endc
.end
