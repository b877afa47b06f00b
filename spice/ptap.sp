* ptap: FFE tap slice of the current-summing pre-driver
.subckt ptap vdd vss d db c0 c1 c2 c3 c4 c5 c6 se bp bn bcn op on ng=7 sk=1

* unit sizes in fins
* The PMOS source runs at 1.2 uA a fin (MSB unit) with its gate always at bp. The switch that carries its
* current, gate at vss, also serves as its cascode: its vsg (about 0.4 V) holds the source's drain still
* while drvin moves, and a group is disabled by holding both its switches off, so the source pulls its own
* drain to vdd at zero current. The sinks (source nsk, cascode nskc) run in weak inversion, 1.2 uA a fin
* at the MSB half-unit, so 0.06 V across the source and about 4 kT/q across the cascode keep them in
* saturation down to drvin of about 0.15 V.
.param nsrc=16 nsw=3 ndfc=1 nsk=8 nskc=8

* data buffers, shared by the groups
Nbd1n dm d vss vss nmos_lvt l=20n nfin=2
Nbd1p dm d vdd vdd pmos_lvt l=20n nfin=3
Nbd2n d2 dm vss vss nmos_lvt l=20n nfin=6
Nbd2p d2 dm vdd vdd pmos_lvt l=20n nfin=8
Nbb1n dbm db vss vss nmos_lvt l=20n nfin=2
Nbb1p dbm db vdd vdd pmos_lvt l=20n nfin=3
Nbb2n db2 dbm vss vss nmos_lvt l=20n nfin=6
Nbb2p db2 dbm vdd vdd pmos_lvt l=20n nfin=8

* per group: enable, switch-gate NANDs (low only when the data selects that side and the group is on),
* then the source, its two switches and the DFC pair, driven by the opposite gate

* group 0: 1 unit, enabled by c0 or c6
Nnr0a enb0 c0 vss vss nmos_lvt l=20n nfin=1
Nnr0b enb0 c6 vss vss nmos_lvt l=20n nfin=1
Nnr0c nr0 c6 vdd vdd pmos_lvt l=20n nfin=1
Nnr0d enb0 c0 nr0 vdd pmos_lvt l=20n nfin=1
Nin0n en0 enb0 vss vss nmos_lvt l=20n nfin=1
Nin0p en0 enb0 vdd vdd pmos_lvt l=20n nfin=1
Nga0a gp0 d2 ga0 vss nmos_lvt l=20n nfin=2 nf=1
Nga0b ga0 en0 vss vss nmos_lvt l=20n nfin=2 nf=1
Nga0c gp0 d2 vdd vdd pmos_lvt l=20n nfin=2 nf=1
Nga0d gp0 en0 vdd vdd pmos_lvt l=20n nfin=1
Ngb0a gn0 db2 gb0 vss nmos_lvt l=20n nfin=2 nf=1
Ngb0b gb0 en0 vss vss nmos_lvt l=20n nfin=2 nf=1
Ngb0c gn0 db2 vdd vdd pmos_lvt l=20n nfin=2 nf=1
Ngb0d gn0 en0 vdd vdd pmos_lvt l=20n nfin=1
Nsrc0 s0 bp vdd vdd pmos_lvt l=20n nfin={nsrc} nf=1
Nswp0 op gp0 s0 vdd pmos_lvt l=20n nfin={nsw} nf=1
Nswn0 on gn0 s0 vdd pmos_lvt l=20n nfin={nsw} nf=1
Ndfp0 op gn0 op vdd pmos_lvt l=20n nfin={ndfc} nf=1
Ndfn0 on gp0 on vdd pmos_lvt l=20n nfin={ndfc} nf=1

* group 1: 2 units, enabled by c1 or c6
Nnr1a enb1 c1 vss vss nmos_lvt l=20n nfin=1
Nnr1b enb1 c6 vss vss nmos_lvt l=20n nfin=1
Nnr1c nr1 c6 vdd vdd pmos_lvt l=20n nfin=1
Nnr1d enb1 c1 nr1 vdd pmos_lvt l=20n nfin=1
Nin1n en1 enb1 vss vss nmos_lvt l=20n nfin=1
Nin1p en1 enb1 vdd vdd pmos_lvt l=20n nfin=1
Nga1a gp1 d2 ga1 vss nmos_lvt l=20n nfin=2 nf=1
Nga1b ga1 en1 vss vss nmos_lvt l=20n nfin=2 nf=1
Nga1c gp1 d2 vdd vdd pmos_lvt l=20n nfin=2 nf=1
Nga1d gp1 en1 vdd vdd pmos_lvt l=20n nfin=1
Ngb1a gn1 db2 gb1 vss nmos_lvt l=20n nfin=2 nf=1
Ngb1b gb1 en1 vss vss nmos_lvt l=20n nfin=2 nf=1
Ngb1c gn1 db2 vdd vdd pmos_lvt l=20n nfin=2 nf=1
Ngb1d gn1 en1 vdd vdd pmos_lvt l=20n nfin=1
Nsrc1 s1 bp vdd vdd pmos_lvt l=20n nfin={nsrc} nf={ng>1 ? 2 : 1}
Nswp1 op gp1 s1 vdd pmos_lvt l=20n nfin={nsw} nf={ng>1 ? 2 : 1}
Nswn1 on gn1 s1 vdd pmos_lvt l=20n nfin={nsw} nf={ng>1 ? 2 : 1}
Ndfp1 op gn1 op vdd pmos_lvt l=20n nfin={ndfc} nf={ng>1 ? 2 : 1}
Ndfn1 on gp1 on vdd pmos_lvt l=20n nfin={ndfc} nf={ng>1 ? 2 : 1}

* group 2: 4 units, enabled by c2 or c6
Nnr2a enb2 c2 vss vss nmos_lvt l=20n nfin=1
Nnr2b enb2 c6 vss vss nmos_lvt l=20n nfin=1
Nnr2c nr2 c6 vdd vdd pmos_lvt l=20n nfin=1
Nnr2d enb2 c2 nr2 vdd pmos_lvt l=20n nfin=1
Nin2n en2 enb2 vss vss nmos_lvt l=20n nfin=1
Nin2p en2 enb2 vdd vdd pmos_lvt l=20n nfin=1
Nga2a gp2 d2 ga2 vss nmos_lvt l=20n nfin=2 nf={ng>2 ? 2 : 1}
Nga2b ga2 en2 vss vss nmos_lvt l=20n nfin=2 nf={ng>2 ? 2 : 1}
Nga2c gp2 d2 vdd vdd pmos_lvt l=20n nfin=2 nf=1
Nga2d gp2 en2 vdd vdd pmos_lvt l=20n nfin=1
Ngb2a gn2 db2 gb2 vss nmos_lvt l=20n nfin=2 nf={ng>2 ? 2 : 1}
Ngb2b gb2 en2 vss vss nmos_lvt l=20n nfin=2 nf={ng>2 ? 2 : 1}
Ngb2c gn2 db2 vdd vdd pmos_lvt l=20n nfin=2 nf=1
Ngb2d gn2 en2 vdd vdd pmos_lvt l=20n nfin=1
Nsrc2 s2 bp vdd vdd pmos_lvt l=20n nfin={nsrc} nf={ng>2 ? 4 : 1}
Nswp2 op gp2 s2 vdd pmos_lvt l=20n nfin={nsw} nf={ng>2 ? 4 : 1}
Nswn2 on gn2 s2 vdd pmos_lvt l=20n nfin={nsw} nf={ng>2 ? 4 : 1}
Ndfp2 op gn2 op vdd pmos_lvt l=20n nfin={ndfc} nf={ng>2 ? 4 : 1}
Ndfn2 on gp2 on vdd pmos_lvt l=20n nfin={ndfc} nf={ng>2 ? 4 : 1}

* group 3: 8 units, enabled by c3 or c6
Nnr3a enb3 c3 vss vss nmos_lvt l=20n nfin=1
Nnr3b enb3 c6 vss vss nmos_lvt l=20n nfin=1
Nnr3c nr3 c6 vdd vdd pmos_lvt l=20n nfin=1
Nnr3d enb3 c3 nr3 vdd pmos_lvt l=20n nfin=1
Nin3n en3 enb3 vss vss nmos_lvt l=20n nfin=1
Nin3p en3 enb3 vdd vdd pmos_lvt l=20n nfin=1
Nga3a gp3 d2 ga3 vss nmos_lvt l=20n nfin=2 nf={ng>3 ? 4 : 1}
Nga3b ga3 en3 vss vss nmos_lvt l=20n nfin=2 nf={ng>3 ? 4 : 1}
Nga3c gp3 d2 vdd vdd pmos_lvt l=20n nfin=2 nf={ng>3 ? 2 : 1}
Nga3d gp3 en3 vdd vdd pmos_lvt l=20n nfin=1
Ngb3a gn3 db2 gb3 vss nmos_lvt l=20n nfin=2 nf={ng>3 ? 4 : 1}
Ngb3b gb3 en3 vss vss nmos_lvt l=20n nfin=2 nf={ng>3 ? 4 : 1}
Ngb3c gn3 db2 vdd vdd pmos_lvt l=20n nfin=2 nf={ng>3 ? 2 : 1}
Ngb3d gn3 en3 vdd vdd pmos_lvt l=20n nfin=1
Nsrc3 s3 bp vdd vdd pmos_lvt l=20n nfin={nsrc} nf={ng>3 ? 8 : 1}
Nswp3 op gp3 s3 vdd pmos_lvt l=20n nfin={nsw} nf={ng>3 ? 8 : 1}
Nswn3 on gn3 s3 vdd pmos_lvt l=20n nfin={nsw} nf={ng>3 ? 8 : 1}
Ndfp3 op gn3 op vdd pmos_lvt l=20n nfin={ndfc} nf={ng>3 ? 8 : 1}
Ndfn3 on gp3 on vdd pmos_lvt l=20n nfin={ndfc} nf={ng>3 ? 8 : 1}

* group 4: 16 units, enabled by c4 or c6
Nnr4a enb4 c4 vss vss nmos_lvt l=20n nfin=1
Nnr4b enb4 c6 vss vss nmos_lvt l=20n nfin=1
Nnr4c nr4 c6 vdd vdd pmos_lvt l=20n nfin=1
Nnr4d enb4 c4 nr4 vdd pmos_lvt l=20n nfin=1
Nin4n en4 enb4 vss vss nmos_lvt l=20n nfin=1
Nin4p en4 enb4 vdd vdd pmos_lvt l=20n nfin=1
Nga4a gp4 d2 ga4 vss nmos_lvt l=20n nfin=2 nf={ng>4 ? 8 : 1}
Nga4b ga4 en4 vss vss nmos_lvt l=20n nfin=2 nf={ng>4 ? 8 : 1}
Nga4c gp4 d2 vdd vdd pmos_lvt l=20n nfin=2 nf={ng>4 ? 4 : 1}
Nga4d gp4 en4 vdd vdd pmos_lvt l=20n nfin=1
Ngb4a gn4 db2 gb4 vss nmos_lvt l=20n nfin=2 nf={ng>4 ? 8 : 1}
Ngb4b gb4 en4 vss vss nmos_lvt l=20n nfin=2 nf={ng>4 ? 8 : 1}
Ngb4c gn4 db2 vdd vdd pmos_lvt l=20n nfin=2 nf={ng>4 ? 4 : 1}
Ngb4d gn4 en4 vdd vdd pmos_lvt l=20n nfin=1
Nsrc4 s4 bp vdd vdd pmos_lvt l=20n nfin={nsrc} nf={ng>4 ? 16 : 1}
Nswp4 op gp4 s4 vdd pmos_lvt l=20n nfin={nsw} nf={ng>4 ? 16 : 1}
Nswn4 on gn4 s4 vdd pmos_lvt l=20n nfin={nsw} nf={ng>4 ? 16 : 1}
Ndfp4 op gn4 op vdd pmos_lvt l=20n nfin={ndfc} nf={ng>4 ? 16 : 1}
Ndfn4 on gp4 on vdd pmos_lvt l=20n nfin={ndfc} nf={ng>4 ? 16 : 1}

* group 5: 32 units, enabled by c5 or c6
Nnr5a enb5 c5 vss vss nmos_lvt l=20n nfin=1
Nnr5b enb5 c6 vss vss nmos_lvt l=20n nfin=1
Nnr5c nr5 c6 vdd vdd pmos_lvt l=20n nfin=1
Nnr5d enb5 c5 nr5 vdd pmos_lvt l=20n nfin=1
Nin5n en5 enb5 vss vss nmos_lvt l=20n nfin=1
Nin5p en5 enb5 vdd vdd pmos_lvt l=20n nfin=1
Nga5a gp5 d2 ga5 vss nmos_lvt l=20n nfin=2 nf={ng>5 ? 16 : 1}
Nga5b ga5 en5 vss vss nmos_lvt l=20n nfin=2 nf={ng>5 ? 16 : 1}
Nga5c gp5 d2 vdd vdd pmos_lvt l=20n nfin=2 nf={ng>5 ? 8 : 1}
Nga5d gp5 en5 vdd vdd pmos_lvt l=20n nfin=1
Ngb5a gn5 db2 gb5 vss nmos_lvt l=20n nfin=2 nf={ng>5 ? 16 : 1}
Ngb5b gb5 en5 vss vss nmos_lvt l=20n nfin=2 nf={ng>5 ? 16 : 1}
Ngb5c gn5 db2 vdd vdd pmos_lvt l=20n nfin=2 nf={ng>5 ? 8 : 1}
Ngb5d gn5 en5 vdd vdd pmos_lvt l=20n nfin=1
Nsrc5 s5 bp vdd vdd pmos_lvt l=20n nfin={nsrc} nf={ng>5 ? 32 : 1}
Nswp5 op gp5 s5 vdd pmos_lvt l=20n nfin={nsw} nf={ng>5 ? 32 : 1}
Nswn5 on gn5 s5 vdd pmos_lvt l=20n nfin={nsw} nf={ng>5 ? 32 : 1}
Ndfp5 op gn5 op vdd pmos_lvt l=20n nfin={ndfc} nf={ng>5 ? 32 : 1}
Ndfn5 on gp5 on vdd pmos_lvt l=20n nfin={ndfc} nf={ng>5 ? 32 : 1}

* group x: 1 unit, enabled by c6 alone, so code 64 uses all 64 units
Nenxn enbx c6 vss vss nmos_lvt l=20n nfin=1
Nenxp enbx c6 vdd vdd pmos_lvt l=20n nfin=1
Ninxn enx enbx vss vss nmos_lvt l=20n nfin=1
Ninxp enx enbx vdd vdd pmos_lvt l=20n nfin=1
Ngaxa gpx d2 gax vss nmos_lvt l=20n nfin=2 nf=1
Ngaxb gax enx vss vss nmos_lvt l=20n nfin=2 nf=1
Ngaxc gpx d2 vdd vdd pmos_lvt l=20n nfin=2 nf=1
Ngaxd gpx enx vdd vdd pmos_lvt l=20n nfin=1
Ngbxa gnx db2 gbx vss nmos_lvt l=20n nfin=2 nf=1
Ngbxb gbx enx vss vss nmos_lvt l=20n nfin=2 nf=1
Ngbxc gnx db2 vdd vdd pmos_lvt l=20n nfin=2 nf=1
Ngbxd gnx enx vdd vdd pmos_lvt l=20n nfin=1
Nsrcx sx bp vdd vdd pmos_lvt l=20n nfin={nsrc} nf=1
Nswpx op gpx sx vdd pmos_lvt l=20n nfin={nsw} nf=1
Nswnx on gnx sx vdd pmos_lvt l=20n nfin={nsw} nf=1
Ndfpx op gnx op vdd pmos_lvt l=20n nfin={ndfc} nf=1
Ndfnx on gpx on vdd pmos_lvt l=20n nfin={ndfc} nf=1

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
Cw_s0 s0 vss {0.15f*cfac*wfac}
Cw_gp0 gp0 vss {0.15f*cfac*wfac}
Cw_gn0 gn0 vss {0.15f*cfac*wfac}
Cw_ga0 ga0 vss {0.15f*cfac*wfac}
Cw_gb0 gb0 vss {0.15f*cfac*wfac}
Cw_en0 en0 vss {0.15f*cfac*wfac}
Cw_enb0 enb0 vss {0.15f*cfac*wfac}
Cw_nr0 nr0 vss {0.15f*cfac*wfac}
Cw_s1 s1 vss {0.15f*cfac*wfac}
Cw_gp1 gp1 vss {0.15f*cfac*wfac}
Cw_gn1 gn1 vss {0.15f*cfac*wfac}
Cw_ga1 ga1 vss {0.15f*cfac*wfac}
Cw_gb1 gb1 vss {0.15f*cfac*wfac}
Cw_en1 en1 vss {0.15f*cfac*wfac}
Cw_enb1 enb1 vss {0.15f*cfac*wfac}
Cw_nr1 nr1 vss {0.15f*cfac*wfac}
Cw_s2 s2 vss {0.15f*cfac*wfac}
Cw_gp2 gp2 vss {0.15f*cfac*wfac}
Cw_gn2 gn2 vss {0.15f*cfac*wfac}
Cw_ga2 ga2 vss {0.15f*cfac*wfac}
Cw_gb2 gb2 vss {0.15f*cfac*wfac}
Cw_en2 en2 vss {0.15f*cfac*wfac}
Cw_enb2 enb2 vss {0.15f*cfac*wfac}
Cw_nr2 nr2 vss {0.15f*cfac*wfac}
Cw_s3 s3 vss {0.15f*cfac*wfac}
Cw_gp3 gp3 vss {0.15f*cfac*wfac}
Cw_gn3 gn3 vss {0.15f*cfac*wfac}
Cw_ga3 ga3 vss {0.15f*cfac*wfac}
Cw_gb3 gb3 vss {0.15f*cfac*wfac}
Cw_en3 en3 vss {0.15f*cfac*wfac}
Cw_enb3 enb3 vss {0.15f*cfac*wfac}
Cw_nr3 nr3 vss {0.15f*cfac*wfac}
Cw_s4 s4 vss {0.15f*cfac*wfac}
Cw_gp4 gp4 vss {0.15f*cfac*wfac}
Cw_gn4 gn4 vss {0.15f*cfac*wfac}
Cw_ga4 ga4 vss {0.15f*cfac*wfac}
Cw_gb4 gb4 vss {0.15f*cfac*wfac}
Cw_en4 en4 vss {0.15f*cfac*wfac}
Cw_enb4 enb4 vss {0.15f*cfac*wfac}
Cw_nr4 nr4 vss {0.15f*cfac*wfac}
Cw_s5 s5 vss {0.15f*cfac*wfac}
Cw_gp5 gp5 vss {0.15f*cfac*wfac}
Cw_gn5 gn5 vss {0.15f*cfac*wfac}
Cw_ga5 ga5 vss {0.15f*cfac*wfac}
Cw_gb5 gb5 vss {0.15f*cfac*wfac}
Cw_en5 en5 vss {0.15f*cfac*wfac}
Cw_enb5 enb5 vss {0.15f*cfac*wfac}
Cw_nr5 nr5 vss {0.15f*cfac*wfac}
Cw_sx sx vss {0.15f*cfac*wfac}
Cw_gpx gpx vss {0.15f*cfac*wfac}
Cw_gnx gnx vss {0.15f*cfac*wfac}
Cw_gax gax vss {0.15f*cfac*wfac}
Cw_gbx gbx vss {0.15f*cfac*wfac}
Cw_enx enx vss {0.15f*cfac*wfac}
Cw_enbx enbx vss {0.15f*cfac*wfac}
.ends ptap
