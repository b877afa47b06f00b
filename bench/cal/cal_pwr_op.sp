* operating point of tx_cal with tx_drv, pads, channel and far end: the power-up run's target
.include header.spice
.include cells.spice
.include levels.spice
.include drv_cells.spice
.include drv_bench.spice
.include static_src.spice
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
op
let idrv = i(vsd)
let icgm = i(vsi)
let ical = -i(vddc)
let idd = -i(vddd)
echo "fig vdrv_v $&v(vdrv)"
echo "fig vgn_v $&v(vgn)"
echo "fig rref_v $&v(rref)"
echo "fig i_vdrv_a $&idrv"
echo "fig i_icgm_a $&icgm"
echo "fig i_cal_a $&ical"
echo "fig i_drv_a $&idd"
.endc
.end
