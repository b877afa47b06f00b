* tx_drv: the current-summing pre-driver with DFC and the AFB driver, one lane (doc/levels.md, Levels;
* architecture.md, "Driver, impedance and levels"): six ptap (MSB/LSB x pre/main/post) summed at drvp/drvn,
* pbias (unit currents, level trim, the icgm copy), and two afb driving padp/padn from VDRV.
* Signs: a main tap with d high steers its units into drvn (padn falls, padp rises), so with FFE off
* (main 64, pre 0, post 0) level 3 (m = l = 1) gives the most positive v(padp) - v(padn); pre and post steer
* the other way (op on drvp), the sign opposite to main. MSB slices take bpm/bnm (unit 2 I), LSB slices
* bpl/bnl (unit I with the level trim), all with the cascode gate vcp. pre has 3 code bits and post 5: their
* ptap bits above are tied to vss and their cells carry only the groups they can use (ng = 3, 5; main 7).
* The main cells (se = vdd, sk = 1) sink each slice's half-current from both sides (pre + main + post = 64).
.subckt tx_drv vdd vss vdrv vgn vgp iref icgm mpre mpreb mmain mmainb mpost mpostb lpre lpreb lmain lmainb
+ lpost lpostb pre0 pre1 pre2 main0 main1 main2 main3 main4 main5 main6 post0 post1 post2 post3 post4
+ lt0 lt1 lt2 lt3 lt4 lt5 padp padn itrim
Xbias vdd vss iref lt0 lt1 lt2 lt3 lt4 lt5 bpm bnm bpl bnl vcp bcn icgm itrim pbias
* MSB slice (weight 2)
Xmpre  vdd vss mpre  mpreb  pre0 pre1 pre2 vss vss vss vss vss bpm vcp bnm bcn drvp drvn ptap ng=3 sk=0
Xmmain vdd vss mmain mmainb main0 main1 main2 main3 main4 main5 main6 vdd bpm vcp bnm bcn drvn drvp ptap ng=7 sk=1
Xmpost vdd vss mpost mpostb post0 post1 post2 post3 post4 vss vss vss bpm vcp bnm bcn drvp drvn ptap ng=5 sk=0
* LSB slice (weight 1)
Xlpre  vdd vss lpre  lpreb  pre0 pre1 pre2 vss vss vss vss vss bpl vcp bnl bcn drvp drvn ptap ng=3 sk=0
Xlmain vdd vss lmain lmainb main0 main1 main2 main3 main4 main5 main6 vdd bpl vcp bnl bcn drvn drvp ptap ng=7 sk=1
Xlpost vdd vss lpost lpostb post0 post1 post2 post3 post4 vss vss vss bpl vcp bnl bcn drvp drvn ptap ng=5 sk=0
* the driver, one afb a side
Xafbp vdrv vss vgn vgp drvp padp afb
Xafbn vdrv vss vgn vgp drvn padn afb
.ends tx_drv
