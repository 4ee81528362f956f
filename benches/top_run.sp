vref top_run: whole circuit from enable, fast mode, at the model's trim code
.include $ROOT/benches/include/stimulus.spice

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
reset
option temp=$corner_temp
tran 1n 6.5u 0 2n
wrdata top_run.txt v(dvdd) v(enable) v(valid) v(xtop.p1) v(xtop.p1e) v(xtop.p2) v(xtop.hold) v(vref)
+ v(xtop.xcore.xbody.vbe) v(xtop.xcore.xbody.x) v(xtop.xcore.xbody.y) v(xtop.bias_ok) i(vdd)
+ v(trim_in0) v(trim_in1) v(trim_in2) v(trim_in3)
.endc
.end
