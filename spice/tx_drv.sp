* tx_drv: current-summing pre-driver and AFB driver, one lane
.subckt tx_drv vdd vss vdrv vgn vgp iref icgm mpre mpreb mmain mmainb mpost mpostb lpre lpreb lmain lmainb
+ lpost lpostb pre0 pre1 pre2 main0 main1 main2 main3 main4 main5 main6 post0 post1 post2 post3 post4
+ lt0 lt1 lt2 lt3 lt4 lt5 padp padn itrim

* bias
Xbias vdd vss iref lt0 lt1 lt2 lt3 lt4 lt5 bpm bnm bpl bnl vcp bcn icgm itrim pbias

* MSB slice, weight 2
* Main steers d-high units into drvn (padn falls), pre and post into drvp. Only the main taps sink the
* slice's half-current (se high), and pre and post carry only the code groups they can use.
Xmpre  vdd vss mpre  mpreb  pre0 pre1 pre2 vss vss vss vss vss bpm vcp bnm bcn drvp drvn ptap ng=3 sk=0
Xmmain vdd vss mmain mmainb main0 main1 main2 main3 main4 main5 main6 vdd bpm vcp bnm bcn drvn drvp ptap ng=7 sk=1
Xmpost vdd vss mpost mpostb post0 post1 post2 post3 post4 vss vss vss bpm vcp bnm bcn drvp drvn ptap ng=5 sk=0

* LSB slice, weight 1
Xlpre  vdd vss lpre  lpreb  pre0 pre1 pre2 vss vss vss vss vss bpl vcp bnl bcn drvp drvn ptap ng=3 sk=0
Xlmain vdd vss lmain lmainb main0 main1 main2 main3 main4 main5 main6 vdd bpl vcp bnl bcn drvn drvp ptap ng=7 sk=1
Xlpost vdd vss lpost lpostb post0 post1 post2 post3 post4 vss vss vss bpl vcp bnl bcn drvp drvn ptap ng=5 sk=0

* driver, one afb a side
Xafbp vdrv vss vgn vgp drvp padp afb
Xafbn vdrv vss vgn vgp drvn padn afb
.ends tx_drv
