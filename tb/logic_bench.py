#!/usr/bin/env python3
# Logic bench: reset test and trims against the plant
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILT = os.path.join(ROOT, "build", "logic")
CASES = os.path.join(ROOT, "tests", "cases")


def fail(message):
    print(f"logic: error: {message}", flush=True)
    sys.exit(1)


def figure(name, text):
    found = re.findall(rf"^{name} = (-?\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        fail(f"'{name} = N' printed {len(found)} times, expected once")
    return int(found[0])


def run(command):
    """Run a built program, echoing its progress, failures and listed misses; return its stdout."""
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        fail(f"cannot run {command[0]}: {error}")
    lines = []
    for line in process.stdout:
        lines.append(line)
        if not line.startswith("PASS ") and not re.match(r"^\w+ = ", line):
            print(line, end="", flush=True)
    if process.wait() != 0:
        fail(f"{os.path.relpath(command[0], ROOT)} exited with {process.returncode}")
    return "".join(lines)


def main():
    start = time.time()
    bench = os.path.join(BUILT, "logic_bench")
    reset_test = os.path.join(BUILT, "reset_tb.vvp")
    for path in (bench, reset_test):
        if not os.path.isfile(path):
            fail(f"{os.path.relpath(path, ROOT)} is missing: build it with make logic")

    # count unknown outputs after reset
    print("logic: reset test in Icarus", flush=True)
    reset_unknown = figure("reset_unknown", run(["vvp", "-n", reset_test]))

    # trim the plant, cycle by cycle
    print("logic: brafi_logic against the trim plant", flush=True)
    output = run([bench, CASES])
    failures = figure("failures", output)
    checks = figure("checks", output)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic: {used.ru_utime + used.ru_stime:.1f} CPU-s, {time.time() - start:.1f} s wall", flush=True)
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"reset_unknown = {reset_unknown}")


if __name__ == "__main__":
    main()
