vref top_run: whole circuit from enable, fast mode, at the trim code found in this run
.include $ROOT/benches/include/stimulus.spice

.control
set wr_singlescale
set wr_vecnames

* trim code from this run's own emitter stage
set code_low = 0
set code_high = 15
set root = "$ROOT"
source $ROOT/benches/include/trim_search.ngs

* the run itself, at the corner's temperature
alterparam code=$code
reset
option temp=$corner_temp
tran 1n 6.5u 0 2n
wrdata top_run.txt v(dvdd) v(enable) v(valid) v(xtop.p1) v(xtop.p1e) v(xtop.p2) v(xtop.hold) v(vref)
+ v(xtop.xcore.xbody.vbe) v(xtop.xcore.xbody.x) v(xtop.xcore.xbody.y) v(xtop.bias_ok) i(vdd)
.endc
.end
