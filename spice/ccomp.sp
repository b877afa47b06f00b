* ccomp: auto-zeroed clocked comparator
.subckt ccomp vdd vss ck inp inn out

* derive the phases: ckd opens the auto-zero, ckp moves the input plate, fire strobes the latch
Nk1n ckb  ck   vss vss nmos_lvt l=20n nfin=2
Nk1p ckb  ck   vdd vdd pmos_lvt l=20n nfin=2
Nk2n ckd  ckb  vss vss nmos_lvt l=20n nfin=2
Nk2p ckd  ckb  vdd vdd pmos_lvt l=20n nfin=2
Nk3n ckpb ckd  vss vss nmos_lvt l=20n nfin=1
Nk3p ckpb ckd  vdd vdd pmos_lvt l=20n nfin=1
Nk4n ckp  ckpb vss vss nmos_lvt l=20n nfin=2
Nk4p ckp  ckpb vdd vdd pmos_lvt l=20n nfin=2

* delay the strobe by an RC so that the preamplifier has settled; the NAND resets the latch on the falling ck
Rf   ckd  ckr  {50k*rfac}
Cf   ckr  vss  {10f*cfac}
Nf1n fb   ckr  fx   vss nmos_lvt l=20n nfin=2
Nf2n fx   ckd  vss  vss nmos_lvt l=20n nfin=2
Nf1p fb   ckr  vdd  vdd pmos_lvt l=20n nfin=1
Nf2p fb   ckd  vdd  vdd pmos_lvt l=20n nfin=1
Nf3n fire fb   vss  vss nmos_lvt l=20n nfin=4 nf=2
Nf3p fire fb   vdd  vdd pmos_lvt l=20n nfin=4 nf=2

* bias both preamplifier stages, about 16 uA a side at tt
Rb   vdd  nb   {30k*rfac}
Nb   nb   nb   vss  vss nmos_lvt l=20n nfin=4 nf=4

* first stage, pseudo-differential PMOS; 32 fins at 0.5 uA a fin give gm/ID near 26 and a gain near 20
* One stage reached a gain of 14 by the time the latch fired and left 2.3 mV of mismatch offset (3 sigma);
* two stages reach about 100, so the latch and the second stage's own offsets are divided by that.
Np1  o1   g1   vdd  vdd pmos_lvt l=20n nfin=8 nf=4
Np2  o2   g2   vdd  vdd pmos_lvt l=20n nfin=8 nf=4
Nl1  o1   nb   vss  vss nmos_lvt l=20n nfin=4 nf=4
Nl2  o2   nb   vss  vss nmos_lvt l=20n nfin=4 nf=4

* close each side on itself while ck is low, storing its offset on the input capacitors
Nz1n g1   ckb  o1   vss nmos_lvt l=20n nfin=1
Nz1p g1   ckd  o1   vdd pmos_lvt l=20n nfin=1
Nz2n g2   ckb  o2   vss nmos_lvt l=20n nfin=1
Nz2p g2   ckd  o2   vdd pmos_lvt l=20n nfin=1

* couple the inputs; the gates sit at the preamplifier's own level whatever the input common mode
* 40 fF would halve the share of the last auto-zero switch to open, but ldac (100 kohm) then settles past the
* logic's wait.
C1   a1   g1   {20f*cfac}
C2   a2   g2   {20f*cfac}

* hold the plus plate on inn during auto-zero, then move it to inp
Ns1n a1   ckpb inn  vss nmos_lvt l=20n nfin=2
Ns1p a1   ckp  inn  vdd pmos_lvt l=20n nfin=2
Ns2n a1   ckp  inp  vss nmos_lvt l=20n nfin=2
Ns2p a1   ckpb inp  vdd pmos_lvt l=20n nfin=2

* switch the minus plate from inn to inn alike, so that both plates take the same switching charge
Ns3n a2   ckpb inn  vss nmos_lvt l=20n nfin=2
Ns3p a2   ckp  inn  vdd pmos_lvt l=20n nfin=2
Ns4n a2   ckp  inn  vss nmos_lvt l=20n nfin=2
Ns4p a2   ckpb inn  vdd pmos_lvt l=20n nfin=2

* second stage, as the first; its input capacitors store the first stage's output offset, and they cross the
* sides so that o3 follows o1
C3   o2   g3   {10f*cfac}
C4   o1   g4   {10f*cfac}
Np3  o3   g3   vdd  vdd pmos_lvt l=20n nfin=8 nf=4
Np4  o4   g4   vdd  vdd pmos_lvt l=20n nfin=8 nf=4
Nl3  o3   nb   vss  vss nmos_lvt l=20n nfin=4 nf=4
Nl4  o4   nb   vss  vss nmos_lvt l=20n nfin=4 nf=4

* close the second stage on itself while ck is low; it opens with the plate switches, a gate after the first
Nz3n g3   ckpb o3   vss nmos_lvt l=20n nfin=1
Nz3p g3   ckp  o3   vdd pmos_lvt l=20n nfin=1
Nz4n g4   ckpb o4   vss nmos_lvt l=20n nfin=1
Nz4p g4   ckp  o4   vdd pmos_lvt l=20n nfin=1

* latch, StrongARM with NMOS inputs at the preamplifier outputs (0.4-0.5 V); 64-fin inputs and 16-fin
* cross-coupled NMOS keep the latch's share of the offset small after the preamplifier's gain
Nt   tl   fire vss  vss nmos_lvt l=20n nfin=4 nf=8
Nin1 d1   o3   tl   vss nmos_lvt l=20n nfin=8 nf=8
Nin2 d2   o4   tl   vss nmos_lvt l=20n nfin=8 nf=8
Nx1n x1   x2   d1   vss nmos_lvt l=20n nfin=4 nf=4
Nx2n x2   x1   d2   vss nmos_lvt l=20n nfin=4 nf=4
Nx1p x1   x2   vdd  vdd pmos_lvt l=20n nfin=4 nf=2
Nx2p x2   x1   vdd  vdd pmos_lvt l=20n nfin=4 nf=2
Nr1  x1   fire vdd  vdd pmos_lvt l=20n nfin=4
Nr2  x2   fire vdd  vdd pmos_lvt l=20n nfin=4
Nr3  d1   fire vdd  vdd pmos_lvt l=20n nfin=2
Nr4  d2   fire vdd  vdd pmos_lvt l=20n nfin=2

* buffer both latch nodes alike, so that the hold latch loads them equally whatever its state
Ny1n y1   x1   vss  vss nmos_lvt l=20n nfin=1
Ny1p y1   x1   vdd  vdd pmos_lvt l=20n nfin=1
Ny2n y2   x2   vss  vss nmos_lvt l=20n nfin=1
Ny2p y2   x2   vdd  vdd pmos_lvt l=20n nfin=1

* hold the decision between strobes (NOR set-reset)
Nq1n q    y1   vss  vss nmos_lvt l=20n nfin=1
Nq2n q    qb   vss  vss nmos_lvt l=20n nfin=1
Nq1p q    y1   qm   vdd pmos_lvt l=20n nfin=2
Nq2p qm   qb   vdd  vdd pmos_lvt l=20n nfin=2
Nq3n qb   y2   vss  vss nmos_lvt l=20n nfin=1
Nq4n qb   q    vss  vss nmos_lvt l=20n nfin=1
Nq3p qb   y2   qbm  vdd pmos_lvt l=20n nfin=2
Nq4p qbm  q    vdd  vdd pmos_lvt l=20n nfin=2
Nonn out  qb   vss  vss nmos_lvt l=20n nfin=2
Nonp out  qb   vdd  vdd pmos_lvt l=20n nfin=2

* add wire loads
Cw1  ckb  vss {0.15f*cfac*wfac}
Cw2  ckd  vss {0.15f*cfac*wfac}
Cw3  ckpb vss {0.15f*cfac*wfac}
Cw4  ckp  vss {0.15f*cfac*wfac}
Cw5  ckr  vss {0.15f*cfac*wfac}
Cw6  fx   vss {0.15f*cfac*wfac}
Cw7  fb   vss {0.15f*cfac*wfac}
Cw8  fire vss {0.15f*cfac*wfac}
Cw9  nb   vss {0.15f*cfac*wfac}
Cw10 o1   vss {0.15f*cfac*wfac}
Cw11 o2   vss {0.15f*cfac*wfac}
Cw12 g1   vss {0.15f*cfac*wfac}
Cw13 g2   vss {0.15f*cfac*wfac}
Cw14 a1   vss {0.15f*cfac*wfac}
Cw31 o3   vss {0.15f*cfac*wfac}
Cw32 o4   vss {0.15f*cfac*wfac}
Cw33 g3   vss {0.15f*cfac*wfac}
Cw34 g4   vss {0.15f*cfac*wfac}
Cw28 a2   vss {0.15f*cfac*wfac}
Cw29 y1   vss {0.15f*cfac*wfac}
Cw30 y2   vss {0.15f*cfac*wfac}
Cw15 tl   vss {0.15f*cfac*wfac}
Cw16 d1   vss {0.15f*cfac*wfac}
Cw17 d2   vss {0.15f*cfac*wfac}
Cw18 x1   vss {0.15f*cfac*wfac}
Cw19 x2   vss {0.15f*cfac*wfac}
Cw20 q    vss {0.15f*cfac*wfac}
Cw21 qb   vss {0.15f*cfac*wfac}
Cw22 qm   vss {0.15f*cfac*wfac}
Cw23 qbm  vss {0.15f*cfac*wfac}
Cw24 out  vss {0.15f*cfac*wfac}
Cw25 ck   vss {0.15f*cfac*wfac}
Cw26 inp  vss {0.15f*cfac*wfac}
Cw27 inn  vss {0.15f*cfac*wfac}
.ends ccomp
