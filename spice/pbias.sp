* pbias: unit-current bias of the pre-driver
.subckt pbias vdd vss iref lt0 lt1 lt2 lt3 lt4 lt5 bpm bnm bpl bnl bcn icgm itrim

* IREF diode, 1.56 uA a fin; every NMOS mirror below runs at this density
Nref iref iref vss vss nmos_lvt l=20n nfin=4 nf=16

* MSB reference: 774 uA into 40 ptap units, 19.4 uA a unit
* The references and the trim sub-reference are 16 times their first size at the same density, which cuts
* the MSB:LSB ratio's mismatch from about 25 % to 7 % (1 sigma) for 0.7 mW.
* Each reference copies a unit with its switch, gate at vss, as the cascode, so its source sees the
* unit's own drain voltage.
Nmm  bpm iref vss vss nmos_lvt l=20n nfin=1 nf=496
Ndm  sm  bpm vdd vdd pmos_lvt l=20n nfin=8 nf=80
Ncdm bpm vss sm  vdd pmos_lvt l=20n nfin=4 nf=32

* LSB reference: 275 uA base (176 fins at the IREF density), an always-on 128-fin DAC leg and the trim DAC
* lt = 32 is the nominal code (trim 0 %). The fin ratios give 9.9 uA a unit there, about half the MSB unit, but
* the mirrors' drains sit at bpm and bpl (0.42-0.45 V) against their diodes' 0.19-0.28 V, so DIBL lifts the
* units to 21.8 and 12.7 uA at tt (2 I_lsb / I_msb = 1.16; 1.10 at ss_cold, 1.21 at ff_cold).
Nml  bpl iref vss vss nmos_lvt l=20n nfin=1 nf=176
Ndl  sl  bpl vdd vdd pmos_lvt l=20n nfin=8 nf=80
Ncdl bpl vss sl  vdd pmos_lvt l=20n nfin=4 nf=32

* trim sub-reference, 50 uA into a 480-fin NMOS diode (0.104 uA a fin, gm/ID 36, vgs 0.19 V at tt)
Nms  ps  iref vss vss nmos_lvt l=20n nfin=2 nf=16
Nds  ps  ps vdd vdd pmos_lvt l=20n nfin=2 nf=16
Nms2 nt  ps vdd vdd pmos_lvt l=20n nfin=2 nf=16
Ndt  nt  nt vss vss nmos_lvt l=20n nfin=3 nf=160

* offset leg, its switch held on like a DAC leg's: puts code 0 at -30 % and code 63 at +29 % of the nominal
* LSB unit (tt)
Nte  xe  nt vss vss nmos_lvt l=20n nfin=4 nf=32
Nse  bpl vdd xe vss nmos_lvt l=20n nfin=4 nf=16

* trim DAC, bit k = 3.33 uA x 2^k into the LSB reference (0.94 % of the nominal LSB unit a code at tt)
* Each leg's drain sits at bpl, 0.25 V above its diode, which adds 18 % to the leg's current in weak
* inversion (gm/ID table, tt) against 12 % for the base mirror, so the step is sized from simulation.
Nt0  x0  nt vss vss nmos_lvt l=20n nfin=2 nf=16
Ns0  bpl lt0 x0 vss nmos_lvt l=20n nfin=1 nf=16
Nt1  x1  nt vss vss nmos_lvt l=20n nfin=4 nf=16
Ns1  bpl lt1 x1 vss nmos_lvt l=20n nfin=2 nf=16
Nt2  x2  nt vss vss nmos_lvt l=20n nfin=4 nf=32
Ns2  bpl lt2 x2 vss nmos_lvt l=20n nfin=4 nf=16
Nt3  x3  nt vss vss nmos_lvt l=20n nfin=4 nf=64
Ns3  bpl lt3 x3 vss nmos_lvt l=20n nfin=4 nf=32
Nt4  x4  nt vss vss nmos_lvt l=20n nfin=4 nf=128
Ns4  bpl lt4 x4 vss nmos_lvt l=20n nfin=4 nf=64
Nt5  x5  nt vss vss nmos_lvt l=20n nfin=4 nf=256
Ns5  bpl lt5 x5 vss nmos_lvt l=20n nfin=4 nf=128

* NMOS cascode gate: half an MSB unit through a sink-cascode diode over Rq, which puts 0.06 V on each sink
Nqm  sq  bpm vdd vdd pmos_lvt l=20n nfin=8
Nqc  bcn vss sq  vdd pmos_lvt l=20n nfin=2
Ndq  bcn bcn rq  vss nmos_lvt l=20n nfin=8
Rq   rq  vss {6.2k*rfac}

* sink references, three units into six half-unit sinks each
Ncm  scm bpm vdd vdd pmos_lvt l=20n nfin=8 nf=6
Nccm bnm vss scm vdd pmos_lvt l=20n nfin=3 nf=3
Nsm  bnm bcn km  vss nmos_lvt l=20n nfin=8 nf=6
Nsbm km  bnm vss vss nmos_lvt l=20n nfin=8 nf=6
Ncl  scl bpl vdd vdd pmos_lvt l=20n nfin=8 nf=6
Nccl bnl vss scl vdd pmos_lvt l=20n nfin=3 nf=3
Nsl  bnl bcn kl  vss nmos_lvt l=20n nfin=8 nf=6
Nsbl kl  bnl vss vss nmos_lvt l=20n nfin=8 nf=6

* icgm: 100 uA, sourced out of the cell
Nmc  pc  iref vss vss nmos_lvt l=20n nfin=4 nf=4
Ndc  pc  pc vdd vdd pmos_lvt l=20n nfin=4
Noc  icgm pc vdd vdd pmos_lvt l=20n nfin=4 nf=4

* itrim: 100 uA from a diode of its own, read into R_REF and REXT at 0.1-0.2 V
* The diode and the copy each sit under a gate-at-vss cascode at the same density, so the copy's drain
* stays at the diode's whatever the pin voltage; copied straight from pc it ran 6-13 % high.
Nmi  pi  iref vss vss nmos_lvt l=20n nfin=4 nf=4
Ndi  si  pi vdd vdd pmos_lvt l=20n nfin=4
Nci  pi  vss si  vdd pmos_lvt l=20n nfin=4
Not  po  pi vdd vdd pmos_lvt l=20n nfin=4 nf=4
Nco  itrim vss po vdd pmos_lvt l=20n nfin=4 nf=4

* bias-line bypass
* 1 pF holds each line against the data edges coupled through the gate-drain capacitance of 6 x 64 units.
Cbpm bpm vdd {1p*cfac}
Cbpl bpl vdd {1p*cfac}
Cbnm bnm vss {1p*cfac}
Cbnl bnl vss {1p*cfac}
Cbcn bcn vss {1p*cfac}

* wire loads
Cw_iref iref vss {0.15f*cfac*wfac}
Cw_sm sm vss {0.15f*cfac*wfac}
Cw_sl sl vss {0.15f*cfac*wfac}
Cw_ps ps vss {0.15f*cfac*wfac}
Cw_nt nt vss {0.15f*cfac*wfac}
Cw_sq sq vss {0.15f*cfac*wfac}
Cw_rq rq vss {0.15f*cfac*wfac}
Cw_scm scm vss {0.15f*cfac*wfac}
Cw_scl scl vss {0.15f*cfac*wfac}
Cw_km km vss {0.15f*cfac*wfac}
Cw_kl kl vss {0.15f*cfac*wfac}
Cw_pc pc vss {0.15f*cfac*wfac}
Cw_pi pi vss {0.15f*cfac*wfac}
Cw_si si vss {0.15f*cfac*wfac}
Cw_po po vss {0.15f*cfac*wfac}
Cw_x0 x0 vss {0.15f*cfac*wfac}
Cw_x1 x1 vss {0.15f*cfac*wfac}
Cw_x2 x2 vss {0.15f*cfac*wfac}
Cw_x3 x3 vss {0.15f*cfac*wfac}
Cw_x4 x4 vss {0.15f*cfac*wfac}
Cw_x5 x5 vss {0.15f*cfac*wfac}
Cw_xe xe vss {0.15f*cfac*wfac}
Cw_bpm bpm vss {0.15f*cfac*wfac}
Cw_bpl bpl vss {0.15f*cfac*wfac}
Cw_bcn bcn vss {0.15f*cfac*wfac}
Cw_bnm bnm vss {0.15f*cfac*wfac}
Cw_bnl bnl vss {0.15f*cfac*wfac}
Cw_icgm icgm vss {0.15f*cfac*wfac}
Cw_itrim itrim vss {0.15f*cfac*wfac}
Cw_lt0 lt0 vss {0.15f*cfac*wfac}
Cw_lt1 lt1 vss {0.15f*cfac*wfac}
Cw_lt2 lt2 vss {0.15f*cfac*wfac}
Cw_lt3 lt3 vss {0.15f*cfac*wfac}
Cw_lt4 lt4 vss {0.15f*cfac*wfac}
Cw_lt5 lt5 vss {0.15f*cfac*wfac}
.ends pbias
