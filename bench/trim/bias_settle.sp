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

* 1 Gohm from every node (at most 0.7 nA) gets the operating point with cgm's sources held off at ff_cold
option rshunt=1e9
run
let tend = time[length(time)-1]
echo "tstop_s = $&tend"
.endc
.include measure.spice
.end
