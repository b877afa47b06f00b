#!/usr/bin/env python3
"""Margin scan plot of the link model."""
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def fail(message):
    sys.stderr.write(f"plot_margin_scan.py: {message}\n")
    sys.exit(1)


def read_scan(path, code):
    """Rows of `code eye_mv margin_mv`, the trained code and the corner from the title; failed rows are listed."""
    trained, corner, rows, failed = None, None, [], []
    try:
        with open(path) as f:
            for number, line in enumerate(f, 1):
                if line.startswith("#"):
                    found = re.search(rf"trained {code} (\d+)", line)
                    if found and trained is None:
                        trained = int(found.group(1))
                        corner = re.search(r" at (\w+),", line).group(1)
                    continue
                words = line.split()
                if not words:
                    continue
                if len(words) > 3 and words[3] == "failed:":
                    failed.append(int(words[0]))
                    continue
                if len(words) != 3:
                    fail(f"{path}:{number}: expected 3 numbers: {code} eye_mv margin_mv")
                try:
                    rows.append((int(words[0]), float(words[1]), float(words[2])))
                except ValueError:
                    fail(f"{path}:{number}: not a number")
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    if trained is None:
        fail(f"{path}: no 'trained {code} N' in its title")
    if len(rows) < 2:
        fail(f"{path}: {len(rows)} codes, too few to plot")
    return corner, trained, rows, failed


def panel(ax, rows, trained, name, span):
    codes = [r[0] for r in rows]
    ax.plot(codes, [r[1] for r in rows], color="tab:blue", lw=1.0, marker=".", ms=3, label="PD eye")
    ax.plot(codes, [r[2] for r in rows], color="tab:red", lw=1.0, marker=".", ms=3, label="1e-12 margin")
    ax.axvline(trained, color="k", lw=0.8, ls="--", label=f"logic's {name} {trained}")
    ax.axhline(0, color="gray", lw=0.5)
    ax.set_xlim(0, span)
    ax.set_xlabel(f"{name} code")
    ax.grid(True, lw=0.3, alpha=0.5)


def main():
    if len(sys.argv) != 4:
        fail("usage: plot_margin_scan.py LT_TABLE ZT_TABLE PNG")
    lt_table, zt_table, png = sys.argv[1:]
    corner, lt_trained, lt_rows, _ = read_scan(lt_table, "lt")
    _, zt_trained, zt_rows, zt_failed = read_scan(zt_table, "zt")
    print(f"plot_margin_scan: {len(lt_rows)} lt codes, {len(zt_rows)} zt codes"
          + (f" ({len(zt_failed)} failed: {' '.join(map(str, zt_failed))})" if zt_failed else ""), flush=True)

    # draw lt and zt side by side on one scale
    fig, (left, right) = plt.subplots(1, 2, figsize=(5, 3.2), dpi=80, sharey=True)
    panel(left, lt_rows, lt_trained, "lt", 63)
    panel(right, zt_rows, zt_trained, "zt", 31)
    left.set_ylabel("model at ss_hot (mV)" if corner == "ss_hot" else f"model at {corner} (mV)")
    left.legend(fontsize=6, loc="lower center")
    right.legend(fontsize=6, loc="lower center")
    fig.suptitle(f"PD eye and 1e-12 margin over the trim codes at {corner}, FFE held", fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)
    print(f"plot_margin_scan: wrote {png}")


if __name__ == "__main__":
    main()
