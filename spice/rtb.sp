* rtb: boundary retimer
.subckt rtb vdd vss d ck q

* invert the clock locally
Nckn ckb ck vss vss nmos_lvt l=20n nfin=1
Nckp ckb ck vdd vdd pmos_lvt l=20n nfin=1

* invert the input where rt2 has its select, so the flop is rt2's; 1 fin, d holds 2 UI either side
Nin y d vss vss nmos_lvt l=20n nfin=1
Nip y d vdd vdd pmos_lvt l=20n nfin=1

* master, open while ck is low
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

* slave, open while ck is high
Nt7n s ck t7x vss nmos_lvt l=20n nfin=2
Nt7nd t7x m vss vss nmos_lvt l=20n nfin=2
Nt7p s ckb t7w vdd pmos_lvt l=20n nfin=3
Nt7pd t7w m vdd vdd pmos_lvt l=20n nfin=3
Nt8n s ckb t8x vss nmos_lvt l=20n nfin=1
Nt8nd t8x q vss vss nmos_lvt l=20n nfin=1
Nt8p s ck t8w vdd pmos_lvt l=20n nfin=1
Nt8pd t8w q vdd vdd pmos_lvt l=20n nfin=1

* drive one mux4q input and the 1 fF route
Nqn q s vss vss nmos_lvt l=20n nfin=2
Nqp q s vdd vdd pmos_lvt l=20n nfin=3

* add wire loads
Cw_ckb ckb vss {0.15f*cfac*wfac}
Cw_y y vss {0.15f*cfac*wfac}
Cw_m m vss {0.15f*cfac*wfac}
Cw_mk mk vss {0.15f*cfac*wfac}
Cw_s s vss {0.15f*cfac*wfac}
Cw_q q vss {1.0f*cfac*wfac}

* load the stack nodes too
* A bare stack node floats on the devices' own charge while both its devices are off, and stopped the
* lane's transient at 3 ps steps.
Cw_t5x t5x vss {0.15f*cfac*wfac}
Cw_t5w t5w vss {0.15f*cfac*wfac}
Cw_t6kx t6kx vss {0.15f*cfac*wfac}
Cw_t6kw t6kw vss {0.15f*cfac*wfac}
Cw_t7x t7x vss {0.15f*cfac*wfac}
Cw_t7w t7w vss {0.15f*cfac*wfac}
Cw_t8x t8x vss {0.15f*cfac*wfac}
Cw_t8w t8w vss {0.15f*cfac*wfac}
.ends rtb
