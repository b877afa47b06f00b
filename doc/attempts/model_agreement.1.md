# model_agreement, attempt 1: the serialiser's timing in the replay

What was changed: the replay places every data line's edge where tx_ser puts it. A new deck of the
extraction (ser.sp: tx_ser alone on 40 PRBS7 symbols, its lines into bench inverters of ptap's first data
buffer and the main lines into tx_cal's dummy load, about 32 CPU-s at tt) fits each tap's line delay to the
quarter-rate mux slot, to whether the mux input changed since its last turn, and to the length of the run
that the edge ends. The replay shares each symbol's driver change among the lines that switch in its UI and
starts every share at its own edge time, with the symbol's shape. The steps stayed at lt 44.

Why: at tt, on the lane's symbols and codes (zt 13, lt 56, pre 1, post 15), the driver bench gave a 38.7 mV
eye with ideal data edges at n T and 26.9 mV with the crossing times of the lane's own 12 data lines, within
0.28 mV rms of the lane's wave (27.4 mV). The serialiser's data-dependent edge times, 1.5 ps rms on the main
lines, close the lane's eye by about 12 mV, and the old model had every edge at n T.

Run: `signoff sim signoff/brafi.toml lane --corner C -j 1 --out /work/runs/model/signoff_C_a1` at commit
04fee88, tt and ss_hot side by side on a shared machine.

| Corner | Codes (zt, lt, pre, post) | eye_mv | model_eye_mv | model_error_pct | extraction CPU-s (ser.sp) | bench CPU-s |
|---|---|---|---|---|---|---|
| tt | 13, 56, 1, 15 | 27.39 | 33.91 | 23.8 | 528 (about 52 wall-s under load) | 1084 |
| ss_hot | 2, 62, 1, 16 | 23.39 | 15.85 | 32.2 | 505 (53 wall-s) | 1079 |

The last clean-clone CI gave 52.7 % at tt (41.8 mV against 27.4 mV) and 25.0 % at ss_hot. At tt the
model's eye moved most of the way to the lane's. At ss_hot it overshot: with the timing terms set to zero
the same parameters give 28.9 mV, 23.5 % above the lane, and with them 15.9 mV, 32 % below it. The ss_hot
terms are about 1.6 times those at tt (the mux input change delays an edge by 3.5 ps on main, 6.5 ps on
pre).
