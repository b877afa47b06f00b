# model_agreement, attempt 3: blended transition shapes

What was changed: on top of attempt 2, a transition between two driver values takes the mean of the
measured unit shapes that run the same way, each weighted by 1 / d^2 (d the distance of its two levels from
the two driver values), in place of the nearest measured transition alone. Where the two values are the
levels of a measured transition, its shape is taken alone, so FFE-off transitions keep their own shapes. The
replay, the DATA run's samples and the untimed wave all use the rule. The extraction did not change.

Why: with FFE on, most driver values lie between the four FFE-off levels at which the steps are measured,
and the driver's speed depends strongly on its levels (one mean shape for every transition raised the wave
error against the transistors from 3.1 to 4.9 mV rms at tt). With ideal data edges, the blend lowered the
model's wave error against the driver bench from 3.1 to 2.6 mV rms at tt and from 3.6 to 2.7 mV rms at
ss_hot. With the serialiser's timing, against the lanes themselves, it went from 3.7 to 3.4 mV rms at tt and
from 4.6 to 4.0 mV rms at ss_hot. Weights of 1 / d^4 and 1 / d^6 were also tried offline on the same
parameters: both gave a larger wave error than 1 / d^2 at both corners.

Run: `signoff sim signoff/brafi.toml lane --corner C -j 1 --out /work/runs/model/signoff_C_a3` at commit
74525ed, tt and ss_hot side by side, then ss_cold.

| Corner | Codes (zt, lt, pre, post) | eye_mv | model_eye_mv | model_error_pct | extraction CPU-s | bench CPU-s |
|---|---|---|---|---|---|---|
| tt | 13, 56, 1, 15 | 27.39 | 35.53 | 29.7 | 419 | 843 |
| ss_hot | 2, 62, 1, 16 | 23.39 | 23.45 | 0.3 | 384 | 817 |
| ss_cold | 29, 44, 1, 15 | 35.83 | 34.05 | 5.0 | 463 | 1069 |

The ss_hot and ss_cold figures met the row and tt missed it. Replayed on the same runs with attempt 2's
program (nearest shapes, same extraction), the figures are 19.7 % at tt, 37.0 % at ss_hot and 2.4 % at
ss_cold, so neither attempt meets the row at every corner run. Today's model keeps
the blend, because its wave is the closer one at both corners and its worst corner is the smaller miss. The
model's eye error with ideal data edges is about 2 mV high at tt and 1 mV high at ss_hot, and the eye, the
extreme of 152 symbols, turns it into 8 mV at tt once the serialiser's timing is added.

At ss_cold the training ended at lt 44 with status 0x20 (the best lt was the last code), while the
extraction took the steps at lt 62, the best RLM on its map. The steps then sit at another lt than the lane,
as at every corner before attempt 2. A standalone extraction with the steps at lt 44 (`--lt 44`), replayed
on the same run's levels, gave 33.6 mV (6.3 %), so the mismatch costs little there. Predicting that
fallback would need the logic's own rule in the extraction.
