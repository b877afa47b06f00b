#!/usr/bin/env python3
"""Driver block benches at one corner

    python3 bench/drv/run.py CORNER DIR [--header FILE] [vdrv|levels|taps|rl|ztrim|trim|rlcodes ...]

With no deck named, every deck runs, rlcodes only at the slow corners. --header replaces the corner's
header with a hand-written one of the same form (crossed corners). A missing figure, a failed analysis point
or a crashed deck fails the run; a missed goal prints as a listed miss and fails nothing.
"""
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
HERE = os.path.join(ROOT, "bench", "drv")
OWED = {
    "vdrv": ["vdrv_b", "zout_at_vdrv", "rf0_ohm", "cin_afb_f", "cout_afb_f", "rf_c_afb_s"],
    "levels": ["swing_vppd", "rlm", "zout_min_ohm", "zout_max_ohm", "ffe_peak_pos_v", "ffe_outer_pos_v",
               "ffe_peak_neg_v", "ffe_outer_neg_v", "dr8_excess_mv", "p_drv_vdd_mw", "p_pre_vdd_mw",
               "failed_points"],
    "taps": ["dr7_src_worst_pct", "dr7_sink_worst_pct", "dr7_in_worst_pct", "dr7_worst_pct", "dr7_fail"],
    "rl": ["rl_sweeps"],
    "ztrim": ["zt_trim", "rref_trim_ohm", "zt_search_failed_points"],
    "trim": ["vdrv_trim", "vgn_trim", "swing_trim_vppd", "zout_trim_min_ohm",
             "zout_trim_max_ohm", "lt_best", "rlm_trim", "ztrim_failed_points"],
    "rlcodes": ["rl_codes"],
}
SLOW = ("ss_hot", "ss_cold")

# Goals of the driver, checked on the figures: (figure, test, limit, text). A miss is printed, never fatal.
GOALS = [
    ("dr7_worst_pct", "max", 2.0, "DR-7, tap currents within 2 % of their held value"),
    ("swing_trim_vppd", "min", 0.42, "outer swing at least 0.42 Vppd FFE off after trim (slow corners)"),
    ("zout_trim_min_ohm", "min", 44.0, "Zout of every level and side at least 44 ohm after trim"),
    ("zout_trim_max_ohm", "max", 56.0, "Zout of every level and side at most 56 ohm after trim"),
    ("rlm_trim", "min", 0.95, "RLM at least 0.95 at the best level-trim code"),
    ("rl_db_codes", "min", 8.0, "return loss at least 8 dB at every R_REF code (slow corners)"),
    ("vdrv_trim", "min", 0.52, "VDRV at least 0.52 V after trim (ss)"),
    ("vdrv_trim", "max", 0.60, "VDRV at most 0.60 V after trim (ss)"),
    ("rf_c_afb_s", "max", 10e-12, "DR-4, R_F x C of the afb at drvin at most 10 ps"),
]
SLOW_ONLY = {"swing_trim_vppd", "rl_db_codes", "vdrv_trim"}
LISTED_MISSES = {"dr7_fail": "DR-7, tap currents within 2 % at the four levels and the FFE peak (pending: dr7-tap-currents)"}
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def fail(msg):
    sys.stderr.write(f"run.py: {msg}\n")
    sys.exit(1)


def figures(text):
    got = {}
    for ln in text.splitlines():
        m = re.match(rf"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S*)\s*$", ln)
        if m:
            got[m.group(1)] = m.group(2)
    return got


def run_deck(name, d):
    p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=d, capture_output=True, text=True)
    log = os.path.join(d, f"{name}.log")
    with open(log, "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0:
        fail(f"{name}.sp: ngspice exited with {p.returncode} (log {log})")
    got = figures(p.stdout)
    out = {}
    for k in OWED[name]:
        v = got.get(k)
        if v is None or not re.fullmatch(NUM, v):
            fail(f"{name}.sp: figure '{k}' missing or not a number ({v!r}); log {log}")
        out[k] = float(v)
    for ln in p.stdout.splitlines():
        if ln.startswith("case") or ln.startswith("level"):
            print(f"  {name}: {ln}")
    return out


def rl_of(tool, sweep):
    p = subprocess.run([tool, "--sweep", sweep], capture_output=True, text=True)
    g = figures(p.stdout).get("rl_db")
    if p.returncode or g is None:
        fail(f"rl on {sweep} failed: {p.stderr.strip()}")
    return float(g)


def main():
    args = sys.argv[1:]
    header = None
    if "--header" in args:
        i = args.index("--header")
        header = os.path.abspath(args[i + 1])
        del args[i:i + 2]
    if len(args) < 2:
        fail("usage: run.py CORNER DIR [--header FILE] [vdrv|levels|taps|rl|ztrim|trim|rlcodes ...]")
    corner, d = args[0], os.path.abspath(args[1])
    benches = args[2:] or ["vdrv", "levels", "taps", "rl", "ztrim", "trim"] + (["rlcodes"] if corner in SLOW else [])
    for b in benches:
        if b not in OWED:
            fail(f"no bench '{b}' (vdrv, levels, taps, rl)")
    os.makedirs(d, exist_ok=True)
    # A crossed corner takes tt's cells and .spiceinit, then its own header.
    r = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "corner.py"), "tt" if header else corner, d])
    if r.returncode:
        fail(f"corner.py failed for corner {corner}")
    if header:
        shutil.copy(header, os.path.join(d, "header.spice"))
    shutil.copy(os.path.join(ROOT, "spice", "tx_drv.sp"), d)
    shutil.copy(os.path.join(ROOT, "bench", "pad.sp"), d)
    for f in os.listdir(HERE):
        if f.endswith(".sp") or f.endswith(".spice"):
            shutil.copy(os.path.join(HERE, f), d)
    bad = []
    figs = {}
    if "vdrv" not in benches or benches[0] != "vdrv":
        benches = ["vdrv"] + [b for b in benches if b != "vdrv"]
    # trim and rlcodes start from the code that ztrim writes (ztcode.spice)
    if ("trim" in benches or "rlcodes" in benches) and "ztrim" not in benches:
        benches.insert(1, "ztrim")
    rl_tool = os.path.join(ROOT, "build", "meas", "rl")
    for b in benches:
        print(f"run.py: {corner}: {b}.sp", flush=True)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        f = run_deck(b, d)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu
        print(f"run.py: {corner}: {b}.sp took {cpu:.0f} CPU-s", flush=True)
        figs.update(f)
        if b in ("rl", "rlcodes") and not os.access(rl_tool, os.X_OK):
            fail(f"{rl_tool} is not built (make meas)")
        if b == "rl":
            for k in range(int(f["rl_sweeps"])):
                figs[f"rl_db_L{k}"] = rl_of(rl_tool, os.path.join(d, f"rl_L{k}"))
            figs["rl_db"] = min(figs[f"rl_db_L{k}"] for k in range(int(f["rl_sweeps"])))
        if b == "rlcodes":
            for k in range(int(f["rl_codes"])):
                outer = rl_of(rl_tool, os.path.join(d, f"rl_outer{k}"))
                inner = rl_of(rl_tool, os.path.join(d, f"rl_inner{k}"))
                figs[f"rl_db_code{k}"] = min(outer, inner)
                print(f"  rlcodes: code {k}: outer {outer:.2f} dB, inner {inner:.2f} dB")
            figs["rl_db_codes"] = min(figs[f"rl_db_code{k}"] for k in range(int(f["rl_codes"])))
        for k, v in f.items():
            if (k.endswith("_fail") or k.endswith("failed_points")) and v != 0:
                if k in LISTED_MISSES:
                    sys.stderr.write(f"listed miss: {LISTED_MISSES[k]}: {k} = {v:g}\n")
                else:
                    bad.append(f"{b}: {k} = {v:g}")
    print(f"corner = {corner}")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    for name, test, limit, text in GOALS:
        if name not in figs or (name in SLOW_ONLY and corner not in SLOW):
            continue
        v = figs[name]
        if (test == "min" and v < limit) or (test == "max" and v > limit):
            print(f"listed miss: {text}: {name} = {v:.4g} at {corner}")
    if bad:
        fail("failed: " + "; ".join(bad))


if __name__ == "__main__":
    main()
