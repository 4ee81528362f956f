vref top_restart: enable off for 50 ns and for 1 us after valid, fast mode, at the trim code found in this run
.include $ROOT/spice/vref_core.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/spice/vref_load.spice
.include $ROOT/spice/vref_top.spice

.param code=8
.param bit0='code-2*floor(code/2)' bit1='floor(code/2)-2*floor(code/4)'
.param bit2='floor(code/4)-2*floor(code/8)' bit3='floor(code/8)'

* supplies, ramped and settled before enable
VDD vdd_src 0 PWL(0 0 100n {vdd})
RVDD vdd_src vdd 1
VDVDD dvdd 0 PWL(0 0 100n {dvdd})
VLD vld 0 PWL(0 0 100n {vdd})
RH1 dvdd half 100k
RH2 half 0 100k

* firmware pins through 1 kOhm, 1 ns edges
VRST rst_src 0 PWL(0 0 200n 0 201n {dvdd})
* enable off from 3.5 to 3.55 us and from 7 to 8 us; restarts=0 moves both past the run
.param restarts=1 toff={3.5u + (1 - restarts)*1m}
VEN enable_src 0 PWL(0 0 300n 0 301n {dvdd} {toff} {dvdd} {toff+1n} 0 {toff+50n} 0 {toff+51n} {dvdd}
+ {toff+3.5u} {dvdd} {toff+3.501u} 0 {toff+4.5u} 0 {toff+4.501u} {dvdd})

* the held + input y before the first frame, 0 V or vdd (yhigh=1)
* CY keeps y there through the supply ramp, as after a long enable-off, until the first p1y.
.param yhigh=0
.ic v(xtop.xcore.y)={yhigh*vdd}
VFAST fast_src 0 {dvdd}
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

* the run itself, at the corner's temperature
alterparam code=$code
reset
option temp=$corner_temp
tran 1n 12u 0 2n
wrdata top_restart.txt v(dvdd) v(enable) v(valid) v(p1) v(p2) v(hold) v(vref)

* one start each with y at 0 V, as after a long enable-off, and at vdd, with no restart
alterparam restarts=0
reset
tran 1n 5u 0 2n
wrdata top_restart_ylow.txt v(dvdd) v(enable) v(valid) v(p1) v(hold) v(vref) v(xtop.xcore.y)
alterparam yhigh=1
reset
tran 1n 5u 0 2n
wrdata top_restart_yhigh.txt v(dvdd) v(enable) v(valid) v(p1) v(hold) v(vref) v(xtop.xcore.y)
.endc
.end
