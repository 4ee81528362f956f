* cap_ratio: capacitance of the array between x and its bottom nets, and the totals on x and y

* CA, CF and CB0: one bottom net driven, the current into x read through a 0 V source
VCA dca 0 dc 0 ac 1
VXA xa 0 dc 0
XA xa 0 0 dca 0 0 0 0 0 0 cap_array

VCF dcf 0 dc 0 ac 1
VXF xf 0 dc 0
XF xf 0 0 0 dcf 0 0 0 0 0 cap_array

VCB dcb 0 dc 0 ac 1
VXB xb 0 dc 0
XB xb 0 dcb 0 0 0 0 0 0 0 cap_array

* totals: x or y driven, every other port grounded
VX dx 0 dc 0 ac 1
XX dx 0 0 0 0 0 0 0 0 0 cap_array

VY dy 0 dc 0 ac 1
XY 0 dy 0 0 0 0 0 0 0 0 cap_array

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2 * pi * frequency
* ngspice counts a source's current into its + node, so the driven sources read negative
let ca = imag(i(vxa)) / omega
let cf = imag(i(vxf)) / omega
let cb0 = imag(i(vxb)) / omega
let cx = -imag(i(vx)) / omega
let cy = -imag(i(vy)) / omega
set wr_singlescale
set wr_vecnames
wrdata cap_ratio.txt ca cf cb0 cx cy
.endc

.end
