* rt2: 2:1 retimer, two 2 GHz lines -> one 4 GHz line (architecture.md, "Blocks": 8 x 0.05 mW at tt;
* timing in "Clocks, bit order and timing", DR-10). While ck2 is high, da is selected and a latch follows db;
* ck2 falling closes the latch and selects the held db. A positive-edge C2MOS flop on ck4 retimes the
* selection onto q, so q carries da, then db, for 4 UI each. In tx_ser ck2 reaches the rt2 0.7 UI after
* CK4<0> (which retimes rt2 #2 and #3) at tt, 1.3 UI before CK4<2> (rt2 #0) and 2.3 UI before CK4<3> (rt2 #1):
* no ck2 edge comes within 0.3 UI of a retiming edge at any corner (DR-10, doc/ser.md), and db is held until
* after its sample.
* Sizes: doc/tables/delay_lvt.csv (rows cited as "row n", tt), loads in fins x 0.06 fF
* (doc/tables/gmid_lvt.csv, cgg at vgs = vdd).
.subckt rt2 vdd vss da db ck2 ck4 q
* local clock complements: c2b drives ~8 gate fins + 0.15 fF (2 fins), c4b ~6 (1 fin): FO2-3 (rows 2, 8: 3.6 ps)
Nc2n c2b ck2 vss vss nmos_lvt l=20n nfin=2
Nc2p c2b ck2 vdd vdd pmos_lvt l=20n nfin=2
Nc4n c4b ck4 vss vss nmos_lvt l=20n nfin=1
Nc4p c4b ck4 vdd vdd pmos_lvt l=20n nfin=1
* db latch, transparent while ck2 is high: lb = !db; 1-fin tri-states (row 40, ts2 2/2 into FO2: 6.8 ps), the
* latch has 4 UI to settle
Nt1n lb ck2 t1x vss nmos_lvt l=20n nfin=1
Nt1nd t1x db vss vss nmos_lvt l=20n nfin=1
Nt1p lb c2b t1w vdd pmos_lvt l=20n nfin=1
Nt1pd t1w db vdd vdd pmos_lvt l=20n nfin=1
Nlkn lk lb vss vss nmos_lvt l=20n nfin=1
Nlkp lk lb vdd vdd pmos_lvt l=20n nfin=1
* latch keeper, clocked (on while ck2 is low): no fight with t1, 1 fin holds lb against LVT leakage
Nt2n lb c2b t2x vss nmos_lvt l=20n nfin=1
Nt2nd t2x lk vss vss nmos_lvt l=20n nfin=1
Nt2p lb ck2 t2w vdd pmos_lvt l=20n nfin=1
Nt2pd t2w lk vdd vdd pmos_lvt l=20n nfin=1
* 2:1 select onto y = !(da or held db): ck2 high takes da, ck2 low takes lk; 2/3 fins (row 46, ts2 2/3 into
* FO2: 6.9 ps): y must settle and pass the master within the 1 UI from a ck2 edge to rt2 #0's CK4<2> sample,
* ~0.9 UI at ss_hot (1 fin missed it there, doc/failures.md)
Nt3n y ck2 t3x vss nmos_lvt l=20n nfin=2
Nt3nd t3x da vss vss nmos_lvt l=20n nfin=2
Nt3p y c2b t3w vdd pmos_lvt l=20n nfin=3
Nt3pd t3w da vdd vdd pmos_lvt l=20n nfin=3
Nt4n y c2b t4x vss nmos_lvt l=20n nfin=2
Nt4nd t4x lk vss vss nmos_lvt l=20n nfin=2
Nt4p y ck2 t4w vdd pmos_lvt l=20n nfin=3
Nt4pd t4w lk vdd vdd pmos_lvt l=20n nfin=3
* master, transparent while ck4 is low: m = !y; 2-fin stage into the slave and keeper (row 46, ts2 2/3 into FO2: 6.9 ps)
Nt5n m c4b t5x vss nmos_lvt l=20n nfin=2
Nt5nd t5x y vss vss nmos_lvt l=20n nfin=2
Nt5p m ck4 t5w vdd pmos_lvt l=20n nfin=3
Nt5pd t5w y vdd vdd pmos_lvt l=20n nfin=3
Nmkn mk m vss vss nmos_lvt l=20n nfin=1
Nmkp mk m vdd vdd pmos_lvt l=20n nfin=1
Nt6kn m ck4 t6kx vss nmos_lvt l=20n nfin=1
Nt6knd t6kx mk vss vss nmos_lvt l=20n nfin=1
Nt6kp m c4b t6kw vdd pmos_lvt l=20n nfin=1
Nt6kpd t6kw mk vdd vdd pmos_lvt l=20n nfin=1
* slave, transparent while ck4 is high: s = !m = y; 2/3 fins so s follows ck4 within ~6 ps
Nt7n s ck4 t7x vss nmos_lvt l=20n nfin=2
Nt7nd t7x m vss vss nmos_lvt l=20n nfin=2
Nt7p s c4b t7w vdd pmos_lvt l=20n nfin=3
Nt7pd t7w m vdd vdd pmos_lvt l=20n nfin=3
* slave keeper (on while ck4 is low), fed back from the output
Nt8n s c4b t8x vss nmos_lvt l=20n nfin=1
Nt8nd t8x q vss vss nmos_lvt l=20n nfin=1
Nt8p s ck4 t8w vdd pmos_lvt l=20n nfin=1
Nt8pd t8w q vdd vdd pmos_lvt l=20n nfin=1
* output q = !s: drives three mux4q inputs (~1 fF of gates) and the 1.0 fF route, ~2.5 fF:
* 2/3 fins (row 17, inv 2/3 into 2 fF: 9.7 ps); the slow-ish edge keeps q's change after the mux4q window
* that reads the old symbol has closed (hold at mux4q, doc/timing.md)
Nqn q s vss vss nmos_lvt l=20n nfin=2
Nqp q s vdd vdd pmos_lvt l=20n nfin=3
* wire loads (architecture.md): 0.15 fF on each local net, 1.0 fF route rt2 -> mux4q on q
Cw_c2b c2b vss {0.15f*cfac*wfac}
Cw_c4b c4b vss {0.15f*cfac*wfac}
Cw_lb lb vss {0.15f*cfac*wfac}
Cw_lk lk vss {0.15f*cfac*wfac}
Cw_y y vss {0.15f*cfac*wfac}
Cw_m m vss {0.15f*cfac*wfac}
Cw_mk mk vss {0.15f*cfac*wfac}
Cw_s s vss {0.15f*cfac*wfac}
Cw_q q vss {1.0f*cfac*wfac}
.ends rt2
