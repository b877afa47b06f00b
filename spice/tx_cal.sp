* tx_cal: the calibration level: cgm (constant-Gm replica loop, R_REF and its trim, start-up, TG gate bias)
* and vreg (the VDRV regulator) wired; ports as in doc/levels.md ("Levels", tx_cal). icgm is pbias's copy of
* the bench IREF (100 uA flowing in); zt<4:0> the R_REF code (13 = x1.000, the nominal code until ztrim
* exists); rref the R_REF node for the ztrim path; vdrv the afb supply; vgn/vgp the afb TG gate bias.
* Budgets: architecture.md, "Blocks" (cgm 0.6 mW at tt; vreg drop <= 50 mV at full load, ss).
.subckt tx_cal vdd vss icgm zt0 zt1 zt2 zt3 zt4 rref vdrv vgn vgp
Xcgm  vdd vss icgm zt0 zt1 zt2 zt3 zt4 rref vfb vgn vgp cgm
Xvreg vdd vss vfb vdrv vreg
.ends tx_cal
