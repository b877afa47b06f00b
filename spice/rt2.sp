* rt2: 2:1 retimer
.subckt rt2 vdd vss da db ck2 ck4 q

* invert the clocks locally
Nc2n c2b ck2 vss vss nmos_lvt l=20n nfin=2
Nc2p c2b ck2 vdd vdd pmos_lvt l=20n nfin=2
Nc4n c4b ck4 vss vss nmos_lvt l=20n nfin=1
Nc4p c4b ck4 vdd vdd pmos_lvt l=20n nfin=1

* latch db while ck2 is high; 1 fin, the latch has 4 UI to settle
Nt1n lb ck2 t1x vss nmos_lvt l=20n nfin=1
Nt1nd t1x db vss vss nmos_lvt l=20n nfin=1
Nt1p lb c2b t1w vdd pmos_lvt l=20n nfin=1
Nt1pd t1w db vdd vdd pmos_lvt l=20n nfin=1
Nlkn lk lb vss vss nmos_lvt l=20n nfin=1
Nlkp lk lb vdd vdd pmos_lvt l=20n nfin=1

* keep lb while ck2 is low; clocked, so nothing fights t1, and 1 fin holds lb against leakage
Nt2n lb c2b t2x vss nmos_lvt l=20n nfin=1
Nt2nd t2x lk vss vss nmos_lvt l=20n nfin=1
Nt2p lb ck2 t2w vdd pmos_lvt l=20n nfin=1
Nt2pd t2w lk vdd vdd pmos_lvt l=20n nfin=1

* select da while ck2 is high and the held db while it is low
* 2/3 fins let y pass the master within the 0.9 UI from a ck2 edge to rt2 #0's CK4<2> sample at ss_hot,
* where 1 fin missed it.
Nt3n y ck2 t3x vss nmos_lvt l=20n nfin=2
Nt3nd t3x da vss vss nmos_lvt l=20n nfin=2
Nt3p y c2b t3w vdd pmos_lvt l=20n nfin=3
Nt3pd t3w da vdd vdd pmos_lvt l=20n nfin=3
Nt4n y c2b t4x vss nmos_lvt l=20n nfin=2
Nt4nd t4x lk vss vss nmos_lvt l=20n nfin=2
Nt4p y ck2 t4w vdd pmos_lvt l=20n nfin=3
Nt4pd t4w lk vdd vdd pmos_lvt l=20n nfin=3

* master, open while ck4 is low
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

* slave, open while ck4 is high; 2/3 fins follow ck4 within about 6 ps
Nt7n s ck4 t7x vss nmos_lvt l=20n nfin=2
Nt7nd t7x m vss vss nmos_lvt l=20n nfin=2
Nt7p s c4b t7w vdd pmos_lvt l=20n nfin=3
Nt7pd t7w m vdd vdd pmos_lvt l=20n nfin=3

* keep s from q while ck4 is low
Nt8n s c4b t8x vss nmos_lvt l=20n nfin=1
Nt8nd t8x q vss vss nmos_lvt l=20n nfin=1
Nt8p s ck4 t8w vdd pmos_lvt l=20n nfin=1
Nt8pd t8w q vdd vdd pmos_lvt l=20n nfin=1

* drive three mux4q inputs and the 1 fF route, about 2.5 fF
* The moderate edge keeps q from changing before the mux4q window that reads the old symbol has closed.
Nqn q s vss vss nmos_lvt l=20n nfin=2
Nqp q s vdd vdd pmos_lvt l=20n nfin=3

* add wire loads
Cw_c2b c2b vss {0.15f*cfac*wfac}
Cw_c4b c4b vss {0.15f*cfac*wfac}
Cw_lb lb vss {0.15f*cfac*wfac}
Cw_lk lk vss {0.15f*cfac*wfac}
Cw_y y vss {0.15f*cfac*wfac}
Cw_m m vss {0.15f*cfac*wfac}
Cw_mk mk vss {0.15f*cfac*wfac}
Cw_s s vss {0.15f*cfac*wfac}
Cw_q q vss {1.0f*cfac*wfac}

* load the stack nodes too
* A bare stack node floats on the devices' own charge while both its devices are off, and stopped the
* lane's transient at 3 ps steps.
Cw_t1x t1x vss {0.15f*cfac*wfac}
Cw_t1w t1w vss {0.15f*cfac*wfac}
Cw_t2x t2x vss {0.15f*cfac*wfac}
Cw_t2w t2w vss {0.15f*cfac*wfac}
Cw_t3x t3x vss {0.15f*cfac*wfac}
Cw_t3w t3w vss {0.15f*cfac*wfac}
Cw_t4x t4x vss {0.15f*cfac*wfac}
Cw_t4w t4w vss {0.15f*cfac*wfac}
Cw_t5x t5x vss {0.15f*cfac*wfac}
Cw_t5w t5w vss {0.15f*cfac*wfac}
Cw_t6kx t6kx vss {0.15f*cfac*wfac}
Cw_t6kw t6kw vss {0.15f*cfac*wfac}
Cw_t7x t7x vss {0.15f*cfac*wfac}
Cw_t7w t7w vss {0.15f*cfac*wfac}
Cw_t8x t8x vss {0.15f*cfac*wfac}
Cw_t8w t8w vss {0.15f*cfac*wfac}
.ends rt2
