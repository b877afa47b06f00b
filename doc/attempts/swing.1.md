# swing, attempt 1: cascoded taps at lower density and a resized afb

What was changed: ptap's PMOS unit sources went to 1.2 uA a fin with a cascode at 4x that density, its
switches from 2 to 3 fins, and the sinks became cascoded NMOS pairs; the MSB unit rose from 16.1 to 19.4 uA.
The afb inverter went from 480 + 600 to 408 + 510 fins (9.4 ohm source resistors) and its feedback gate
from 48 + 80 to 44 + 72 fins.

Run: `python3 bench/drv/run.py ss_hot DIR` (schematic, ss_hot), decks levels.sp (VDRV from vdrv.sp) and
trim.sp (VDRV from cgm and vreg at the code that ztrim.sp found).

Figure: 0.358 Vppd with VDRV set for 50 ohm at zero current, 0.351 Vppd after trim, against 0.42 (the goal)
and 0.40 (the row). The first cut gave 0.330 Vppd. At ss_cold the same design gives 0.425 Vppd.
