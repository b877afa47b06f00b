* tx_lane: whole transmitter lane
.subckt tx_lane vdd vss ck2 ck4_0 ck4_1 ck4_2 ck4_3 m0 m1 m2 m3 m4 m5 m6 m7 l0 l1 l2 l3 l4 l5 l6 l7
+ iref rref rext pre0 pre1 pre2 main0 main1 main2 main3 main4 main5 main6 post0 post1 post2 post3 post4
+ lt0 lt1 lt2 lt3 lt4 lt5 zt0 zt1 zt2 zt3 zt4 ztm sel0 sel1 sel2 ph0 ph1 cmp_ck
+ ldac0 ldac1 ldac2 ldac3 ldac4 ldac5 ldac6 ldac7 ldac8 ldac9 ldac10 cmp padp padn vdrv

* serialiser
Xser vdd vss ck2 ck4_0 ck4_1 ck4_2 ck4_3 m0 m1 m2 m3 m4 m5 m6 m7 l0 l1 l2 l3 l4 l5 l6 l7
+ mpre mpreb mmain mmainb mpost mpostb lpre lpreb lmain lmainb lpost lpostb tx_ser

* pre-driver and driver
Xdrv vdd vss vdrv vgn vgp iref icgm mpre mpreb mmain mmainb mpost mpostb lpre lpreb lmain lmainb lpost lpostb
+ pre0 pre1 pre2 main0 main1 main2 main3 main4 main5 main6 post0 post1 post2 post3 post4
+ lt0 lt1 lt2 lt3 lt4 lt5 padp padn itrim tx_drv

* calibration and the VDRV dummy load
Xcal vdd vss icgm zt0 zt1 zt2 zt3 zt4 rref vdrv vgn vgp ztm mmain mmainb lmain lmainb tx_cal

* trim path
Xtrim vdd vss itrim rref rext padp padn vdrv sel0 sel1 sel2 ph0 ph1 cmp_ck
+ ldac0 ldac1 ldac2 ldac3 ldac4 ldac5 ldac6 ldac7 ldac8 ldac9 ldac10 cmp tx_trim
.ends tx_lane
