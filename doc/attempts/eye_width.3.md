# eye_width, attempt 3: holders in mux4q against tx_ser's data-dependent timing

What was changed: the mux4q holders of eye_height attempt 3.

Run: the lane as in attempt 1 (`python3 bench/lane.py lane --corner C --dir D --codes FILE
--skip-blocks`, schematic) on the changed cells.

Figure:

| Corner | zt, lt, pre, post | Width before | Width after |
|---|---|---|---|
| ss_hot | 2, 62, 1, 16 (the model's codes) | 0.206 UI | 0.330 UI |
| ss_hot | 2, 62, 1, 17 | | 0.341 UI |
| ss_hot | 2, 50, 1, 19 | 0.324 UI | 0.397 UI |
| ss_hot | 2, 56, 1, 17 | | 0.369 UI |
| ss_hot | 2, 50, 1, 17 | | 0.351 UI |
| ss_cold | 29, 44, 1, 15 (the model's codes) | 0.269 UI | 0.337 UI |

The row is met at both slow corners on the model's codes. Before the change the far-end crossings of one
transition type spread by about 4 to 6 ps rms at the middle threshold, of which tx_ser's edges carried
up to 11 ps peak to peak at ss_hot.

The lane bench with the model's own steps on the changed cells (`python3 bench/lane.py lane --model
--corner ss_hot --dir D`) trained the same codes at ss_hot and gave 0.330 UI.
