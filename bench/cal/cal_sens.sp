* Zout sensitivity to a 10 mV threshold step on each device
.include header.spice
.include cells.spice
.include sens_open.spice
.param zc=13
.param lv=0
.include cal_src.inc
.include ns_xc.spice
Vddr  vddr 0 {vdd}
Xc vdd 0 icgm zt0 zt1 zt2 zt3 zt4 rref vfb vgn vgp ztm cgm_sens
Cw_vfb vfb 0 {0.15f*cfac*wfac}
Xr vddr 0 vfb vdrv vreg_sens
Xp vdrv 0 vgn vgp inp padp afb_sens
Xn vdrv 0 vgn vgp inn padn afb
Izp 0 padp dc 0
.control
* 1 Tohm from every node (at most 0.7 pA); the Sparse solver, with which these sweeps converge where KLU
* loses them
option rshunt=1e12
setplot const
let var = 0
* cgm: replicas, replica sources, loop amplifier
set inst = xc
foreach nm n1n n1p n2n n2p nps1 nps2 na1 na2 npa1 npa2 npb
  set src = "v.{$inst}.vdv_{$nm}"
  dc izp -10u 10u 20u $src 0 10m 1m
  let z0 = (v(padp)[1]-v(padp)[0])/20u
  let z1 = (v(padp)[21]-v(padp)[20])/20u
  let dz = 100*(z1/z0 - 1)
  set dzs = "$&dz"
  * a sweep that stopped short leaves fewer than 22 points: no figure then (the run fails)
  if length(v(padp)) < 22
    set dzs = ""
  end
  set z0s = "$&z0"
  let fins = @n.{$inst}.{$nm}[nfin]*@n.{$inst}.{$nm}[nf]
  set fins = "$&fins"
  setplot const
  let var = var + ($dzs*30m/sqrt($fins)/10m)^2
  echo "fig dz_{$inst}.{$nm} _pct $dzs"
end
* vreg: pair, mirror, second stage
set inst = xr
foreach nm nv1 nv2 npl1 npl2 npb
  set src = "v.{$inst}.vdv_{$nm}"
  dc izp -10u 10u 20u $src 0 10m 1m
  let z0 = (v(padp)[1]-v(padp)[0])/20u
  let z1 = (v(padp)[21]-v(padp)[20])/20u
  let dz = 100*(z1/z0 - 1)
  set dzs = "$&dz"
  * a sweep that stopped short leaves fewer than 22 points: no figure then (the run fails)
  if length(v(padp)) < 22
    set dzs = ""
  end
  let fins = @n.{$inst}.{$nm}[nfin]*@n.{$inst}.{$nm}[nf]
  set fins = "$&fins"
  setplot const
  let var = var + ($dzs*30m/sqrt($fins)/10m)^2
  echo "fig dz_{$inst}.{$nm} _pct $dzs"
end
* the p-side afb itself
set inst = xp
foreach nm nmn nmp
  set src = "v.{$inst}.vdv_{$nm}"
  dc izp -10u 10u 20u $src 0 10m 1m
  let z0 = (v(padp)[1]-v(padp)[0])/20u
  let z1 = (v(padp)[21]-v(padp)[20])/20u
  let dz = 100*(z1/z0 - 1)
  set dzs = "$&dz"
  * a sweep that stopped short leaves fewer than 22 points: no figure then (the run fails)
  if length(v(padp)) < 22
    set dzs = ""
  end
  let fins = @n.{$inst}.{$nm}[nfin]*@n.{$inst}.{$nm}[nf]
  set fins = "$&fins"
  setplot const
  let var = var + ($dzs*30m/sqrt($fins)/10m)^2
  echo "fig dz_{$inst}.{$nm} _pct $dzs"
end
echo "fig zout0_ohm $z0s"
let sz = sqrt(var)
echo "fig zout_sigma_pct $&sz"
.endc
.end
