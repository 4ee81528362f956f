vref top_slow: slow-mode VREF at 0, 27 and 85 C and at 1.08 and 1.32 V, at the trim code found in this run
.include $ROOT/spice/vref_core.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/spice/vref_load.spice
.include $ROOT/spice/vref_top.spice

.param code=8
.param bit0='code-2*floor(code/2)' bit1='floor(code/2)-2*floor(code/4)'
.param bit2='floor(code/4)-2*floor(code/8)' bit3='floor(code/8)'

* fast mode until 4.7 us, then slow; two settled slow frames follow the one that takes the change
.param tslow=4.7u

* supplies, ramped and settled before enable; the load stays at the corner's supply
.param vsupply={vdd}
VDD vdd_src 0 PWL(0 0 100n {vsupply})
RVDD vdd_src vdd 1
VDVDD dvdd 0 PWL(0 0 100n {dvdd})
VLD vld 0 PWL(0 0 100n {vdd})
RH1 dvdd half 100k
RH2 half 0 100k

* firmware pins through 1 kOhm, 1 ns edges
VRST rst_src 0 PWL(0 0 200n 0 201n {dvdd})
VEN enable_src 0 PWL(0 0 300n 0 301n {dvdd})
VFAST fast_src 0 PWL(0 {dvdd} {tslow} {dvdd} {tslow+1n} 0)
VT0 t0_src 0 {dvdd*bit0}
VT1 t1_src 0 {dvdd*bit1}
VT2 t2_src 0 {dvdd*bit2}
VT3 t3_src 0 {dvdd*bit3}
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
set code_low = 0
set code_high = 15
set root = "$ROOT"
source $ROOT/benches/include/trim_search.ngs

* each slow leg starts from fast-mode valid
* Box TC at the corner's supply, line sensitivity at the corner's temperature.
alterparam code=$code
reset
foreach temperature 0 27 85
  option temp=$temperature
  tran 1n 45.5u 0 2n
  wrdata top_slow_{$temperature}c.txt v(dvdd) v(enable) v(valid) v(fast_mode) v(p1) v(hold) v(vref)
end
foreach supply 1.08 1.32
  alterparam vsupply=$supply
  reset
  option temp=$corner_temp
  tran 1n 45.5u 0 2n
  wrdata top_slow_vdd{$supply}.txt v(dvdd) v(enable) v(valid) v(fast_mode) v(p1) v(hold) v(vref)
end
.endc
.end
