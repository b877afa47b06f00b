# eye_width, attempt 1: neighbouring FFE codes on the transistor lane

What was changed: nothing in the cells. The runs are those of eye_height attempt 1: the lane at the slow
corners on the trim codes of the clean-clone CI run, with post codes around the model's choice.

Run: `python3 bench/lane.py lane --corner C --dir D --codes FILE --skip-blocks` (schematic), about
7 CPU-min a run.

Figure: at ss_cold the width is 0.269 UI at the model's post 15, 0.339 UI at post 17 and 0.359 UI at
post 18, so the row is met there two codes above the model's choice. At ss_hot it is 0.206 UI at post 16,
0.247 UI at post 18 and 0.235 UI at post 20, short of the row at every code.

At the model's codes the width at both corners is set by the top sub-eye, whose threshold (midway between
the level means) lies 5.0 mV below its upper edge and 24.2 mV above its lower edge at ss_hot (10.7 and
25.1 mV at ss_cold). The sample that sets the upper edge is an isolated level 3 after three level 0
symbols, which the under-equalised tail (post 15 or 16) pulls down. At post 18 the top sub-eye at ss_cold
is centred on its threshold (20.7 and 18.9 mV) and no longer sets the width. At ss_hot the middle sub-eye
then sets it, because its level step is only 42.9 mV against 72.9 and 67.1 mV for the outer steps
(eye_width attempt 2).
