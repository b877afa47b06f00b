# eye_height, attempt 1: neighbouring FFE codes on the transistor lane

What was changed: nothing in the cells. The transistor lane was run at the slow corners with the trim codes
that the model's training chose in the clean-clone CI run (zt 2 and lt 62 at ss_hot, zt 29 and lt 44 at
ss_cold) and with post codes around the model's choice, pre 1 in every run.

Run: `python3 bench/lane.py lane --corner C --dir D --codes FILE --skip-blocks` (schematic, 152 symbols,
3 ps largest step), one codes file a run, about 7 CPU-min each.

Figure:

| Corner | pre, post, main | Eye | Width | Lane CPU |
|---|---|---|---|---|
| ss_hot | 1, 16, 47 (the model's codes) | 23.4 mV | 0.206 UI | 409 s |
| ss_hot | 1, 18, 45 | 25.3 mV | 0.247 UI | 460 s |
| ss_hot | 1, 20, 43 | 19.9 mV | 0.235 UI | 413 s |
| ss_cold | 1, 15, 48 (the model's codes) | 35.8 mV | 0.269 UI | 433 s |
| ss_cold | 1, 17, 46 | 39.7 mV | 0.339 UI | 460 s |
| ss_cold | 1, 18, 45 | 38.3 mV | 0.359 UI | 486 s |
| ss_cold | 1, 20, 43 | 31.5 mV | 0.387 UI | 433 s |

At ss_cold the model's post code is two codes short of the lane's best: post 17 gives 39.7 mV, post 18
38.3 mV. At ss_hot the best code gives 25.3 mV, so the FFE code alone cannot meet the row there. A
least-squares fit of the far-end samples to the symbols sent shows the same residual ISI at both corners
(cursors +1 to +4 of 0.048, 0.038, 0.048 and 0.023 of the main cursor at ss_hot, 0.049, 0.037, 0.045 and
0.027 at ss_cold), so the difference between the corners lies in the level spacing and in a nonlinear
part that grows at ss_hot (eye_height attempts 2 and 3).
