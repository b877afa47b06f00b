# swing, attempt 3: the feedback gate at two thirds

What was changed: on top of attempt 1 with 4-fin switches, the afb's feedback gate was cut to 32 + 56 fins
(R_F at zero current 477 ohm).

Run: `bench/drv/run.py ss_hot DIR` and `bench/drv/run.py ss_cold DIR` on a copy of the cells (schematic).

Figure: 0.416 Vppd at ss_hot and 0.505 Vppd at ss_cold, with the inner-level return loss at 6.19 dB
(ss_hot) and 7.35 dB (ss_cold), and tap currents off by up to 41 % (DR-7). Not adopted: swing and return
loss trade through R_F x C at drvin, and no gate size meets both at ss_hot.
