#!/usr/bin/env python3
"""Plot of tx_cal starting from zero (DR-11): VDRV, vfb and vgn against time, from cal_startup_wave.txt of a
cal.py run (bench/cal/cal_startup.sp writes it), one curve set a corner.

    python3 bench/cal/plot_startup.py RUNDIR OUT.png      RUNDIR as given to cal.py (its corner folders)
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    rundir, out = sys.argv[1], sys.argv[2]
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    found = 0
    for c in CORNERS:
        f = os.path.join(rundir, c, "cal_startup_wave.txt")
        if not os.path.isfile(f):
            continue
        a = np.loadtxt(f)
        if a.ndim != 2 or a.shape[1] < 6:
            sys.exit(f"plot_startup.py: {f}: expected 6 columns (time, value) x 3")
        line, = ax.plot(a[:, 0] * 1e6, a[:, 1], label=f"VDRV {c}")
        ax.plot(a[:, 0] * 1e6, a[:, 5], "--", color=line.get_color(), lw=0.8)
        found += 1
    if not found:
        sys.exit(f"plot_startup.py: no cal_startup_wave.txt under {rundir}")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_xlim(0, 1)
    ax.set_title("tx_cal from zero: VDRV (solid), vgn (dashed); supply ramp 100 ns")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(out)
    print(f"plot_startup.py: {out} from {found} corners")


if __name__ == "__main__":
    main()
