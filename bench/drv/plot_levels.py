#!/usr/bin/env python3
"""Trimmed driver levels and Zout per side, one line a corner

    python3 bench/drv/plot_levels.py OUT.png CORNER=DIR [CORNER=DIR ...]

Each DIR is a run folder of bench/drv/run.py that holds trim.log.
"""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(d):
    rows = {}
    for ln in open(f"{d}/trim.log"):
        m = re.match(r"level (\d): vod (\S+) V, zout_p (\S+) ohm, zout_n (\S+) ohm", ln)
        if m:
            rows[int(m.group(1))] = tuple(float(x) for x in m.groups()[1:])
    if sorted(rows) != [0, 1, 2, 3]:
        sys.exit(f"plot_levels.py: {d}/trim.log lacks the four levels")
    return rows


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot_levels.py OUT.png CORNER=DIR ...")
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.2))
    for arg in sys.argv[2:]:
        name, d = arg.split("=", 1)
        print(f"plot_levels.py: reading {d}/trim.log")
        r = read(d)
        lv = [0, 1, 2, 3]
        l1, = a1.plot(lv, [r[k][1] for k in lv], "o-", label=f"{name} p")
        a1.plot(lv, [r[k][2] for k in lv], "s--", color=l1.get_color(), label=f"{name} n")
        a2.plot(lv, [1000 * r[k][0] for k in lv], "o-", label=name)
    a1.axhspan(44, 56, color="0.9", zorder=0)
    a1.set_xlabel("level L = 2m + l (FFE off)")
    a1.set_ylabel("static Zout per side after trim (ohm)")
    a1.set_xticks([0, 1, 2, 3])
    a1.legend(fontsize=6, ncol=2)
    a2.set_xlabel("level L")
    a2.set_ylabel("vod (mV) into 100 ohm")
    a2.set_xticks([0, 1, 2, 3])
    a2.grid(True, alpha=0.3)
    a2.legend(fontsize=7)
    fig.suptitle("tx_drv after ztrim, FFE off, lt = 44 (schematic, bench/drv/trim.sp)", fontsize=8, y=0.995)
    fig.tight_layout()
    fig.savefig(sys.argv[1], dpi=90)


if __name__ == "__main__":
    main()
