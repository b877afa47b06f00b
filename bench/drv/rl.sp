* Differential return loss at the pads (row: return loss >= 8 dB to 8 GHz): tx_drv with its 200 fF pads
* held at each FFE-off level (the far end hangs on 1 mH so that it loads the pads at DC and not in the sweep),
* driven by 1 A differentially from 10 MHz to 8 GHz. Writes rl_L<n>.txt (f, Re and Im of Z_d) for meas's
* `rl`; prints the pad node's own capacitance beyond the pad and the afb's R_F x C at drvin (DR-4).
.include header.spice
.include cells.spice
.include tx_drv.sp
.include pad.sp
.include rlbench.spice
.control
compose cm values 0 0 1 1
compose cl values 0 1 0 1
compose vddv values 0 0
let k = 0
op
let vddv[0] = v(vdd)
* DR-4 figures at the quiescent-like inner level: TG small-signal resistance, drvin and pad-node capacitance
let rf = 1/(@n.xdrv.xafbp.nfn[gds] + @n.xdrv.xafbp.nfp[gds])
let cin = @n.xdrv.xafbp.nmn[cgg] + @n.xdrv.xafbp.nmp[cgg]
let cout = @n.xdrv.xafbp.nmn[cdd] + @n.xdrv.xafbp.nmp[cdd]
echo "rf_ohm_quiescent = $&rf"
echo "cin_inverter_gates_f = $&cin"
echo "cout_inverter_drains_f = $&cout"
while k < 4
  let a = cm[k]*vddv[0]
  let b = vddv[0] - a
  alter vmmain dc = $&a
  alter vmmainb dc = $&b
  alter vmpre dc = $&a
  alter vmpreb dc = $&b
  alter vmpost dc = $&a
  alter vmpostb dc = $&b
  let a = cl[k]*vddv[0]
  let b = vddv[0] - a
  alter vlmain dc = $&a
  alter vlmainb dc = $&b
  alter vlpre dc = $&a
  alter vlpreb dc = $&b
  alter vlpost dc = $&a
  alter vlpostb dc = $&b
  ac dec 40 10meg 8g
  set kk = "$&k"
  wrdata rl_L$kk v(padp,padn)
  let zd = v(padp,padn)
  let z8 = zd[length(zd)-1]
  let zr = real(z8)
  let zi = imag(z8)
  echo "level $&k: Z_d at 8 GHz $&zr + j $&zi ohm"
  let k = k + 1
end
echo "rl_sweeps = 4"
.endc
.end
