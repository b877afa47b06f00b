# rlm, attempt 2: the model's map taken near the trimmed codes

What was changed: bench/model/extract.py takes the static map and the step responses at lt 44 instead of the
nominal lt 32. The circuit is that of attempt 1. The model follows lt through the unit currents only, so a
map taken 16 codes below the trimmed code put the model's best code two codes high at ss_cold. lt 44 lies
in the middle of the four corners' best codes on the driver's bench (39-48).

Check before the run: the extraction at ss_cold with the map at lt 48, then `brafi_model train`, moved the
model's code from lt 50 to lt 48, the transistors' best (a copy of the tree, run by hand).

Run: `signoff sim signoff/brafi.toml blocks --corner ss_cold` and then `--corner ss_hot` (schematic, about
14 CPU-min each).

| Corner | Model's codes (zt, lt) | rlm | Transistors' best lt on the driver bench |
|---|---|---|---|
| ss_hot | 2, 48 | 0.9952 | 47 (zt 1) |
| ss_cold | 29, 48 | 0.9988 | 48 (zt 30) |

No failure bit was set at either corner. The other rows of the bench at ss_hot read as in the last CI run
(Zout 64.5-66.0 ohm, return loss 5.39 dB, swing 0.387 Vppd, de-emphasis 6.19 dB with a 0.71 dB step). At
ss_cold they moved, because the lane now runs at the trimmed lt 48 (LSB unit +14 %) where the CI run fell
back to the nominal code: swing 0.444 to 0.455 Vppd, Zout 38.1-59.4 to 38.2-59.0 ohm, return loss 9.27 to
8.69 dB, de-emphasis 6.58 to 6.45 dB with the step 0.62 dB.

Figure: RLM 0.9952 at ss_hot and 0.9988 at ss_cold on the model's codes, which meets the row (0.95) and the
stretch (0.98) at both slow corners.
