# model_agreement, attempt 2: the steps at the lt code where LTRIM lands

What was changed: on top of attempt 1, the extraction takes the 12 step responses and the tail at the lt
code whose FFE-off levels on the static map give the best RLM, where LTRIM lands, in place of lt 44. The map
and the unit currents stay at lt 44, and the static map's I axis is in amperes, so it serves any lt. The
choice costs no simulation: 55 at tt (the training ends at 56) and 61 at ss_hot (the training ends at 62).

Why: the driver's speed depends on its levels, and the lane runs at the trained lt. At tt, replaying the
lane's levels with the steps of a standalone extraction at lt 56 moved the model's eye from 34.4 to 33.1 mV,
and the map at lt 56 moved it by only 0.2 mV more.

Run: `signoff sim signoff/brafi.toml lane --corner C -j 1 --out /work/runs/model/signoff_C_a2` at commit
6cabf1d, tt first and then ss_hot, each beside other runs on a shared machine.

| Corner | Codes (zt, lt, pre, post) | eye_mv | model_eye_mv | model_error_pct | extraction CPU-s | bench CPU-s |
|---|---|---|---|---|---|---|
| tt | 13, 56, 1, 15 | 27.39 | 32.77 | 19.7 | 466 | 965 |
| ss_hot | 2, 62, 1, 16 | 23.39 | 14.74 | 37.0 | 368 | 840 |

The tt figure met the row, and ss_hot moved further from it. At ss_hot the driver bench with ideal data edges
at n T gave a 32.8 mV eye on the lane's symbols and codes, against 28.2 mV from the model with its timing
terms at zero: the model's own error there is 4.6 mV low, while at tt it is about 2 mV high (40.5 mV against
38.7 mV). The timing terms themselves are right at ss_hot: fitted to the ss_hot lane's own 12 data lines
(a lane run with the lines probed, bench/lane.py with --probe) they agree with ser.sp within 0.5 ps, and the
model's timing effect on the wave matches the transistors' with a gain of 1.03 (1.3 mV rms left of 5.3 mV).
