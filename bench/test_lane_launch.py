#!/usr/bin/env python3
"""Lane launch delays tests"""
import contextlib
import io
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lane  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tests", "cases")
failures = 0


def pick(name, corner, at="routed"):
    """Delays and stderr of lane.launch_delays on a case; delays is None when it stopped."""
    err = io.StringIO()
    with contextlib.redirect_stderr(err):
        try:
            delays, _ = lane.launch_delays(os.path.join(CASES, name), corner, at)
        except SystemExit:
            delays = None
    return delays, err.getvalue()


def check(ok, what):
    global failures
    print(f"{'pass' if ok else 'FAIL'}: {what}")
    if not ok:
        failures += 1


# pick each corner's column from a valid file: q_o[k] slow 60 + k, fast 40 + k/2
good = "lane_launch_good.txt"
delays, _ = pick(good, "ss_hot")
check(delays == [60.0 + k for k in range(16)], "ss_hot takes the slow column")
delays, _ = pick(good, "ss_cold")
check(delays == [60.0 + k for k in range(16)], "ss_cold takes the slow column")
delays, _ = pick(good, "ff_cold")
check(delays == [40.0 + k / 2 for k in range(16)], "ff_cold takes the fast column")
delays, _ = pick(good, "tt")
check(delays == [50.0 + 0.75 * k for k in range(16)], "tt takes the mean of both columns")

# put every flop at the column's mean, as the lane does by default
delays, _ = pick(good, "ss_hot", "mean")
check(delays == [67.5] * 16, "ss_hot mean: every flop at 67.5 ps")

# shift every flop to the column's earliest or latest
delays, _ = pick(good, "ss_hot", "earliest")
check(delays == [60.0] * 16, "ss_hot earliest: every flop at 60 ps")
delays, _ = pick(good, "ss_hot", "latest")
check(delays == [75.0] * 16, "ss_hot latest: every flop at 75 ps")
delays, _ = pick(good, "ff_cold", "latest")
check(delays == [47.5] * 16, "ff_cold latest: every flop at 47.5 ps")

# stop on each fault with its own message
for name, corner, message in (
        ("lane_launch_missing.txt", "tt", "no line for q_o[7]"),
        ("lane_launch_garbled.txt", "tt", "lane_launch_garbled.txt:5: expected two delays in ps"),
        ("lane_launch_twice.txt", "tt", "lane_launch_twice.txt:5: q_o[2] given twice"),
        ("lane_launch_range.txt", "tt", "lane_launch_range.txt:18: q_o[16] is not one of q_o[0] .. q_o[15]"),
        ("lane_launch_negative.txt", "tt", "lane_launch_negative.txt:11: delay -5 ps is outside"),
        ("lane_launch_untitled.txt", "tt", "lane_launch_untitled.txt:1: the first line must be a title"),
        ("lane_launch_name.txt", "tt", "lane_launch_name.txt:2: expected 'q_o[k] slow_ps fast_ps'"),
        ("lane_launch_absent.txt", "tt", "lane_launch_absent.txt is missing"),
        (good, "ss", "no column of")):
    delays, err = pick(name, corner)
    check(delays is None and message in err, f"{name} at {corner} stops with \"{message}\"")

print(f"lane launch delays: {failures} failed")
sys.exit(1 if failures else 0)
