#!/usr/bin/env python3
"""Lane codes file tests"""
import contextlib
import io
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lane  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tests", "cases")
failures = 0


def read(name):
    """Codes and stderr of lane.read_codes on a case; codes is None when it stopped."""
    err = io.StringIO()
    with contextlib.redirect_stderr(err):
        try:
            codes, _ = lane.read_codes(os.path.join(CASES, name))
        except SystemExit:
            codes = None
    return codes, err.getvalue()


def check(ok, what):
    global failures
    print(f"{'pass' if ok else 'FAIL'}: {what}")
    if not ok:
        failures += 1


# read a valid file, and the committed nominal codes
codes, _ = read("lane_codes_good.txt")
check(codes == {"zt": 20, "lt": 31, "pre": 2, "post": 10, "main": 52}, "valid codes read as written")
codes, _ = read(os.path.join("..", "..", "bench", "codes_nominal.txt"))
check(codes == {"zt": 13, "lt": 32, "pre": 0, "post": 16, "main": 48}, "nominal codes zt 13, lt 32, pre 0, post 16")

# stop on each fault with its own message
for name, message in (("lane_codes_missing.txt", "no 'lt' line"),
                      ("lane_codes_main.txt", "main must be 64 - pre - post"),
                      ("lane_codes_garbled.txt", "lane_codes_garbled.txt:3: expected 'key N'"),
                      ("lane_codes_untitled.txt", "lane_codes_untitled.txt:1: the first line must be a title"),
                      ("lane_codes_range.txt", "zt 32 does not fit 5 bits"),
                      ("lane_codes_twice.txt", "lane_codes_twice.txt:4: code 'zt' given twice"),
                      ("lane_codes_absent.txt", "lane_codes_absent.txt is missing")):
    codes, err = read(name)
    check(codes is None and message in err, f"{name} stops with \"{message}\"")

print(f"lane codes: {failures} failed")
sys.exit(1 if failures else 0)
