* pbias: unit-current bias of the pre-driver from IREF (architecture.md, "Blocks", pbias; "Driver, impedance
* and levels", Levels and DR-5). IREF (100 uA into `iref`) is sunk by an NMOS diode; NMOS mirrors of it set
*   MSB: 48.4 uA into a cascoded PMOS reference of 3 ptap source units -> bpm (16.1 uA a unit, exactly 2x
*        the LSB unit at the nominal trim code)
*   LSB: 15.6 uA + lt<5:0> x 0.195 uA into a reference of 3 units -> bpl; the nominal is code 44
*        (lt_zero = 44: 24.2 uA, 8.07 uA a unit); code 0 is -35.5 %, code 63 is +15.3 %, one code 0.81 %
*   vcp: the ptap cascode gate, one MSB unit's vsg plus 0.12 V below vdd, so the unit sources keep ~0.12 V
*   sinks: PMOS copies of each reference into an NMOS 2-stack diode of 6 ptap half-unit sinks -> bnm, bnl
*   icgm: 100 uA sourced into tx_cal's icgm pin (which sinks it in an NMOS diode)
* Mirror ratios are fin counts of one device type at one current density, so the 2:1 and the trim steps
* hold over corners; each reference has the unit's own cascode, so it sees the unit's source voltage.
* Budget 0.3 mW at tt (about 0.2 mW here: ~290 uA from vdd; IREF's own 100 uA comes from the bench).
* Ports: vdd vss iref lt0..lt5 (trim code, bit 0 LSB), bpm bnm bpl bnl vcp, icgm.
.subckt pbias vdd vss iref lt0 lt1 lt2 lt3 lt4 lt5 bpm bnm bpl bnl vcp icgm
* IREF diode: 64 fins, 1.56 uA/fin (nmos_lvt tt vds 0.300 vgs ~0.275, gm/ID 23: weak-moderate inversion;
* every NMOS mirror below runs at this density)
Nref iref iref vss vss nmos_lvt l=20n nfin=4 nf=16
* MSB: 31 fins = 48.44 uA into 3 units of ptap's source (4 fins) + cascode (4 fins), diode at the cascode
Nmm  bpm iref vss vss nmos_lvt l=20n nfin=1 nf=31
Ndm  sm  bpm vdd vdd pmos_lvt l=20n nfin=4 nf=3
Ncdm bpm vcp sm  vdd pmos_lvt l=20n nfin=4 nf=3
* LSB base: 10 fins = 15.63 uA = 0.645 of the nominal 24.22 uA, into 3 units
Nml  bpl iref vss vss nmos_lvt l=20n nfin=2 nf=5
Ndl  sl  bpl vdd vdd pmos_lvt l=20n nfin=4 nf=3
Ncdl bpl vcp sl  vdd pmos_lvt l=20n nfin=4 nf=3
* trim sub-reference: 2 fins = 3.125 uA, turned by a PMOS pair into a 32-fin NMOS diode (0.098 uA/fin)
Nms  ps  iref vss vss nmos_lvt l=20n nfin=2
Nds  ps  ps vdd vdd pmos_lvt l=20n nfin=2
Nms2 nt  ps vdd vdd pmos_lvt l=20n nfin=2
Ndt  nt  nt vss vss nmos_lvt l=20n nfin=4 nf=8
* trim DAC: bit k = 2^(k+1) fins of the sub-reference = 0.195 uA x 2^k, each through an NMOS switch
* (1 fin for 2 fins of mirror, gate at the code bit) into the LSB reference
Nt0  x0  nt vss vss nmos_lvt l=20n nfin=2
Ns0  bpl lt0 x0 vss nmos_lvt l=20n nfin=1
Nt1  x1  nt vss vss nmos_lvt l=20n nfin=4
Ns1  bpl lt1 x1 vss nmos_lvt l=20n nfin=2
Nt2  x2  nt vss vss nmos_lvt l=20n nfin=4 nf=2
Ns2  bpl lt2 x2 vss nmos_lvt l=20n nfin=4
Nt3  x3  nt vss vss nmos_lvt l=20n nfin=4 nf=4
Ns3  bpl lt3 x3 vss nmos_lvt l=20n nfin=4 nf=2
Nt4  x4  nt vss vss nmos_lvt l=20n nfin=4 nf=8
Ns4  bpl lt4 x4 vss nmos_lvt l=20n nfin=4 nf=4
Nt5  x5  nt vss vss nmos_lvt l=20n nfin=4 nf=16
Ns5  bpl lt5 x5 vss nmos_lvt l=20n nfin=4 nf=8
* vcp: 10 fins = 15.6 uA (one MSB unit) through 8 kohm and a cascode-sized PMOS diode (4 fins):
* vcp = vdd - 0.12 V - vsg(unit), so a unit's source sits 0.12 V below vdd (0.10-0.14 V over rfac)
Nmv  vcp iref vss vss nmos_lvt l=20n nfin=2 nf=5
Ndv  vcp vcp rv vdd pmos_lvt l=20n nfin=4
Rv   vdd rv {8k*rfac}
* sink references: cascoded PMOS copies of the MSB and LSB references (3 units each) into NMOS 2-stack
* diodes of 6 ptap sinks (2 + 2 fins each), so one ptap sink carries half a unit
Ncm  scm bpm vdd vdd pmos_lvt l=20n nfin=4 nf=3
Nccm bnm vcp scm vdd pmos_lvt l=20n nfin=4 nf=3
Nsm  bnm bnm km  vss nmos_lvt l=20n nfin=6 nf=6
Nsbm km  bnm vss vss nmos_lvt l=20n nfin=6 nf=6
Ncl  scl bpl vdd vdd pmos_lvt l=20n nfin=4 nf=3
Nccl bnl vcp scl vdd pmos_lvt l=20n nfin=4 nf=3
Nsl  bnl bnl kl  vss nmos_lvt l=20n nfin=6 nf=6
Nsbl kl  bnl vss vss nmos_lvt l=20n nfin=6 nf=6
* icgm: 16 fins = 25 uA into a 4-fin PMOS diode, copied x4 (16 fins) out of icgm
Nmc  pc  iref vss vss nmos_lvt l=20n nfin=4 nf=4
Ndc  pc  pc vdd vdd pmos_lvt l=20n nfin=4
Noc  icgm pc vdd vdd pmos_lvt l=20n nfin=4 nf=4
* bypass on the bias lines: 1 pF holds them against the data edges coupled through the ptap sources' and
* cascodes' gate-drain capacitance (64 units x 6 cells); each line settles in ~1/gm x C ~ 2 ns
Cbpm bpm vdd {1p*cfac}
Cbpl bpl vdd {1p*cfac}
Cvcp vcp vss {1p*cfac}
Cbnm bnm vss {1p*cfac}
Cbnl bnl vss {1p*cfac}
* wire loads: local nets, and the bias routes to the six ptap cells and to tx_cal (local nets, 0.15 fF)
Cw_iref iref vss {0.15f*cfac*wfac}
Cw_sm  sm  vss {0.15f*cfac*wfac}
Cw_sl  sl  vss {0.15f*cfac*wfac}
Cw_ps  ps  vss {0.15f*cfac*wfac}
Cw_nt  nt  vss {0.15f*cfac*wfac}
Cw_rv  rv  vss {0.15f*cfac*wfac}
Cw_scm scm vss {0.15f*cfac*wfac}
Cw_scl scl vss {0.15f*cfac*wfac}
Cw_km  km  vss {0.15f*cfac*wfac}
Cw_kl  kl  vss {0.15f*cfac*wfac}
Cw_pc  pc  vss {0.15f*cfac*wfac}
Cw_x0  x0  vss {0.15f*cfac*wfac}
Cw_x1  x1  vss {0.15f*cfac*wfac}
Cw_x2  x2  vss {0.15f*cfac*wfac}
Cw_x3  x3  vss {0.15f*cfac*wfac}
Cw_x4  x4  vss {0.15f*cfac*wfac}
Cw_x5  x5  vss {0.15f*cfac*wfac}
Cw_bpm bpm vss {0.15f*cfac*wfac}
Cw_bpl bpl vss {0.15f*cfac*wfac}
Cw_vcp vcp vss {0.15f*cfac*wfac}
Cw_bnm bnm vss {0.15f*cfac*wfac}
Cw_bnl bnl vss {0.15f*cfac*wfac}
Cw_icgm icgm vss {0.15f*cfac*wfac}
.ends pbias
