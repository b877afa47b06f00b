* power-up of tx_cal with tx_drv, pads, channel and far end from a 1 us supply ramp, nothing pre-set
.include header.spice
.include cells.spice
.include levels.spice
.include drv_cells.spice
.include drv_bench.spice
.include static_src.spice

* ramp the supplies, the logic level and IREF together from zero; the run starts from the operating point
* with every source at zero, so no node is pre-set
Vddc vddc 0 PWL(0 0 1u {vdd})
Vddd vddd 0 PWL(0 0 1u {vdd})
Vddl vddl 0 PWL(0 0 1u {vdd})
Iref 0 iref PWL(0 0 1u 100u)
Riref iref 0 100k
Ciref iref 0 1p

.option method=gear maxord=2

.control
option klu
option rshunt=1e12
tran 2n 2u 0 5n
let tstop = time[length(time)-1]
echo "fig tstop_s $&tstop"

* average the last 0.2 us
meas tran end_vdrv avg v(vdrv) from=1.8u to=2u
meas tran end_vgn avg v(vgn) from=1.8u to=2u
meas tran end_rref avg v(rref) from=1.8u to=2u
meas tran end_idrv avg i(vsd) from=1.8u to=2u
meas tran end_icgm avg i(vsi) from=1.8u to=2u
meas tran end_ical avg i(vddc) from=1.8u to=2u
meas tran end_idd avg i(vddd) from=1.8u to=2u
let end_ical = -end_ical
let end_idd = -end_idd
echo "fig vdrv_v $&end_vdrv"
echo "fig vgn_v $&end_vgn"
echo "fig rref_v $&end_rref"
echo "fig i_vdrv_a $&end_idrv"
echo "fig i_icgm_a $&end_icgm"
echo "fig i_cal_a $&end_ical"
echo "fig i_drv_a $&end_idd"

* find when VDRV last entered 1 % of the operating point's value (set by cal.py)
let vdrv_op = 0.55
let dev = abs(v(vdrv)/vdrv_op - 1)
meas tran tset when dev=0.01 cross=last
echo "fig t_settle_s $&tset"
wrdata cal_powerup_wave.txt v(vdrv) v(vgn) v(vddc)
.endc
.end
