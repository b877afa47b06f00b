* vreg_drop: the regulator's drop at full load (architecture.md, "Blocks": <= 50 mV at ss). vreg alone, its
* reference from a bench source swept up towards vdd, its load a 7 mA sink (a bench stand-in for both afb
* sides at their 3.5 mW budget, with margin). The drop is vdd less the highest reference that VDRV still
* follows within 2 mV.
.include header.spice
.include cells.spice
Vdd  vdd 0 {vdd}
Vref vref 0 0.45
Xr vdd 0 vref vdrv vreg
Iload vdrv 0 7m
.control
* as the lane bench: KLU, and 1 Tohm from every node (at most 0.7 pA), with which the operating point
* converges at every corner
option klu
option rshunt=1e12
dc vref 0.40 0.70 0.5m
let err = v(vref)-v(vdrv)
meas dc vrmax when err=2m cross=1
let drop = v(vdd)[0] - vrmax
echo "fig vref_max_v $&vrmax"
echo "fig drop_7ma_v $&drop"
.endc
.end
