#!/usr/bin/env python3
"""Plot the driver's static Zout per side against the FFE-off level, one line a corner, from levels.log files
that bench/drv/run.py left in its run folders.

    python3 bench/drv/plot_levels.py OUT.png CORNER=DIR [CORNER=DIR ...]
"""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(d):
    rows = {}
    for ln in open(f"{d}/levels.log"):
        m = re.match(r"case (\d): vod (\S+) V, zout_p (\S+) ohm, zout_n (\S+) ohm", ln)
        if m and int(m.group(1)) < 4:
            rows[int(m.group(1))] = tuple(float(x) for x in m.groups()[1:])
    if sorted(rows) != [0, 1, 2, 3]:
        sys.exit(f"plot_levels.py: {d}/levels.log lacks the four FFE-off cases")
    return rows


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot_levels.py OUT.png CORNER=DIR ...")
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.2))
    for arg in sys.argv[2:]:
        name, d = arg.split("=", 1)
        r = read(d)
        lv = [0, 1, 2, 3]
        l1, = a1.plot(lv, [r[k][1] for k in lv], "o-", label=f"{name} p")
        a1.plot(lv, [r[k][2] for k in lv], "s--", color=l1.get_color(), label=f"{name} n")
        a2.plot(lv, [1000 * r[k][0] for k in lv], "o-", label=name)
    a1.axhspan(44, 56, color="0.9", zorder=0)
    a1.set_xlabel("level L = 2m + l (FFE off)")
    a1.set_ylabel("static Zout per side (ohm)")
    a1.set_xticks([0, 1, 2, 3])
    a1.legend(fontsize=6, ncol=2)
    a2.set_xlabel("level L")
    a2.set_ylabel("vod (mV) into 100 ohm")
    a2.set_xticks([0, 1, 2, 3])
    a2.grid(True, alpha=0.3)
    a2.legend(fontsize=7)
    fig.suptitle("tx_drv static levels (schematic; bench VDRV; bench/drv/levels.sp)", fontsize=8, y=0.995)
    fig.tight_layout()
    fig.savefig(sys.argv[1], dpi=90)


if __name__ == "__main__":
    main()
