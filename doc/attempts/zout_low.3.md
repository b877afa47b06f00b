# zout_low, attempt 3: trip point raised and replica at afb/2.65

What was changed: the switch-cascode ptap (swing attempt 2), the inverter at 376 + 550 fins and cgm's
replica at afb/2.65, which centres tt's four levels.

Run: `python3 bench/drv/run.py CORNER DIR` at tt, ss_hot, ss_cold and ff_cold (schematic).

Figure: tt 47.5-57.2 ohm, but 40.4 ohm at ss_cold's outer level (the pad-high side, while the other side
reads 59.2 ohm). The two sides part at -20 °C because cgm's TG loop holds vgn at VDRV there, where the
levels balance only near VDRV + 0.06 V.

With the weak-inversion sinks adopted afterwards (doc/failures.md, driver 12) the same runs give
45.5-56.8 ohm at tt, 38.3 ohm at ss_cold and 31.8 ohm at ff_cold.
