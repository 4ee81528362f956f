vref top_line: VREF at analog supplies of 1.08, 1.2 and 1.32 V in one run, fast mode, at the model's trim code
.include $ROOT/benches/include/stimulus.spice

* vdd steps up at 6 and 9.5 us, in 100 ns; dvdd and the load stay at the corner's supply
* The blocks run at the corner's supply, so the code is the one that the other decks take. The
* run then sets the three levels to the ends and the middle of the range.
.param tstep1=6u tstep2=9.5u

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
alterparam supply1=1.08
alterparam supply2=1.2
alterparam supply3=1.32
reset
option temp=$corner_temp
tran 1n 13u 0 2n
wrdata top_line.txt v(dvdd) v(vdd) v(enable) v(valid) v(xtop.p1) v(xtop.hold) v(vref)
.endc
.end
