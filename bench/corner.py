#!/usr/bin/env python3
"""Write a corner's header and .spiceinit into a run folder, for benches run outside `signoff`.

The header has the same form as the one `signoff` writes for its runs ($SIGNOFF_HEADER): the kit's model
card for the process, the temperature, and vdd, rfac, cfac and wfac as .params, read from the corners of
signoff/brafi.limits.toml. The .spiceinit loads the kit's BSIM-CMG OSDI model and sets one thread a run.

    python3 bench/corner.py CORNER DIR [--wfac 2]     header.spice, cells.spice and .spiceinit in DIR
    python3 bench/corner.py --spiceinit DIR           only .spiceinit (for runs under signoff)
"""
import argparse
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")


def write_spiceinit(folder):
    osdi = os.path.join(PDK, "asap7", "models", "osdi", "bsimcmg.osdi")
    if not os.path.isfile(osdi):
        sys.exit(f"corner.py: the kit's OSDI model {osdi} is missing")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ngbehavior=hsa\n")
        f.write(f"osdi {osdi}\n")


def cells(toml_path):
    """The leaf cells listed in signoff/brafi.toml, in order."""
    with open(toml_path, "rb") as f:
        cfg = tomllib.load(f)
    return cfg["library"]["cells"]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner", nargs="?")
    ap.add_argument("dir")
    ap.add_argument("--spiceinit", action="store_true")
    ap.add_argument("--wfac", type=float)
    a = ap.parse_args()
    os.makedirs(a.dir, exist_ok=True)
    write_spiceinit(a.dir)
    if a.spiceinit:
        return
    with open(os.path.join(ROOT, "signoff", "brafi.limits.toml"), "rb") as f:
        lim = tomllib.load(f)
    corner = next((c for c in lim["corner"] if c["name"] == a.corner), None)
    if corner is None:
        sys.exit(f"corner.py: no corner named {a.corner} in signoff/brafi.limits.toml")
    params = dict(corner["params"])
    if a.wfac is not None:
        params["wfac"] = a.wfac
    pm = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}[corner["process"]]
    with open(os.path.join(a.dir, "header.spice"), "w") as f:
        f.write(f"* {a.corner}\n.include {PDK}/asap7/models/ngspice/{pm}\n.option seed=1\n")
        f.write(f".temp {corner['temp']}\n.param vdd={corner['vdd']}\n")
        for k in ("rfac", "cfac", "wfac"):
            f.write(f".param {k}={params[k]}\n")
    with open(os.path.join(a.dir, "cells.spice"), "w") as f:
        f.write("* The cells of signoff/brafi.toml, from spice/\n")
        for c in cells(os.path.join(ROOT, "signoff", "brafi.toml")):
            p = os.path.join(ROOT, "spice", c + ".sp")
            if os.path.isfile(p):
                f.write(open(p).read() + "\n")
            else:
                f.write(f"* {c}: not built yet\n")


if __name__ == "__main__":
    main()
