#!/usr/bin/env python3
"""Results table of the datasheet from a sign-off run"""
import csv
import sys
import tomllib

# the source of each bench's figures, where it is not the schematic
SOURCE = {"logic": "RTL", "flow": "routed logic (flow)"}
MODEL_FIGURES = {"model_trim_us": "model", "model_margin_mv": "model (PD eye)",
                 "model_error_pct": "model against schematic", "model_status": "model",
                 "model_early_strobes": "model"}


def fail(message):
    sys.stderr.write(f"results_table: {message}\n")
    sys.exit(1)


def load_rows(paths):
    rows = {}
    for path in paths:
        try:
            with open(path, "rb") as f:
                data = tomllib.load(f)
        except (OSError, tomllib.TOMLDecodeError) as error:
            fail(f"{path}: {error}")
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def limit_text(spec, unit):
    u = f" {unit}" if unit else ""
    tail = " (stretch)" if spec.get("stretch") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{u}{tail}"
    if "min" in spec:
        return f"≥ {spec['min']:g}{u}{tail}"
    if "max" in spec:
        return f"≤ {spec['max']:g}{u}{tail}"
    return f"none{tail}"


def margin_text(spec, value, unit):
    u = f" {unit}" if unit else ""
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    if not margins:
        return ""
    m = min(margins)
    note = " (unmet)" if m < 0 and not spec.get("stretch") else ""
    return f"{m:+.3g}{u}{note}"


def main():
    if len(sys.argv) < 3:
        fail("usage: results_table.py VALUES_CSV LIMITS_TOML [MORE_TOML ...]")
    rows = load_rows(sys.argv[2:])
    try:
        with open(sys.argv[1], newline="") as f:
            values = list(csv.DictReader(f))
    except OSError as error:
        fail(f"{sys.argv[1]}: {error}")
    if not values or "row" not in values[0] or "value" not in values[0]:
        fail(f"{sys.argv[1]}: no 'row' and 'value' columns")

    print("| Row | Limit | Corner | Figure | Margin | Source | Bench |")
    print("|---|---|---|---|---|---|---|")
    for n, v in enumerate(values, 2):
        spec = rows.get(v["row"])
        if spec is None:
            fail(f"{sys.argv[1]}:{n}: row '{v['row']}' is in no limits file given")
        try:
            value = float(v["value"])
        except ValueError:
            fail(f"{sys.argv[1]}:{n}: value '{v['value']}' is not a number")
        bench, _, figure = spec["figure"].partition(".")
        unit = v.get("unit") or spec.get("unit", "")
        source = MODEL_FIGURES.get(figure) or SOURCE.get(bench, "schematic")
        print(f"| {spec.get('about', spec['name'])} | {limit_text(spec, unit)} | {v['where']} | "
              f"{value:.4g}{' ' + unit if unit else ''} | {margin_text(spec, value, unit)} | {source} | {bench} |")


if __name__ == "__main__":
    main()
