#!/usr/bin/env python3
"""Long runs of the link model at every corner."""
import argparse
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PATTERNS = ["prbs7", "prbs31"]
COLUMNS = ["corner", "pattern", "zt", "lt", "pre", "post", "status", "bit_errors", "bits_checked", "eye_mv",
           "margin_mv", "q_worst", "ber_estimate", "ber_worst_estimate", "pd_eye_mv", "pd_margin_mv", "result"]
FIGURES = {"status": "long_status", "bit_errors": "long_bit_errors", "bits_checked": "long_bits_checked",
           "eye_mv": "long_eye_mv", "margin_mv": "long_margin_mv", "q_worst": "long_q_worst",
           "ber_estimate": "long_ber_estimate", "ber_worst_estimate": "long_ber_worst_estimate",
           "pd_eye_mv": "model_eye_mv", "pd_margin_mv": "model_margin_mv"}
START = time.time()
ASSUMPTIONS = []


def say(message):
    print(f"long: {message} ({time.time() - START:.0f} s)", flush=True)


def run(command, log):
    """Runs a command into its log; returns its exit code and its last line of error."""
    with open(log, "w") as f:
        code = subprocess.run(command, stdout=f, stderr=subprocess.STDOUT).returncode
    with open(log) as f:
        lines = [line.strip() for line in f if line.strip()]
    return code, (lines[-1] if lines else "no output")


def figures(log):
    values = {}
    with open(log) as f:
        for line in f:
            words = line.split(" = ")
            if len(words) == 2:
                values[words[0].strip()] = words[1].strip()
    return values


def read_codes(path):
    codes = {}
    with open(path) as f:
        for line in f:
            words = line.split("#")[0].split()
            if len(words) == 2:
                codes[words[0]] = words[1]
    return codes


def corner_rows(corner, folder, model, bits):
    """Extracts, trains and runs both patterns at one corner; a row for each pattern, failures included."""
    os.makedirs(folder, exist_ok=True)
    rows = []

    def failed(reason):
        return [dict({c: "-" for c in COLUMNS}, corner=corner, pattern=p, result="failed: " + reason)
                for p in PATTERNS]

    # extract the parameters from the corner's block simulations
    say(f"{corner}: extraction")
    code, last = run([sys.executable, os.path.join(ROOT, "bench", "model", "extract.py"), "--corner", corner,
                      "--dir", folder], os.path.join(folder, "extract.log"))
    params = os.path.join(folder, "model.params")
    if code != 0 or not os.path.isfile(params):
        return failed(f"extraction ({last})")

    # train the trims and the FFE
    say(f"{corner}: training")
    codes_path = os.path.join(folder, "codes.txt")
    code, last = run([model, "train", "--params", params, "--codes-out", codes_path],
                     os.path.join(folder, "train.log"))
    if code != 0 or not os.path.isfile(codes_path):
        return failed(f"training ({last})")
    codes = read_codes(codes_path)

    # run both patterns through the logic's checker at the trained codes
    for pattern in PATTERNS:
        say(f"{corner}: {pattern}, {bits} bits")
        log = os.path.join(folder, f"long_{pattern}.log")
        code, last = run([model, "long", "--params", params, "--codes", codes_path, "--pattern", pattern,
                          "--bits", str(bits)], log)
        row = {c: "-" for c in COLUMNS}
        row.update(corner=corner, pattern=pattern)
        row.update({k: codes.get(k, "-") for k in ("zt", "lt", "pre", "post")})
        values = figures(log)
        with open(log) as f:
            ASSUMPTIONS.extend(line[len("model: "):].strip() for line in f
                               if line.startswith("model: error-rate estimates assume") and not ASSUMPTIONS)
        row.update({column: values.get(name, "-") for column, name in FIGURES.items()})
        missing = [name for name in FIGURES.values() if name not in values]
        if code != 0:
            row["result"] = f"failed: {last}"
        elif missing:
            row["result"] = "failed: no " + " ".join(missing)
        else:
            row["result"] = "ok"
        say(f"{corner}: {pattern}: {row['bit_errors']} errors in {row['bits_checked']} bits, "
            f"estimate {row['ber_estimate']}, {row['result']}")
        rows.append(row)
    return rows


def main():
    parser = argparse.ArgumentParser(description="long runs of the link model")
    parser.add_argument("--dir", required=True, help="run folder, a subfolder a corner")
    parser.add_argument("--corners", default="tt ss_hot ss_cold ff_cold")
    parser.add_argument("--bits", type=int, default=4194304, help="bits checked a pattern, at least")
    parser.add_argument("--table", required=True, help="results table to write")
    parser.add_argument("--model", default=os.path.join(ROOT, "build", "model", "brafi_model"))
    args = parser.parse_args()
    if not os.path.isfile(args.model):
        sys.exit(f"long.py: no {args.model} (make model builds it)")

    rows = []
    for corner in args.corners.split():
        rows += corner_rows(corner, os.path.join(os.path.abspath(args.dir), corner), args.model, args.bits)

    # write the table, failures and all
    with open(args.table, "w") as f:
        f.write(f"# long runs of the link model, {args.bits} bits a pattern at least, written by bench/model/long.py\n")
        f.write("# " + (ASSUMPTIONS[0] if ASSUMPTIONS else "no run printed its assumptions") + "\n")
        f.write("# " + " ".join(COLUMNS) + "\n")
        for row in rows:
            f.write(" ".join(str(row[c]) for c in COLUMNS) + "\n")
    say(f"wrote {args.table}")
    for row in rows:
        print(f"{row['corner']} {row['pattern']}: long_bit_errors = {row['bit_errors']}, "
              f"long_bits_checked = {row['bits_checked']}, long_ber_estimate = {row['ber_estimate']}, "
              f"{row['result']}")
    if any(row["result"] != "ok" for row in rows):
        sys.exit(1)


if __name__ == "__main__":
    main()
