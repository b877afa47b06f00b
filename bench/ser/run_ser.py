#!/usr/bin/env python3
"""Run the tx_ser bench at one corner and check its outputs (the serialiser's test, `make test-ser`).

Prepares DIR (bench/corner.py CORNER DIR), writes the deck (bench/ser/ser_tb.py, options passed on), runs
ngspice in DIR, checks that the transient reached its stop time and that the supply .meas exists, then runs
the C++ check ser_check (meas/src/ser_check.cpp) on every UI from symbol 1 to the last one with its
neighbours: main = symbol n, pre = n + 1, post = n - 1, true and complement, each open >= 0.5 UI.
Exit status 0 only when all of that holds; any missing piece is a failure with a message.

It also prints the clock figures of the deck's .meas (ckbuf_q phase error and duty, DR-10's distance from
the ck2 edges at the rt2 to the nearest retiming edge, the launch delay seen at a line) and the slowest
20-80 % edge of the six outputs (meas/src/ser_edges.cpp); with --edge-limit PS an edge slower than that, or a
glitch through 20 % or 80 %, fails.

    python3 bench/ser/run_ser.py MEASBIN CORNER DIR [--delay PS] [--edge-limit PS] [--header FILE]
                                 [ser_tb.py options ...]

With --header FILE the corner's header is replaced by FILE (a crossed corner written by mk/drv.mk's form);
CORNER then names only the corner whose cells.spice is written.
"""
import shutil
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def fail(msg):
    sys.exit(f"run_ser.py: FAIL: {msg}")


def run(measbin, corner, d, delay_ps, edge_limit, extra, header=None):
    d = os.path.abspath(d)
    os.makedirs(d, exist_ok=True)
    if subprocess.run([sys.executable, os.path.join(ROOT, "bench", "corner.py"), corner, d]).returncode:
        fail("corner.py failed")

    # take a crossed corner's header in place of the named one
    if header:
        if not os.path.isfile(header):
            fail(f"no header {header}")
        shutil.copyfile(header, os.path.join(d, "header.spice"))
    if "--src" in extra and extra[extra.index("--src") + 1] == "kit":
        if subprocess.run([sys.executable, os.path.join(ROOT, "bench", "kitcells.py"),
                           os.path.join(d, "kitcells.sp"), "DFFHQNx1_ASAP7_75t_L"]).returncode:
            fail("kitcells.py failed")
    if subprocess.run([sys.executable, os.path.join(ROOT, "bench", "ser", "ser_tb.py"), d] + extra).returncode:
        fail("ser_tb.py failed")
    for f in ("ser_out.txt",):
        p = os.path.join(d, f)
        if os.path.exists(p):
            os.remove(p)
    r = subprocess.run(["ngspice", "-b", "ser_tb.sp"], cwd=d, capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(d, "ngspice.log"), "w") as f:
        f.write(log)
    cfg = json.load(open(os.path.join(d, "ser_tb.json")))
    m = re.search(r"^t_end\s*=\s*([-+0-9.eE]+)", log, re.M)
    if r.returncode or not m or abs(float(m.group(1)) - cfg["tstop"]) > 1e-12:
        fail(f"the transient did not reach {cfg['tstop']:.4e} s (see {d}/ngspice.log)")
    q = re.search(r"^p_ser\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not q:
        fail(f"the supply .meas p_ser failed (see {d}/ngspice.log)")
    if not os.path.exists(os.path.join(d, "ser_out.txt")):
        fail("ngspice wrote no ser_out.txt")
    nsym = 8 * (cfg["cycles"] + 1)
    ui, t0 = cfg["UI"], cfg["T0"]
    first = 1
    # the last symbol whose scan (to delay + 2 UI after its UI) ends before the stop time
    last = min(nsym - 2, int((cfg["tstop"] - t0) / ui - 4 - 2 - delay_ps * 1e-12 / ui - 1e-9))
    cmd = [os.path.join(measbin, "ser_check"), "--wave", os.path.join(d, "ser_out.txt"),
           "--pattern", os.path.join(d, "pattern.txt"), "--t-first", f"{t0 + (4 + first) * ui:.6e}",
           "--ui", f"{ui:.6e}", "--delay", f"{delay_ps * 1e-12:.6e}", "--first", str(first), "--last", str(last)]
    r = subprocess.run(cmd, capture_output=True, text=True)
    print(r.stdout, end="")
    if r.returncode:
        print(r.stderr, end="", file=sys.stderr)
        fail(f"ser_check: symbols {first}..{last} at {corner}")
    print(f"tx_ser at {corner}: symbols {first}..{last} right on all six taps; p_ser = {q.group(1)} W "
          f"(tx_ser's supply, .meas p_ser)")
    for key in ("phase_err", "duty_min", "duty_max", "dr10_ui", "c2r_lead", "c2f_lead", "launch"):
        m = re.search(rf"^{key}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not m:
            fail(f"the .meas {key} failed (see {d}/ngspice.log)")
        print(f"{key} = {m.group(1)}")
    hdr = open(os.path.join(d, "header.spice")).read()
    vdd = re.search(r"\.param vdd=([0-9.]+)", hdr).group(1)
    cmd = [os.path.join(measbin, "ser_edges"), "--wave", os.path.join(d, "ser_out.txt"), "--ncols", "12",
           "--vdd", vdd, "--t0", f"{t0 + 8 * ui:.6e}", "--t1", f"{cfg['tstop'] - ui:.6e}"]
    if edge_limit is not None:
        cmd += ["--limit", f"{edge_limit * 1e-12:.6e}"]
    r = subprocess.run(cmd, capture_output=True, text=True)
    print(r.stdout, end="")
    if r.returncode:
        print(r.stderr, end="", file=sys.stderr)
        fail(f"ser_edges: the outputs' edges at {corner}")


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    measbin, corner, d = sys.argv[1:4]
    extra = sys.argv[4:]
    delay = 35.0
    if "--delay" in extra:
        i = extra.index("--delay")
        delay = float(extra[i + 1])
        del extra[i:i + 2]
    edge_limit = None
    if "--edge-limit" in extra:
        i = extra.index("--edge-limit")
        edge_limit = float(extra[i + 1])
        del extra[i:i + 2]
    header = None
    if "--header" in extra:
        i = extra.index("--header")
        header = os.path.abspath(extra[i + 1])
        del extra[i:i + 2]
    run(measbin, corner, d, delay, edge_limit, extra, header)


if __name__ == "__main__":
    main()
