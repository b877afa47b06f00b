* tx_cal: calibration level
.subckt tx_cal vdd vss icgm zt0 zt1 zt2 zt3 zt4 rref vdrv vgn vgp ztm mmain mmainb lmain lmainb
Xcgm  vdd vss icgm zt0 zt1 zt2 zt3 zt4 rref vfb vgn vgp ztm cgm
Xvreg vdd vss vfb vdrv vreg
Xdld  vdd vss vdrv icgm mmain mmainb lmain lmainb dload
.ends tx_cal
