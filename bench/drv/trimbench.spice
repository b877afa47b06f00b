* The bench of trim.sp and rlcodes.sp: tx_drv with cgm and vreg, pads and far end
* supplies and IREF
Vdd vdd 0 {vdd}
Iref 0 iref 100u
Riref iref 0 100k
Ciref iref 0 1p

* driver, VDRV and its bias
Xdrv vdd 0 vdrv vgn vgp iref icgm mpre mpreb mmain mmainb mpost mpostb lpre lpreb lmain lmainb lpost lpostb
+ pre0 pre1 pre2 main0 main1 main2 main3 main4 main5 main6 post0 post1 post2 post3 post4
+ lt0 lt1 lt2 lt3 lt4 lt5 padp padn itrim tx_drv
Xcgm vdd 0 icgm zt0 zt1 zt2 zt3 zt4 rref vfb vgn vgp ztm cgm
Xvreg vdd 0 vfb vdrv vreg

* trim current path, off
* Rtr can steer itrim into rref (ztm high), Rtd holds it in a diode load while the loop runs.
Vtr itrim trm 0
Rtr trm rref 1e12
Rtd trm tdl 1m
Ntdl tdl tdl 0 0 nmos_lvt l=20n nfin=4 nf=16
Vztm ztm 0 0
Vzt0 zt0 0 {vdd*(floor(zt_code/1)-2*floor(zt_code/2))}
Vzt1 zt1 0 {vdd*(floor(zt_code/2)-2*floor(zt_code/4))}
Vzt2 zt2 0 {vdd*(floor(zt_code/4)-2*floor(zt_code/8))}
Vzt3 zt3 0 {vdd*(floor(zt_code/8)-2*floor(zt_code/16))}
Vzt4 zt4 0 {vdd*(floor(zt_code/16)-2*floor(zt_code/32))}

* pads and far end
* The far end hangs on 1 mH, so it loads the pads at DC and not in the return-loss sweep.
Xpadp padp pad
Xpadn padn pad
Rtp padp tp 50
Ltp tp ctr 1m
Rtn padn tn 50
Ltn tn ctr 1m
Cctr ctr 0 10p
Izp 0 padp dc 0 ac 0
Izn 0 padn dc 0 ac 0

* data lines: true and complement of each tap, MSB (m) and LSB (l)
Vmpre  smpre  0 0
Vmpreb smpreb 0 {vdd}
Vmmain  smmain  0 0
Vmmainb smmainb 0 {vdd}
Vmpost  smpost  0 0
Vmpostb smpostb 0 {vdd}
Vlpre  slpre  0 0
Vlpreb slpreb 0 {vdd}
Vlmain  slmain  0 0
Vlmainb slmainb 0 {vdd}
Vlpost  slpost  0 0
Vlpostb slpostb 0 {vdd}
Rmpre  smpre  mpre  100
Rmpreb smpreb mpreb 100
Rmmain  smmain  mmain  100
Rmmainb smmainb mmainb 100
Rmpost  smpost  mpost  100
Rmpostb smpostb mpostb 100
Rlpre  slpre  lpre  100
Rlpreb slpreb lpreb 100
Rlmain  slmain  lmain  100
Rlmainb slmainb lmainb 100
Rlpost  slpost  lpost  100
Rlpostb slpostb lpostb 100
* codes: FFE off (main 64 = main6), level trim at its 0 % code (lt_zero = 44 = lt5 lt3 lt2)
Vpre0 pre0 0 0
Vpre1 pre1 0 0
Vpre2 pre2 0 0
Vmain0 main0 0 0
Vmain1 main1 0 0
Vmain2 main2 0 0
Vmain3 main3 0 0
Vmain4 main4 0 0
Vmain5 main5 0 0
Vmain6 main6 0 {vdd}
Vpost0 post0 0 0
Vpost1 post1 0 0
Vpost2 post2 0 0
Vpost3 post3 0 0
Vpost4 post4 0 0
Vlt0 lt0 0 0
Vlt1 lt1 0 0
Vlt2 lt2 0 0
Vlt3 lt3 0 0
Vlt4 lt4 0 0
Vlt5 lt5 0 {vdd}

* starting point near lock for Newton (bench side)
.nodeset v(xcgm.vfb)=0.55 v(vdrv)=0.55 v(xcgm.v1)=0.55 v(xcgm.vc)=0.4 v(xcgm.g1)=0.27 v(xcgm.g2)=0.33
+ v(xcgm.vgn)=0.55 v(xcgm.g3)=0.27

