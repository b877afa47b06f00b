* vreg: VDRV regulator: two-stage error amplifier, PMOS pass device from vdd, bypass C. VDRV follows cgm's
* vfb (vref) and supplies both afb sides. Budget: architecture.md, "Blocks" (vreg: drop <= 50 mV at full
* load at ss) and "Driver, impedance and levels" (DR-6: VDRV 0.52-0.60 V at both slow corners).
*
* Loop: a two-stage Miller amplifier (DC loop gain 55-65 dB: vref - vdrv <= 1.8 mV at full load), the
* nulling resistor's zero set against the bypass capacitor's pole; crossover 35-210 MHz with 63-87 deg of
* margin from zero input to the outer level at every corner (bench/cal/vreg_loop.sp). Data-dependent load
* steps are carried by Cbyp.
.subckt vreg vdd vss vref vdrv

* ---- bias (no bias pin): nb from a resistor into an NMOS diode, ~8 uA at tt (vdd - vgs ~0.42 V over
* 50 kohm; +-30 % over corners, which moves only the loop's bandwidth)
Rb   vdd nb  {50k*rfac}
Nb   nb  nb  vss vss nmos_lvt l=20n nfin=4
* tail 40 uA and second-stage sink 40 uA (20/4 of nb each): at 105 C a PMOS fin leaks 2.4 nA at vsg = 0
* (doc/tables/gmid_lvt.csv), so every PMOS here carries >= 40 nA a fin
Nt   tl  nb  vss vss nmos_lvt l=20n nfin=4 nf=5
Nsk  pg  nb  vss vss nmos_lvt l=20n nfin=4 nf=5

* ---- stage 1: NMOS pair (inputs 0.47-0.60 V) in weak inversion, vref on the mirror's diode side:
* o1 = A1 (vref - vdrv), A1 ~ 20. Its offset is VDRV's error against the replica: 1 mV moves Zout by ~0.8 %
* (bench/cal/cal_sens.sp), and pair and load share one weak-inversion gm/ID, so both count fully:
* 2048 fins a pair device (0.66 mV sigma), 512 a load device (1.3 mV)
Nv1  o1d vref tl  vss nmos_lvt l=20n nfin=8 nf=256
Nv2  o1  vdrv tl  vss nmos_lvt l=20n nfin=8 nf=256
* PMOS mirror load, 20 uA a side in weak inversion (the input common mode leaves it ~0.15 V at ss: no room
* for source resistors)
Npl1 o1d o1d vdd vdd pmos_lvt l=20n nfin=8 nf=64
Npl2 o1  o1d vdd vdd pmos_lvt l=20n nfin=8 nf=64

* ---- stage 2: PMOS common source into the 40 uA sink, 2x the load's fins at 2x its current (no systematic
* offset at balance); A2 ~ 20, so the pass gate's whole 0-0.6 V range costs ~1.5 mV at vdrv. vdrv up -> o1
* down -> pg up -> pass off: negative feedback. pg reaches ~0.02 V, the pass device's full-on gate at ss.
Npb  pg  o1  vdd vdd pmos_lvt l=20n nfin=8 nf=128
* Miller compensation: Cc puts the dominant pole at o1; Rz (> 1/gm of Npb) makes a left-half-plane zero
* near 0.2 MHz that flattens the amplifier's gain where the output pole 1/(2 pi Rout Cbyp) turns it down, so
* the loop crosses with one pole's slope; pg, held low-impedance by Cc at high frequency, stays above it
Cc   o1 cz {50p*cfac}
Rz   cz pg {20k*rfac}

* ---- pass device: 2400 fins. Gate at vss, vsd 50 mV: 4.5 uA a fin at ss_hot, 5.7 uA at ss_cold, so 7 mA
* (both afb sides at the outer levels, with margin) passes with a drop below 50 mV at both slow corners
Npass vdrv pg vdd vdd pmos_lvt l=20n nfin=8 nf=300

* ---- bypass: 1 nF (ideal, with the corner's spread). Above the loop's crossover it carries the whole
* data-dependent load: the outer/inner current difference (~1.3 mA) averaged over PRBS windows of ~4 ns
* leaves < 1 mV of ripple, and at 8 GHz its impedance is 0.02 ohm
Cbyp vdrv vss {1n*cfac}

* ---- wire loads (architecture.md): 0.15 fF a local net
Cw1 o1   vss {0.15f*cfac*wfac}
Cw2 o1d  vss {0.15f*cfac*wfac}
Cw3 tl   vss {0.15f*cfac*wfac}
Cw8 nb   vss {0.15f*cfac*wfac}
Cw4 cz   vss {0.15f*cfac*wfac}
Cw5 pg   vss {0.15f*cfac*wfac}
Cw6 vref vss {0.15f*cfac*wfac}
Cw7 vdrv vss {0.15f*cfac*wfac}
.ends vreg
