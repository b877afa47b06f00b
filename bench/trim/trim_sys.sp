* ztrim on transistors: comparator decisions around the R_REF code that ztrim must land on, settling of
* R_REF, the sample and ldac, and the trim current
.include header.spice
.include trim_cells.spice
.include wrappers.spice
.include sched.spice
.include pad.sp
.include trim_sys.inc

.control
option klu
option method=gear
option rshunt=1e12
run
let tend = time[length(time)-1]
echo "tstop_s = $&tend"
.endc
.include measure.spice
.end
