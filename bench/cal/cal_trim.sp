* R_REF at every code, read in place with the loop locked
.include header.spice
.include cells.spice
.include levels.spice
.param zc=13
.param lv=0
.include cal_src.inc
.include ns_x1.spice
X1 vdd 0 icgm zt0 zt1 zt2 zt3 zt4 rref vdrv vgn vgp ztm mmain mmainb lmain lmainb tx_cal
Xp vdrv 0 vgn vgp inp padp afb
Xn vdrv 0 vgn vgp inn padn afb
.control
* as the lane bench: KLU, and 1 Tohm from every node (at most 0.7 pA), with which the operating point
* converges at every corner
option klu
option rshunt=1e12
let code = 0
while code < 32
  alterparam zc = $&code
  reset
  op
  let r = v(rref)/@r.x1.xcgm.r2n[i]
  echo "rref $&code $&r"
  let code = code + 1
end
.endc
.end
