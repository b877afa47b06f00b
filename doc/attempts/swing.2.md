# swing, attempt 2: the switch as the unit's cascode

What was changed: ptap's separate PMOS cascode was removed. Each unit's switch, gate at vss when on, now
serves as its cascode, and a code group is disabled by holding both its switch gates high through its own
NAND pair. This frees about 0.1 V above drvin. The afb inverter went to 376 + 550 fins to lift drvin's rest
point, and cgm's replica to afb/2.65.

Run: `python3 bench/drv/run.py ss_hot DIR` (schematic), trim.sp after ztrim.sp.

Figure: 0.381 Vppd after trim at ss_hot (VDRV 0.528 V), 0.442 Vppd at ss_cold. Adopted.

With the weak-inversion sinks adopted afterwards (doc/failures.md, driver 12) the same run gives 0.384 Vppd
at ss_hot and 0.443 Vppd at ss_cold.
