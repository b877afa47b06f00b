* tx_drv stand-in (behavioural, bench only): the pre-driver and driver's ports as in the levels note (Levels,
* tx_drv), the function of ptap x6, pbias and afb x2 without their transistors. Used by the lane bench only when
* asked for (bench/lane.py --standin tx_drv); never in the sign-off lane.
* Function (architecture.md, Driver, impedance and levels): I_in = sum of tap currents, MSB unit 2, LSB unit 1,
* pre and post with the sign opposite to main; each side a Thevenin source of 50 ohm around VDRV/2 whose
* open-circuit swing is +-0.2 V at the FFE-off outer level (|I_in| = 3*64 units), i.e. 0.40 Vppd into 100 ohm.
* A 10 ps pole stands for the summing node. lt<5:0> and vgn/vgp are not used; the driver's supply current is a
* fixed 100 ohm load on VDRV (about 5 mA, the driver's budget).
.subckt tx_drv vdd vss vdrv vgn vgp iref icgm mpre mpreb mmain mmainb mpost mpostb lpre lpreb lmain lmainb
+ lpost lpostb pre0 pre1 pre2 main0 main1 main2 main3 main4 main5 main6 post0 post1 post2 post3 post4
+ lt0 lt1 lt2 lt3 lt4 lt5 padp padn itrim
* IREF sink (an NMOS diode at about 0.35 V), and the copy sourced into tx_cal's icgm
Riref iref vss 3.5k
Iicgm vdd icgm 100u
* the trim current sourced into tx_trim's itrim
Iitrim vdd itrim 100u
* codes, 0 V / vdd bits, bit 0 the LSB
Bpre cpre vss V=u(v(pre0)-v(vdd)/2)+2*u(v(pre1)-v(vdd)/2)+4*u(v(pre2)-v(vdd)/2)
Bmain cmain vss V=u(v(main0)-v(vdd)/2)+2*u(v(main1)-v(vdd)/2)+4*u(v(main2)-v(vdd)/2)+8*u(v(main3)-v(vdd)/2)
+ +16*u(v(main4)-v(vdd)/2)+32*u(v(main5)-v(vdd)/2)+64*u(v(main6)-v(vdd)/2)
Bpost cpost vss V=u(v(post0)-v(vdd)/2)+2*u(v(post1)-v(vdd)/2)+4*u(v(post2)-v(vdd)/2)+8*u(v(post3)-v(vdd)/2)
+ +16*u(v(post4)-v(vdd)/2)
* summed input current in units of the FFE-off outer level (-1..1); data sign (true - complement)/vdd
Bsum x vss V=(2*(v(cmain)*(v(mmain)-v(mmainb)) - v(cpre)*(v(mpre)-v(mpreb)) - v(cpost)*(v(mpost)-v(mpostb)))
+ + (v(cmain)*(v(lmain)-v(lmainb)) - v(cpre)*(v(lpre)-v(lpreb)) - v(cpost)*(v(lpost)-v(lpostb))))/(192*max(v(vdd),0.1))
Rx x xf 1k
Cx xf vss 10f
* the two sides, 50 ohm each, centred on VDRV/2
Bp op vss V=v(vdrv)/2+0.2*v(xf)
Bn on vss V=v(vdrv)/2-0.2*v(xf)
Rop op padp 50
Ron on padn 50
Rload vdrv vss 100
.ends tx_drv
