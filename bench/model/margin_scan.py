#!/usr/bin/env python3
"""Margin scan of the link model over the trim codes."""
import argparse
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
START = time.time()


def say(message):
    print(f"margin_scan: {message} ({time.time() - START:.0f} s)", flush=True)


def fail(message):
    sys.stderr.write(f"margin_scan.py: {message}\n")
    sys.exit(1)


def read_codes(path):
    corner, codes = None, {}
    try:
        with open(path) as f:
            for number, line in enumerate(f, 1):
                if line.startswith("# codes at "):
                    corner = line[len("# codes at "):].split(",")[0].strip()
                words = line.split("#")[0].split()
                if not words:
                    continue
                if len(words) != 2 or not words[1].isdigit():
                    fail(f"{path}:{number}: expected a key and a code")
                codes[words[0]] = int(words[1])
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    missing = [k for k in ("zt", "lt", "pre", "post", "main") if k not in codes]
    if missing or not corner:
        fail(f"{path}: no {' '.join(missing) or 'corner in its title'}")
    return corner, codes


def figures(text):
    values = {}
    for line in text.splitlines():
        words = line.split(" = ")
        if len(words) == 2:
            values[words[0].strip()] = words[1].strip()
    return values


def main():
    parser = argparse.ArgumentParser(description="margin scan over lt and zt")
    parser.add_argument("--dir", required=True, help="corner folder with model.params and codes.txt")
    parser.add_argument("--zt", required=True, help="zt codes to extract and scan, space-separated")
    parser.add_argument("--model", default=os.path.join(ROOT, "build", "model", "brafi_model"))
    args = parser.parse_args()
    folder = os.path.abspath(args.dir)
    corner, codes = read_codes(os.path.join(folder, "codes.txt"))
    try:
        scan_zt = sorted({int(z) for z in args.zt.split()})
    except ValueError:
        fail(f"--zt '{args.zt}': not a list of codes")
    if not scan_zt or any(not 0 <= z <= 31 for z in scan_zt):
        fail(f"--zt '{args.zt}': codes must lie in 0..31")

    # scan lt on the corner's own parameters
    say(f"{corner}: lt 0..63 at zt {codes['zt']}, pre {codes['pre']}, post {codes['post']}")
    subprocess.run([args.model, "scan", "--params", os.path.join(folder, "model.params"), "--codes",
                    os.path.join(folder, "codes.txt"), "--table-out", os.path.join(folder, "scan_lt.txt")],
                   check=True)

    # scan zt, each code on a link extraction of its own with the steps at the trained lt
    rows, failures = [], 0
    for zt in scan_zt:
        say(f"{corner}: zt {zt}: link extraction ({len(rows) + 1} of {len(scan_zt)})")
        sub = os.path.join(folder, "zt", str(zt))
        os.makedirs(sub, exist_ok=True)
        with open(os.path.join(sub, "extract.log"), "w") as log:
            code = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "model", "extract.py"), "--corner",
                                   corner, "--dir", sub, "--blocks-only", "--zt", str(zt), "--lt", str(codes["lt"])],
                                  stdout=log, stderr=subprocess.STDOUT).returncode
        if code != 0:
            rows.append(f"{zt} - - failed: extraction exited with {code} ({sub}/extract.log)")
            failures += 1
            continue
        codes_path = os.path.join(sub, "codes.txt")
        with open(codes_path, "w") as f:
            f.write(f"# codes at {corner}, written by bench/model/margin_scan.py: the trained codes at zt {zt}\n")
            f.write(f"zt {zt}\nlt {codes['lt']}\npre {codes['pre']}\npost {codes['post']}\nmain {codes['main']}\n")
        run = subprocess.run([args.model, "eye", "--params", os.path.join(sub, "model_link.params"), "--codes",
                              codes_path], capture_output=True, text=True)
        values = figures(run.stdout)
        if run.returncode != 0 or values.get("extract_zt") != str(zt) or \
                not {"model_eye_mv", "model_margin_mv"} <= values.keys():
            rows.append(f"{zt} - - failed: brafi_model eye ({run.stderr.strip() or 'no figures'})")
            failures += 1
            continue
        rows.append(f"{zt} {values['model_eye_mv']} {values['model_margin_mv']}")
        say(f"{corner}: zt {zt}: PD eye {values['model_eye_mv']} mV, margin {values['model_margin_mv']} mV")

    # write the zt table, failures and all
    table = os.path.join(folder, "scan_zt.txt")
    with open(table, "w") as f:
        f.write(f"# impedance-trim scan at {corner}, lt {codes['lt']} pre {codes['pre']} post {codes['post']} held, "
                f"trained zt {codes['zt']}, written by bench/model/margin_scan.py from brafi_model eye\n")
        f.write("# zt eye_mv margin_mv\n")
        f.write("\n".join(rows) + "\n")
    say(f"wrote {table}")
    if failures:
        fail(f"{failures} of {len(scan_zt)} zt codes failed")


if __name__ == "__main__":
    main()
