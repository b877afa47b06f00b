* VDRV ripple under a 31-symbol outer-level run, tx_cal with tx_drv, pads, channel and far end
.include header.spice
.include cells.spice
.include levels.spice
.include drv_cells.spice
.include drv_bench.spice
.include run31_src.spice
.include ns_xcal.spice

* supply the levels and IREF (100 uA behind 100 kohm || 1 pF)
Vddc vddc 0 {vdd}
Vddd vddd 0 {vdd}
Vddl vddl 0 {vdd}
Iref 0 iref 100u
Riref iref 0 100k
Ciref iref 0 1p

.control
option klu
option rshunt=1e12
save all @n.xcal.xdld.nsi[ids]
tran 1p 7.5n 0 2p
let tstop = time[length(time)-1]
echo "fig tstop_s $&tstop"

* measure from 0.2 ns after the data starts, the outer run from 2.5 to 4.44 ns
meas tran vmax max v(vdrv) from=1.2n to=7.4n
meas tran vmin min v(vdrv) from=1.2n to=7.4n
meas tran vavg avg v(vdrv) from=1.2n to=7.4n
meas tran iout avg i(vsd) from=2.7n to=4.4n
meas tran iinn avg i(vsd) from=4.6n to=6.3n
let iload = i(vsd) + @n.xcal.xdld.nsi[ids]
meas tran ilout avg iload from=2.7n to=4.4n
meas tran ilinn avg iload from=4.6n to=6.3n
let vpp = vmax - vmin
let dia = iout - iinn
let dil = ilout - ilinn
echo "fig vdrv_pp_v $&vpp"
echo "fig vdrv_avg_v $&vavg"
echo "fig di_afb_a $&dia"
echo "fig di_vdrv_a $&dil"
wrdata run31_wave.txt v(vdrv)
.endc
.end
