# mismatch_rlm, attempt 3: LTRIM's levels from the FFE-off points of the map alone

What was changed: the link model's trim plant (model/plant.cpp) and the extraction (bench/model/extract.py).
The map now holds all four levels at FFE off, so a difference between the sides stays in it (at the other
FFE codes levels 3 and 2 are still levels 0 and 1 mirrored), and the extraction writes the FFE-off points
alone as drv_off_iin_a, drv_off_vp_v and drv_off_vn_v. The plant takes the pads from them whenever FFE is
off, which is all of LTRIM. Before, the plant interpolated one table of every map point against the summed
current I_in. Its FFE codes' points sum other tap currents to the same I_in (at pre 0, post 24 the main
taps carry 40 units and the post taps 24 of the opposite sign), and their pad voltages differ from an
FFE-off level's at that current. At seed 1 the inner levels then read 2.6 to 5.7 mV too large at lt 37,
and LTRIM kept lt 38 where the transistors' best was lt 35 (attempt 2).

Check before the run: `brafi_model trim` on seed 1's plant, rebuilt from its map and unit decks with the
FFE-off table, kept lt 35. model/CMakeLists.txt has three tests: a copy of the whole map as the FFE-off map
gives the codes of the whole map, an FFE-off map with its pads swapped sets a failure bit, and a short one
stops the run.

Run: `python3 bench/mismatch/run.py --corner tt --kx --nominal` (schematic, seeds 1-8, DR-1's die and the
die without offsets), and the extraction and training at every corner (codes: tt 13, 43, 1, 15; ss_hot 2,
47, 1, 16; ss_cold 29, 48, 1, 16).

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| lt | 35 | 57 | 39 | 32 | 43 | 29 | 36 | 32 |
| RLM | 0.988 | 0.993 | 0.993 | 0.994 | 0.990 | 0.989 | 0.994 | 0.994 |

Figure: worst RLM 0.988 (seed 1), which meets the row (0.95) and the stretch (0.98).
