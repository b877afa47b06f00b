* afb: active-feedback (AFB) inverter driver, one side of the pseudo-differential pair. Current in at `in`
* (the summing node drvin of the ptap cells), voltage out at `out` (the pad). Zout ~ (1/gm)(g'mp/g'mn) with
* gm = gmn + gmp of the inverter (the dissertation cited in the README, ch. 3.3.2, eq. 3.12 and 3.16).
* Budget: architecture.md, "Blocks" (both sides 3.5 mW from vdd at tt) and "Driver, impedance and levels".
* For the constant-Gm replica (cgm, >= afb/4): inverter Nmn 480 fins, Nmp 600 fins, each with a
* source resistor of 8 ohm x rfac; feedback TG Nfn 48 fins (gate vgn), Nfp 80 fins (gate vgp).
* Intended bias: VDRV for Zout 50 ohm at zero input current: 0.51 V tt, 0.51 V ss_hot, 0.56 V ss_cold,
* 0.51 V ff_cold; vgn = VDRV, vgp = vss (the original's choice); see doc/drv.md for Zout against vgn/vgp.
.subckt afb vdrv vss vgn vgp in out
* inverter: gm ~ 20 mS at VDRV 0.56 V, ss_cold (doc/tables/gmid_lvt.csv rows nmos_lvt,ss_cold,0.300,0.280:
* 24 uS/fin, gm/ID 30; pmos_lvt,ss_cold,0.300,0.280: 17 uS/fin) with the degeneration below: 480 + 600 fins;
* n:p = 4:5 puts the trip point at VDRV/2 (PMOS ~25 % weaker a fin at |vgs| 0.26-0.28 V, tt and ss_cold).
* Quiescent current 0.4 mA a side at tt (gm/ID ~ 23-27, weak inversion: VDRV/2 sits at Vth)
Nmn out in sn vss nmos_lvt l=20n nfin=8 nf=60
Nmp out in sp vdrv pmos_lvt l=20n nfin=10 nf=60
* source degeneration: 8 ohm (0.08/gm of one device, 10 mS, at the quiescent point) caps the gm rise of the
* weak-inversion class-AB pair at the outer levels (Zout flatness over the four levels)
Rsn sn vss {8*rfac}
Rsp vdrv sp {8*rfac}
* feedback TG, gates at vgn = VDRV and vgp = 0: |vgs| ~ VDRV/2, weak inversion, saturates at large input
* current (the AFB's swing gain, and K = g'mn/g'mp < 1 there lifts Zout where the inverter's gm grows);
* R_F = 0.42 kohm at zero current, R_F x C(afb gates) = 17 ps at tt (bench/drv/vdrv.sp; DR-4 asks 10 ps);
* p:n = 80:48 fins balances the Zout tilt between positive and negative levels at tt (eq. 3.12 vs 3.16)
Nfn in vgn out vss nmos_lvt l=20n nfin=4 nf=12
Nfp in vgp out vdrv pmos_lvt l=20n nfin=4 nf=20
* wire loads (architecture.md, "Benches"): local nets, the route to the pad
Cw_in  in  vss {0.15f*cfac*wfac}
Cw_sn  sn  vss {0.15f*cfac*wfac}
Cw_sp  sp  vss {0.15f*cfac*wfac}
Cw_out out vss {5f*cfac*wfac}
.ends afb
