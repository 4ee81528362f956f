vref top_modes: fast-mode valid, then the slow leg from there, at the trim code found in this run
.include $ROOT/benches/include/stimulus.spice

* fast mode until 4.2 us, then slow
* The change is taken at the frame start near 4.4 us. A quiet slow frame and three with long hold
* pulses follow, so the first short hold pulse falls near 54.4 us and the run ends after the two
* frames that it and the next one hold.
.param tslow=4.2u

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
tran 1n 75u 0 9n
wrdata top_modes.txt v(dvdd) v(enable) v(valid) v(fast_mode) v(xtop.p1) v(xtop.hold) v(vref) i(vdd)
.endc
.end
