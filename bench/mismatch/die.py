"""Mismatched die netlists"""
import os
import random
import re

# threshold offset of one fin, mV; a device of nfin fins and nf fingers draws sigma = SIGMA_FIN / sqrt(nfin nf)
SIGMA_FIN_MV = 30.0
LEVELS = ("tx_drv", "tx_cal", "tx_trim")


class DieError(Exception):
    pass


def joined(text):
    return re.sub(r"\n\+", " ", text)


def subckts(text):
    """Every .subckt block of a netlist by its lower-case name, continuation lines joined."""
    blocks = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n.*?^\.ends\b[^\n]*\n?", joined(text), re.M | re.S | re.I):
        blocks[m.group(1).lower()] = m.group(0)
    return blocks


def instances(level_text, level):
    """(instance, cell) of every X line inside subcircuit `level`."""
    block = subckts(level_text).get(level)
    if block is None:
        raise DieError(f"no .subckt {level} in its level file")
    out = []
    for line in block.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            cell = next(w for w in reversed(words) if "=" not in w)
            out.append((words[0].lower(), cell.lower()))
    return out


def size_expr(line, key):
    m = re.search(rf"\b{key}=(\{{[^}}]*\}}|\S+)", line, re.I)
    if not m:
        return "1"
    value = m.group(1)
    return value[1:-1] if value.startswith("{") else value


def draw(seed, path):
    """N(0, 1) for one device, from the seed and the device's path alone, so that every deck sees the same die."""
    return random.Random(f"brafi mismatch {seed} {path}").gauss(0.0, 1.0)


def offset_block(block, new_name, prefix, seed, fixed, record):
    """A copy of a cell whose devices carry delvtrand. The threshold rises by z sigma; BSIM-CMG's delvtrand
    adds to the gate drive, so it is written with the opposite sign."""
    out = []
    for line in block.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = re.sub(r"^(\.subckt\s+)\S+", rf"\g<1>{new_name}", line, flags=re.I)
        elif words and words[0].lower() == ".ends":
            line = f".ends {new_name}"
        elif words and words[0][0] in "nN":
            path = f"{prefix}/{words[0].lower()}"
            fins = f"({size_expr(line, 'nfin')})*({size_expr(line, 'nf')})"
            if path in fixed:
                dvth = f"{fixed[path] * 1e-3:.6g}"
                record.append((path, "fixed", f"{fixed[path]:+.3f} mV"))
            elif seed is None:
                dvth = "0"
            else:
                z = draw(seed, path)
                dvth = f"{z:.6f}*{SIGMA_FIN_MV * 1e-3:g}/sqrt({fins})"
                record.append((path, f"{z:+.4f}", fins))
            if dvth != "0":
                line = f"{line} delvtrand={{-({dvth})}}"
        out.append(line)
    return "\n".join(out) + "\n"


def write_die(folder, cells_text, level_files, seed, fixed=None):
    """Write folder/cells.spice and folder/<level>.sp for one die: every device of the cells under tx_drv,
    tx_cal and tx_trim gets its own threshold offset; a cell placed more than once gets a copy for each place.
    `fixed` maps device paths (level/instance/device) to offsets in mV that replace the draw. Returns the paths
    of the level files."""
    fixed = {k.lower(): v for k, v in (fixed or {}).items()}
    os.makedirs(folder, exist_ok=True)
    cells = subckts(cells_text)
    placed = {}
    for level in LEVELS:
        text = open(level_files[level]).read()
        for inst, cell in instances(text, level):
            if cell not in cells:
                raise DieError(f"{level}: {inst} places {cell}, which the cells netlist lacks")
            placed.setdefault(cell, []).append((level, inst))
    record = []
    copies = {}
    out = ["* mismatched die, written by bench/mismatch/die.py: "
           f"{'seed ' + str(seed) if seed is not None else 'no random offsets'}, "
           f"sigma {SIGMA_FIN_MV:g} mV/sqrt(nfin nf)"]
    for cell, block in cells.items():
        if cell not in placed:
            out.append(block)
            continue
        for level, inst in placed[cell]:
            name = cell if len(placed[cell]) == 1 else f"{cell}_{inst[1:]}"
            copies[(level, inst)] = name
            out.append(offset_block(block, name, f"{level}/{inst}", seed, fixed, record))
    unknown = set(fixed) - {r[0] for r in record}
    if unknown:
        raise DieError(f"no device at {', '.join(sorted(unknown))}")
    with open(os.path.join(folder, "cells.spice"), "w") as f:
        f.write("\n".join(out) + "\n")

    # point each level's instances at their copies
    paths = {}
    for level in LEVELS:
        text = joined(open(level_files[level]).read())
        lines = []
        for line in text.splitlines():
            words = line.split()
            if words and words[0][0] in "xX" and (level, words[0].lower()) in copies:
                cell = next(w for w in reversed(words) if "=" not in w)
                k = len(words) - 1 - words[::-1].index(cell)
                words[k] = copies[(level, words[0].lower())]
                line = " ".join(words)
            lines.append(line)
        paths[level] = os.path.join(folder, f"{level}.sp")
        with open(paths[level], "w") as f:
            f.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, "offsets.txt"), "w") as f:
        f.write(f"# threshold offsets of this die, written by bench/mismatch/die.py: device, z, fins\n")
        for path, z, fins in record:
            f.write(f"{path} {z} {fins}\n")
    return paths, copies, len(record)
