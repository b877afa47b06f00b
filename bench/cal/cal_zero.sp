* tx_cal released from the loop's zero state at full supply
.include header.spice
.include cells.spice
.include levels.spice
.param zc=13
.param lv=0
.include cal_src.inc
X1 vdd 0 icgm zt0 zt1 zt2 zt3 zt4 rref vdrv vgn vgp ztm mmain mmainb lmain lmainb tx_cal
Xp vdrv 0 vgn vgp inp padp afb
Xn vdrv 0 vgn vgp inn padn afb
.ic v(x1.xcgm.vc)={vdd} v(x1.vfb)=0 v(x1.xcgm.v1)=0 v(vdrv)=0
.option method=gear maxord=1
.control
* as the lane bench: KLU, and 1 Tohm from every node (at most 0.7 pA), with which the operating point
* converges at every corner
option klu
option rshunt=1e12
tran 1n 10u 0 0.5n
let tstop = time[length(time)-1]
echo "fig tstop_s $&tstop"
meas tran vend find v(vdrv) at=9.99u
let dev = abs(v(vdrv)-vend)
meas tran tset when dev=2m cross=last
meas tran vpk max v(vdrv)
meas tran stpk max v(x1.xcgm.st)
meas tran vgnend find v(vgn) at=9.99u
echo "fig vdrv_end_v $&vend"
echo "fig t_settle_s $&tset"
echo "fig vdrv_peak_v $&vpk"
echo "fig st_peak_v $&stpk"
echo "fig vgn_end_v $&vgnend"
.endc
.end
