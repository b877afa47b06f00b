* the trim path in place: pbias, cgm and vreg, both afb sides, tx_trim, REXT and bench pads
* supply and IREF (100 uA behind 100 kohm || 1 pF)
Vdd   vdd 0 {vdd}
Iref  0 iref 100u
Riref iref 0 100k
Ciref iref 0 1p

* bias, constant-Gm loop and regulator; ZTRIM mode while ztm is high
Xb vdd 0 iref lt0 lt1 lt2 lt3 lt4 lt5 icgm itp pbias_trim
Xg vdd 0 icgm zt0 zt1 zt2 zt3 zt4 rref vfb vgn vgp ztm cgm_trim
Xr vdd 0 vfb vdrv vreg
Cw_vfb vfb 0 {0.15f*cfac*wfac}

* load VDRV with both afb sides at zero input, 200 fF pads and 50 ohm a side to a decoupled centre
Xap vdrv 0 vgn vgp drp padap afb
Xan vdrv 0 vgn vgp drn padan afb
Xpap padap pad
Xpan padan pad
Rfp padap cm 50
Rfn padan cm 50
Ccm cm 0 100p
Cw_it itp 0 {0.15f*cfac*wfac}

* read the trim current
Vit itp itrim 0

* start Newton near the ZTRIM state, cgm's sources held off (values of tt)
.nodeset v(xg.x1.v1)=0.11 v(vfb)=0.23 v(vdrv)=0.23 v(xg.x1.vc)=0.68 v(xg.x1.g1)=0.12 v(xg.x1.g2)=0.06

* trim path
Xt vdd 0 itrim rref rext padp padn vdrv sel0 sel1 sel2 ph0 ph1 ck
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 out tx_trim
Cout out 0 1f

* REXT behind the IP's pin: 200 fF of pad, 1.000 kohm to ground through an ammeter
Xpx rext pad
Vix rext rx 0
Rext rx 0 1k

* pads held by bench levels through 50 ohm
Vpp ppad 0 0.38
Rpp ppad padp 50
Vpn npad 0 0.18
Rpn npad padn 50

