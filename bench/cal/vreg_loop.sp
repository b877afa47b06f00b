* vreg_loop: the regulator's loop gain and phase margin, with cgm as its reference and both afb sides as its
* load, quiescent and at the outer level (0.2 V differential into 50 ohm per side). The loop is opened at the
* amplifier's sense divider in vreg_open.spice, a copy of spice/vreg.sp that cal.py writes with the divider's
* top moved to a pin vsen: a 1 H inductor closes it at DC, a 1 F capacitor injects the AC test signal there.
* T = -v(vdrv)/v(vsen); prints the crossover and the phase margin for each load.
.include header.spice
.include cells.spice
.include vreg_open.spice
.param zc=13
.include cal_src.inc
Xc vdd 0 icgm zt0 zt1 zt2 zt3 zt4 rref vfb vgn vgp cgm
Xr vdd 0 vfb vdrv vsen vreg_open
Lb vdrv vsen 1
Cb vsen vac 1
Vac vac 0 dc 0 ac 1
Xp vdrv 0 vgn vgp inp padp afb
Xn vdrv 0 vgn vgp inn padn afb
Iin inn inp dc 0
Rfp padp cm 50
Rfn padn cm 50
Ccm cm 0 1u
.control
* as the lane bench: KLU, and 1 Tohm from every node (at most 0.7 pA), with which the operating point
* converges at every corner
option klu
option rshunt=1e12
* the outer level's input current, found as in cal_dc.sp
dc iin 0 4m 20u
let vd = abs(v(padp)-v(padn))
meas dc ifl when vd=0.2 cross=1
set iflv = "$&ifl"
alter iin dc = 0
* quiescent (zero input current)
  ac dec 40 1k 10G
  let t = -v(vdrv)/v(vsen)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugb when tdb=0 cross=1
  meas ac phu find tph at=ugb
  meas ac t0 find tdb at=1k
  let pm = 180 + phu
echo "fig ugb_q_hz $&ugb"
echo "fig pm_q_deg $&pm"
echo "fig t0_q_db $&t0"
* full load: the outer level
alter iin dc = $iflv
  ac dec 40 1k 10G
  let t = -v(vdrv)/v(vsen)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugb when tdb=0 cross=1
  meas ac phu find tph at=ugb
  meas ac t0 find tdb at=1k
  let pm = 180 + phu
echo "fig ugb_fl_hz $&ugb"
echo "fig pm_fl_deg $&pm"
echo "fig t0_fl_db $&t0"
.endc
.end
