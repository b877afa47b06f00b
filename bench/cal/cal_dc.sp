* cal_dc: tx_cal's operating point with both afb sides on VDRV (DR-6): VDRV, vfb, the regulator's error and
* headroom, vgn/vgp, the power of cgm and of vreg's own circuits; Zout of each replica-set afb at zero input
* current, then the full load: both sides at the outer level, 0.2 V differential into 50 ohm per side to a
* centre node decoupled by 100 uF. Zout is read at 1 MHz from an AC current into each pad in turn, the far-end
* loads in place: the pad sees Zout || 50 ohm, so Zout = 50 Zm / (50 - Zm). One circuit throughout (no alter
* between operating points), so that each analysis continues from the same converged point. The afb inputs are driven by a floating
* DC current source, a bench stand-in for the ptap currents. cgm and vreg are wired as in spice/tx_cal.sp,
* each on its own supply source so that their power is read apart.
.include header.spice
.include cells.spice
.param zc=13
.include cal_src.inc
Vddr  vddr 0 {vdd}
Xc vdd 0 icgm zt0 zt1 zt2 zt3 zt4 rref vfb vgn vgp cgm
Cw_vfb vfb 0 {0.15f*cfac*wfac}
Xr vddr 0 vfb vdrv vreg
Xp vdrv 0 vgn vgp inp padp afb
Xn vdrv 0 vgn vgp inn padn afb
* AC probe current (1 A, read as ohm), moved between the pads by alter
Izp 0 padp dc 0 ac 0
Izn 0 padn dc 0 ac 0
* input current of the outer level: +Iin into inp, -Iin out of inn
Iin inn inp dc 0
* far end: 50 ohm per side to a decoupled centre node
Rfp padp cm 50
Rfn padn cm 50
Ccm cm 0 100u
.control
* as the lane bench: KLU, and 1 Tohm from every node (at most 0.7 pA), with which the operating point
* converges at every corner
option klu
option rshunt=1e12
* ---- zero input current, no far-end load
op
let ipass = @n.xr.npass[ids]
let pcgm = -i(vdd)*v(vdd)
let pvreg = (-i(vddr)-abs(ipass))*v(vdd)
let err = v(vfb)-v(vdrv)
let head = v(vdd)-v(vdrv)
echo "fig vdrv_v $&v(vdrv)"
echo "fig vfb_v $&v(vfb)"
let err = 1000*err
echo "fig vreg_error_mv $&err"
echo "fig vreg_headroom_v $&head"
echo "fig vgn_v $&v(vgn)"
echo "fig vgp_v $&v(vgp)"
echo "fig rref_v $&v(rref)"
echo "fig p_cgm_w $&pcgm"
echo "fig p_vreg_w $&pvreg"
echo "fig i_afb_q_a $&ipass"
alter izp ac = 1
ac lin 1 1meg 1meg
let zm = mag(v(padp))
let zp = 50*zm/(50-zm)
echo "fig zout_p_ohm $&zp"
alter izp ac = 0
alter izn ac = 1
ac lin 1 1meg 1meg
let zm = mag(v(padn))
let zn = 50*zm/(50-zm)
echo "fig zout_n_ohm $&zn"
alter izn ac = 0
* ---- full load: the outer level, |v(padp) - v(padn)| = 0.2 V into the far-end loads
dc iin 0 4m 20u
let vd = abs(v(padp)-v(padn))
meas dc ifl when vd=0.2 cross=1
set iflv = "$&ifl"
alter iin dc = $iflv
op
let ipass = @n.xr.npass[ids]
let err = v(vfb)-v(vdrv)
let head = v(vdd)-v(vdrv)
let vd = v(padp)-v(padn)
echo "fig iin_outer_a $iflv"
echo "fig vdiff_outer_v $&vd"
echo "fig vdrv_fl_v $&v(vdrv)"
let err = 1000*err
echo "fig vreg_error_fl_mv $&err"
echo "fig vreg_headroom_fl_v $&head"
echo "fig i_afb_fl_a $&ipass"
.endc
.end
