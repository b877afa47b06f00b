* cgm loop gain and phase margin, main and TG loops
.include header.spice
.include cells.spice
.include cgm_open.spice
.param zc=13
.param lv=0
.include cal_src.inc
.include ns_x1open.spice
X1 vdd 0 icgm zt0 zt1 zt2 zt3 zt4 rref vfb vgn vgp ztm vcs vgns cgm_open
Xr vdd 0 vfb vdrv vreg
Xp vdrv 0 vgn vgp inp padp afb
Xn vdrv 0 vgn vgp inn padn afb
L1 x1.vc vcs 1e9
C1 vcs a1 1e3
Va1 a1 0 dc 0 ac 0
L2 vgn vgns 1e9
C2 vgns a2 1e3
Va2 a2 0 dc 0 ac 0
.control
* as the lane bench: KLU, and 1 Tohm from every node (at most 0.7 pA), with which the operating point
* converges at every corner
option klu
option rshunt=1e12
alter va1 ac = 1
ac dec 20 10 100G
let t = -v(x1.vc)/v(vcs)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugb when tdb=0 cross=1
meas ac phu find tph at=ugb
meas ac f180 when tph=-180 cross=1
meas ac g180 find tdb at=f180
let pm = 180 + phu
let gm = -g180
echo "fig cgm_ugb_hz $&ugb"
echo "fig cgm_pm_deg $&pm"
echo "fig cgm_gm_db $&gm"
alter va1 ac = 0
alter va2 ac = 1
ac dec 20 10 100G
let t = -v(vgn)/v(vgns)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugb when tdb=0 cross=1
meas ac phu find tph at=ugb
meas ac f180 when tph=-180 cross=1
meas ac g180 find tdb at=f180
let pm = 180 + phu
let gm = -g180
echo "fig tg_ugb_hz $&ugb"
echo "fig tg_pm_deg $&pm"
echo "fig tg_gm_db $&gm"
.endc
.end
