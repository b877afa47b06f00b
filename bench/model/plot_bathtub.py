#!/usr/bin/env python3
"""Bathtub plot of the link model."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FLOOR = 1e-30
COLUMNS = ["offset_ui", "phase_ps", "eye_mv", "margin_mv", "q_worst", "ber_estimate", "ber_worst_estimate"]


def fail(message):
    sys.stderr.write(f"plot_bathtub.py: {message}\n")
    sys.exit(1)


def read_table(path):
    title, rows = "", []
    try:
        with open(path) as f:
            for number, line in enumerate(f, 1):
                if line.startswith("#"):
                    if not title:
                        title = line[1:].split(", written by")[0].strip()
                    continue
                words = line.split()
                if not words:
                    continue
                if len(words) != len(COLUMNS):
                    fail(f"{path}:{number}: expected {len(COLUMNS)} numbers: {' '.join(COLUMNS)}")
                try:
                    rows.append(dict(zip(COLUMNS, (float(w) for w in words))))
                except ValueError:
                    fail(f"{path}:{number}: not a number")
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    if len(rows) < 3:
        fail(f"{path}: {len(rows)} phases, too few for a bathtub")
    return title, rows


def main():
    if len(sys.argv) != 3:
        fail("usage: plot_bathtub.py TABLE PNG")
    table, png = sys.argv[1:]
    title, rows = read_table(table)
    print(f"plot_bathtub: {len(rows)} phases from {table}", flush=True)

    # draw both estimates on a log scale, clipped at the floor
    x = [r["offset_ui"] for r in rows]
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=80)
    ax.semilogy(x, [max(r["ber_estimate"], FLOOR) for r in rows], color="tab:blue", lw=1.2,
                label="mean over the run")
    ax.semilogy(x, [max(r["ber_worst_estimate"], FLOOR) for r in rows], color="tab:red", lw=1.0, ls="--",
                label="worst sample")
    ax.axhline(1e-12, color="k", lw=0.8, ls=":", label="1e-12")
    lowest = min(min(r["ber_estimate"], r["ber_worst_estimate"]) for r in rows)
    ax.set_ylim(max(FLOOR, min(lowest, 1e-14) / 10), 1)
    ax.set_xlim(min(x), max(x))
    ax.set_xlabel("sampling phase from the PD eye's phase (UI)")
    ax.set_ylabel("estimated bit error rate")
    ax.set_title(title, fontsize=7)
    ax.legend(fontsize=7, loc="lower left")
    ax.grid(True, lw=0.3, alpha=0.5)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)
    print(f"plot_bathtub: wrote {png}")


if __name__ == "__main__":
    main()
