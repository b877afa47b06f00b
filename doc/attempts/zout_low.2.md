# zout_low, attempt 2: less source degeneration with a weaker gate

What was changed: the afb's source resistors went from 9.4 to 4 ohm with a 40 + 68 fin feedback gate.

Run: `bench/drv/run.py ss_cold DIR` on a copy of the cells (schematic, VDRV from vdrv.sp).

Figure: 40.5-54.6 ohm at ss_cold. Not adopted: the outer level drops further, and ss_hot's VDRV fell
below 0.52 V.
