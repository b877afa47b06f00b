#!/usr/bin/env python3
# Tests of the flow script's readers
import contextlib
import io
import os
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run_flow  # noqa: E402

failures = 0


def check(name, call, expected):
    """Run a reader; expected is its value, or None where it must stop the bench."""
    global failures
    output = io.StringIO()
    try:
        with contextlib.redirect_stdout(output):
            value = call()
        stopped = False
    except SystemExit:
        value, stopped = None, True
    right = stopped if expected is None else (not stopped and value == expected)
    if not right:
        failures += 1
    outcome = "stopped" if stopped else repr(value)
    print(f"{'PASS' if right else 'FAIL'} {name}: {outcome}", flush=True)


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def route_case(work, log, report):
    folders = run_flow.folders(work)
    for path in (os.path.join(folders["logs"], "5_2_route.log"), os.path.join(folders["reports"], "5_route_drc.rpt")):
        if os.path.exists(path):
            os.remove(path)
    if log is not None:
        write(os.path.join(folders["logs"], "5_2_route.log"), log)
    if report is not None:
        write(os.path.join(folders["reports"], "5_route_drc.rpt"), report)
    return lambda: run_flow.route_violations(work)


def slack_case(work, report):
    path = os.path.join(run_flow.folders(work)["reports"], "6_finish.rpt")
    if os.path.exists(path):
        os.remove(path)
    if report is not None:
        write(path, report)
    return lambda: run_flow.flow_slack(work)


def insertion_case(work, rows):
    path = os.path.join(work, "q_o_insertion.txt")
    write(path, "# q_o launch flops\n# line slow_ps fast_ps\n" + "".join(f"{row}\n" for row in rows))
    return lambda: run_flow.insertion_delays(path)


def main():
    with tempfile.TemporaryDirectory() as work:
        # route violations
        last = "[INFO DRT-0199]   Number of violations = 12.\n[INFO DRT-0199]   Number of violations = 0.\n"
        two = "violation type: Short\n  srcs: net1 net2\nviolation type: EOL\n  srcs: net3\n"
        check("route: clean", route_case(work, last, ""), 0)
        check("route: two left", route_case(work, last.replace("= 0.", "= 2."), two), 2)
        check("route: log missing", route_case(work, None, ""), None)
        check("route: report missing", route_case(work, last, None), None)
        check("route: log without a count", route_case(work, "detailed_route\n", ""), None)
        check("route: log and report disagree", route_case(work, last.replace("= 0.", "= 3."), two), None)

        # the flow's own slack
        report = "finish report_wns\nwns max 0.00\nfinish report_worst_slack\nworst slack max 12.34\n"
        check("flow slack: setup", slack_case(work, report), {"flow_setup_slack_ps": 12.34})
        check("flow slack: report missing", slack_case(work, None), None)
        check("flow slack: setup missing", slack_case(work, report.split("finish report_worst_slack")[0]), None)
        check("flow slack: unparsed value", slack_case(work, report.replace("12.34", "INF")), None)

        # insertion delays
        rows = [f"q_o[{line}] {70 + line}.0 {38 + line / 10:.1f}" for line in range(16)]
        check("insertion: 16 lines", insertion_case(work, rows),
              {"insertion_slow_min_ps": 70.0, "insertion_slow_max_ps": 85.0,
               "insertion_fast_min_ps": 38.0, "insertion_fast_max_ps": 39.5})
        check("insertion: a line short", insertion_case(work, rows[:15]), None)
        check("insertion: lines out of order", insertion_case(work, rows[1:] + rows[:1]), None)
        check("insertion: a delay missing", insertion_case(work, rows[:3] + ["q_o[3] 71.0"] + rows[4:]), None)
        check("insertion: a delay unparsed", insertion_case(work, rows[:3] + ["q_o[3] 71.0 nan?"] + rows[4:]),
              None)

        # the session's figures
        text = "setup_slack_slow_ps = 12.5\nhold_slack_fast_ps = -3.0\nhold_slack_fast_ps = 4.0\n"
        check("figure: once", lambda: run_flow.one_figure("setup_slack_slow_ps", text, "log"), 12.5)
        check("figure: twice", lambda: run_flow.one_figure("hold_slack_fast_ps", text, "log"), None)
        check("figure: absent", lambda: run_flow.one_figure("setup_slack_fast_ps", text, "log"), None)
        check("figure: unparsed", lambda: run_flow.one_figure("x", "x = fast\n", "log"), None)

    print(f"test-flow: {failures} failed", flush=True)
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
