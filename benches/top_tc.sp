vref top_tc: VREF from 0 to 85 C at the trim code found in this run, and its two neighbours at 0 and 85 C, each from enable
.include $ROOT/spice/vref_core.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/spice/vref_load.spice
.include $ROOT/spice/vref_top.spice

.param code=8
.func bit(value, k) {floor(value/pow(2,k)) - 2*floor(value/pow(2,k+1))}

* each code runs from enable on its own, since a code step leaves the held value ringing for
* several frames of long and then short hold pulses

* supplies, ramped and settled before enable
VDD vdd_src 0 PWL(0 0 100n {vdd})
RVDD vdd_src vdd 1
VDVDD dvdd 0 PWL(0 0 100n {dvdd})
VLD vld 0 PWL(0 0 100n {vdd})
RH1 dvdd half 100k
RH2 half 0 100k

* firmware pins through 1 kOhm, 1 ns edges
VRST rst_src 0 PWL(0 0 200n 0 201n {dvdd})
VEN enable_src 0 PWL(0 0 300n 0 301n {dvdd})
VFAST fast_src 0 {dvdd}
VT0 t0_src 0 {dvdd*bit(code,0)}
VT1 t1_src 0 {dvdd*bit(code,1)}
VT2 t2_src 0 {dvdd*bit(code,2)}
VT3 t3_src 0 {dvdd*bit(code,3)}
RRST rst_src rst_n 1k
REN enable_src enable 1k
RFAST fast_src fast_mode 1k
RT0 t0_src trim_in0 1k
RT1 t1_src trim_in1 1k
RT2 t2_src trim_in2 1k
RT3 t3_src trim_in3 1k

XTOP vdd dvdd vld 0 rst_n enable fast_mode trim_in0 trim_in1 trim_in2 trim_in3 vref valid
+ p1 p1e p2 hold bias_ok vref_top

.control
set wr_singlescale
set wr_vecnames

* trim code from this run's own emitter stage
* both neighbours must exist
set code_low = 1
set code_high = 14
set root = "$ROOT"
source $ROOT/benches/include/trim_search.ngs
echo "code = $code"

* the code and both neighbours at the ends of the range, each in records named by its offset
* Each analysis makes a new current plot, so the code is kept as a string.
foreach temperature 0 85
  foreach offset -1 1 0
    let each = $code + $offset
    alterparam code=$&each
    reset
    option temp=$temperature
    tran 1n 5.6u 0 2n
    wrdata top_tc_{$temperature}c_{$offset}.txt v(dvdd) v(enable) v(valid) v(p1) v(hold) v(vref) v(trim_in0) v(trim_in1) v(trim_in2) v(trim_in3)
  end
end

* the code alone in between, where the bow of a trimmed reference peaks
foreach temperature 14 27 42 56 70
  option temp=$temperature
  tran 1n 5.6u 0 2n
  wrdata top_tc_{$temperature}c_0.txt v(dvdd) v(enable) v(valid) v(p1) v(hold) v(vref) v(trim_in0) v(trim_in1) v(trim_in2) v(trim_in3)
end
.endc
.end
