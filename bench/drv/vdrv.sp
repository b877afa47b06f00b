* VDRV for the driver benches: the bench supply that stands for tx_cal (cgm + vreg) until it exists.
* One afb, input open (zero input current), its pad loaded by 50 ohm to VDRV/2 (the far end's decoupled
* centre); VDRV is bisected until the afb's own static output impedance is 50 ohm, as the constant-Gm loop
* holds it. vgn = VDRV and vgp = vss (spice/afb.sp, intended bias). Writes vdrv.spice: .param vdrv_b, vgn_b.
.include header.spice
.include cells.spice
.param vd=0.55
Vdrv vdrv 0 {vd}
Vgn vgn 0 {vd}
Vgp vgp 0 0
Vcm cm 0 {vd/2}
X1 vdrv 0 vgn vgp in out afb
Rl out cm 50
Iz 0 out 0
.options klu
.control
let lo = 0.40
let hi = 0.70
let n = 0
while n < 14
  let vm = (lo + hi)/2
  alter vdrv dc = vm
  alter vgn dc = vm
  alter vcm dc = vm/2
  dc iz 0 10u 10u
  * Zout of the afb alone: the 50 ohm load taken out of the measured parallel
  let zt = (v(out)[1] - v(out)[0])/10u
  let zo = 1/(1/zt - 1/50)
  if zo > 50
    let lo = vm
  else
    let hi = vm
  end
  let n = n + 1
end
let vdrv_b = (lo + hi)/2
echo "vdrv_b = $&vdrv_b"
echo "zout_at_vdrv = $&zo"
echo ".param vdrv_b = $&vdrv_b vgn_b = $&vdrv_b vgp_b = 0" > vdrv.spice
* DR-4 at the bias found: the TG's small-signal resistance at zero current, the inverter's gate and drain
* capacitance (drvin and the pad node carry the ptap outputs and the pad on top of these)
let vh = vdrv_b/2
alter vdrv dc = $&vdrv_b
alter vgn dc = $&vdrv_b
alter vcm dc = $&vh
op
let rf0 = 1/(@n.x1.nfn[gds] + @n.x1.nfp[gds])
let cin = @n.x1.nmn[cgg] + @n.x1.nmp[cgg] + @n.x1.nfn[cgs] + @n.x1.nfp[cgs] + @n.x1.nfn[cgd] + @n.x1.nfp[cgd]
let cout = @n.x1.nmn[cdd] + @n.x1.nmp[cdd] + @n.x1.nfn[cdd] + @n.x1.nfp[cdd]
let rfc = rf0*cin
echo "rf0_ohm = $&rf0"
echo "cin_afb_f = $&cin"
echo "cout_afb_f = $&cout"
echo "rf_c_afb_s = $&rfc"
.endc
.end
