* vreg drop at 7 mA
.include header.spice
.include cells.spice
Vdd  vdd 0 {vdd}
Vref vref 0 PWL(0 0.40 1u 0.40 31u {vdd+0.1})
Xr vdd 0 vref vdrv vreg
Iload vdrv 0 7m
.control
* 1 Tohm from every node (at most 0.7 pA); the Sparse solver (KLU loses this operating point at ff_cold)
option rshunt=1e12
tran 5n 31u 0 5n
let tstop = time[length(time)-1]
echo "fig tstop_s $&tstop"
meas tran vdmax max v(vdrv) from=1u to=31u
let drop = v(vdd)[0] - vdmax
let err = v(vref)-v(vdrv)
meas tran t2mv when err=2m cross=1
meas tran vr2mv find v(vref) at=t2mv
echo "fig vdrv_max_v $&vdmax"
echo "fig drop_7ma_v $&drop"
echo "fig vref_2mv_v $&vr2mv"
.endc
.end
