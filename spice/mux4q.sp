* mux4q: quarter-rate 4:1 mux
.subckt mux4q vdd vss d0 d1 d2 d3 ck0 ck1 ck2 ck3 q qb

* invert the inputs for bank b; 1 fin, the data have a UI of slack
Ndb0n db0 d0 vss vss nmos_lvt l=20n nfin=1
Ndb0p db0 d0 vdd vdd pmos_lvt l=20n nfin=1
Ndb1n db1 d1 vss vss nmos_lvt l=20n nfin=1
Ndb1p db1 d1 vdd vdd pmos_lvt l=20n nfin=1
Ndb2n db2 d2 vss vss nmos_lvt l=20n nfin=1
Ndb2p db2 d2 vdd vdd pmos_lvt l=20n nfin=1
Ndb3n db3 d3 vss vss nmos_lvt l=20n nfin=1
Ndb3p db3 d3 vdd vdd pmos_lvt l=20n nfin=1

* bank a: invert d<i> onto xa while ck<i> and ck<i+3> are high; 3/4 fins switch xa in about 6 ps
* The edge that opens branch i closes branch i-1, so the branches hand over without gap or overlap.
* The 1-fin holders drive the data node of the stack that d turns off to the value that the conducting
* stack pulls xa to. Floating, that node kept the value of 4 UI earlier and moved the output edge by up to
* 4 ps.
Na0n2 xa ck0 a0x2 vss nmos_lvt l=20n nfin=3
Na0n1 a0x2 ck3 a0x1 vss nmos_lvt l=20n nfin=3
Na0n0 a0x1 d0 vss vss nmos_lvt l=20n nfin=3
Na0p2 xa ck2 a0w2 vdd pmos_lvt l=20n nfin=4
Na0p1 a0w2 ck1 a0w1 vdd pmos_lvt l=20n nfin=4
Na0p0 a0w1 d0 vdd vdd pmos_lvt l=20n nfin=4
Na0nh a0x1 d0 vdd vdd pmos_lvt l=20n nfin=1
Na0ph a0w1 d0 vss vss nmos_lvt l=20n nfin=1
Na1n2 xa ck1 a1x2 vss nmos_lvt l=20n nfin=3
Na1n1 a1x2 ck0 a1x1 vss nmos_lvt l=20n nfin=3
Na1n0 a1x1 d1 vss vss nmos_lvt l=20n nfin=3
Na1p2 xa ck3 a1w2 vdd pmos_lvt l=20n nfin=4
Na1p1 a1w2 ck2 a1w1 vdd pmos_lvt l=20n nfin=4
Na1p0 a1w1 d1 vdd vdd pmos_lvt l=20n nfin=4
Na1nh a1x1 d1 vdd vdd pmos_lvt l=20n nfin=1
Na1ph a1w1 d1 vss vss nmos_lvt l=20n nfin=1
Na2n2 xa ck2 a2x2 vss nmos_lvt l=20n nfin=3
Na2n1 a2x2 ck1 a2x1 vss nmos_lvt l=20n nfin=3
Na2n0 a2x1 d2 vss vss nmos_lvt l=20n nfin=3
Na2p2 xa ck0 a2w2 vdd pmos_lvt l=20n nfin=4
Na2p1 a2w2 ck3 a2w1 vdd pmos_lvt l=20n nfin=4
Na2p0 a2w1 d2 vdd vdd pmos_lvt l=20n nfin=4
Na2nh a2x1 d2 vdd vdd pmos_lvt l=20n nfin=1
Na2ph a2w1 d2 vss vss nmos_lvt l=20n nfin=1
Na3n2 xa ck3 a3x2 vss nmos_lvt l=20n nfin=3
Na3n1 a3x2 ck2 a3x1 vss nmos_lvt l=20n nfin=3
Na3n0 a3x1 d3 vss vss nmos_lvt l=20n nfin=3
Na3p2 xa ck1 a3w2 vdd pmos_lvt l=20n nfin=4
Na3p1 a3w2 ck0 a3w1 vdd pmos_lvt l=20n nfin=4
Na3p0 a3w1 d3 vdd vdd pmos_lvt l=20n nfin=4
Na3nh a3x1 d3 vdd vdd pmos_lvt l=20n nfin=1
Na3ph a3w1 d3 vss vss nmos_lvt l=20n nfin=1

* bank b: invert the complements onto xb, as bank a
Nb0n2 xb ck0 b0x2 vss nmos_lvt l=20n nfin=3
Nb0n1 b0x2 ck3 b0x1 vss nmos_lvt l=20n nfin=3
Nb0n0 b0x1 db0 vss vss nmos_lvt l=20n nfin=3
Nb0p2 xb ck2 b0w2 vdd pmos_lvt l=20n nfin=4
Nb0p1 b0w2 ck1 b0w1 vdd pmos_lvt l=20n nfin=4
Nb0p0 b0w1 db0 vdd vdd pmos_lvt l=20n nfin=4
Nb0nh b0x1 db0 vdd vdd pmos_lvt l=20n nfin=1
Nb0ph b0w1 db0 vss vss nmos_lvt l=20n nfin=1
Nb1n2 xb ck1 b1x2 vss nmos_lvt l=20n nfin=3
Nb1n1 b1x2 ck0 b1x1 vss nmos_lvt l=20n nfin=3
Nb1n0 b1x1 db1 vss vss nmos_lvt l=20n nfin=3
Nb1p2 xb ck3 b1w2 vdd pmos_lvt l=20n nfin=4
Nb1p1 b1w2 ck2 b1w1 vdd pmos_lvt l=20n nfin=4
Nb1p0 b1w1 db1 vdd vdd pmos_lvt l=20n nfin=4
Nb1nh b1x1 db1 vdd vdd pmos_lvt l=20n nfin=1
Nb1ph b1w1 db1 vss vss nmos_lvt l=20n nfin=1
Nb2n2 xb ck2 b2x2 vss nmos_lvt l=20n nfin=3
Nb2n1 b2x2 ck1 b2x1 vss nmos_lvt l=20n nfin=3
Nb2n0 b2x1 db2 vss vss nmos_lvt l=20n nfin=3
Nb2p2 xb ck0 b2w2 vdd pmos_lvt l=20n nfin=4
Nb2p1 b2w2 ck3 b2w1 vdd pmos_lvt l=20n nfin=4
Nb2p0 b2w1 db2 vdd vdd pmos_lvt l=20n nfin=4
Nb2nh b2x1 db2 vdd vdd pmos_lvt l=20n nfin=1
Nb2ph b2w1 db2 vss vss nmos_lvt l=20n nfin=1
Nb3n2 xb ck3 b3x2 vss nmos_lvt l=20n nfin=3
Nb3n1 b3x2 ck2 b3x1 vss nmos_lvt l=20n nfin=3
Nb3n0 b3x1 db3 vss vss nmos_lvt l=20n nfin=3
Nb3p2 xb ck1 b3w2 vdd pmos_lvt l=20n nfin=4
Nb3p1 b3w2 ck0 b3w1 vdd pmos_lvt l=20n nfin=4
Nb3p0 b3w1 db3 vdd vdd pmos_lvt l=20n nfin=4
Nb3nh b3x1 db3 vdd vdd pmos_lvt l=20n nfin=1
Nb3ph b3w1 db3 vss vss nmos_lvt l=20n nfin=1

* drive q and qb into ptap on the same clock edges
* The outputs were sized for 2 fF at each ptap input, where ptap now presents about 0.3 fF, so the
* edges are faster than needed.
Nqn q xa vss vss nmos_lvt l=20n nfin=4
Nqp q xa vdd vdd pmos_lvt l=20n nfin=5
Nqbn qb xb vss vss nmos_lvt l=20n nfin=4
Nqbp qb xb vdd vdd pmos_lvt l=20n nfin=5

* add wire loads
Cw_db0 db0 vss {0.15f*cfac*wfac}
Cw_db1 db1 vss {0.15f*cfac*wfac}
Cw_db2 db2 vss {0.15f*cfac*wfac}
Cw_db3 db3 vss {0.15f*cfac*wfac}
Cw_xa xa vss {0.15f*cfac*wfac}
Cw_xb xb vss {0.15f*cfac*wfac}
Cw_a0x2 a0x2 vss {0.15f*cfac*wfac}
Cw_a0x1 a0x1 vss {0.15f*cfac*wfac}
Cw_a0w2 a0w2 vss {0.15f*cfac*wfac}
Cw_a0w1 a0w1 vss {0.15f*cfac*wfac}
Cw_a1x2 a1x2 vss {0.15f*cfac*wfac}
Cw_a1x1 a1x1 vss {0.15f*cfac*wfac}
Cw_a1w2 a1w2 vss {0.15f*cfac*wfac}
Cw_a1w1 a1w1 vss {0.15f*cfac*wfac}
Cw_a2x2 a2x2 vss {0.15f*cfac*wfac}
Cw_a2x1 a2x1 vss {0.15f*cfac*wfac}
Cw_a2w2 a2w2 vss {0.15f*cfac*wfac}
Cw_a2w1 a2w1 vss {0.15f*cfac*wfac}
Cw_a3x2 a3x2 vss {0.15f*cfac*wfac}
Cw_a3x1 a3x1 vss {0.15f*cfac*wfac}
Cw_a3w2 a3w2 vss {0.15f*cfac*wfac}
Cw_a3w1 a3w1 vss {0.15f*cfac*wfac}
Cw_b0x2 b0x2 vss {0.15f*cfac*wfac}
Cw_b0x1 b0x1 vss {0.15f*cfac*wfac}
Cw_b0w2 b0w2 vss {0.15f*cfac*wfac}
Cw_b0w1 b0w1 vss {0.15f*cfac*wfac}
Cw_b1x2 b1x2 vss {0.15f*cfac*wfac}
Cw_b1x1 b1x1 vss {0.15f*cfac*wfac}
Cw_b1w2 b1w2 vss {0.15f*cfac*wfac}
Cw_b1w1 b1w1 vss {0.15f*cfac*wfac}
Cw_b2x2 b2x2 vss {0.15f*cfac*wfac}
Cw_b2x1 b2x1 vss {0.15f*cfac*wfac}
Cw_b2w2 b2w2 vss {0.15f*cfac*wfac}
Cw_b2w1 b2w1 vss {0.15f*cfac*wfac}
Cw_b3x2 b3x2 vss {0.15f*cfac*wfac}
Cw_b3x1 b3x1 vss {0.15f*cfac*wfac}
Cw_b3w2 b3w2 vss {0.15f*cfac*wfac}
Cw_b3w1 b3w1 vss {0.15f*cfac*wfac}
Cw_q q vss {0.5f*cfac*wfac}
Cw_qb qb vss {0.5f*cfac*wfac}
.ends mux4q
