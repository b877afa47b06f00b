* vreg loop gain and phase margin at one load
.include header.spice
.include cells.spice
.include vreg_open.spice
.param zc=13
.param lv=0
* input current: 0 (quiescent) or the outer level's (cal.py sets it from cal_dc.sp)
.param iout=0
.include cal_src.inc
.include ns_xc.spice
Xc vdd 0 icgm zt0 zt1 zt2 zt3 zt4 rref vfb vgn vgp ztm cgm
Xr vdd 0 vfb vdrv vsen vreg_open
Lb vdrv vsen 1
Cb vsen vac 1
Vac vac 0 dc 0 ac 1
Xp vdrv 0 vgn vgp inp padp afb
Xn vdrv 0 vgn vgp inn padn afb
Iin inn inp dc {iout}
* the dummy load's current on top of the outer level (cal.py sets it), the heaviest load in data
.param idum=0
Idum vdrv 0 dc {idum}
Rfp padp cm 50
Rfn padn cm 50
Ccm cm 0 1u
.control
* as the lane bench: KLU, and 1 Tohm from every node (at most 0.7 pA)
option klu
option rshunt=1e12
ac dec 40 1k 10G
let t = -v(vdrv)/v(vsen)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugb when tdb=0 cross=1
meas ac phu find tph at=ugb
meas ac t0 find tdb at=1k
let pm = 180 + phu
echo "fig ugb_hz $&ugb"
echo "fig pm_deg $&pm"
echo "fig t0_db $&t0"
.endc
.end
