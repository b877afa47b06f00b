* channel: the project's own model of a package plus a short board trace, 100 ohm differential.
* Two uncoupled 50 ohm legs (odd and even mode alike). Each leg: a ladder of 10 lumped RLGC sections that
* carries all of the loss and 60 ps of the delay, then a lossless T line (rel=10) with the remaining 140 ps.
* Loss at 8 GHz, pads excluded, between 100 ohm ports: 8.0 dB (specification, "The channel"; row channel_loss).
* Skin loss: four R||L branches in series in each section, corners 0.5-32 GHz a factor 4 apart, R ~ sqrt(f).
* Dielectric loss: four R-C branches in shunt in each section, corners 1-64 GHz a factor 4 apart, G ~ f.
* L0 and C0 are what is left of the section's 50 ohm, 6 ps at 8 GHz once the branches' own L and C are taken
* there, so the ladder is matched in the band that matters. No compliance with a standard is claimed.
* Ports: inp inn at the near end (the driver's pads), outp outn at the far end (the receiver's pads).
.subckt channel inp inn outp outn
Xp inp outp chan_leg
Xn inn outn chan_leg
.ends channel

* One 50 ohm leg: 10 sections of 6 ps (lumped cut-off 1/(pi*6 ps) = 53 GHz, above the 20 GHz of interest),
* then the delay that the ladder does not carry, lossless.
.subckt chan_leg a b
X1 a n1 chan_sec
X2 n1 n2 chan_sec
X3 n2 n3 chan_sec
X4 n3 n4 chan_sec
X5 n4 n5 chan_sec
X6 n5 n6 chan_sec
X7 n6 n7 chan_sec
X8 n7 n8 chan_sec
X9 n8 n9 chan_sec
X10 n9 m chan_sec
* 140 ps: package and board delay beyond the ladder's 60 ps, 200 ps in all
T1 m 0 b 0 z0=50 td=140p rel=10
.ends chan_leg

* One section (L form: series arm, then shunt arm at b). ks is the skin resistance and kd the dielectric
* conductance of a section at 8 GHz on the sqrt(f) and f laws; both set the 8.0 dB (each alone: 4.35 dB skin,
* 3.63 dB dielectric; 0.09 dB from the DC resistance). Values: doc/channel.md.
.subckt chan_sec a b
.param z0=50 ts=6p f8=8g ks=3.68 kd=1.55m rdc=0.1
.param fs1=0.5g fs2=2g fs3=8g fs4=32g fd1=1g fd2=4g fd3=16g fd4=64g tpi=6.283185307
* skin branch k: R = ks*sqrt(fk/8 GHz), L = R/(2 pi fk)
.param rs1={ks*sqrt(fs1/f8)} rs2={ks*sqrt(fs2/f8)} rs3={ks*sqrt(fs3/f8)} rs4={ks*sqrt(fs4/f8)}
.param ls1={rs1/(tpi*fs1)} ls2={rs2/(tpi*fs2)} ls3={rs3/(tpi*fs3)} ls4={rs4/(tpi*fs4)}
* dielectric branch k: G = kd*fk/8 GHz, C = G/(2 pi fk) = kd/(2 pi 8 GHz), the same for every k
.param gd1={kd*fd1/f8} gd2={kd*fd2/f8} gd3={kd*fd3/f8} gd4={kd*fd4/f8} cd={kd/(tpi*f8)}
* a branch's L (C) seen at 8 GHz is L/(1+(8 GHz/fk)^2); L0 and C0 make up z0*ts and ts/z0 there
.param l0={z0*ts - ls1/(1+(f8/fs1)^2) - ls2/(1+(f8/fs2)^2) - ls3/(1+(f8/fs3)^2) - ls4/(1+(f8/fs4)^2)}
.param c0={ts/z0 - cd/(1+(f8/fd1)^2) - cd/(1+(f8/fd2)^2) - cd/(1+(f8/fd3)^2) - cd/(1+(f8/fd4)^2)}
* DC resistance of the leg, 1 ohm in 10 sections
Rdc a s0 {rdc}
L0 s0 s1 {l0}
Rs1 s1 s2 {rs1}
Ls1 s1 s2 {ls1}
Rs2 s2 s3 {rs2}
Ls2 s2 s3 {ls2}
Rs3 s3 s4 {rs3}
Ls3 s3 s4 {ls3}
Rs4 s4 b {rs4}
Ls4 s4 b {ls4}
C0 b 0 {c0}
Rd1 b d1 {1/gd1}
Cd1 d1 0 {cd}
Rd2 b d2 {1/gd2}
Cd2 d2 0 {cd}
Rd3 b d3 {1/gd3}
Cd3 d3 0 {cd}
Rd4 b d4 {1/gd4}
Cd4 d4 0 {cd}
.ends chan_sec
