* ptap: one FFE tap slice of the current-summing pre-driver (architecture.md, "Blocks", ptap; "Driver,
* impedance and levels", FFE and DR-7). Unit currents from cascoded PMOS sources are steered by PMOS
* switches to `op` (d high) or `on` (d low). The main taps (se high) also sink the half-current of all 64
* units of the slice from op and from on, one NMOS 2-stack a side: pre + main + post = 64 in every slice,
* so each side's net current is +-(steered - 32 units) and the drvin common mode never moves with data.
* DFC: half-size PMOS devices on op and on, driven by the opposite data, cancel the switches' gate-drain
* feedthrough (the dissertation cited in the README, ch. 4.3.1, Fig. 4.5: DFC best at half size).
* Code c<6:0> is binary: groups of 1, 2, 4, 8, 16, 32 units enabled by c<k> or c6, one more unit by c6
* alone, so code 64 uses all 64 units. One cell type serves all six taps; its parameters only shrink what a
* tap can never use, to keep the capacitance at drvin down (it sets the driver's R_F x C, DR-4):
*   ng = groups present (pre 3: up to 7 units; post 5: 31; main 7: 64); an absent group keeps one unit's
*        devices, disabled (its code bits are tied to vss in tx_drv)
*   sk = 1 where the sinks are (the main taps, se = vdd); sk = 0 leaves a one-half-unit sink held off (se = vss)
* Unit current from the bias lines (pbias): bp and vcp for the sources (MSB slices 16.1 uA a unit, LSB
* 8.07 uA with the level trim), bn for the sinks (half a unit per nsk-fin 2-stack).
* d/db input capacitance: each drives one 2+3-fin inverter, 0.23 fF of gate plus its 0.15 fF wire, about
* 0.4 fF a pin (the mux4q -> ptap route of 0.5 fF is on tx_lane); the two local inverters re-square a 22 ps
* edge. Ports: vdd vss d db c0..c6 se bp vcp bn op on; parameters ng sk.
* Budget: pre-driver 1.5 mW at tt for the six taps (architecture.md, Energy); this design draws ~1.1 mW of
* tap current and ~0.3 mW in the data buffers at 16 GBd (doc/drv.md).
.subckt ptap vdd vss d db c0 c1 c2 c3 c4 c5 c6 se bp vcp bn op on ng=7 sk=1
* unit sizes in fins (doc/tables/gmid_lvt.csv):
* nsrc: PMOS source, 4 fins: MSB unit 16.1 uA (4 uA/fin: pmos_lvt tt vds 0.100, |vgs| ~0.37, gm/ID ~11,
*   moderate inversion), LSB 8.07 uA (2 uA/fin); held at |vds| ~0.12 V by the cascode (vcp from pbias)
* ncas: PMOS cascode, 4 fins, same density: keeps the source's drain still while drvin moves +-0.13 V
* nsw: PMOS switch, 2 fins: gate at 0 V (|vgs| ~0.45 V), triode drop ~30 mV at the MSB unit
* ndfc: DFC, 1 fin = half the switch
* nsk: NMOS sink, a 2-stack of 6 + 6 fins for a half-unit (MSB 8 uA: 1.3 uA/fin, nmos_lvt tt vgs ~0.30, weak
*   inversion; the stack halves the drain-induced rise at drvin's highest, the density keeps it in
*   saturation down to drvin's lowest, ~0.11 V)
.param nsrc=4 ncas=4 nsw=2 ndfc=1 nsk=6
* data buffers: d and db each through two inverters (same polarity) to the switch gates; the second stage
* drives 64 x (2 switch + 1 DFC) fins, about 11 fF, in ~10 ps at tt
Nbd1n dm d vss vss nmos_lvt l=20n nfin=2
Nbd1p dm d vdd vdd pmos_lvt l=20n nfin=3
Nbd2n d2 dm vss vss nmos_lvt l=20n nfin=12
Nbd2p d2 dm vdd vdd pmos_lvt l=20n nfin=16
Nbb1n dbm db vss vss nmos_lvt l=20n nfin=2
Nbb1p dbm db vdd vdd pmos_lvt l=20n nfin=3
Nbb2n db2 dbm vss vss nmos_lvt l=20n nfin=12
Nbb2p db2 dbm vdd vdd pmos_lvt l=20n nfin=16
* per group: enable logic (1-fin static gates: NOR with c6, inverter), the source's gate switched between
* bp (transmission gate) and off (pulled to vdd), then the source, its cascode, the two switches (to op
* with db2, to on with d2) and the DFC pair; a group that ng leaves out keeps one unit of each
* group 0: 1 unit, enabled by c0 or c6
Nnr0a enb0 c0 vss vss nmos_lvt l=20n nfin=1
Nnr0b enb0 c6 vss vss nmos_lvt l=20n nfin=1
Nnr0c nr0 c6 vdd vdd pmos_lvt l=20n nfin=1
Nnr0d enb0 c0 nr0 vdd pmos_lvt l=20n nfin=1
Nin0n en0 enb0 vss vss nmos_lvt l=20n nfin=1
Nin0p en0 enb0 vdd vdd pmos_lvt l=20n nfin=1
Ngp0n bp en0 gp0 vss nmos_lvt l=20n nfin=1
Ngp0p bp enb0 gp0 vdd pmos_lvt l=20n nfin=1
Ngp0u gp0 en0 vdd vdd pmos_lvt l=20n nfin=1
Nsrc0 s0 gp0 vdd vdd pmos_lvt l=20n nfin={nsrc} nf=1
Ncas0 t0 vcp s0 vdd pmos_lvt l=20n nfin={ncas} nf=1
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
Ngp1n bp en1 gp1 vss nmos_lvt l=20n nfin=1
Ngp1p bp enb1 gp1 vdd pmos_lvt l=20n nfin=1
Ngp1u gp1 en1 vdd vdd pmos_lvt l=20n nfin=1
Nsrc1 s1 gp1 vdd vdd pmos_lvt l=20n nfin={nsrc} nf={ng>1 ? 2 : 1}
Ncas1 t1 vcp s1 vdd pmos_lvt l=20n nfin={ncas} nf={ng>1 ? 2 : 1}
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
Ngp2n bp en2 gp2 vss nmos_lvt l=20n nfin=1
Ngp2p bp enb2 gp2 vdd pmos_lvt l=20n nfin=1
Ngp2u gp2 en2 vdd vdd pmos_lvt l=20n nfin=1
Nsrc2 s2 gp2 vdd vdd pmos_lvt l=20n nfin={nsrc} nf={ng>2 ? 4 : 1}
Ncas2 t2 vcp s2 vdd pmos_lvt l=20n nfin={ncas} nf={ng>2 ? 4 : 1}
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
Ngp3n bp en3 gp3 vss nmos_lvt l=20n nfin=1
Ngp3p bp enb3 gp3 vdd pmos_lvt l=20n nfin=1
Ngp3u gp3 en3 vdd vdd pmos_lvt l=20n nfin=1
Nsrc3 s3 gp3 vdd vdd pmos_lvt l=20n nfin={nsrc} nf={ng>3 ? 8 : 1}
Ncas3 t3 vcp s3 vdd pmos_lvt l=20n nfin={ncas} nf={ng>3 ? 8 : 1}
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
Ngp4n bp en4 gp4 vss nmos_lvt l=20n nfin=1
Ngp4p bp enb4 gp4 vdd pmos_lvt l=20n nfin=1
Ngp4u gp4 en4 vdd vdd pmos_lvt l=20n nfin=1
Nsrc4 s4 gp4 vdd vdd pmos_lvt l=20n nfin={nsrc} nf={ng>4 ? 16 : 1}
Ncas4 t4 vcp s4 vdd pmos_lvt l=20n nfin={ncas} nf={ng>4 ? 16 : 1}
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
Ngp5n bp en5 gp5 vss nmos_lvt l=20n nfin=1
Ngp5p bp enb5 gp5 vdd pmos_lvt l=20n nfin=1
Ngp5u gp5 en5 vdd vdd pmos_lvt l=20n nfin=1
Nsrc5 s5 gp5 vdd vdd pmos_lvt l=20n nfin={nsrc} nf={ng>5 ? 32 : 1}
Ncas5 t5 vcp s5 vdd pmos_lvt l=20n nfin={ncas} nf={ng>5 ? 32 : 1}
Nswp5 op db2 t5 vdd pmos_lvt l=20n nfin={nsw} nf={ng>5 ? 32 : 1}
Nswn5 on d2 t5 vdd pmos_lvt l=20n nfin={nsw} nf={ng>5 ? 32 : 1}
Ndfp5 op d2 op vdd pmos_lvt l=20n nfin={ndfc} nf={ng>5 ? 32 : 1}
Ndfn5 on db2 on vdd pmos_lvt l=20n nfin={ndfc} nf={ng>5 ? 32 : 1}
* group x: 1 unit, enabled by c6 alone (code 64 = groups 0..5 and this unit)
Nenxn enbx c6 vss vss nmos_lvt l=20n nfin=1
Nenxp enbx c6 vdd vdd pmos_lvt l=20n nfin=1
Ninxn enx enbx vss vss nmos_lvt l=20n nfin=1
Ninxp enx enbx vdd vdd pmos_lvt l=20n nfin=1
Ngpxn bp enx gpx vss nmos_lvt l=20n nfin=1
Ngpxp bp enbx gpx vdd pmos_lvt l=20n nfin=1
Ngpxu gpx enx vdd vdd pmos_lvt l=20n nfin=1
Nsrcx sx gpx vdd vdd pmos_lvt l=20n nfin={nsrc} nf=1
Ncasx tx vcp sx vdd pmos_lvt l=20n nfin={ncas} nf=1
Nswpx op db2 tx vdd pmos_lvt l=20n nfin={nsw} nf=1
Nswnx on d2 tx vdd pmos_lvt l=20n nfin={nsw} nf=1
Ndfpx op d2 op vdd pmos_lvt l=20n nfin={ndfc} nf=1
Ndfnx on db2 on vdd pmos_lvt l=20n nfin={ndfc} nf=1
* sinks (se high, sk = 1: the main taps only): the half-current of all 64 units from op and from on,
* fixed, since pre + main + post = 64 units in every slice (architecture.md, FFE); NMOS 2-stacks of nsk fins
* a half-unit, gate bn when se is high, vss when low; with sk = 0 they shrink to one half-unit, held off
Nsei seb se vss vss nmos_lvt l=20n nfin=1
Nseip seb se vdd vdd pmos_lvt l=20n nfin=1
Ngsn bn se gs vss nmos_lvt l=20n nfin=1
Ngsp bn seb gs vdd pmos_lvt l=20n nfin=1
Ngsd gs seb vss vss nmos_lvt l=20n nfin=1
Nskp op gs kp vss nmos_lvt l=20n nfin={nsk} nf={sk ? 64 : 1}
Nsbp kp gs vss vss nmos_lvt l=20n nfin={nsk} nf={sk ? 64 : 1}
Nskn on gs kn vss nmos_lvt l=20n nfin={nsk} nf={sk ? 64 : 1}
Nsbn kn gs vss vss nmos_lvt l=20n nfin={nsk} nf={sk ? 64 : 1}
* wire loads (architecture.md, "Benches"): 0.15 fF on every local net and on the output routes to drvin
Cw_d    d    vss {0.15f*cfac*wfac}
Cw_db   db   vss {0.15f*cfac*wfac}
Cw_dm   dm   vss {0.15f*cfac*wfac}
Cw_dbm  dbm  vss {0.15f*cfac*wfac}
Cw_d2   d2   vss {0.15f*cfac*wfac}
Cw_db2  db2  vss {0.15f*cfac*wfac}
Cw_op   op   vss {0.15f*cfac*wfac}
Cw_seb  seb  vss {0.15f*cfac*wfac}
Cw_gs   gs   vss {0.15f*cfac*wfac}
Cw_kp   kp   vss {0.15f*cfac*wfac}
Cw_kn   kn   vss {0.15f*cfac*wfac}
Cw_on   on   vss {0.15f*cfac*wfac}
Cw_t0 t0 vss {0.15f*cfac*wfac}
Cw_s0 s0 vss {0.15f*cfac*wfac}
Cw_gp0 gp0 vss {0.15f*cfac*wfac}
Cw_en0 en0 vss {0.15f*cfac*wfac}
Cw_enb0 enb0 vss {0.15f*cfac*wfac}
Cw_nr0 nr0 vss {0.15f*cfac*wfac}
Cw_t1 t1 vss {0.15f*cfac*wfac}
Cw_s1 s1 vss {0.15f*cfac*wfac}
Cw_gp1 gp1 vss {0.15f*cfac*wfac}
Cw_en1 en1 vss {0.15f*cfac*wfac}
Cw_enb1 enb1 vss {0.15f*cfac*wfac}
Cw_nr1 nr1 vss {0.15f*cfac*wfac}
Cw_t2 t2 vss {0.15f*cfac*wfac}
Cw_s2 s2 vss {0.15f*cfac*wfac}
Cw_gp2 gp2 vss {0.15f*cfac*wfac}
Cw_en2 en2 vss {0.15f*cfac*wfac}
Cw_enb2 enb2 vss {0.15f*cfac*wfac}
Cw_nr2 nr2 vss {0.15f*cfac*wfac}
Cw_t3 t3 vss {0.15f*cfac*wfac}
Cw_s3 s3 vss {0.15f*cfac*wfac}
Cw_gp3 gp3 vss {0.15f*cfac*wfac}
Cw_en3 en3 vss {0.15f*cfac*wfac}
Cw_enb3 enb3 vss {0.15f*cfac*wfac}
Cw_nr3 nr3 vss {0.15f*cfac*wfac}
Cw_t4 t4 vss {0.15f*cfac*wfac}
Cw_s4 s4 vss {0.15f*cfac*wfac}
Cw_gp4 gp4 vss {0.15f*cfac*wfac}
Cw_en4 en4 vss {0.15f*cfac*wfac}
Cw_enb4 enb4 vss {0.15f*cfac*wfac}
Cw_nr4 nr4 vss {0.15f*cfac*wfac}
Cw_t5 t5 vss {0.15f*cfac*wfac}
Cw_s5 s5 vss {0.15f*cfac*wfac}
Cw_gp5 gp5 vss {0.15f*cfac*wfac}
Cw_en5 en5 vss {0.15f*cfac*wfac}
Cw_enb5 enb5 vss {0.15f*cfac*wfac}
Cw_nr5 nr5 vss {0.15f*cfac*wfac}
Cw_tx tx vss {0.15f*cfac*wfac}
Cw_sx sx vss {0.15f*cfac*wfac}
Cw_gpx gpx vss {0.15f*cfac*wfac}
Cw_enx enx vss {0.15f*cfac*wfac}
Cw_enbx enbx vss {0.15f*cfac*wfac}
.ends ptap
