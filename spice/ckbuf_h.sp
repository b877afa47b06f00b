* ckbuf_h: CK2 buffer
.subckt ckbuf_h vdd vss a y

* delay CK2 about 0.7 UI past CK4<0> at the rt2, about 10 ps a stage
* The rt2 select edges must keep 0.3 UI from the retiming edges and still reach rt2 #0 before CK4<2> at
* ss_hot, and 0.7 UI at tt keeps both ends over the corners. The capacitors spread with cfac like wires.
Nd1n n1 a vss vss nmos_lvt l=20n nfin=1
Nd1p n1 a vdd vdd pmos_lvt l=20n nfin=1
Cd1 n1 vss {0.6f*cfac}
Nd2n n2 n1 vss vss nmos_lvt l=20n nfin=1
Nd2p n2 n1 vdd vdd pmos_lvt l=20n nfin=1
Cd2 n2 vss {0.6f*cfac}
Nd3n n3 n2 vss vss nmos_lvt l=20n nfin=1
Nd3p n3 n2 vdd vdd pmos_lvt l=20n nfin=1
Cd3 n3 vss {0.6f*cfac}

* drive the eight rt2 and the 2 fF route, about 7.5 fF
Non y n3 vss vss nmos_lvt l=20n nfin=4
Nop y n3 vdd vdd pmos_lvt l=20n nfin=5

* add wire loads
Cw_n1 n1 vss {0.15f*cfac*wfac}
Cw_n2 n2 vss {0.15f*cfac*wfac}
Cw_n3 n3 vss {0.15f*cfac*wfac}
Cw_y y vss {2.0f*cfac*wfac}
.ends ckbuf_h
