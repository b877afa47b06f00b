#!/usr/bin/env python3
# plot_channel: channel loss plot, the generator of doc/channel_loss.png
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_s21(path):
    try:
        data = np.loadtxt(path, comments=("*", "#"), ndmin=2)
    except (OSError, ValueError) as e:
        sys.exit(f"plot_channel: {path}: {e}")
    if data.shape[1] != 3 or data.shape[0] < 2:
        sys.exit(f"plot_channel: {path}: expected rows of f Re Im, got shape {data.shape}")
    f, s = data[:, 0], data[:, 1] + 1j * data[:, 2]
    if np.any(np.diff(f) <= 0):
        sys.exit(f"plot_channel: {path}: frequency does not rise")
    return f, s


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_channel.py CHAN_AC_TXT OUT_PNG")
    f, s = read_s21(sys.argv[1])
    keep = f <= 20e9
    if f[0] > 1e9 or f[-1] < 20e9:
        sys.exit(f"plot_channel: {sys.argv[1]}: the sweep must cover 1 to 20 GHz")
    loss = -20 * np.log10(np.abs(s))
    l8 = np.interp(8e9, f, loss)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.plot(f[keep] / 1e9, loss[keep], color="tab:blue", label="channel, pads excluded (100 ohm ports)")
    ax.axvline(8, color="grey", lw=0.8, ls="--")
    ax.axhspan(7.8, 8.2, xmin=0, xmax=1, color="tab:green", alpha=0.15, label="row channel_loss: 7.8 to 8.2 dB")
    ax.plot([8], [l8], "o", color="tab:red")
    ax.annotate(f"{l8:.2f} dB at 8 GHz", (8, l8), xytext=(10, l8 - 3), arrowprops=dict(arrowstyle="->"))
    ax.set_xlim(0, 20)
    ax.set_ylim(0, max(20, np.ceil(loss[keep].max() / 2) * 2))
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("differential insertion loss (dB)")
    ax.set_title("Brafi channel model, tt (schematic, ngspice .ac)", fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    fig.savefig(sys.argv[2])
    print(f"plot_channel: wrote {sys.argv[2]} (loss {l8:.3f} dB at 8 GHz)")


if __name__ == "__main__":
    main()
