* vreg: VDRV regulator
.subckt vreg vdd vss vref vdrv

* bias the amplifier from a resistor into a diode, about 8 uA at tt; the spread moves only the bandwidth
Rb   vdd nb  {50k*rfac}
Nb   nb  nb  vss vss nmos_lvt l=20n nfin=4

* sink the tail and the second stage, 40 uA each; every PMOS here then carries >= 40 nA a fin, far above
* a PMOS fin's 2.4 nA leakage at 105 C
Nt   tl  nb  vss vss nmos_lvt l=20n nfin=4 nf=5
Nsk  pg  nb  vss vss nmos_lvt l=20n nfin=4 nf=5

* amplify the error in an NMOS pair, 2048 fins a device, because its offset is VDRV's error against the
* replica (1 mV moves Zout by about 0.8 %)
Nv1  o1d vref tl  vss nmos_lvt l=20n nfin=8 nf=256
Nv2  o1  vdrv tl  vss nmos_lvt l=20n nfin=8 nf=256

* load the pair with a PMOS mirror, 512 fins a device, weak inversion without source resistors
Npl1 o1d o1d vdd vdd pmos_lvt l=20n nfin=8 nf=64
Npl2 o1  o1d vdd vdd pmos_lvt l=20n nfin=8 nf=64

* drive the pass gate from a PMOS common source, 2x the load's fins at 2x its current (no systematic
* offset); pg reaches about 0.02 V, the pass device's full-on gate at ss
Npb  pg  o1  vdd vdd pmos_lvt l=20n nfin=8 nf=128

* compensate with 8 pF and a nulling resistor: the zero near 2 MHz flattens the amplifier's gain at
* gm1 x Rz ~ 5 above it, so the loop crosses at gm1 Rz gm_pass / (2 pi Cbyp) on the output pole's slope;
* a larger Rz cost 40 deg of margin at ff_cold
Cc   o1 cz {8p*cfac}
Rz   cz pg {10k*rfac}

* pass 2400 fins, so 7 mA (both afb sides at the outer level and the dummy load, with margin) drops less
* than 50 mV at both slow corners with the gate at vss
Npass vdrv pg vdd vdd pmos_lvt l=20n nfin=8 nf=300

* bypass VDRV with 400 pF of MOS capacitance to vss (40000 um2 at 10 fF/um2)
Cbyp vdrv vss {400p*cfac}

* add wire loads
Cw1 o1   vss {0.15f*cfac*wfac}
Cw2 o1d  vss {0.15f*cfac*wfac}
Cw3 tl   vss {0.15f*cfac*wfac}
Cw8 nb   vss {0.15f*cfac*wfac}
Cw4 cz   vss {0.15f*cfac*wfac}
Cw5 pg   vss {0.15f*cfac*wfac}
Cw6 vref vss {0.15f*cfac*wfac}
Cw7 vdrv vss {0.15f*cfac*wfac}
.ends vreg
