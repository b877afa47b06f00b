#!/usr/bin/env python3
# Logic flow: brafi_logic through the stock OpenROAD flow
import argparse
import glob
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
CONFIG = os.path.join(FLOW, "config.mk")
DESIGN = "brafi_logic"
COMMITTED_INSERTION = os.path.join(FLOW, "q_o_insertion.txt")
SLACKS = ["setup_slack_slow_ps", "hold_slack_slow_ps", "setup_slack_fast_ps", "hold_slack_fast_ps"]
FIGURES = SLACKS + ["logic_power_mw", "logic_power_slow_mw", "logic_power_fast_mw"]
# Routing and its repair move the worst setup slack by a few tens of ps; a block that the repair after the
# clock tree leaves further behind than this cannot close, so the flow stops there rather than spend most of
# its time routing.
STOP_SLACK_PS = -100.0


def fail(message):
    print(f"flow: error: {message}", flush=True)
    sys.exit(1)


def elapsed(start):
    return f"{time.time() - start:.0f} s"


def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not os.path.isfile(os.path.join(home, "Makefile")):
        fail(f"FLOW_HOME ({home or 'unset'}) holds no OpenROAD-flow-scripts Makefile")
    return home


def make_command(work, *arguments):
    return ["make", "-f", os.path.join(flow_home(), "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            *arguments]


def run_logged(command, log_path, env=None, progress=None):
    """Run a command into a log, echoing the lines that progress matches; return its exit code."""
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True, errors="replace")
        except OSError as error:
            fail(f"cannot run {command[0]}: {error}")
        for line in process.stdout:
            log.write(line)
            # echo a figure as 'name: value', so that only the script's own last lines read 'name = value'
            if progress and progress.search(line):
                print(f"flow: {line.strip().replace(' = ', ': ')}", flush=True)
        return process.wait()


def folders(work):
    tail = os.path.join("asap7", DESIGN, "base")
    return {name: os.path.join(work, name, tail) for name in ("results", "logs", "reports", "objects")}


def read(path, what):
    if not os.path.isfile(path):
        fail(f"{what} is missing: {os.path.relpath(path, ROOT)}")
    with open(path, errors="replace") as handle:
        return handle.read()


def one_figure(name, text, source):
    found = re.findall(rf"^{name} = (-?\d+(?:\.\d+)?)$", text, re.MULTILINE)
    if len(found) != 1:
        fail(f"'{name} = N' appears {len(found)} times in {source}, expected once")
    return float(found[0])


def make_to(work, target, start):
    """Run the stock flow up to a target, with its log under work."""
    stage = re.compile(r"^Running \S+, stage \S+|^\d_\w+\s+\d+\s+\d+\s")
    log = os.path.join(work, f"flow_{target}.log")
    code = run_logged(make_command(work, target), log, progress=stage)
    if code != 0:
        with open(log, errors="replace") as handle:
            print("".join(handle.readlines()[-30:]), end="")
        fail(f"the stock flow stopped with exit code {code} after {elapsed(start)} (log: {log})")


def tree_slack(work):
    """The worst setup slack of both corners together after the clock tree and its repair."""
    text = read(os.path.join(folders(work)["reports"], "4_cts_final.rpt"), "the clock tree's final report")
    found = re.findall(r"^worst slack max (-?\d+(?:\.\d+)?)$", text, re.MULTILINE)
    if len(found) != 1:
        fail(f"the clock tree's final report gives 'worst slack max' {len(found)} times, expected once")
    return float(found[0])


def run_flow(work):
    """Run the stock flow fresh to the clock tree, then on to the final report if timing can still close.
    Returns True when the block was routed."""
    for path in folders(work).values():
        shutil.rmtree(path, ignore_errors=True)
    os.makedirs(work, exist_ok=True)
    start = time.time()
    print(f"flow: stock flow of {DESIGN} into {os.path.relpath(work, ROOT)}", flush=True)
    make_to(work, "cts", start)
    slack = tree_slack(work)
    print(f"flow: clock tree and its repair done in {elapsed(start)}, worst setup slack {slack:.1f} ps", flush=True)
    if slack < STOP_SLACK_PS:
        print(f"flow: the worst setup slack after the clock tree's repair is {slack:.1f} ps, beyond the "
              f"{-STOP_SLACK_PS:.0f} ps that routing could win back, so the block is not routed; the slacks below "
              "are the placed block's, with placement parasitics, and no route_violations, insertion delays or "
              "power are given", flush=True)
        return False
    make_to(work, "finish", start)
    print(f"flow: stock flow done in {elapsed(start)}", flush=True)
    return True


def simulate_activity(work):
    """Simulate the routed netlist sending PRBS7 and return its VCD."""
    results = folders(work)["results"]
    netlist = os.path.join(results, "6_final.v")
    read(netlist, "the routed netlist")
    models = sorted(glob.glob(os.path.join(flow_home(), "platforms", "asap7", "verilog", "stdcell", "asap7sc7p5t_*.v")))
    if not models:
        fail("the kit's standard-cell Verilog models are missing")
    folder = os.path.join(work, "power")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    print("flow: simulating the routed netlist with PRBS7", flush=True)
    sources = [os.path.join(ROOT, "rtl", "prbs_pkg.sv"), os.path.join(ROOT, "rtl", "prbs.sv"),
               os.path.join(ROOT, "tb", "power_tb.sv"), netlist, *models]
    compiled = os.path.join(folder, "power_tb.vvp")
    steps = [(["iverilog", "-g2012", "-Wno-timescale", "-o", compiled, "-s", "power_tb", *sources], "compile"),
             (["vvp", "-n", compiled], "run")]
    for command, name in steps:
        log = os.path.join(folder, f"{name}.log")
        code = subprocess.run(command, cwd=folder, stdout=open(log, "w"), stderr=subprocess.STDOUT).returncode
        text = read(log, f"the power testbench's {name} log")
        if code != 0:
            print(text[-3000:], end="")
            fail(f"the power testbench's {name} step exited with {code}")
    for line in text.splitlines():
        if line.startswith("power_tb: "):
            print(f"flow: {line}", flush=True)
    vcd = os.path.join(folder, "power_tb.vcd")
    read(vcd, "the power testbench's VCD")
    return vcd


def run_timing(work, vcd, insertion, routed=True):
    """Time the routed block corner by corner, measure the q_o insertion delays and the power; or time the
    placed block alone."""
    env = dict(os.environ)
    env["BRAFI_INSERTION_FILE"] = insertion
    env["BRAFI_VCD"] = vcd or ""
    env["BRAFI_STAGE"] = "routed" if routed else "placed"
    os.makedirs(os.path.dirname(insertion) or ".", exist_ok=True)
    if os.path.exists(insertion):
        os.remove(insertion)
    log = os.path.join(work, "timing.log")
    print(f"flow: timing the {'routed' if routed else 'placed'} block at the slow and fast corners", flush=True)
    code = run_logged(make_command(work, "run", f"RUN_SCRIPT={os.path.join(FLOW, 'timing.tcl')}",
                                   "RUN_LOG_NAME_STEM=brafi_timing"), log, env=env,
                      progress=re.compile(r"^\w+ = |^Error|^\[ERROR"))
    text = read(log, "the timing session's log")
    if code != 0 or "brafi timing: done" not in text:
        print(text[-3000:], end="")
        fail(f"the timing session did not finish (exit code {code}, log: {log})")
    return text


def route_violations(work):
    """Count the violations that detailed routing left, from its log and its DRC report."""
    log = read(os.path.join(folders(work)["logs"], "5_2_route.log"), "the detailed route log")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log)
    if not counts:
        fail("the detailed route log gives no violation count")
    report = read(os.path.join(folders(work)["reports"], "5_route_drc.rpt"), "the detailed route DRC report")
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if listed != int(counts[-1]):
        fail(f"the detailed route log ends with {counts[-1]} violations, its DRC report lists {listed}")
    return listed


def flow_slack(work):
    """The flow's own worst setup slack of both corners together, from its final report (it gives no hold)."""
    text = read(os.path.join(folders(work)["reports"], "6_finish.rpt"), "the flow's final report")
    found = re.findall(r"^worst slack max (-?\d+(?:\.\d+)?)$", text, re.MULTILINE)
    if len(found) != 1:
        fail(f"the flow's final report gives 'worst slack max' {len(found)} times, expected once")
    return {"flow_setup_slack_ps": float(found[0])}


def activity_annotation(work):
    """Check that the VCD gave every pin its activity, so that no default stands in the power figure."""
    text = read(os.path.join(folders(work)["reports"], "brafi_activity.rpt"), "the activity annotation report")
    counts = dict(re.findall(r"^(\w+)\s+(\d+)$", text, re.MULTILINE))
    if "vcd" not in counts or "unannotated" not in counts:
        fail("the activity annotation report gives no 'vcd' or no 'unannotated' count")
    if int(counts["unannotated"]) > 0 or int(counts["vcd"]) == 0:
        fail(f"the VCD annotated {counts['vcd']} pins and left {counts['unannotated']} without activity")
    return {"activity_pins": int(counts["vcd"])}


def insertion_delays(path):
    """Read the 16 lines' insertion delays back and return the earliest and latest at each corner."""
    text = read(path, "the q_o insertion delay file")
    rows = [line.split() for line in text.splitlines() if not line.startswith("#")]
    names = [f"q_o[{line}]" for line in range(16)]
    number = re.compile(r"^-?\d+(\.\d+)?$")
    if ([row[0] for row in rows] != names or any(len(row) != 3 for row in rows)
            or not all(number.match(value) for row in rows for value in row[1:])):
        fail(f"{path} does not hold exactly the lines q_o[0] .. q_o[15] with two delays each")
    slow = [float(row[1]) for row in rows]
    fast = [float(row[2]) for row in rows]
    return {"insertion_slow_min_ps": min(slow), "insertion_slow_max_ps": max(slow),
            "insertion_fast_min_ps": min(fast), "insertion_fast_max_ps": max(fast)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "flow"), help="the flow's work folder")
    parser.add_argument("--insertion", help="where to write the q_o insertion delays (default: in --work)")
    parser.add_argument("--timing-only", action="store_true", help="reuse the routed block in --work")
    arguments = parser.parse_args()
    work = os.path.abspath(arguments.work)
    insertion = os.path.abspath(arguments.insertion or os.path.join(work, "q_o_insertion.txt"))
    start = time.time()

    # take half the cores, at least two: the flow sets CI's wall time, and the benches share the rest
    os.environ.setdefault("NUM_CORES", str(max(2, len(os.sched_getaffinity(0)) // 2)))
    print(f"flow: {os.environ['NUM_CORES']} threads", flush=True)

    routed = True if arguments.timing_only else run_flow(work)
    if not routed:
        text = run_timing(work, None, insertion, routed=False)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"flow: stopped after the clock tree in {elapsed(start)} of wall time, "
              f"{usage.ru_utime + usage.ru_stime:.0f} s of CPU time", flush=True)
        for name in SLACKS:
            print(f"{name} = {one_figure(name, text, 'the timing session log'):.1f}", flush=True)
        return
    vcd = simulate_activity(work)
    text = run_timing(work, vcd, insertion)

    figures = {name: one_figure(name, text, "the timing session's log") for name in FIGURES}
    figures["route_violations"] = route_violations(work)
    figures.update(flow_slack(work))
    figures.update(activity_annotation(work))
    figures.update(insertion_delays(insertion))

    # compare with the committed delays, which the lane bench reads
    if os.path.abspath(insertion) != COMMITTED_INSERTION:
        committed = open(COMMITTED_INSERTION).read() if os.path.isfile(COMMITTED_INSERTION) else None
        if committed == open(insertion).read():
            print("flow: the insertion delays match flow/q_o_insertion.txt", flush=True)
        else:
            print("flow: note: the insertion delays differ from flow/q_o_insertion.txt; make flow rewrites it",
                  flush=True)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: done in {elapsed(start)} of wall time, {usage.ru_utime + usage.ru_stime:.0f} s of CPU time",
          flush=True)
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}", flush=True)
        else:
            print(f"{name} = {value:.3f}" if name.endswith("_mw") else f"{name} = {value:.1f}", flush=True)


if __name__ == "__main__":
    main()
