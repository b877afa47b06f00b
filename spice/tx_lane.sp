* tx_lane: the whole transmitter lane, the three levels of the levels note wired together: tx_ser (clock
* buffers, retimers, quarter-rate muxes), tx_drv (current-summing pre-driver with DFC, AFB driver) and tx_cal
* (constant-Gm bias, TG gate bias, VDRV regulator). Its bench-facing ports are the lane bench's: supply, the
* bench clocks, the 16 CK2 lines from the logic's flops, IREF, R_REF's node, the static codes, the pads, and
* VDRV for measurement. Blocks and budgets: architecture.md, "Blocks"; the driver: the dissertation cited in
* the README, ch. 3.3.2 and 4.3.
.subckt tx_lane vdd vss ck2 ck4_0 ck4_1 ck4_2 ck4_3 m0 m1 m2 m3 m4 m5 m6 m7 l0 l1 l2 l3 l4 l5 l6 l7
+ iref rref pre0 pre1 pre2 main0 main1 main2 main3 main4 main5 main6 post0 post1 post2 post3 post4
+ lt0 lt1 lt2 lt3 lt4 lt5 zt0 zt1 zt2 zt3 zt4 padp padn vdrv
Xser vdd vss ck2 ck4_0 ck4_1 ck4_2 ck4_3 m0 m1 m2 m3 m4 m5 m6 m7 l0 l1 l2 l3 l4 l5 l6 l7
+ mpre mpreb mmain mmainb mpost mpostb lpre lpreb lmain lmainb lpost lpostb tx_ser
Xdrv vdd vss vdrv vgn vgp iref icgm mpre mpreb mmain mmainb mpost mpostb lpre lpreb lmain lmainb lpost lpostb
+ pre0 pre1 pre2 main0 main1 main2 main3 main4 main5 main6 post0 post1 post2 post3 post4
+ lt0 lt1 lt2 lt3 lt4 lt5 padp padn tx_drv
Xcal vdd vss icgm zt0 zt1 zt2 zt3 zt4 rref vdrv vgn vgp tx_cal
* wire loads of the routes between the levels are on the cells that drive them (mux4q q/qb 0.5 fF to ptap,
* pbias icgm and cgm vgn/vgp 0.15 fF, afb out 5 fF to the pad); the logic -> rt2 lines (2.0 fF) are the bench's
.ends tx_lane
