* tx_cal stand-in (behavioural, bench only): the calibration level's ports as in the levels note (Levels,
* tx_cal), the function of cgm and vreg without their transistors. Used by the lane bench only when asked for
* (bench/lane.py --standin tx_cal); never in the sign-off lane.
* VDRV: a linear pass device of 1 S transconductance from vdd (no clamp, so one operating point), regulating
* to 0.55 V with 20 pF of bypass (20 ps); vgn/vgp at the rails (TG fully on); R_REF 1 kohm at rref; icgm sunk
* by a resistor standing for the replica's NMOS diode. zt<4:0>, ztm and the dummy load's data lines are not used.
.subckt tx_cal vdd vss icgm zt0 zt1 zt2 zt3 zt4 rref vdrv vgn vgp ztm mmain mmainb lmain lmainb
Ricgm icgm vss 3.5k
Rref rref vss 1k
Bpass vdd vdrv I=1.0*(0.55-v(vdrv))
Cbyp vdrv vss 20p
Rgn vdd vgn 1k
Rgp vgp vss 1k
.ends tx_cal
