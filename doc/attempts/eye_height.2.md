# eye_height, attempt 2: the level-trim code at ss_hot

What was changed: nothing in the cells. The lane was run at ss_hot with lower level-trim codes than the
model's lt 62, at zt 2 and pre 1. The level trim belongs to pbias and brafi_logic, so this run only asks
whether another code opens the eye.

Run: `python3 bench/lane.py lane --corner ss_hot --dir D --codes FILE --skip-blocks` (schematic), about
7 CPU-min a run.

Figure:

| lt | post | Eye | Width | Level steps at the far end | MSB / LSB |
|---|---|---|---|---|---|
| 62 | 18 | 25.3 mV | 0.247 UI | 72.9, 42.9, 67.1 mV | 1.72 |
| 50 | 18 | 27.3 mV | 0.288 UI | 68.7, 52.5, 63.0 mV | 1.92 |
| 44 | 18 | 27.6 mV | 0.270 UI | 66.3, 57.3, 60.4 mV | |
| 50 | 19 | 26.3 mV | 0.324 UI | | |

The MSB / LSB column is the ratio of the two slices' step responses (sums of their cursors) in a
least-squares fit of the pad voltage to the bits sent; it is 2 for equal level steps. At the model's lt 62
it is 1.72 at the pads and 1.60 at drvin, so the middle step is the small one in the lane, while the blocks
bench reads RLM 0.987 at the same code with FFE off (CI run). The level trim is chosen with FFE off,
where the outer levels compress, and the lane runs at post 16 to 19, where the summed tap current is about
half as large. The blocks bench at lt 50 (`python3 bench/lane.py blocks --corner ss_hot --dir D --codes
FILE`, 267 CPU-s) shows it: with FFE off the pad levels are 0.194 and 0.076 V, so the middle step is the
large one and RLM falls to 0.915, below the rlm row, while the lane's eye at lt 50 is the larger one. At
ss_cold (lt 44) the lane's ratio is 2.16.

A lower code balances the three steps but lowers the outer swing with them, so the eye gains only 2 mV.
If the ratio at lt 62 and post 18 is set to 2 in the fitted model at the same outer swing, the eye is
26.2 mV. The row is not met by the level trim.
