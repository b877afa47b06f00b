# eye_height, attempt 3: holders in mux4q against tx_ser's data-dependent timing

What was changed: mux4q got a 1-fin holder on the data node of every branch's switched-off stack (16
devices a mux4q), so that node no longer floats with the value that its branch held 4 UI earlier
(Design failures, "Serialiser and clocks"). Nothing else changed.

Run: tx_ser alone at ss_hot, `bench/ser/ser_tb.py DIR --cycles 12 --src pwl --launch 30` and ngspice
(Gear, 1 ps steps), before and after. The lane as in attempt 1, on the changed cells.

Figure: the edges of tx_ser's outputs against the UI grid spread over 10.4 to 11.2 ps before and 3.1 ps
after (0.8 ps rms), and their 20-80 % time fell from 11.3 to 10.2 ps. The lane:

| Corner | zt, lt, pre, post | Eye before | Eye after | Lane CPU after |
|---|---|---|---|---|
| ss_hot | 2, 62, 1, 16 (the model's codes) | 23.4 mV | 30.6 mV | 378 s |
| ss_hot | 2, 62, 1, 17 | | 29.5 mV | 419 s |
| ss_hot | 2, 50, 1, 19 | 26.3 mV | 32.0 mV | 349 s |
| ss_hot | 2, 56, 1, 17 | | 34.0 mV | 439 s |
| ss_hot | 2, 50, 1, 17 | | 36.7 mV | 333 s |
| ss_cold | 29, 44, 1, 15 (the model's codes) | 35.8 mV | 41.3 mV | 407 s |

The row is now met at ss_cold on the model's codes. At ss_hot it is met on lt 50 and post 17, and
lt 56 falls 1.0 mV short; the training chose lt 62 and post 16. At lt 62 the middle sub-eye sets the
figure (30.6 mV against 42.1 and 40.5 mV for the outer ones), because the MSB slice steps only 1.6 to 1.7
times the LSB slice in the lane (attempt 2), and one more post code does not help (29.5 mV). At ss_hot
the level-trim code therefore has to move as well as the FFE code.

The lane bench with the model's own steps on the changed cells (`python3 bench/lane.py lane --model
--corner ss_hot --dir D`, 927 CPU-s) trained the same codes and gave 30.6 mV, 0.330 UI, 0 errors in 256
bits, with the model's replay at 29.2 mV (4.4 % from the transistors).

Note that lt 50 costs the rlm row at ss_hot: the blocks bench reads RLM 0.915 there with FFE off
(attempt 2), against 0.987 at lt 62. With the cells as they are, the eye and the rlm row ask for
different level-trim codes at ss_hot.
