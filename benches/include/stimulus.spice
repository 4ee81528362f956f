* Whole-circuit stimulus: supplies, firmware pins through 1 kOhm with 1 ns edges, vref_top and its load
* A deck overrides the defaults below with .param lines after this include, or with alterparam.

.include $ROOT/spice/vref_top.spice
.include $ROOT/spice/vref_core.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/benches/include/vref_load.spice
.include $ROOT/benches/include/trim_bits.spice

* trim code on the pins, fast mode until tslow
.param code=8 tslow=1
.csparam pin_code = {code}

* valid high long enough for the frames that top_tc judges: two after the second short hold
* pulse, which end four frames after the start of the frame whose hold pulse raises valid
.include $ROOT/build/seq_timing.spice
.csparam valid_to_end = {4*seq_fast_frame - seq_fast_steady_hold_fall + 50n}
.csparam dvdd_level = {dvdd}

* analog supply: the corner's level, or up to three levels stepped at tstep1 and tstep2
.param supply1={vdd} supply2={vdd} supply3={vdd} tstep1=1 tstep2=2 tramp=100n

* enable rises at 300 ns; off1 and off2 turn it off for a while, past the run by default
.param off1_start=1 off1_width=50n off2_start=2 off2_width=1u

* supplies, ramped from 0 V and settled before enable
* dvdd and the load's supply stay at the corner's level whatever the analog supply does.
VDD vdd_src 0 PWL(0 0 100n {supply1} {tstep1} {supply1} {tstep1+tramp} {supply2} {tstep2} {supply2}
+ {tstep2+tramp} {supply3})
RVDD vdd_src vdd 1
VDVDD dvdd 0 PWL(0 0 100n {dvdd})
VLD vld 0 PWL(0 0 100n {vdd})

* firmware pins
VRST rst_src 0 PWL(0 0 200n 0 201n {dvdd})
VEN enable_src 0 PWL(0 0 300n 0 301n {dvdd} {off1_start} {dvdd} {off1_start+1n} 0 {off1_start+off1_width} 0
+ {off1_start+off1_width+1n} {dvdd} {off2_start} {dvdd} {off2_start+1n} 0 {off2_start+off2_width} 0
+ {off2_start+off2_width+1n} {dvdd})
VFAST fast_src 0 PWL(0 {dvdd} {tslow} {dvdd} {tslow+1n} 0)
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

* the block and what vref drives
XTOP vdd dvdd 0 rst_n enable fast_mode trim_in0 trim_in1 trim_in2 trim_in3 vref valid vref_top
XLOAD vld 0 vref vref_load
