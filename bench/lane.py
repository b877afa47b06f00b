#!/usr/bin/env python3
"""The `lane` command bench: the whole transmitter lane on transistors at one corner.

PRBS7 from the logic (build/logic/lane_io gen) drives 16 kit flip-flops clocked by the bench's CK2; their
outputs are the CK2 lines m0..m7, l0..l7 of tx_lane (spice/tx_lane.sp: tx_ser, tx_drv, tx_cal), whose pads
drive the channel into the far-end pads and 50 ohm per side. ngspice writes the far-end differential voltage,
the IP's supply current and VDRV; the bench receiver (build/meas/rx) slices the compared window, the logic's
checker (lane_io check) counts the bit errors, build/meas/energy integrates the IP's supply over the same
window. Printed figures (one 'name = value' a line, nothing else on stdout with '='):
    bit_errors bits_compared eye_mv eye_ui energy_pj power_mw vdrv vdrv_drop latency_sym lock_bit rshunt_ohm
    sim_s lane_s

Under `signoff sim/run` the corner comes from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR. Standalone:
    python3 bench/lane.py --corner tt --dir build/work/lane/tt [--standin tx_ser,tx_drv,tx_cal]
Stand-ins (bench/standins/) are for closing the bench before a level has transistors; the default, and the
sign-off bench, uses spice/ alone. Every failed step exits non-zero.
"""
import argparse
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LEVELS = ("tx_ser", "tx_drv", "tx_cal")

UI = 62.5e-12            # 16 GBd
T2 = 8 * UI              # CK2 period, 500 ps
T4 = 4 * UI              # CK4 period, 250 ps
EDGE = 12.5e-12          # 0-100 % ramp of a bench clock or data edge: 10 ps 10-90 %
T_FIRST = 281.25e-12     # a CK4<0> (and CK2) rising edge; no bench edge at t = 0 (clean operating point)
FLOP = "DFFHQNx1_ASAP7_75t_L"


def fail(msg):
    sys.stderr.write(f"lane.py: {msg}\n")
    sys.exit(1)


OP_FAILED = "operating point could not be simulated"


def run(cmd, cwd, log, check=True):
    """Run a step; its output goes to a log in the run folder and is returned. A non-zero exit fails the bench
    (with check=False the caller judges the output: ngspice exits 1 when its operating point fails)."""
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        f.write(p.stdout)
    if check and p.returncode != 0:
        fail(f"{' '.join(cmd)} exited with {p.returncode} (log {log}):\n{p.stdout[-2000:]}")
    return p.stdout


def figures(text, names, step):
    """Read 'name = number' lines of a tool's output; every name asked for must be there."""
    got = {}
    for ln in text.splitlines():
        m = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eEinfa]+)\s*$", ln)
        if m:
            got[m.group(1)] = float(m.group(2))
    for n in names:
        if n not in got:
            fail(f"{step}: no figure '{n}' in its output")
    return got


def param_of(header, name):
    with open(header) as f:
        for ln in f:
            m = re.match(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)", ln.strip(), re.I)
            if m:
                return float(m.group(1))
    fail(f"no .param {name} in the corner header {header}")


def code_bits(value, width):
    if not 0 <= value < (1 << width):
        fail(f"code {value} does not fit {width} bits")
    return [(value >> i) & 1 for i in range(width)]


def header_code(path, patterns):
    """A static code stated in a cell's header comment (cgm's nominal zt, pbias's 0 % lt): the first match of
    one of the patterns, each with the code as its group."""
    if not os.path.isfile(path):
        return None
    with open(path) as f:
        text = " ".join(ln[1:].strip() for ln in f if ln.startswith("*"))
    for pat in patterns:
        m = re.search(pat, text)
        if m:
            return int(m.group(1))
    return None


def clock_pwl(t_rise, period, tstop, vhi):
    """Rail-to-rail square wave, 50 % duty, rising (50 % crossing) at t_rise + n*period for every n, so that
    at t = 0 the four CK4 phases and CK2 are in a state that they have in operation (the operating point of
    the latches and muxes needs one). An edge that would straddle t = 0 is taken as done before it: every
    clock is at a rail at t = 0."""
    edges = []
    n = -int(t_rise // period) - 2
    while True:
        tr = t_rise + n * period
        if tr - period > tstop:
            break
        edges += [(tr, 0.0, vhi), (tr + period / 2, vhi, 0.0)]
        n += 1
    level = None
    pts = []
    for tc, v0, v1 in edges:
        if tc - EDGE / 2 < 0:
            level = v1
            continue
        if not pts:
            pts.append((0.0, level if level is not None else v0))
        pts.append((tc - EDGE / 2, v0))
        pts.append((tc + EDGE / 2, v1))
    return pts


def data_pwl(bits, tchg, vhi):
    """A flop's D input: bit c (already inverted for QN) from tchg[c] on, 10 ps edges."""
    pts = [(0.0, vhi * bits[0])]
    for c in range(1, len(bits)):
        if bits[c] != bits[c - 1]:
            a = tchg[c] - EDGE / 2
            pts.append((a, vhi * bits[c - 1]))
            pts.append((a + EDGE, vhi * bits[c]))
    return pts


def pwl_text(pts):
    s = " ".join(f"{t * 1e12:.4f}p {v:.5g}" for t, v in pts)
    return f"PWL({s})"


def wrap(line, width=100):
    """Split a long SPICE line into '+' continuations."""
    out, cur = [], ""
    for tok in line.split(" "):
        if cur and len(cur) + len(tok) + 1 > width:
            out.append(cur)
            cur = "+ " + tok
        else:
            cur = tok if not cur else cur + " " + tok
    out.append(cur)
    return "\n".join(out)


def eye_png(wave, t1, n, phase, title, path):
    """The far-end eye over the compared window, 2 UI wide, centred on the receiver's sampling phase."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    d = np.loadtxt(wave)
    t, v = d[:, 0], d[:, 1]
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=80)
    for k in range(1, n - 1):
        tc = t1 + k * UI + phase
        m = (t >= tc - UI) & (t <= tc + UI)
        ax.plot((t[m] - tc) / UI, v[m] * 1e3, color="tab:blue", lw=0.4, alpha=0.35)
    ax.axvline(0, color="k", lw=0.6, ls=":")
    ax.set_xlabel("time from the sampling phase (UI)")
    ax.set_ylabel("far-end v(p) - v(n) (mV)")
    ax.set_title(title, fontsize=8)
    ax.set_xlim(-1, 1)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def write_nodeset(raw, out):
    """.nodeset lines from an ASCII raw file of an operating point: every node voltage that a deck can name
    (device-internal nodes, with '#', are left to the devices)."""
    if not os.path.isfile(raw):
        fail(f"the initial operating point wrote no {raw}")
    with open(raw) as f:
        lines = f.read().splitlines()
    try:
        nv = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError):
        fail(f"{raw}: not an ASCII raw file of one point")
    names = []
    for ln in lines[iv + 1:iv + 1 + nv]:
        tok = ln.split()
        names.append((tok[1], tok[2]))
    vals = []
    for ln in lines[ival + 1:]:
        tok = ln.split()
        if tok:
            vals.append(float(tok[-1]))
    if len(vals) != nv:
        fail(f"{raw}: {nv} variables, {len(vals)} values")
    n = 0
    with open(out, "w") as f:
        f.write("* starting guess of the lane's operating point: the operating point of lane_init.sp\n")
        for (name, kind), v in zip(names, vals):
            if kind != "voltage" or "#" in name:
                continue
            node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
            if node in ("0", "gnd"):
                continue
            f.write(f".nodeset v({node})={v:.6g}\n")
            n += 1
    if n == 0:
        fail(f"{raw}: no node voltages")


def main():
    t_start = time.time()
    ap = argparse.ArgumentParser(description="the lane command bench")
    ap.add_argument("--corner", help="standalone: a corner of signoff/brafi.limits.toml")
    ap.add_argument("--dir", help="standalone: the run folder")
    ap.add_argument("--standin", default="", help="levels to replace by bench/standins/ (tx_ser,tx_drv,tx_cal)")
    ap.add_argument("--pre", type=int, default=0, help="FFE pre-tap code 0..7")
    ap.add_argument("--post", type=int, default=16, help="FFE post-tap code 0..31")
    ap.add_argument("--zt", type=int, help="R_REF trim code (default: cgm's nominal code)")
    ap.add_argument("--lt", type=int, help="level trim code (default: pbias's 0 %% code)")
    ap.add_argument("--warmup", type=int, default=6, help="CK2 cycles before the compared window")
    ap.add_argument("--symbols", type=int, default=152, help="symbols in the compared window")
    ap.add_argument("--tail", type=int, default=1, help="CK2 cycles sent after the run's end")
    ap.add_argument("--ck2-shift", type=float, default=0.0, help="CK2 (and the flops) later by this many UI")
    ap.add_argument("--step", type=float, default=1e-12, help="largest transient step, s")
    ap.add_argument("--probe", default="", help="also write these nodes (comma-separated) to probe.txt")
    ap.add_argument("--eye-png", help="also plot the far-end eye of the compared window into this PNG")
    ap.add_argument("--channel", default=os.path.join(ROOT, "bench", "channel_model.sp"))
    a = ap.parse_args()

    # ---- 1. run folder, corner, tools ----
    if os.environ.get("SIGNOFF_DIR"):
        d = os.environ["SIGNOFF_DIR"]
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist or not os.path.isfile(header) or not os.path.isfile(netlist):
            fail("under signoff, $SIGNOFF_HEADER and $SIGNOFF_NETLIST must name files")
        run([sys.executable, os.path.join(ROOT, "bench", "corner.py"), "--spiceinit", d], ROOT,
            os.path.join(d, "corner.log"))
        corner = os.environ.get("SIGNOFF_CORNER", "?")
    else:
        if not a.corner or not a.dir:
            fail("standalone runs need --corner C --dir D (under signoff, $SIGNOFF_DIR is set)")
        d = os.path.abspath(a.dir)
        os.makedirs(d, exist_ok=True)
        run([sys.executable, os.path.join(ROOT, "bench", "corner.py"), a.corner, d], ROOT,
            os.path.join(d, "corner.log"))
        header, netlist, corner = os.path.join(d, "header.spice"), os.path.join(d, "cells.spice"), a.corner
    d = os.path.abspath(d)
    vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else param_of(header, "vdd")

    standin = [s for s in a.standin.split(",") if s]
    for s in standin:
        if s not in LEVELS:
            fail(f"--standin {s}: not one of {', '.join(LEVELS)}")
    lane_io = os.path.join(ROOT, "build", "logic", "lane_io")
    rx = os.path.join(ROOT, "build", "meas", "rx")
    energy = os.path.join(ROOT, "build", "meas", "energy")
    for tool in (lane_io, rx, energy):
        if not os.access(tool, os.X_OK):
            fail(f"{tool} is missing: build it first (make logic meas)")
    files = {lv: os.path.join(ROOT, "bench", "standins", lv + ".sp") if lv in standin
             else os.path.join(ROOT, "spice", lv + ".sp") for lv in LEVELS}
    files["tx_lane"] = os.path.join(ROOT, "spice", "tx_lane.sp")
    files["pad"] = os.path.join(ROOT, "bench", "pad.sp")
    files["channel"] = os.path.abspath(a.channel)
    files["rx_term"] = os.path.join(ROOT, "bench", "rx_term.sp")
    for k, p in files.items():
        if not os.path.isfile(p):
            fail(f"{k}: {p} is missing")

    # static codes: FFE by hand until the model chooses them; trims at their nominal codes
    if not 0 <= a.pre <= 7 or not 0 <= a.post <= 31:
        fail("pre 0..7, post 0..31")
    main_code = 64 - a.pre - a.post
    zt = a.zt if a.zt is not None else header_code(os.path.join(ROOT, "spice", "cgm.sp"),
                                                          [r"\bzt_nom\s*=\s*(\d+)",
                                                           r"\bcode (\d+)\b.{0,60}?\bis the nominal code"])
    lt = a.lt if a.lt is not None else header_code(os.path.join(ROOT, "spice", "pbias.sp"),
                                                          [r"\blt_zero\s*=\s*(\d+)"])
    if zt is None:
        if "tx_cal" not in standin:
            fail("no nominal zt code: spice/cgm.sp states none in its header; give --zt")
        zt = 0
    if lt is None:
        if "tx_drv" not in standin:
            fail("no 0 % lt code: spice/pbias.sp states none ('lt_zero = N' in its header); give --lt")
        lt = 0

    # ---- 2. stimulus from the logic ----
    # the run ends a few UI after the compared window at the far end (the receiver's width scan); the logic
    # sends until then and `tail` CK2 cycles more
    t_win = T_FIRST + a.warmup * T2
    tstop = t_win + (a.symbols + 4) * UI
    ncyc = int((tstop - T_FIRST) // T2) + 1 + a.tail
    stim, ref = os.path.join(d, "stim.txt"), os.path.join(d, "sent_levels.txt")
    run([lane_io, "gen", "--cycles", str(ncyc), "--prbs", "7", "--gray", "1", "--stim", stim, "--levels", ref],
        d, os.path.join(d, "gen.log"))
    lines = [ln.strip() for ln in open(stim) if ln.strip() and not ln.startswith("#")]
    if len(lines) < ncyc or any(not re.fullmatch(r"[01]{16}", ln) for ln in lines):
        fail(f"{stim}: expected {ncyc} lines of 16 bits")
    lines = lines[:ncyc]

    # ---- 3. the deck ----
    shift = a.ck2_shift * UI
    t_ck2 = T_FIRST + shift                   # rising edges of CK2 (and the flops') at t_ck2 + n*T2
    # line c is taken by the flops at CK2 edge c; D changes half a CK2 cycle before it
    tchg = [t_ck2 + c * T2 - T2 / 2 for c in range(ncyc)]
    deck = os.path.join(d, "lane.sp")
    wave_far, wave_idd, log_ng = "far.txt", "idd.txt", os.path.join(d, "ngspice.log")
    L = []
    L.append(f"* Brafi lane at {corner}: PRBS7 through tx_lane, pads and channel; rows prbs, prbs_bits, "
             f"eye_height, eye_width, energy")
    L.append(f".include {header}")
    L.append(f".include {netlist}")
    for k in ("tx_ser", "tx_drv", "tx_cal", "tx_lane", "pad", "channel", "rx_term"):
        L.append(f".include {files[k]}")
    L.append(f".include {os.path.join(d, 'kitcells.sp')}")
    L.append("")
    L.append("* supplies: Vdd_ip feeds the IP's cells only; the bench's flops, clocks and code levels have Vdd_b")
    L.append("Vdd_ip vdd 0 {vdd}")
    L.append("Vdd_b vddb 0 {vdd}")
    L.append("")
    L.append("* bench clocks: rail-to-rail PWL, 10 ps 10-90 % edges, behind 150 ohm; CK4<0:3> at 0/90/180/270 deg,")
    L.append(f"* CK2's rising edges on CK4<0>'s (CK2 shifted by {a.ck2_shift} UI); CK1 is not needed by the transistors")
    L.append(wrap(f"Vck2 ck2s 0 {pwl_text(clock_pwl(t_ck2, T2, tstop, vdd))}"))
    L.append("Rck2 ck2s ck2 150")
    for k in range(4):
        L.append(wrap(f"Vck4_{k} ck4s_{k} 0 {pwl_text(clock_pwl(T_FIRST + k * UI, T4, tstop, vdd))}"))
        L.append(f"Rck4_{k} ck4s_{k} ck4_{k} 150")
    L.append("")
    L.append(f"* the 16 CK2 lines: kit flops {FLOP} clocked by CK2 (QN inverts: D = not bit), D set up")
    L.append("* half a CK2 cycle before its edge; each line with its 2.0 fF route to rt2")
    names = [f"m{j}" for j in range(8)] + [f"l{j}" for j in range(8)]
    for j, n in enumerate(names):
        bits = [1 - int(ln[j]) for ln in lines]
        L.append(wrap(f"Vd_{n} d_{n} 0 {pwl_text(data_pwl(bits, tchg, vdd))}"))
        L.append(f"Xff_{n} 0 vddb ck2 d_{n} {n} {FLOP}")
        L.append(f"Cw_{n} {n} 0 {{2.0f*cfac*wfac}}")
    L.append("")
    L.append("* IREF: 100 uA behind 100 kohm || 1 pF, into tx_drv's iref")
    L.append("Iiref 0 iref 100u")
    L.append("Riref iref 0 100k")
    L.append("Ciref iref 0 1p")
    L.append("* REXT 1.000 kohm to vss, for the later ztrim path: it hangs on its own node, rref is left to R_REF")
    L.append("Rext rext 0 1k")
    L.append("")
    cb = {"pre": code_bits(a.pre, 3), "main": code_bits(main_code, 7), "post": code_bits(a.post, 5),
          "lt": code_bits(lt, 6), "zt": code_bits(zt, 5)}
    L.append(f"* static codes (0 V / Vdd_b): FFE pre {a.pre}, main {main_code}, post {a.post} (by hand until the "
             f"model chooses them); zt {zt} (nominal), lt {lt} (0 %)")
    cnodes = []
    for k in ("pre", "main", "post", "lt", "zt"):
        cnodes += ["vddb" if b else "0" for b in cb[k]]
    ports = (["vdd", "0", "ck2", "ck4_0", "ck4_1", "ck4_2", "ck4_3"] + names + ["iref", "rref"] + cnodes[:15]
             + cnodes[15:21] + cnodes[21:26] + ["padp", "padn", "vdrv"])
    L.append(wrap("Xlane " + " ".join(ports) + " tx_lane"))
    L.append("")
    L.append("* near-end pads (on-chip spread), channel, far-end pads (fixed 200 fF) and termination")
    L.append("Xpadp padp pad")
    L.append("Xpadn padn pad")
    L.append("Xch padp padn farp farn channel")
    L.append("Xfpp farp pad cs=1")
    L.append("Xfpn farn pad cs=1")
    L.append("Xrx farp farn rx_term")
    L.append("")
    # the operating point in two steps: first this very deck with tx_ser's 12 outputs held at the rails by
    # 100 ohm ties in place of tx_ser (whose latches and muxes make Newton fail from zero at some corners);
    # its node voltages are then the .nodeset (Newton's starting guess) of the whole lane's operating point.
    inc_ser = f".include {files['tx_ser']}"
    init = [ln for ln in L if ln != inc_ser]
    outs = ["mpre", "mpreb", "mmain", "mmainb", "mpost", "mpostb", "lpre", "lpreb", "lmain", "lmainb", "lpost",
            "lpostb"]
    init += ["* initial state only: tx_ser's outputs tied to the rails (true high, complement low)",
             ".subckt tx_ser vdd vss ck2 ck4_0 ck4_1 ck4_2 ck4_3 m0 m1 m2 m3 m4 m5 m6 m7 l0 l1 l2 l3 l4 l5 l6 l7",
             "+ " + " ".join(outs)]
    init += [f"Rt_{o} {o} {'vss' if o.endswith('b') else 'vdd'} 100" for o in outs]
    init += [".ends tx_ser", "", ".control", "option klu", "option rshunt=RSHUNT", "op",
             "set filetype=ascii", "write init_op.raw", ".endc", ".end"]
    init_deck = os.path.join(d, "lane_init.sp")
    L.append(".include init_nodeset.spice")
    L.append(f".tran 0.5p {tstop * 1e12:.3f}p 0 {a.step * 1e12:.3f}p")
    L.append(".control")
    L.append("* KLU; rshunt on every node (1 Gohm: 0.74 nA at most; 100 Mohm only if the operating point fails with")
    L.append("* 1 Gohm): the latches' and muxes' clocked nodes that float in some clock states (cold: little")
    L.append("* leakage) otherwise leave Newton a near-singular matrix")
    L.append("option klu")
    L.append("option rshunt=RSHUNT")
    probes = [p for p in a.probe.split(",") if p]
    L.append("save v(farp) v(farn) v(vdrv) i(vdd_ip)" + "".join(f" v({p})" for p in probes))
    L.append("run")
    L.append("let vfar = v(farp) - v(farn)")
    L.append("let idd = i(vdd_ip)")
    L.append(f"wrdata {wave_far} vfar")
    L.append(f"wrdata {wave_idd} idd")
    L.append("wrdata vdrv.txt v(vdrv)")
    if probes:
        L.append("wrdata probe.txt " + " ".join(f"v({p})" for p in probes))
    t1, t2 = t_win, t_win + a.symbols * UI
    L.append(f"meas tran vdrv_avg avg v(vdrv) from={t1 * 1e12:.4f}p to={t2 * 1e12:.4f}p")
    L.append("let tend_run = time[length(time)-1]")
    L.append("print tend_run")
    L.append(".endc")
    L.append(".end")

    run([sys.executable, os.path.join(ROOT, "bench", "kitcells.py"), "--reduce", os.path.join(d, "kitcells.sp"),
         FLOP], ROOT, os.path.join(d, "kitcells.log"))
    for w in (wave_far, wave_idd, "vdrv.txt", "probe.txt", "decisions.txt", "figures.txt"):
        if os.path.exists(os.path.join(d, w)):
            os.remove(os.path.join(d, w))

    t_sim = time.time()
    # both steps with rshunt 1 Gohm; if either operating point fails, once more with 100 Mohm
    for rshunt in ("1e9", "1e8"):
        for w in ("init_op.raw", "init_nodeset.spice"):
            if os.path.exists(os.path.join(d, w)):
                os.remove(os.path.join(d, w))
        with open(init_deck, "w") as f:
            f.write("\n".join(init).replace("RSHUNT", rshunt) + "\n")
        with open(deck, "w") as f:
            f.write("\n".join(L).replace("RSHUNT", rshunt) + "\n")
        out = run(["ngspice", "-b", init_deck], d, os.path.join(d, "ngspice_init.log"), check=False)
        if OP_FAILED in out:
            continue
        write_nodeset(os.path.join(d, "init_op.raw"), os.path.join(d, "init_nodeset.spice"))
        out = run(["ngspice", "-b", deck], d, log_ng, check=False)
        if OP_FAILED not in out:
            break
    if OP_FAILED in out:
        fail(f"no operating point with rshunt 1 Gohm or 100 Mohm (logs {d}/ngspice_init.log, {log_ng})")
    if "\nError" in out and not re.search(r"^tend_run", out, re.M):
        fail(f"ngspice failed (log {log_ng})")
    sim_s = time.time() - t_sim
    m_end = re.search(r"^tend_run\s*=\s*([-+0-9.eE]+)", out, re.M)
    m_vd = re.search(r"^vdrv_avg\s*=\s*([-+0-9.eE]+)", out, re.M)
    if not m_end or float(m_end.group(1)) < tstop * (1 - 1e-6):
        fail(f"the transient stopped before {tstop * 1e12:.1f} ps (log {log_ng})")
    if not m_vd:
        fail(f"no vdrv measured (log {log_ng})")
    for w in (wave_far, wave_idd, "vdrv.txt"):
        p = os.path.join(d, w)
        if not os.path.isfile(p) or os.path.getsize(p) == 0:
            fail(f"ngspice wrote no {p}")
        with open(p, "rb") as f:
            f.seek(max(0, os.path.getsize(p) - 200))
            last = f.read().decode().strip().splitlines()[-1].split()
        if float(last[0]) < tstop * (1 - 1e-6):
            fail(f"{p} ends at {last[0]} s, before the stop time {tstop:.4g} s")
    vdrv = float(m_vd.group(1))

    # ---- 4. receiver, checker, energy over the compared window ----
    # the receiver's reference starts with the symbol sent at the window's start: its latency is then the
    # lane's delay from the flops to the far end, in symbols (0..64)
    sent = [ln.strip() for ln in open(ref) if ln.strip() and not ln.startswith("#")]
    ref_win = os.path.join(d, "ref_window.txt")
    with open(ref_win, "w") as f:
        f.write("\n".join(sent[a.warmup * 8:]) + "\n")
    dec = os.path.join(d, "decisions.txt")
    rx_out = run([rx, "--wave", os.path.join(d, wave_far), "--ui", "62.5e-12", "--t0", f"{t1:.6e}",
                  "--n", str(a.symbols), "--ref", ref_win, "--out", dec], d, os.path.join(d, "rx.log"))
    fr = figures(rx_out, ["eye_mv", "eye_ui", "latency_sym", "phase_ps"], "rx")
    ck_out = run([lane_io, "check", "--levels", dec, "--prbs", "7", "--gray", "1"], d, os.path.join(d, "check.log"))
    fc = figures(ck_out, ["bit_errors", "bits_compared", "lock_bit"], "lane_io check")
    # the receiver's window starts at t1 at the far end; the supply is integrated over the same span of bits
    en_out = run([energy, "--wave", os.path.join(d, wave_idd), "--vdd", f"{vdd}", "--t1", f"{t1:.6e}",
                  "--t2", f"{t2:.6e}", "--bits", str(2 * a.symbols)], d, os.path.join(d, "energy.log"))
    fe = figures(en_out, ["energy_pj", "power_mw"], "energy")

    res = [("bit_errors", int(fc["bit_errors"])), ("bits_compared", int(fc["bits_compared"])),
           ("eye_mv", fr["eye_mv"]), ("eye_ui", fr["eye_ui"]), ("energy_pj", fe["energy_pj"]),
           ("power_mw", fe["power_mw"]), ("vdrv", vdrv), ("vdrv_drop", vdd - vdrv),
           ("latency_sym", fr["latency_sym"]), ("lock_bit", int(fc["lock_bit"])),
           ("rshunt_ohm", float(rshunt)), ("sim_s", round(sim_s, 1)),
           ("lane_s", round(time.time() - t_start, 1))]
    with open(os.path.join(d, "figures.txt"), "w") as f:
        for k, v in res:
            f.write(f"{k} = {v}\n")
    if a.eye_png:
        eye_png(os.path.join(d, wave_far), t1, a.symbols, fr["phase_ps"] * 1e-12,
                f"lane at {corner}, {'stand-ins ' + a.standin if standin else 'transistors'}, FFE pre {a.pre} "
                f"main {main_code} post {a.post}\nsmallest sub-eye {fr['eye_mv']:.1f} mV, {fr['eye_ui']:.2f} UI; "
                f"{int(fc['bit_errors'])} errors in {int(fc['bits_compared'])} bits", a.eye_png)
    for k, v in res:
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    sys.stdout.flush()


if __name__ == "__main__":
    main()
