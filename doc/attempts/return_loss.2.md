# return_loss, attempt 2: the switch as the unit's cascode

What was changed: ptap's separate cascode was removed and the steering switch serves as the cascode, so
each steered unit no longer hangs its cascode's drain on drvin through a switch in triode. The afb inverter
went to 376 + 550 fins and cgm's replica to afb/2.65.

Run: `python3 bench/drv/run.py ss_hot DIR` (schematic), rlcodes.sp.

Figure: 8.42 dB at code 0, 8.27 dB at the trimmed code 1, below 8 dB from code 3 and 5.84 dB at code 31
(inner level). ss_cold keeps 9.91 dB at its worst code. Adopted.

With the weak-inversion sinks adopted afterwards (doc/failures.md, driver 12), whose cascodes add
capacitance at drvin, the same run gives 8.07 dB at code 0, 7.92 dB at the trimmed code 1 and 5.62 dB at
code 31.
