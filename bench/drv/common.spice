* Driver benches: the bench around tx_drv (bench/drv/*.sp include this after header, cells and tx_drv).
* Supplies: vdd from the corner; VDRV and the TG gates from bench supplies standing for tx_cal (vdrv.spice,
* written by vdrv.sp: the VDRV at which one afb's static Zout is 50 ohm), 0.1 ohm each.
* IREF: 100 uA behind 100 kohm || 1 pF (architecture.md, bench side). icgm: an NMOS diode of 64 fins stands
* for tx_cal's icgm pin. Far end: 50 ohm per side to a centre decoupled by 10 pF; 200 fF pads at both pins.
* Data and code lines: static bench levels (0 V or vdd) through 100 ohm; the cases alter them.
.include vdrv.spice
Vdd vdd 0 {vdd}
Vdrv vdrvs 0 {vdrv_b}
Rdrv vdrvs vdrv 0.1
Vgn vgns 0 {vgn_b}
Rgn vgns vgn 0.1
Vgp vgps 0 {vgp_b}
Rgp vgps vgp 0.1
Iref 0 iref 100u
Riref iref 0 100k
Ciref iref 0 1p
Nicgm icgm icgm 0 0 nmos_lvt l=20n nfin=4 nf=16
Nitrim itrim itrim 0 0 nmos_lvt l=20n nfin=4 nf=16
Xdrv vdd 0 vdrv vgn vgp iref icgm mpre mpreb mmain mmainb mpost mpostb lpre lpreb lmain lmainb lpost lpostb
+ pre0 pre1 pre2 main0 main1 main2 main3 main4 main5 main6 post0 post1 post2 post3 post4
+ lt0 lt1 lt2 lt3 lt4 lt5 padp padn itrim tx_drv
Xpadp padp pad
Xpadn padn pad
Rtp padp ctr 50
Rtn padn ctr 50
Cctr ctr 0 10p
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
* injection for the static output impedance (10 uA into one pad at a time)
Izp 0 padp 0
Izn 0 padn 0
.options klu
