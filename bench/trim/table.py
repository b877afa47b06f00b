#!/usr/bin/env python3
"""Trim path results table from the run folders of make sweep-trim and make sweep-cross-trim."""
import json
import os
import sys

ROWS = (
    ("ccomp offset after auto-zero, 0.1 / 0.25 / 0.45 V (uV)", lambda f: " / ".join(
        f"{f[k] * 1e6:.1f}" for k in ("cmp_offset_v@0.1", "cmp_offset_v@0.25", "cmp_offset_v@0.45") if k in f)),
    ("ccomp decision after the strobe (ps)", lambda f: f"{max(v for k, v in f.items() if k.startswith('cmp_decision_s')) * 1e12:.0f}"),
    ("ccomp 3-sigma offset, raw / after auto-zero (mV)", lambda f: f"{3e3 * f['cmp_sigma_raw_v']:.1f} / {3e3 * f['cmp_sigma_az_v']:.2f}"),
    ("ldac step (mV)", lambda f: f"{f['ldac_step_v'] * 1e3:.4f}"),
    ("ldac code 0 / code 2047 (V)", lambda f: f"{f['ldac_offset_v']:.2e} / {f['ldac_top_v']:.4f}"),
    ("ldac largest carry error (LSB)", lambda f: f"{f['ldac_dnl_lsb']:.3f}"),
    ("trim current (uA)", lambda f: f"{f['itrim_a'] * 1e6:.2f}"),
    ("R_REF at the flip codes (ohm)", lambda f: f"{f['flip_code']}: {f['rref_flip_ohm']:.1f}, {f['flip_code'] + 1}: {f['rref_next_ohm']:.1f}"),
    ("sample error (uV)", lambda f: f"{max(f['pedestal_v'], key=abs) * 1e6:.0f}"),
    ("settle_zt (ns)", lambda f: f"{f['settle']['zt'] * 1e9:.1f}"),
    ("settle_sample (ns)", lambda f: f"{f['settle']['sample'] * 1e9:.1f}"),
    ("settle_ldac (ns)", lambda f: f"{f['settle']['ldac'] * 1e9:.1f}"),
    ("settle_bias (ns)", lambda f: f"{f['settle']['bias'] * 1e9:.0f}"),
    ("settle_lt (ns)", lambda f: f"{f['settle']['lt'] * 1e9:.1f}"),
    ("settle_level (ns)", lambda f: f"{f['settle']['level'] * 1e9:.1f}"),
)


def main():
    folders = sys.argv[1:]
    figs = []
    for d in folders:
        p = os.path.join(d, "figures.json")
        if not os.path.isfile(p):
            sys.exit(f"table.py: {p} is missing")
        figs.append(json.load(open(p)))
    print("| figure | " + " | ".join(f["label"] for f in figs) + " |")
    print("|---|" + "---|" * len(figs))
    for name, get in ROWS:
        cells = []
        for f in figs:
            try:
                cells.append(get(f))
            except (KeyError, ValueError, TypeError):
                cells.append("not run")
        if any(c != "not run" for c in cells):
            print(f"| {name} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
