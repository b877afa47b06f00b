#!/usr/bin/env python3
"""Lane ammeter copy tests"""
import contextlib
import io
import os
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lane  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
failures = 0


def meter(path, levels):
    """Ammeters, text and stderr of lane.metered_lane on a tx_lane file; ammeters are None when it stopped."""
    err = io.StringIO()
    with tempfile.TemporaryDirectory() as tmp:
        out = os.path.join(tmp, "tx_lane_meters.sp")
        with contextlib.redirect_stderr(err):
            try:
                meters = lane.metered_lane(path, levels, out)
            except SystemExit:
                meters = None
        text = open(out).read() if os.path.isfile(out) else ""
    return meters, text, err.getvalue()


def check(ok, what):
    global failures
    print(f"{'pass' if ok else 'FAIL'}: {what}")
    if not ok:
        failures += 1


# meter the project's own tx_lane
levels = {lv: os.path.join(ROOT, "spice", f"{lv}.sp") for lv in ("tx_ser", "tx_drv", "tx_cal", "tx_trim")}
meters, text, _ = meter(os.path.join(ROOT, "spice", "tx_lane.sp"), levels)
check(meters == {"tx_ser": "vam_ser", "tx_drv": "vam_drv", "tx_cal": "vam_cal", "tx_trim": "vam_trim"},
      "spice/tx_lane.sp gets one ammeter a level")
for short in ("ser", "drv", "cal", "trim"):
    check(f"Vam_{short} vdd vdd_{short} 0" in text, f"vam_{short} feeds vdd_{short} from vdd")
lines = lane.re.sub(r"\n\+", " ", text).splitlines()
check(any(ln.startswith("Xser vdd_ser vss ck2") for ln in lines), "Xser takes vdd_ser on its vdd pin")
check(lane.ports_of(os.path.join(ROOT, "spice", "tx_lane.sp"), "tx_lane") ==
      [p for p in next(ln for ln in lines if ln.startswith(".subckt")).split()[2:]], "the copy keeps tx_lane's ports")

# stop on each fault with its own message
small = {lv: os.path.join(CASES, "lane_meters_levels.sp") for lv in ("tx_ser", "tx_drv")}
for name, message in (("lane_meters_extra.sp", "'Cdec vdd vss 1p' sits on vdd outside the levels"),
                      ("lane_meters_other_supply.sp", "Xdrv takes its supply from vdrv"),
                      ("lane_meters_missing.sp", "no instance of tx_drv in tx_lane")):
    meters, _, err = meter(os.path.join(CASES, name), small)
    check(meters is None and message in err, f"{name} stops with \"{message}\"")

print(f"lane meters: {failures} failed")
sys.exit(1 if failures else 0)
