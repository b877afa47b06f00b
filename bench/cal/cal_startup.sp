* tx_cal start-up from a 100 ns supply ramp
.include header.spice
.include cells.spice
.include levels.spice
.param zc=13
Vdd   vdd 0 PWL(0 0 100n {vdd})
Iicgm 0 icgm PWL(0 0 100n 100u)
Ricgm icgm 0 100k
Cicgm icgm 0 1p
Vzt0  zt0 0 PWL(0 0 100n {vdd*(floor(zc/1)-2*floor(zc/2))})
Vzt1  zt1 0 PWL(0 0 100n {vdd*(floor(zc/2)-2*floor(zc/4))})
Vzt2  zt2 0 PWL(0 0 100n {vdd*(floor(zc/4)-2*floor(zc/8))})
Vzt3  zt3 0 PWL(0 0 100n {vdd*(floor(zc/8)-2*floor(zc/16))})
Vzt4  zt4 0 PWL(0 0 100n {vdd*(floor(zc/16)-2*floor(zc/32))})
Vztm  ztm 0 0
Vmm   mmain  0 0
Vmmb  mmainb 0 PWL(0 0 100n {vdd})
Vlm   lmain  0 0
Vlmb  lmainb 0 PWL(0 0 100n {vdd})
X1 vdd 0 icgm zt0 zt1 zt2 zt3 zt4 rref vdrv vgn vgp ztm mmain mmainb lmain lmainb tx_cal
Xp vdrv 0 vgn vgp inp padp afb
Xn vdrv 0 vgn vgp inn padn afb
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
