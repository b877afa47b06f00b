# zout_high, attempt 2: inverter trip point raised

What was changed: the afb inverter's n:p ratio went from 408 : 510 to 320 : 640 fins, to lift drvin's
common mode away from the sinks' floor.

Run: `bench/drv/run.py ss_hot DIR vdrv levels taps` on a copy of the cells (schematic, VDRV from vdrv.sp).

Figure: 55.9-90.7 ohm over the levels at ss_hot (36.7-74.9 ohm at ss_cold): the two polarities part
further, because the n and p halves of the inverter no longer match in gm. Not adopted.
