# return_loss, attempt 1: cascoded taps at lower density

What was changed: ptap's sources and sinks were cascoded at lower current density, with 3-fin switches and
1-fin DFC devices to hold the capacitance at drvin, and the afb resized to 408 + 510 fins with a 44 + 72 fin
feedback gate.

Run: `python3 bench/drv/run.py ss_hot DIR` (schematic), rlcodes.sp with the loop closed at each code.

Figure: 7.2 dB at code 0 falling to 4.96 dB at code 31 (inner level), 7.0 dB at the trimmed code. The
levels' Zout after trim is near 70 ohm, and the far codes raise it further.
