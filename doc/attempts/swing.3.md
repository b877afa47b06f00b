# swing, attempt 3: a weaker feedback gate

What was changed: the afb's feedback gate was cut from 44 + 72 to 40 + 68 fins (on the switch-cascode ptap)
and, on the earlier cascoded ptap, to 32 + 56 fins. A weaker gate raises R_F and the swing a unit of tap
current.

Run: `bench/drv/run.py ss_hot DIR` on copies of the cells (schematic), levels.sp with VDRV from vdrv.sp,
and ztrim.sp, trim.sp and rlcodes.sp for the 40 + 68 gate.

Figure: 40 + 68 fins gave 0.401 Vppd at VDRV 0.538 V and 0.390 Vppd after trim, with the worst return loss
over the R_REF codes at 5.5 dB; 32 + 56 fins gave 0.416 Vppd with 6.2 dB at the inner level at the bench
VDRV. Not adopted: swing and return loss trade through R_F x C at drvin.
