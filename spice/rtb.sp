* rtb: boundary retimer, one positive-edge flop on a CK4 phase (architecture.md, "Blocks": 2 x 0.03 mW at
* tt). In tx_ser it takes line 3 of its slice (retimed on CK4<0>) on CK4<2>, 2 UI later, and holds it for the
* post mux's input 0 (3-), one UI past the next change of line 3. The flop is rt2's (same sizes, same
* clock-to-q), behind an input inverter that stands where rt2's select is.
* Sizes: doc/tables/delay_lvt.csv (rows cited as "row n", tt).
.subckt rtb vdd vss d ck q
* local clock complement: ~6 gate fins + 0.15 fF (row 2: 3.7 ps)
Nckn ckb ck vss vss nmos_lvt l=20n nfin=1
Nckp ckb ck vdd vdd pmos_lvt l=20n nfin=1
* input inverter y = !d: 1 fin, d is stable 2 UI either side of the sampling edge
Nin y d vss vss nmos_lvt l=20n nfin=1
Nip y d vdd vdd pmos_lvt l=20n nfin=1
* master, transparent while ck is low: m = !y = d (row 46, ts2 2/3 into FO2: 6.9 ps)
Nt5n m ckb t5x vss nmos_lvt l=20n nfin=2
Nt5nd t5x y vss vss nmos_lvt l=20n nfin=2
Nt5p m ck t5w vdd pmos_lvt l=20n nfin=3
Nt5pd t5w y vdd vdd pmos_lvt l=20n nfin=3
Nmkn mk m vss vss nmos_lvt l=20n nfin=1
Nmkp mk m vdd vdd pmos_lvt l=20n nfin=1
Nt6kn m ck t6kx vss nmos_lvt l=20n nfin=1
Nt6knd t6kx mk vss vss nmos_lvt l=20n nfin=1
Nt6kp m ckb t6kw vdd pmos_lvt l=20n nfin=1
Nt6kpd t6kw mk vdd vdd pmos_lvt l=20n nfin=1
* slave, transparent while ck is high: s = !m
Nt7n s ck t7x vss nmos_lvt l=20n nfin=2
Nt7nd t7x m vss vss nmos_lvt l=20n nfin=2
Nt7p s ckb t7w vdd pmos_lvt l=20n nfin=3
Nt7pd t7w m vdd vdd pmos_lvt l=20n nfin=3
Nt8n s ckb t8x vss nmos_lvt l=20n nfin=1
Nt8nd t8x q vss vss nmos_lvt l=20n nfin=1
Nt8p s ck t8w vdd pmos_lvt l=20n nfin=1
Nt8pd t8w q vdd vdd pmos_lvt l=20n nfin=1
* output q = !s = d: one mux4q input (~0.35 fF) and the 1.0 fF route (row 17, inv 2/3 into 2 fF: 9.7 ps)
Nqn q s vss vss nmos_lvt l=20n nfin=2
Nqp q s vdd vdd pmos_lvt l=20n nfin=3
* wire loads (architecture.md): 0.15 fF on each local net, 1.0 fF route rtb -> mux4q on q
Cw_ckb ckb vss {0.15f*cfac*wfac}
Cw_y y vss {0.15f*cfac*wfac}
Cw_m m vss {0.15f*cfac*wfac}
Cw_mk mk vss {0.15f*cfac*wfac}
Cw_s s vss {0.15f*cfac*wfac}
Cw_q q vss {1.0f*cfac*wfac}
.ends rtb
