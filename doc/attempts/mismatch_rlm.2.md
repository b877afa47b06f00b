# mismatch_rlm, attempt 2: the driver map at the lt codes that LTRIM tries

What was changed: bench/model/extract.py, in the model's static map. With pbias as in attempt 1, the bench
took the model's full five-code map (taken at lt 44) in place of the two codes that attempt 1 ran with, and
two seeds then trained one to six codes away from their transistors' best: RLM 0.945 at seed 1 (lt 38) and
0.946 at seed 7 (lt 29). The map held FFE-off levels only at lt 44, and the plant clamps currents beyond
the map's ends, so every lt above 44 read the outer levels of lt 44. The map now also holds FFE off at lt 20
and lt 63, each point placed at its own code's LSB unit. The corners' codes are unchanged at tt and ss_hot;
at ss_cold the FFE search moved post from 15 to 16 (a copy of the tree, extraction and training only).

Run: `python3 bench/mismatch/run.py --corner tt` (schematic, seeds 1-8).

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| lt, full map at lt 44 | 38 | 60 | 40 | 32 | 44 | 25 | 29 | 31 |
| RLM | 0.945 | 0.958 | 0.983 | 0.994 | 0.982 | 0.958 | 0.946 | 0.983 |
| lt, map also at lt 20 and 63 | 38 | 58 | 41 | 32 | 44 | 25 | 32 | 31 |
| RLM | 0.945 | 0.976 | 0.973 | 0.994 | 0.982 | 0.958 | 0.968 | 0.983 |

Figure: worst RLM 0.945 (seed 1), against 0.95. Seed 7 is mended. Seed 1's transistors read RLM 0.981,
0.988, 0.984, 0.969, 0.945 and 0.930 at lt 34 to 39 (rlm.sp on its die), so the model chose three codes
above the best. Its levels are not symmetric (level 1 at -67.0 mV and level 2 at +62.8 mV at the pads at lt
37), while the map held levels 0 and 1 only and mirrored them into 3 and 2, which attempt 3 takes up.
