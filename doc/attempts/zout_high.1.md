# zout_high, attempt 1: taps held in saturation

What was changed: the tap sources and sinks were cascoded at lower density (swing attempt 1), so that the
taps load drvin less and the levels' Zout comes closer to the 1/gm that the replica trims.

Run: `python3 bench/drv/run.py ss_hot DIR` (schematic), trim.sp after ztrim.sp (code 2, 1006 ohm).

Figure: 69.6-73.3 ohm over the four levels and both sides after trim at ss_hot (56 ohm allowed); tt gives
48.7-60.9 ohm. drvin still falls to 0.09 V at the outer level, where the sinks are in triode. The final cells
(switch-cascode ptap, weak-inversion sinks, replica at afb/2.65) give 63.9-67.0 ohm at ss_hot and
45.5-56.8 ohm at tt in the same run.
