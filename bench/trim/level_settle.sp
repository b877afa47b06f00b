* pad levels after an lt code change and after a static symbol change, tx_drv on cgm and vreg
.include header.spice
.include trim_cells.spice
.include wrappers.spice
.include sched.spice
.include pad.sp

* supply and IREF (100 uA behind 100 kohm || 1 pF)
Vdd   vdd 0 {vdd}
Iref  0 iref 100u
Riref iref 0 100k
Ciref iref 0 1p

* driver, constant-Gm loop and regulator, wired as tx_cal wires them
Xdrv vdd 0 vdrv vgn vgp iref icgm mpre mpreb mmain mmainb mpost mpostb lpre lpreb lmain lmainb lpost lpostb
+ pre0 pre1 pre2 main0 main1 main2 main3 main4 main5 main6 post0 post1 post2 post3 post4
+ lt0 lt1 lt2 lt3 lt4 lt5 padp padn itrim tx_drv
Xcgm vdd 0 icgm zt0 zt1 zt2 zt3 zt4 rref vfb vgn vgp ztm cgm_trim
Xreg vdd 0 vfb vdrv vreg
Cw_vfb vfb 0 {0.15f*cfac*wfac}

* trim current into a dummy of R_REF's size, as cmux does between trims
Rit itrim 0 {1k*rfac}

* pads and far end, 50 ohm a side to a decoupled centre
Xpp padp pad
Xpn padn pad
Rtp padp ctr 50
Rtn padn ctr 50
Cctr ctr 0 10p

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
