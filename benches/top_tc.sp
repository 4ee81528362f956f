vref top_tc: VREF from 0 to 85 C at the trim code found in this run, and its two neighbours at 0 and 85 C, each from enable
.include $ROOT/benches/include/stimulus.spice

* each code runs from enable on its own, since a code step leaves the held value ringing for
* several frames of long and then short hold pulses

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
* The search's own records serve for the code that it ran. Each analysis makes a new current
* plot, so the code is kept as a string.
foreach temperature 0 85
  foreach offset -1 1 0
    set record = top_tc_{$temperature}c_{$offset}.txt
    let each = $code + $offset
    if each = $search_code
      shell cp search_{$temperature}c.txt $record
    else
      alterparam code=$&each
      reset
      option temp=$temperature
      source $ROOT/benches/include/start_run.ngs
    end
  end
end

* the code alone in between, where the bow of a trimmed reference peaks
alterparam code=$code
reset
foreach temperature 14 27 42 56 70
  set record = top_tc_{$temperature}c_0.txt
  option temp=$temperature
  source $ROOT/benches/include/start_run.ngs
end
.endc
.end
