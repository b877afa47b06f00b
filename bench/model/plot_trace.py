#!/usr/bin/env python3
"""Training trace: zt and lt against trim time, from a trace file that brafi_model train wrote.

    python3 bench/model/plot_trace.py TRACE PNG
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STATES = {0: "RESET", 1: "ZTRIM", 2: "BIAS_WAIT", 3: "LTRIM", 4: "FFE_LOAD", 5: "DATA"}


def fail(message):
    sys.stderr.write(f"plot_trace.py: {message}\n")
    sys.exit(1)


def main():
    if len(sys.argv) != 3:
        fail("usage: plot_trace.py TRACE PNG")
    trace, png = sys.argv[1:]
    corner = "?"
    cycles, states, zt, lt = [], [], [], []
    try:
        with open(trace) as f:
            for number, line in enumerate(f, 1):
                if line.startswith("#"):
                    if " at " in line:
                        corner = line.split(" at ")[1].split(",")[0].strip()
                    continue
                words = line.split()
                if not words:
                    continue
                if len(words) != 4:
                    fail(f"{trace}:{number}: expected 4 numbers: cycle state zt lt")
                try:
                    values = [int(w) for w in words]
                except ValueError:
                    fail(f"{trace}:{number}: not an integer")
                cycles.append(values[0])
                states.append(values[1])
                zt.append(values[2])
                lt.append(values[3])
    except OSError as error:
        fail(f"{trace}: {error}")
    if not cycles:
        fail(f"{trace}: no trace points")
    print(f"plot_trace: {len(cycles)} points at {corner}")

    # zt over ZTRIM in ns, lt over the whole trim in us
    ltrim_start = next((c for c, st in zip(cycles, states) if st == 3), cycles[-1])
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 3.8), dpi=80)
    early = [k for k in range(len(cycles)) if cycles[k] <= ltrim_start]
    top.step([cycles[k] for k in early], [zt[k] for k in early], where="post", color="tab:blue")
    top.set_ylabel("zt code")
    top.set_xlabel("trim time (ns)")
    bottom.step([c * 1e-3 for c in cycles], lt, where="post", color="tab:orange")
    bottom.set_ylabel("lt code")
    bottom.set_xlabel("trim time (us, 1 ns a CK1 cycle)")

    # mark where each state begins
    for k in range(len(states)):
        if k == 0 or states[k] != states[k - 1]:
            name = STATES.get(states[k], str(states[k]))
            if cycles[k] <= ltrim_start:
                top.axvline(cycles[k], color="0.6", lw=0.6, ls=":")
                top.text(cycles[k], max(zt) + 0.5, " " + name, fontsize=6, va="bottom")
            bottom.axvline(cycles[k] * 1e-3, color="0.6", lw=0.6, ls=":")
    bottom.text(ltrim_start * 1e-3, max(lt) + 1, " LTRIM", fontsize=6, va="bottom")
    bottom.text(cycles[-1] * 1e-3, max(lt) + 1, " " + STATES.get(states[-1], ""), fontsize=6, va="bottom",
                ha="right")
    top.set_ylim(min(zt) - 1, max(zt) + 4)
    bottom.set_ylim(min(lt) - 2, max(lt) + 8)
    top.set_title(f"brafi_logic training on the model at {corner}", fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    print(f"plot_trace: wrote {png}")


if __name__ == "__main__":
    main()
