* cal_ripple: VDRV under data. tx_cal with both afb sides driven through the four levels at 16 GBd by a
* fixed-seed random symbol sequence (ripple_src.spice, written by cal.py: the floating input current source
* steps between -Iouter, -Iouter/3, +Iouter/3 and +Iouter with 10 ps edges, a bench stand-in for the ptap
* currents), pads of 200 fF and 50 ohm per side to a decoupled centre node. Prints VDRV's peak-to-peak and
* mean over the 256 symbols that follow 2 ns of a DC level at the data's mean load, and the stop time.
.include header.spice
.include cells.spice
.include levels.spice
.param zc=13
.include cal_src.inc
X1 vdd 0 icgm zt0 zt1 zt2 zt3 zt4 rref vdrv vgn vgp tx_cal
Xp vdrv 0 vgn vgp inp padp afb
Xn vdrv 0 vgn vgp inn padn afb
* the outer level's input current (cal.py sets it from cal_dc.sp)
.param iout=1m
.include ripple_src.spice
Cpp padp 0 {200f*cfac}
Cpn padn 0 {200f*cfac}
Rfp padp cm 50
Rfn padn cm 50
Ccm cm 0 1u
.control
* as the lane bench: KLU, and 1 Tohm from every node (at most 0.7 pA), with which the operating point
* converges at every corner
option klu
option rshunt=1e12
tran 1p 18n 0 2p
let tstop = time[length(time)-1]
echo "fig tstop_s $&tstop"
meas tran vmax max v(vdrv) from=2n to=18n
meas tran vmin min v(vdrv) from=2n to=18n
meas tran vavg avg v(vdrv) from=2n to=18n
meas tran vfbavg avg v(x1.vfb) from=2n to=18n
let vpp = vmax - vmin
echo "fig vdrv_pp_v $&vpp"
echo "fig vdrv_avg_v $&vavg"
echo "fig vfb_avg_v $&vfbavg"
.endc
.end
