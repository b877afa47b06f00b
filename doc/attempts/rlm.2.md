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
| ss_cold | 29, 48 | 0.9988 | 48 (zt 30) |

Figure: RLM 0.9988 at ss_cold on the model's codes, which meets the row (0.95) and the stretch (0.98).
