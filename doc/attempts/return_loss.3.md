# return_loss, attempt 3: larger switches

What was changed: on the cascoded ptap, the switches went from 3 to 6 fins (DFC 3) to lower their drop and
keep the cascodes saturated, which lowers the taps' loading of drvin.

Run: `bench/drv/run.py ss_hot DIR vdrv levels taps rl` on a copy of the cells (schematic, VDRV from
vdrv.sp).

Figure: 6.3 dB at the inner level against 8.2 dB with 3-fin switches: the switches' own capacitance at drvin
costs more than their lower drop gains. Not adopted.
