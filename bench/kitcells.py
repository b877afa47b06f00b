#!/usr/bin/env python3
"""Kit cells for the benches"""
import os
import re
import sys

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = os.path.join(PDK, "asap7", "netlist", "asap7sc7p5t_28_L.sp")
USAGE = "usage: python3 bench/kitcells.py [--reduce] OUT.sp CELL [CELL ...]"


def read_subckts(path):
    """Every .subckt of the file as name -> list of logical lines (continuations joined)."""
    subs, cur, name = {}, None, None
    with open(path) as f:
        raw = f.read().splitlines()
    lines = []
    for ln in raw:
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    for ln in lines:
        low = ln.strip().lower()
        if low.startswith(".subckt"):
            name = ln.split()[1]
            cur = [ln]
        elif low.startswith(".ends"):
            if cur is not None:
                cur.append(".ends")
                subs[name] = cur
            cur, name = None, None
        elif cur is not None:
            cur.append(ln)
    return subs


def clean(line):
    # drop the extraction's coordinates and layer notes: everything from the first ' $'
    line = re.sub(r"\s\$.*$", "", line)
    s = line.strip()
    if not s or s.startswith("*"):
        return None
    if s[0] in "Mm":
        # M0 d g s b model L= W= nfin= -> N0 d g s b model L= nfin= (BSIM-CMG takes its width in fins)
        tok = s.split()
        tok[0] = "N" + tok[0][1:]
        tok = [t for t in tok if not t.upper().startswith("W=")]
        return " ".join(tok)
    return s


def collect(subs, top, seen, order):
    if top in seen:
        return
    if top not in subs:
        sys.exit(f"kitcells.py: no subcircuit {top} in {LIB}")
    seen.add(top)
    for ln in subs[top][1:]:
        s = clean(ln)
        if s and s[0] in "xX":
            tok = s.split()
            # the model name of an instance is its last token without '='
            ref = [t for t in tok[1:] if "=" not in t][-1]
            collect(subs, ref, seen, order)
    order.append(top)


def value(tok):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", tok)
    if not m:
        sys.exit(f"kitcells.py: cannot read the value {tok}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    suf = m.group(2).lower()
    if suf not in scale:
        sys.exit(f"kitcells.py: unknown suffix in {tok}")
    return float(m.group(1)) * scale[suf]


def flatten(subs, name, nodes, prefix, out):
    """Elements of subckt `name` with its ports bound to `nodes`, internal nets prefixed, as token lists."""
    head = subs[name][0].split()
    ports = head[2:]
    if len(ports) != len(nodes):
        sys.exit(f"kitcells.py: {name} has {len(ports)} ports, instance gives {len(nodes)}")
    bind = {p.lower(): n for p, n in zip(ports, nodes)}

    def net(x):
        x = x.lower()
        if x in ("0", "gnd"):
            return "0"
        return bind.get(x, prefix + x)

    for ln in subs[name][1:]:
        c = clean(ln)
        if c is None or c.lower().startswith(".ends"):
            continue
        tok = c.split()
        k = tok[0][0].lower()
        if k == "x":
            ref = [t for t in tok[1:] if "=" not in t][-1]
            args = [t for t in tok[1:] if "=" not in t][:-1]
            flatten(subs, ref, [net(t) for t in args], prefix + tok[0].lower() + ".", out)
        elif k == "n":
            out.append([prefix + tok[0]] + [net(t) for t in tok[1:5]] + tok[5:])
        elif k in "rc":
            out.append([tok[0][0].lower(), net(tok[1]), net(tok[2]), value(tok[3])])
        else:
            sys.exit(f"kitcells.py: element {tok[0]} of {name} not handled")


# Short the extracted wire resistors: 0.5-40 ohm against about 0.1 fF a node is an RC far below a
# picosecond, and each of them adds a node to every time step of the lane.
def reduced(subs, name):
    """One flat subckt: wire resistors shorted (union of their nets), devices and capacitances kept."""
    ports = subs[name][0].split()[2:]
    elems = []
    flatten(subs, name, [p.lower() for p in ports], "", elems)
    parent = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    keep = {p.lower() for p in ports} | {"0"}
    for e in elems:
        if e[0] == "r":
            a, b = find(e[1]), find(e[2])
            if a != b:
                if b in keep and a not in keep:
                    a, b = b, a
                if a in keep and b in keep:
                    sys.exit(f"kitcells.py: {name}: a resistor joins two ports {a} and {b}")
                parent[b] = a
    lines = [f".subckt {name} {' '.join(ports)}"]
    caps = {}
    for e in elems:
        if e[0] == "c":
            a, b = sorted((find(e[1]), find(e[2])))
            if a != b:
                caps[(a, b)] = caps.get((a, b), 0.0) + e[3]
    ids = {}

    def nm(x):
        x = find(x)
        if x in keep:
            return x
        return ids.setdefault(x, f"n{len(ids)}")

    for e in elems:
        if e[0][0] == "N":
            lines.append(" ".join([e[0].replace(".", "_")] + [nm(t) for t in e[1:5]] + e[5:]))
    for i, ((a, b), c) in enumerate(sorted(caps.items())):
        lines.append(f"C{i} {nm(a)} {nm(b)} {c:.4e}")
    lines.append(f".ends {name}")
    return lines


def main():
    args = sys.argv[1:]
    reduce_ = "--reduce" in args
    args = [x for x in args if x != "--reduce"]
    if len(args) < 2:
        sys.exit(USAGE)
    out, cells = args[0], args[1:]
    if not os.path.isfile(LIB):
        sys.exit(f"kitcells.py: the kit's cell netlist {LIB} is missing")
    subs = read_subckts(LIB)
    if reduce_:
        with open(out, "w") as f:
            f.write(f"* Kit cells {' '.join(cells)}: run-time copy of {LIB}, devices M->N, wire resistors "
                    "shorted, capacitances kept\n")
            for c in cells:
                if c not in subs:
                    sys.exit(f"kitcells.py: no subcircuit {c} in {LIB}")
                f.write("\n".join(reduced(subs, c)) + "\n\n")
        return
    seen, order = set(), []
    for c in cells:
        collect(subs, c, seen, order)
    with open(out, "w") as f:
        f.write(f"* Kit cells {' '.join(cells)}: run-time copy of {LIB}, devices M->N, coordinates dropped\n")
        for name in order:
            for ln in subs[name]:
                c = clean(ln)
                if c is not None:
                    f.write(c + "\n")
            f.write("\n")


if __name__ == "__main__":
    main()
