vref top_tc: VREF from 0 to 85 C at the trim code found in this run, and its two neighbours at 0 and 85 C, each from enable
.include $ROOT/benches/include/stimulus.spice

* each code runs from enable on its own, since a code step leaves the held value ringing for
* several frames of long and then short hold pulses

* valid high long enough for the judged frames: two after the second short hold pulse, which
* end four frames after the start of the frame whose hold pulse raises valid
.include $ROOT/build/seq_timing.spice
.csparam valid_to_end = {4*seq_fast_frame - seq_fast_steady_hold_fall + 50n}
.csparam dvdd_level = {dvdd}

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
    source $ROOT/benches/include/tc_record.ngs
  end
end

* the code alone in between, where the bow of a trimmed reference peaks
foreach temperature 14 27 42 56 70
  set offset = 0
  option temp=$temperature
  source $ROOT/benches/include/tc_record.ngs
end
.endc
.end
