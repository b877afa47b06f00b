#!/usr/bin/env python3
"""Plot of the serialiser's timing margins (doc/ser_timing.png): for each input class, the least hold and
setup margin at each corner, from the tables that bench/ser/timing.py wrote (its C++ ser_margin figures;
this script only draws them), with the 0.15 UI goal.

    python3 bench/ser/plot_timing.py OUT.png TT.txt SS_HOT.txt SS_COLD.txt FF_COLD.txt
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def least(path):
    cls = {}
    for line in open(path):
        if line[:3] not in ("rt2", "rtb", "mux"):
            continue
        f = line.rstrip("\n").split(" | ")
        a = f[0].split()
        c = f"mux4q {a[1][1:]} {f[1]}" if a[0] == "mux4q" else f"{a[0]} {f[1]}"
        h = float(f[8].split()[0].lstrip("<>="))
        s = float(f[9].split()[0].lstrip("<>="))
        m = cls.setdefault(c, [1e9, 1e9])
        m[0] = min(m[0], h)
        m[1] = min(m[1], s)
    if not cls:
        sys.exit(f"plot_timing.py: no rows in {path}")
    return cls


def main():
    if len(sys.argv) != 6:
        sys.exit(__doc__)
    out, files = sys.argv[1], sys.argv[2:]
    data = [least(p) for p in files]
    names = sorted(data[0])
    fig, axes = plt.subplots(1, 2, figsize=(10, 4.2), sharey=True)
    for k, (ax, title) in enumerate(zip(axes, ("hold margin", "setup margin"))):
        for i, c in enumerate(CORNERS):
            ys = [data[i][n][k] for n in names]
            ax.barh([j + 0.2 * (i - 1.5) for j in range(len(names))], ys, height=0.2, label=c)
        ax.axvline(9.375, color="k", ls="--", lw=1, label="goal 0.15 UI")
        ax.set_title(f"least {title} (ps)")
        ax.set_xlim(0, 320)
        ax.grid(axis="x", alpha=0.3)
    axes[0].set_yticks(range(len(names)))
    axes[0].set_yticklabels(names, fontsize=8)
    axes[1].legend(fontsize=8, loc="lower right")
    fig.suptitle("tx_ser timing margins, schematic (bench/ser/timing.py)", fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
