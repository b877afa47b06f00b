#!/usr/bin/env python3
# test_area: area estimate on small cases
import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, HERE)
import area  # noqa: E402

failures = 0


def check(ok, what):
    global failures
    print(f"{'pass' if ok else 'FAIL'}: {what}")
    if not ok:
        failures += 1


def run(*args):
    return subprocess.run([sys.executable, os.path.join(HERE, "area.py"), *args], capture_output=True, text=True)


# count the pair: nfin 4 x nf 5 and nfin 6 x nf 6 at ng = 3, 1.5 pF floating, one 0.15 fF wire load
levels, unplaced = area.estimate([os.path.join(CASES, "area_pair.sp")])
rows = dict(levels).get("pair", {})
pair = rows.get("pair")
check(len(levels) == 1 and pair is not None and pair.placements == 1, "one level, pair placed once")
check(pair is not None and pair.fins == 56, f"pair fins 56 (got {pair.fins if pair else None})")
check(pair is not None and abs(pair.mom_f - 1.5e-12) < 1e-24 and pair.mos_f == 0,
      f"1.5 pF MOM, no MOS (got {pair.mom_f if pair else None}, {pair.mos_f if pair else None})")
check(pair is not None and abs(pair.wire_f - 0.15e-15) < 1e-27, "0.15 fF wire load listed apart")
expected = 56 * 27e-3 * 54e-3 * 3 + 1500 / 2
check(pair is not None and abs(pair.area_um2() - expected) < 1e-9,
      f"area {expected:.6f} um2 (got {pair.area_um2() if pair else None})")
check(unplaced == [], "no cell left unplaced")

# write the table through the command line
with tempfile.TemporaryDirectory() as folder:
    out = os.path.join(folder, "area.md")
    result = run("--out", out, os.path.join(CASES, "area_pair.sp"))
    text = open(out, encoding="utf-8").read() if os.path.isfile(out) else ""
    check(result.returncode == 0 and "fins = 56" in result.stdout, "command line prints fins = 56")
    check(text.startswith(area.GENERATED) and "| pair | 1 | 56 | 0 | 1.5 | 0.15 |" in text,
          "table opens with the generated line and holds the pair's row")

# stop on a missing file and on a size that cannot be evaluated
result = run(os.path.join(CASES, "area_absent.sp"))
check(result.returncode != 0 and "area_absent.sp is missing" in result.stderr, "a missing file stops the estimate")
result = run(os.path.join(CASES, "area_unknown.sp"))
check(result.returncode != 0 and "area_unknown.sp:3: cannot evaluate nfin={nunit*2}" in result.stderr
      and "unknown name 'nunit'" in result.stderr, "an unknown name in nfin stops the estimate")

# read every cell that tx_lane places
netlists = sorted(os.path.join(ROOT, "spice", n) for n in os.listdir(os.path.join(ROOT, "spice"))
                  if n.endswith(".sp"))
result = run("--top", "tx_lane", *netlists)
check(result.returncode == 0 and "area_um2 = " in result.stdout,
      f"tx_lane estimated from spice/ {result.stderr.strip()}".rstrip())

print(f"area: {failures} failed")
sys.exit(1 if failures else 0)
