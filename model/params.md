# Model parameter file

The link model, the trim plant and the logic's bench read one parameter file a corner (model.params). It is
written by `bench/model/extract.py` from block simulations of that corner, in the same bench run, and is never
cached between runs.

## Format

The file is plain text with one key a line: `key value [value ...]`. Numbers are in SI units. A `#` starts a
comment, and the first line must be a title comment that names the corner and the generator. Every key below
must be present exactly once. A missing key, an unknown or repeated key, a wrong count of values or an
unparsed number stops the reader (`model::read_params` in model/params.h) with a message of the form
`FILE:LINE: what is wrong`. For a missing key, LINE is the file's last line. The FFE search and the replay
read only the link's keys, so they also run on a file without the trim path's keys (itrim_a, cmp_offset_v,
ldac_step_v, ldac_offset_v and the settle_ keys). Training needs every key.

## Keys

| Key | Values | Meaning |
|---|---|---|
| corner | 1 word | the corner's name (tt, ss_hot, ss_cold, ff_cold) |
| rref_ohm | 32 | R_REF at zt = 0..31, V(rref)/I with the trim current alone flowing in it |
| rext_ohm | 1 | the bench's REXT (1000) |
| itrim_a | 1 | the trim current that flows through R_REF and then REXT |
| unit_msb_a | 1 | one MSB unit's current |
| unit_lsb_a | 64 | one LSB unit's current at lt = 0..63 |
| drv_iin_a | N | differential input current of the driver, strictly ascending |
| drv_vp_v | N | static v(padp) at each drv_iin_a, near end, with pads, channel and far end attached |
| drv_vn_v | N | static v(padn), likewise |
| vdrv_v | 1 | VDRV at the extraction codes, FFE off |
| cmp_offset_v | 1 | comparator offset after auto-zero |
| ldac_step_v | 1 | ldac step at the comparator |
| ldac_offset_v | 1 | ldac output at code 0 |
| settle_zt_s | 1 | settling time after an R_REF code change |
| settle_lt_s | 1 | settling time after a level trim code change |
| settle_ldac_s | 1 | settling time after an ldac code change |
| settle_sample_s | 1 | settling time of the sampling capacitor |
| settle_bias_s | 1 | settling time of the bias after ZTRIM mode ends |
| settle_level_s | 1 | settling time after a static level change |
| step_dt_s | 1 | sample spacing of the step responses |
| step_L_M_v | K each | the 12 far-end step responses, L -> M for L != M in 0..3 (step_0_1_v ... step_3_2_v) |
| step_tail_v | at least K | a longer far-end 0 -> 3 step response, whose slow tail every step takes after its K samples |
| ser_pre_s, ser_main_s, ser_post_s | 7 each | serialiser timing of the tap's lines: delay after the UI edge, mux slots 1, 2 and 3, mux input changed since its last turn, previous run of 1 UI, previous run of 2 UI |
| extract_zt | 1 integer | the R_REF code at which the map and the steps were taken |
| extract_lt | 1 integer | the level trim code at which the steps were taken (the map is at lt 44) |

The keys step_tail_v, the ser_ keys, extract_zt and extract_lt are the model's own additions to the
interface. All 12
step responses must have the same count K, and the three drv_ keys the same count N.

## Conventions

The differential input current is the summed tap current with FFE signs, in amperes:

    I_in[n] = sum_k s_k c_k (I_msb d_m[n-k] + I_lsb(lt) d_l[n-k])

Here k is -1 (pre), 0 (main) or +1 (post), c_k the tap's code, s_0 = +1 and s_-1 = s_+1 = -1, and d = +1 for a
line at 1 and -1 for a line at 0. Level L drives the lines m = L >> 1 and l = L & 1, so with FFE off level 3
gives I_in = 64 (I_msb + I_lsb) and the most positive v(padp) - v(padn).

The static map is taken with every data line held, so every tap sees the same symbol. The extraction reaches
currents between the four FFE-off levels by holding pre and post codes, since a held symbol then gives
I_in = (64 - 2 pre - 2 post)(I_msb d_m + I_lsb d_l).

A step response is the far-end v(farp) - v(farn) after one data edge at ptap's d and db from level L to level
M, with FFE off. Sample 0 is at the 50 % crossing of the edge at d, and each sample is the change from the
settled far-end level L, so the response starts near 0 and ends near the far-end difference of the two levels.
It contains the data buffers, the driver, the pads, the channel's delay and loss and the far-end load.
step_tail_v is taken the same way, from a 0 -> 3 edge held longer (3 ns), so that the channel's and the
bias's slow settling reaches the model.

The serialiser terms are in seconds. The edge of tap k's line in UI n comes d_k + s_k[n mod 4] +
c_k [b(n-4) != b(n)] + r1_k [run 1] + r2_k [run 2] after n T, with s_k[0] = 0 and b the line's bit (pre
carries symbol n + 1 in UI n, main symbol n, post symbol n - 1). UI 0 is the first symbol of a CK2 cycle. The
delay d_k must lie within 0 .. 2 UI and every other term within half a UI, or the reader stops.
