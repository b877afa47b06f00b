#!/usr/bin/env python3
"""Post script of the bench `channel` (deck bench/channel.sp): measures what the deck wrote in $SIGNOFF_DIR.

Runs the project's C++ tools and prints their figures:
    chan_loss  chan_ac.txt                        -> loss_db = X          (row channel_loss)
    chan_pulse chan_ac.txt chan_tran.txt TSTOP    -> pulse_error_pct = Y  (row channel_pulse)
TSTOP and the sweep's top frequency are read from the deck that ran ($SIGNOFF_DIR/run.sp): a transient that
stopped short fails in chan_pulse, and so does a sweep that stopped short, since the compared grid's step is
set to 1/(2 f_top) and chan_pulse refuses a sweep that ends below that grid's Nyquist frequency.
A missing tool, file or stop time fails with a message; nothing is skipped.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}


def fail(msg):
    sys.exit(f"channel_post: {msg}")


def stop_time(deck):
    """The stop time of the deck's one transient, in seconds."""
    found = re.findall(r"(?im)^\s*\.?tran\s+\S+\s+([0-9.eE+-]+)([fpnum]?)s?\b", open(deck).read())
    if len(found) != 1:
        fail(f"{deck}: expected one transient, found {len(found)}")
    return float(found[0][0]) * UNITS[found[0][1].lower()]


def ac_top(deck):
    """The top frequency of the deck's one linear .ac sweep, in Hz."""
    found = re.findall(r"(?im)^\s*\.?ac\s+lin\s+\S+\s+\S+\s+([0-9.eE+-]+)(meg|[fpnumkg]?)\b", open(deck).read())
    if len(found) != 1:
        fail(f"{deck}: expected one linear ac sweep, found {len(found)}")
    return float(found[0][0]) * UNITS[found[0][1].lower()]


def tool(name, *args):
    exe = os.path.join(ROOT, "build", "meas", name)
    if not os.access(exe, os.X_OK):
        fail(f"{exe} is missing: build it with `make meas`")
    run = subprocess.run([exe, *args], capture_output=True, text=True)
    sys.stdout.write(run.stdout)
    if run.returncode != 0:
        fail(f"{name} failed: {run.stderr.strip()}")


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        fail("no run folder: set SIGNOFF_DIR or give it as the argument")
    ac = os.path.join(folder, "chan_ac.txt")
    tran = os.path.join(folder, "chan_tran.txt")
    deck = os.path.join(folder, "run.sp")
    for path in (ac, tran, deck):
        if not os.path.isfile(path):
            fail(f"{path} is missing: the deck did not run or wrote nothing")
    tool("chan_loss", ac, "8e9")
    tool("chan_pulse", ac, tran, repr(stop_time(deck)), repr(1 / (2 * ac_top(deck))))


if __name__ == "__main__":
    main()
