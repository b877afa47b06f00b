* afb: active-feedback inverter driver, one side
.subckt afb vdrv vss vgn vgp in out

* inverter
* 376 + 550 fins reach 50 ohm at VDRV 0.54 V (ss_hot) and 0.58 V (ss_cold), inside the 0.52-0.60 V window.
* The p-heavy ratio lifts the trip point, and with it drvin, about 10 mV above VDRV/2 for the tap sinks.
* The weak-inversion pair's gm rises with load current, and the source resistors cap that rise.
Nmn out in sn vss nmos_lvt l=20n nfin=8 nf=47
Nmp out in sp vdrv pmos_lvt l=20n nfin=10 nf=55
Rsn sn vss {9.4*rfac}
Rsp vdrv sp {9.4*rfac}

* feedback transmission gate
* 44 + 72 fins with vgn near VDRV and vgp at vss. A weaker gate gives more swing a tap unit and a larger
* R_F x C at drvin, which costs return loss at the inner levels.
Nfn in vgn out vss nmos_lvt l=20n nfin=4 nf=11
Nfp in vgp out vdrv pmos_lvt l=20n nfin=4 nf=18

* wire loads
* The input carries the drvin summing route (5 fF) and the output the route to the pad (5 fF).
Cw_in  in  vss {5f*cfac*wfac}
Cw_sn  sn  vss {0.15f*cfac*wfac}
Cw_sp  sp  vss {0.15f*cfac*wfac}
Cw_out out vss {5f*cfac*wfac}
.ends afb
