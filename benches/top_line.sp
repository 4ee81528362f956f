vref top_line: VREF at analog supplies of 1.08, 1.2 and 1.32 V in one run, fast mode, at the trim code found in this run
.include $ROOT/spice/vref_core.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/spice/vref_load.spice
.include $ROOT/spice/vref_top.spice

.param code=8
.param bit0='code-2*floor(code/2)' bit1='floor(code/2)-2*floor(code/4)'
.param bit2='floor(code/4)-2*floor(code/8)' bit3='floor(code/8)'

* vdd steps up at 5 and 8 us, in 100 ns; dvdd and the load stay at the corner's supply
* The trim search holds all three levels at the corner's supply, so the code is the one the
* other decks find. The run then sets them to the ends and the middle of the range.
.param tstep1=5u tstep2=8u tramp=100n
.param vlow={vdd} vmid={vdd} vhigh={vdd}

* supplies, ramped and settled before enable
VDD vdd_src 0 PWL(0 0 100n {vlow} {tstep1} {vlow} {tstep1+tramp} {vmid} {tstep2} {vmid} {tstep2+tramp} {vhigh})
RVDD vdd_src vdd 1
VDVDD dvdd 0 PWL(0 0 100n {dvdd})
VLD vld 0 PWL(0 0 100n {vdd})
RH1 dvdd half 100k
RH2 half 0 100k

* firmware pins through 1 kOhm, 1 ns edges
VRST rst_src 0 PWL(0 0 200n 0 201n {dvdd})
VEN enable_src 0 PWL(0 0 300n 0 301n {dvdd})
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
alterparam vlow=1.08
alterparam vmid=1.2
alterparam vhigh=1.32
reset
option temp=$corner_temp
tran 1n 11.5u 0 2n
wrdata top_line.txt v(dvdd) v(vdd) v(enable) v(valid) v(p1) v(hold) v(vref)
.endc
.end
