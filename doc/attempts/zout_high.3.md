# zout_high, attempt 3: less source degeneration

What was changed: the afb's source resistors went from 9.4 to 4 ohm with a 40 + 68 fin feedback gate, so the
inverter's large-signal transconductance grows and drvin's span shrinks.

Run: `bench/drv/run.py ss_hot DIR` on a copy of the cells (schematic, VDRV from vdrv.sp).

Figure: 58.3-68.3 ohm at ss_hot, but VDRV for 50 ohm fell to 0.517 V (below 0.52 V) and the return loss to
6.8 dB. Not adopted.
