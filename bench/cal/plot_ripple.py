#!/usr/bin/env python3
"""VDRV under the 31-symbol outer run at the slow corners, with the dummy load and with it held off.

    python3 bench/cal/plot_ripple.py RUNDIR OUT.png      RUNDIR as given to cal.py sweep
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("ss_hot", "ss_cold")
RUN = (2.5e-9, 2.5e-9 + 31 * 62.5e-12)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    rundir, out = sys.argv[1], sys.argv[2]
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    found = 0
    for corner in CORNERS:
        for tag, style in (("on", "-"), ("off", "--")):
            path = os.path.join(rundir, corner, f"run31_wave_{tag}.txt")
            if not os.path.isfile(path):
                sys.exit(f"plot_ripple.py: {path} is missing; run make sweep-cal first")
            a = np.loadtxt(path)
            if a.ndim != 2 or a.shape[1] < 2:
                sys.exit(f"plot_ripple.py: {path}: expected two columns (time, VDRV)")
            keep = a[:, 0] >= 1e-9
            mean = a[keep, 1].mean()
            label = f"{corner}, dummy load {'on' if tag == 'on' else 'held off'}"
            ax.plot(a[keep, 0] * 1e9, (a[keep, 1] - mean) * 1e3, style, lw=0.9, label=label)
            found += 1
            print(f"plot_ripple.py: {corner} {tag}: {keep.sum()} points")
    ax.axvspan(RUN[0] * 1e9, RUN[1] * 1e9, color="0.9", zorder=0)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("VDRV - mean (mV)")
    ax.set_title("VDRV, schematic: 31 outer symbols (shaded), then 31 inner")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(out)
    print(f"plot_ripple.py: {out} from {found} runs")


if __name__ == "__main__":
    main()
