# eye_width, attempt 2: the level-trim code at ss_hot

What was changed: nothing in the cells. The runs are those of eye_height attempt 2: the lane at ss_hot
with lt 50 and 44 in place of the model's lt 62, zt 2, pre 1.

Run: `python3 bench/lane.py lane --corner ss_hot --dir D --codes FILE --skip-blocks` (schematic), about
7 CPU-min a run.

Figure: at post 18 the width is 0.247 UI at lt 62, 0.288 UI at lt 50 and 0.270 UI at lt 44. At lt 50 and
post 19 it is 0.324 UI (26.3 mV), which meets the row at ss_hot, but on codes that the model's training
did not choose (lt 62, post 16).

At lt 62 the middle sub-eye sets the width because its level step is small (eye_height attempt 2). At
lt 50 and post 18 the top sub-eye sets it again (0.284 UI), with its threshold 9.4 mV below its upper edge
and 17.9 mV above its lower edge. One more post code centres it.
