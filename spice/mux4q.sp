* mux4q: quarter-rate 4:1 mux, full-rate true and complement (architecture.md, "Blocks": 6 x 0.1 mW at tt;
* 20-80 % edge <= 0.35 UI at ss). Input d<i> is selected in UI i, while ck<i> and ck<i+3> (= !ck<i+1>) are
* both high: each branch is a tri-state inverter with two clocked devices in series on each side. The edge
* that opens branch i (ck<i> rising, ck<i+2> falling) is also the one that closes branch i-1 (ck<i+2> is
* !ck<i>), so the branches hand over without gap or overlap beyond the clock edges themselves.
* Two identical banks: bank a inverts d<i> onto xa, bank b inverts the local complements onto xb; the data
* settle a UI before their branch opens, so q = !xa and qb = !xb switch on the same clock edges.
* Sizes: doc/tables/delay_lvt.csv (rows cited as "row n", tt). The outputs were sized for ptap's d/db taken
* as 2 fF each; spice/ptap.sp now states ~0.3 fF, which leaves the edges faster than needed.
.subckt mux4q vdd vss d0 d1 d2 d3 ck0 ck1 ck2 ck3 q qb
* input complements for bank b: 1 fin, quarter-rate data with a UI of slack (row 2, inv 1/1 into FO2: 3.6 ps)
Ndb0n db0 d0 vss vss nmos_lvt l=20n nfin=1
Ndb0p db0 d0 vdd vdd pmos_lvt l=20n nfin=1
Ndb1n db1 d1 vss vss nmos_lvt l=20n nfin=1
Ndb1p db1 d1 vdd vdd pmos_lvt l=20n nfin=1
Ndb2n db2 d2 vss vss nmos_lvt l=20n nfin=1
Ndb2p db2 d2 vdd vdd pmos_lvt l=20n nfin=1
Ndb3n db3 d3 vss vss nmos_lvt l=20n nfin=1
Ndb3p db3 d3 vdd vdd pmos_lvt l=20n nfin=1
* bank a: branch i = d<i> onto xa; clocked devices next to xa (the opening one first), data
* device at the rail; 3/4 fins: xa (~1.2 fF) switches in ~6 ps (row 66, ts3 3/4 into 0.5 fF: 10 ps)
* The 1-fin holders (nh, ph) drive the data node of the stack that d turns off to the value that the
* conducting stack pulls xa to. Floating, that node kept the value of 4 UI earlier and moved the
* output edge by up to 4 ps with it (11 ps peak to peak at ss_hot, 3 ps with the holders).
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
* bank b: branch i = d<i> onto xb; clocked devices next to xb (the opening one first), data
* device at the rail; 3/4 fins: xb (~1.2 fF) switches in ~6 ps (row 66, ts3 3/4 into 0.5 fF: 10 ps)
* holders as in bank a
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
* outputs: ptap d/db 2 fF + 0.5 fF route + ~0.5 fF own drain, ~3 fF: 4/5 fins (row 29, inv 4/5 into
* 2 fF: 6.2 ps, 20-80 % edge 6.5 ps, well inside 0.35 UI)
Nqn q xa vss vss nmos_lvt l=20n nfin=4
Nqp q xa vdd vdd pmos_lvt l=20n nfin=5
Nqbn qb xb vss vss nmos_lvt l=20n nfin=4
Nqbp qb xb vdd vdd pmos_lvt l=20n nfin=5
* wire loads (architecture.md): 0.15 fF on each local net, 0.5 fF route mux4q -> ptap on q and qb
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
