* tx_cal operating point, Zout at zero input and the outer level
.include header.spice
.include cells.spice
.param zc=13
.param lv=0
.include cal_src.inc
.include ns_xc.spice
Vddr  vddr 0 {vdd}
Xc vdd 0 icgm zt0 zt1 zt2 zt3 zt4 rref vfb vgn vgp ztm cgm
Cw_vfb vfb 0 {0.15f*cfac*wfac}
Xr vddr 0 vfb vdrv vreg
Xp vdrv 0 vgn vgp inp padp afb
Xn vdrv 0 vgn vgp inn padn afb
* AC probe current (1 A, read as ohm), moved between the pads by alter
Izp 0 padp dc 0 ac 0
Izn 0 padn dc 0 ac 0
* input current: 0 for the operating point and the AC reads, then a ramp of 1.5 mA in 10 us for the outer level
* (+Iin into inp, -Iin out of inn)
Iin inn inp PWL(0 0 1u 0 11u 1.5m 12u 1.5m)
* far end: 50 ohm per side to a decoupled centre node
Rfp padp cm 50
Rfn padn cm 50
Ccm cm 0 100u
.control
* as the lane bench: KLU, and 1 Tohm from every node (at most 0.7 pA), with which the operating point
* converges at every corner
option klu
option rshunt=1e12
save all @n.xr.npass[ids]
* ---- zero input current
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
* ---- full load: the input current ramps from 0 to 1.5 mA in 10 us (slow next to both loops: each point is
* a settled one), continuing from the operating point; the outer level is where |v(padp) - v(padn)| = 0.2 V
tran 2n 12u 0 2n
let vd = abs(v(padp)-v(padn))
meas tran tfl when vd=0.2 cross=1
let ifl = 1.5m*(tfl-1u)/10u
meas tran vdrvfl find v(vdrv) at=tfl
meas tran vfbfl find v(vfb) at=tfl
meas tran vdfl find v(padp) at=tfl
meas tran vdfl2 find v(padn) at=tfl
meas tran ipfl find @n.xr.npass[ids] at=tfl
let vd = vdfl - vdfl2
let err = 1000*(vfbfl-vdrvfl)
let head = v(vdd)[0]-vdrvfl
echo "fig iin_outer_a $&ifl"
echo "fig vdiff_outer_v $&vd"
echo "fig vdrv_fl_v $&vdrvfl"
echo "fig vreg_error_fl_mv $&err"
echo "fig vreg_headroom_fl_v $&head"
echo "fig i_afb_fl_a $&ipfl"
.endc
.end
