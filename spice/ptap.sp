* ptap: FFE tap slice of the current-summing pre-driver
.subckt ptap vdd vss d db c0 c1 c2 c3 c4 c5 c6 se bp vcp bn bcn op on ng=7 sk=1

* unit sizes in fins
* The MSB source runs at 1.2 uA a fin (weak inversion), so 0.1 V keeps it saturated, and its cascode at
* 4x that density to hold the capacitance that steered units hang on drvin. A disabled unit turns off its
* cascode (gate to vdd) and keeps its source on in triode at zero current, so no node is left to leakage.
* The sinks (source nsk, cascode nskc) run at the same densities for the MSB half-unit.
.param nsrc=16 ncas=4 nsw=3 ndfc=1 nsk=8 nskc=4

* data buffers
Nbd1n dm d vss vss nmos_lvt l=20n nfin=2
Nbd1p dm d vdd vdd pmos_lvt l=20n nfin=3
Nbd2n d2 dm vss vss nmos_lvt l=20n nfin=12
Nbd2p d2 dm vdd vdd pmos_lvt l=20n nfin=16
Nbb1n dbm db vss vss nmos_lvt l=20n nfin=2
Nbb1p dbm db vdd vdd pmos_lvt l=20n nfin=3
Nbb2n db2 dbm vss vss nmos_lvt l=20n nfin=12
Nbb2p db2 dbm vdd vdd pmos_lvt l=20n nfin=16

* group 0: 1 unit, enabled by c0 or c6
Nnr0a enb0 c0 vss vss nmos_lvt l=20n nfin=1
Nnr0b enb0 c6 vss vss nmos_lvt l=20n nfin=1
Nnr0c nr0 c6 vdd vdd pmos_lvt l=20n nfin=1
Nnr0d enb0 c0 nr0 vdd pmos_lvt l=20n nfin=1
Nin0n en0 enb0 vss vss nmos_lvt l=20n nfin=1
Nin0p en0 enb0 vdd vdd pmos_lvt l=20n nfin=1
Ncg0n vcp en0 cg0 vss nmos_lvt l=20n nfin=1
Ncg0p vcp enb0 cg0 vdd pmos_lvt l=20n nfin=1
Ncg0u cg0 en0 vdd vdd pmos_lvt l=20n nfin=1
Nsrc0 s0 bp vdd vdd pmos_lvt l=20n nfin={nsrc} nf=1
Ncas0 t0 cg0 s0 vdd pmos_lvt l=20n nfin={ncas} nf=1
Nswp0 op db2 t0 vdd pmos_lvt l=20n nfin={nsw} nf=1
Nswn0 on d2 t0 vdd pmos_lvt l=20n nfin={nsw} nf=1
Ndfp0 op d2 op vdd pmos_lvt l=20n nfin={ndfc} nf=1
Ndfn0 on db2 on vdd pmos_lvt l=20n nfin={ndfc} nf=1

* group 1: 2 units, enabled by c1 or c6
Nnr1a enb1 c1 vss vss nmos_lvt l=20n nfin=1
Nnr1b enb1 c6 vss vss nmos_lvt l=20n nfin=1
Nnr1c nr1 c6 vdd vdd pmos_lvt l=20n nfin=1
Nnr1d enb1 c1 nr1 vdd pmos_lvt l=20n nfin=1
Nin1n en1 enb1 vss vss nmos_lvt l=20n nfin=1
Nin1p en1 enb1 vdd vdd pmos_lvt l=20n nfin=1
Ncg1n vcp en1 cg1 vss nmos_lvt l=20n nfin=1
Ncg1p vcp enb1 cg1 vdd pmos_lvt l=20n nfin=1
Ncg1u cg1 en1 vdd vdd pmos_lvt l=20n nfin=1
Nsrc1 s1 bp vdd vdd pmos_lvt l=20n nfin={nsrc} nf={ng>1 ? 2 : 1}
Ncas1 t1 cg1 s1 vdd pmos_lvt l=20n nfin={ncas} nf={ng>1 ? 2 : 1}
Nswp1 op db2 t1 vdd pmos_lvt l=20n nfin={nsw} nf={ng>1 ? 2 : 1}
Nswn1 on d2 t1 vdd pmos_lvt l=20n nfin={nsw} nf={ng>1 ? 2 : 1}
Ndfp1 op d2 op vdd pmos_lvt l=20n nfin={ndfc} nf={ng>1 ? 2 : 1}
Ndfn1 on db2 on vdd pmos_lvt l=20n nfin={ndfc} nf={ng>1 ? 2 : 1}

* group 2: 4 units, enabled by c2 or c6
Nnr2a enb2 c2 vss vss nmos_lvt l=20n nfin=1
Nnr2b enb2 c6 vss vss nmos_lvt l=20n nfin=1
Nnr2c nr2 c6 vdd vdd pmos_lvt l=20n nfin=1
Nnr2d enb2 c2 nr2 vdd pmos_lvt l=20n nfin=1
Nin2n en2 enb2 vss vss nmos_lvt l=20n nfin=1
Nin2p en2 enb2 vdd vdd pmos_lvt l=20n nfin=1
Ncg2n vcp en2 cg2 vss nmos_lvt l=20n nfin=1
Ncg2p vcp enb2 cg2 vdd pmos_lvt l=20n nfin=1
Ncg2u cg2 en2 vdd vdd pmos_lvt l=20n nfin=1
Nsrc2 s2 bp vdd vdd pmos_lvt l=20n nfin={nsrc} nf={ng>2 ? 4 : 1}
Ncas2 t2 cg2 s2 vdd pmos_lvt l=20n nfin={ncas} nf={ng>2 ? 4 : 1}
Nswp2 op db2 t2 vdd pmos_lvt l=20n nfin={nsw} nf={ng>2 ? 4 : 1}
Nswn2 on d2 t2 vdd pmos_lvt l=20n nfin={nsw} nf={ng>2 ? 4 : 1}
Ndfp2 op d2 op vdd pmos_lvt l=20n nfin={ndfc} nf={ng>2 ? 4 : 1}
Ndfn2 on db2 on vdd pmos_lvt l=20n nfin={ndfc} nf={ng>2 ? 4 : 1}

* group 3: 8 units, enabled by c3 or c6
Nnr3a enb3 c3 vss vss nmos_lvt l=20n nfin=1
Nnr3b enb3 c6 vss vss nmos_lvt l=20n nfin=1
Nnr3c nr3 c6 vdd vdd pmos_lvt l=20n nfin=1
Nnr3d enb3 c3 nr3 vdd pmos_lvt l=20n nfin=1
Nin3n en3 enb3 vss vss nmos_lvt l=20n nfin=1
Nin3p en3 enb3 vdd vdd pmos_lvt l=20n nfin=1
Ncg3n vcp en3 cg3 vss nmos_lvt l=20n nfin=1
Ncg3p vcp enb3 cg3 vdd pmos_lvt l=20n nfin=1
Ncg3u cg3 en3 vdd vdd pmos_lvt l=20n nfin=1
Nsrc3 s3 bp vdd vdd pmos_lvt l=20n nfin={nsrc} nf={ng>3 ? 8 : 1}
Ncas3 t3 cg3 s3 vdd pmos_lvt l=20n nfin={ncas} nf={ng>3 ? 8 : 1}
Nswp3 op db2 t3 vdd pmos_lvt l=20n nfin={nsw} nf={ng>3 ? 8 : 1}
Nswn3 on d2 t3 vdd pmos_lvt l=20n nfin={nsw} nf={ng>3 ? 8 : 1}
Ndfp3 op d2 op vdd pmos_lvt l=20n nfin={ndfc} nf={ng>3 ? 8 : 1}
Ndfn3 on db2 on vdd pmos_lvt l=20n nfin={ndfc} nf={ng>3 ? 8 : 1}

* group 4: 16 units, enabled by c4 or c6
Nnr4a enb4 c4 vss vss nmos_lvt l=20n nfin=1
Nnr4b enb4 c6 vss vss nmos_lvt l=20n nfin=1
Nnr4c nr4 c6 vdd vdd pmos_lvt l=20n nfin=1
Nnr4d enb4 c4 nr4 vdd pmos_lvt l=20n nfin=1
Nin4n en4 enb4 vss vss nmos_lvt l=20n nfin=1
Nin4p en4 enb4 vdd vdd pmos_lvt l=20n nfin=1
Ncg4n vcp en4 cg4 vss nmos_lvt l=20n nfin=1
Ncg4p vcp enb4 cg4 vdd pmos_lvt l=20n nfin=1
Ncg4u cg4 en4 vdd vdd pmos_lvt l=20n nfin=1
Nsrc4 s4 bp vdd vdd pmos_lvt l=20n nfin={nsrc} nf={ng>4 ? 16 : 1}
Ncas4 t4 cg4 s4 vdd pmos_lvt l=20n nfin={ncas} nf={ng>4 ? 16 : 1}
Nswp4 op db2 t4 vdd pmos_lvt l=20n nfin={nsw} nf={ng>4 ? 16 : 1}
Nswn4 on d2 t4 vdd pmos_lvt l=20n nfin={nsw} nf={ng>4 ? 16 : 1}
Ndfp4 op d2 op vdd pmos_lvt l=20n nfin={ndfc} nf={ng>4 ? 16 : 1}
Ndfn4 on db2 on vdd pmos_lvt l=20n nfin={ndfc} nf={ng>4 ? 16 : 1}

* group 5: 32 units, enabled by c5 or c6
Nnr5a enb5 c5 vss vss nmos_lvt l=20n nfin=1
Nnr5b enb5 c6 vss vss nmos_lvt l=20n nfin=1
Nnr5c nr5 c6 vdd vdd pmos_lvt l=20n nfin=1
Nnr5d enb5 c5 nr5 vdd pmos_lvt l=20n nfin=1
Nin5n en5 enb5 vss vss nmos_lvt l=20n nfin=1
Nin5p en5 enb5 vdd vdd pmos_lvt l=20n nfin=1
Ncg5n vcp en5 cg5 vss nmos_lvt l=20n nfin=1
Ncg5p vcp enb5 cg5 vdd pmos_lvt l=20n nfin=1
Ncg5u cg5 en5 vdd vdd pmos_lvt l=20n nfin=1
Nsrc5 s5 bp vdd vdd pmos_lvt l=20n nfin={nsrc} nf={ng>5 ? 32 : 1}
Ncas5 t5 cg5 s5 vdd pmos_lvt l=20n nfin={ncas} nf={ng>5 ? 32 : 1}
Nswp5 op db2 t5 vdd pmos_lvt l=20n nfin={nsw} nf={ng>5 ? 32 : 1}
Nswn5 on d2 t5 vdd pmos_lvt l=20n nfin={nsw} nf={ng>5 ? 32 : 1}
Ndfp5 op d2 op vdd pmos_lvt l=20n nfin={ndfc} nf={ng>5 ? 32 : 1}
Ndfn5 on db2 on vdd pmos_lvt l=20n nfin={ndfc} nf={ng>5 ? 32 : 1}

* group x: 1 unit, enabled by c6 alone, so code 64 uses all 64 units
Nenxn enbx c6 vss vss nmos_lvt l=20n nfin=1
Nenxp enbx c6 vdd vdd pmos_lvt l=20n nfin=1
Ninxn enx enbx vss vss nmos_lvt l=20n nfin=1
Ninxp enx enbx vdd vdd pmos_lvt l=20n nfin=1
Ncgxn vcp enx cgx vss nmos_lvt l=20n nfin=1
Ncgxp vcp enbx cgx vdd pmos_lvt l=20n nfin=1
Ncgxu cgx enx vdd vdd pmos_lvt l=20n nfin=1
Nsrcx sx bp vdd vdd pmos_lvt l=20n nfin={nsrc} nf=1
Ncasx tx cgx sx vdd pmos_lvt l=20n nfin={ncas} nf=1
Nswpx op db2 tx vdd pmos_lvt l=20n nfin={nsw} nf=1
Nswnx on d2 tx vdd pmos_lvt l=20n nfin={nsw} nf=1
Ndfpx op d2 op vdd pmos_lvt l=20n nfin={ndfc} nf=1
Ndfnx on db2 on vdd pmos_lvt l=20n nfin={ndfc} nf=1

* half-current sinks of the slice, one cascoded NMOS a side
* Only the main taps carry them (se high, sk = 1), because pre + main + post = 64 units holds each slice's
* half-current constant. With se low every gate and the stack's middle node are pulled to vss.
Nsei seb se vss vss nmos_lvt l=20n nfin=1
Nseip seb se vdd vdd pmos_lvt l=20n nfin=1
Ngsn bn se gs vss nmos_lvt l=20n nfin=1
Ngsp bn seb gs vdd pmos_lvt l=20n nfin=1
Ngsd gs seb vss vss nmos_lvt l=20n nfin=1
Ngcn bcn se gc vss nmos_lvt l=20n nfin=1
Ngcp bcn seb gc vdd pmos_lvt l=20n nfin=1
Ngcd gc seb vss vss nmos_lvt l=20n nfin=1
Nskp op gc kp vss nmos_lvt l=20n nfin={nskc} nf={sk ? 64 : 1}
Nsbp kp gs vss vss nmos_lvt l=20n nfin={nsk} nf={sk ? 64 : 1}
Nskn on gc kn vss nmos_lvt l=20n nfin={nskc} nf={sk ? 64 : 1}
Nsbn kn gs vss vss nmos_lvt l=20n nfin={nsk} nf={sk ? 64 : 1}
Nkpd kp seb vss vss nmos_lvt l=20n nfin=1
Nknd kn seb vss vss nmos_lvt l=20n nfin=1

* wire loads
Cw_d d vss {0.15f*cfac*wfac}
Cw_db db vss {0.15f*cfac*wfac}
Cw_dm dm vss {0.15f*cfac*wfac}
Cw_dbm dbm vss {0.15f*cfac*wfac}
Cw_d2 d2 vss {0.15f*cfac*wfac}
Cw_db2 db2 vss {0.15f*cfac*wfac}
Cw_op op vss {0.15f*cfac*wfac}
Cw_on on vss {0.15f*cfac*wfac}
Cw_seb seb vss {0.15f*cfac*wfac}
Cw_gs gs vss {0.15f*cfac*wfac}
Cw_gc gc vss {0.15f*cfac*wfac}
Cw_kp kp vss {0.15f*cfac*wfac}
Cw_kn kn vss {0.15f*cfac*wfac}
Cw_se se vss {0.15f*cfac*wfac}
Cw_c0 c0 vss {0.15f*cfac*wfac}
Cw_c1 c1 vss {0.15f*cfac*wfac}
Cw_c2 c2 vss {0.15f*cfac*wfac}
Cw_c3 c3 vss {0.15f*cfac*wfac}
Cw_c4 c4 vss {0.15f*cfac*wfac}
Cw_c5 c5 vss {0.15f*cfac*wfac}
Cw_c6 c6 vss {0.15f*cfac*wfac}
Cw_t0 t0 vss {0.15f*cfac*wfac}
Cw_s0 s0 vss {0.15f*cfac*wfac}
Cw_cg0 cg0 vss {0.15f*cfac*wfac}
Cw_en0 en0 vss {0.15f*cfac*wfac}
Cw_enb0 enb0 vss {0.15f*cfac*wfac}
Cw_nr0 nr0 vss {0.15f*cfac*wfac}
Cw_t1 t1 vss {0.15f*cfac*wfac}
Cw_s1 s1 vss {0.15f*cfac*wfac}
Cw_cg1 cg1 vss {0.15f*cfac*wfac}
Cw_en1 en1 vss {0.15f*cfac*wfac}
Cw_enb1 enb1 vss {0.15f*cfac*wfac}
Cw_nr1 nr1 vss {0.15f*cfac*wfac}
Cw_t2 t2 vss {0.15f*cfac*wfac}
Cw_s2 s2 vss {0.15f*cfac*wfac}
Cw_cg2 cg2 vss {0.15f*cfac*wfac}
Cw_en2 en2 vss {0.15f*cfac*wfac}
Cw_enb2 enb2 vss {0.15f*cfac*wfac}
Cw_nr2 nr2 vss {0.15f*cfac*wfac}
Cw_t3 t3 vss {0.15f*cfac*wfac}
Cw_s3 s3 vss {0.15f*cfac*wfac}
Cw_cg3 cg3 vss {0.15f*cfac*wfac}
Cw_en3 en3 vss {0.15f*cfac*wfac}
Cw_enb3 enb3 vss {0.15f*cfac*wfac}
Cw_nr3 nr3 vss {0.15f*cfac*wfac}
Cw_t4 t4 vss {0.15f*cfac*wfac}
Cw_s4 s4 vss {0.15f*cfac*wfac}
Cw_cg4 cg4 vss {0.15f*cfac*wfac}
Cw_en4 en4 vss {0.15f*cfac*wfac}
Cw_enb4 enb4 vss {0.15f*cfac*wfac}
Cw_nr4 nr4 vss {0.15f*cfac*wfac}
Cw_t5 t5 vss {0.15f*cfac*wfac}
Cw_s5 s5 vss {0.15f*cfac*wfac}
Cw_cg5 cg5 vss {0.15f*cfac*wfac}
Cw_en5 en5 vss {0.15f*cfac*wfac}
Cw_enb5 enb5 vss {0.15f*cfac*wfac}
Cw_nr5 nr5 vss {0.15f*cfac*wfac}
Cw_tx tx vss {0.15f*cfac*wfac}
Cw_sx sx vss {0.15f*cfac*wfac}
Cw_cgx cgx vss {0.15f*cfac*wfac}
Cw_enx enx vss {0.15f*cfac*wfac}
Cw_enbx enbx vss {0.15f*cfac*wfac}
.ends ptap
