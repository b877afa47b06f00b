# swing, attempt 2: a weaker feedback gate

What was changed: on top of attempt 1 with 4-fin switches, the afb's feedback gate was cut to 40 + 68 fins,
which raises R_F at zero current from 327 to 388 ohm and the swing a unit of tap current with it.

Run: `bench/drv/run.py ss_hot DIR vdrv levels taps rl` on a copy of the cells (schematic, ss_hot).

Figure: 0.376 Vppd, with the inner-level return loss down to 7.05 dB (from 7.93 dB with the 48 + 80 gate).
Not adopted, because the return-loss row fails first.
