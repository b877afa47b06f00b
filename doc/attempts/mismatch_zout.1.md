# mismatch_zout, attempt 1: cgm's TG-loop mirror eight times larger

What was changed: spice/cgm.sp, the TG loop amplifier's NMOS mirror (Nm1, Nm2) from 4 to 32 fins at the
same current, which halves its offset referred to the amplifier's input. The first mismatch runs put the
worst seed at 62.7-63.1 ohm against the 56 ohm edge of the row.

Check before the run: seed 7's offsets applied to one cell at a time, at zt 13 and lt 42 (static.sp, Zout
only). cgm alone moved Zout from 45.6-57.4 to 49.2-64.1 ohm, vreg, dload and each afb by less than 1 ohm.
Inside cgm, the replica devices (N1n, N1p, N2n, N2p) gave 47.7-61.9 ohm, the replica current sources
(Nps1, Nps2) 46.3-59.0, the TG loop 46.5-59.2, the loop amplifier and the R_REF switches less than 1 ohm.

Run: the mismatch bench at tt on a copy with the change (worktree h-zt, seeds 1-8 and the die without
offsets, the driver map at two codes).

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Zout before (ohm) | 44.9-55.1 | 44.0-56.1 | 44.6-58.0 | 44.6-59.0 | 44.1-62.2 | 42.6-53.9 | 48.2-63.1 | 47.5-59.1 |
| Zout after (ohm) | 44.9-55.2 | 43.6-58.9 | 44.6-58.0 | 44.6-59.1 | 44.2-61.3 | 42.6-54.0 | 48.2-63.1 | 47.5-59.2 |

Figure: worst Zout error 26.2 % (seed 7), as before. The change was not kept.

Why the row is out of reach in this architecture: Zout after trim at +5 mV on one device, at zt 13 and lt
42 on the die without offsets (45.6-57.4 ohm), reads 43.6-54.4 ohm for N1n or N1p (the 1X replica, 142 and
208 fins, sigma 2.5 and 2.1 mV), 46.4-59.0 for N2n or N2p (KX, sigma 0.7 and 0.6 mV), 39.6-52.2 for Nps1 and
51.0-73.5 for Nps2 (4096 fins each, sigma 0.47 mV). The 1X replica and its current sources set the driver's
gm through I x R_REF (0.17 V at lock), so one sigma of each moves Zout by 2-3 %, and together they spread it
by about +-5 % at one sigma against the +-5 % at three sigma that the plan allows the replica (DR-1). Their
density is tied to the afb's, because VDRV copies the replica's gate voltage to the driver, so more fins
need more current in the replica and the afb alike, or another way to trim: the driver itself against
REXT, which is a change of the architecture. The die without offsets is already at 14.8 % (zout_high), so
the row also waits for that row.
