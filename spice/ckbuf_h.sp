* ckbuf_h: CK2 buffer to the 8 rt2 (architecture.md, "Blocks": 0.1 mW at tt). It also places CK2 at the rt2
* about 0.7 UI (44 ps) later than ckbuf_q places CK4: the rt2 retime on CK4 edges at 0, 2 and 3 UI (mod 4)
* after CK4<0>, and their da/db select edges must keep >= 0.3 UI from those (DR-10), so the CK2 edges belong
* between 0.3 and 1.7 UI after CK4<0> at the rt2 (doc/ser.md). The select must also reach rt2 #0's flop
* before CK4<2> samples it, 2 UI after CK4<0>: at ss_hot that path takes ~0.7 UI, so CK2 must come before
* ~1.3 UI there. The lead grows with the corner's delays (0.43 UI at ff_cold, 0.66 at tt, 1.13 at ss_hot,
* falling edges), so 0.7 UI at tt keeps both ends. Four inverters, non-inverting.
* Sizes: doc/tables/delay_lvt.csv (rows cited as "row n", tt), gates 0.06 fF a fin (doc/tables/gmid_lvt.csv).
.subckt ckbuf_h vdd vss a y
* delay stages: 1-fin inverters, each into 0.6 fF (plus 0.15 fF wire and the next gate, ~0.9 fF): ~10 ps
* each (rows 4 and 5, inv 1/1 into 0.5 fF: 6.7 ps, into 2 fF: 20.6 ps); the capacitors spread with cfac, as
* the wires do
Nd1n n1 a vss vss nmos_lvt l=20n nfin=1
Nd1p n1 a vdd vdd pmos_lvt l=20n nfin=1
Cd1 n1 vss {0.6f*cfac}
Nd2n n2 n1 vss vss nmos_lvt l=20n nfin=1
Nd2p n2 n1 vdd vdd pmos_lvt l=20n nfin=1
Cd2 n2 vss {0.6f*cfac}
Nd3n n3 n2 vss vss nmos_lvt l=20n nfin=1
Nd3p n3 n2 vdd vdd pmos_lvt l=20n nfin=1
Cd3 n3 vss {0.6f*cfac}
* output stage: 8 rt2 ck2 pins (11 gate fins each, 5.3 fF) + the 2 fF route, ~7.5 fF
* (row 30, inv 4/5 into 5 fF: 12.4 ps, 15.5 ps edge)
Non y n3 vss vss nmos_lvt l=20n nfin=4
Nop y n3 vdd vdd pmos_lvt l=20n nfin=5
* wire loads (architecture.md): 0.15 fF on each local net, 2.0 fF route to the 8 rt2 on y
Cw_n1 n1 vss {0.15f*cfac*wfac}
Cw_n2 n2 vss {0.15f*cfac*wfac}
Cw_n3 n3 vss {0.15f*cfac*wfac}
Cw_y y vss {2.0f*cfac*wfac}
.ends ckbuf_h
