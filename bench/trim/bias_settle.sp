* cgm loop, VDRV and VDRV/2 after ztm falls, at the trimmed R_REF code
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
