# zout_low, attempt 1: cascoded taps at lower density

What was changed: ptap's sources and sinks were cascoded at lower current density and the afb resized to
408 + 510 fins (swing attempt 1).

Run: `python3 bench/drv/run.py ss_cold DIR` and `... ff_cold DIR` (schematic), trim.sp after ztrim.sp.

Figure: 44.6 ohm at ss_cold and 36.6 ohm at ff_cold, both on the side whose pad is high at the outer level
(44 ohm allowed). The weak-inversion inverter's gm grows with the load current, most at -20 °C.
