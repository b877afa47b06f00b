#!/usr/bin/env python3
"""Timing table of the serialiser (DR-10): setup and hold margins at every rt2, rtb and mux4q input of
tx_ser, and the window of launch delay of the 16 CK2 lines, at one corner.

Required windows, swept: copies of a cell side by side in one transient, each with its data edge at another
time against its clock edge (shift = data edge minus clock edge, both at vdd/2 at the cell's pins, measured
by .meas); the clocks come through the real buffers (ckbuf_q, ckbuf_h) from the bench's PWL behind 150 ohm,
with the spine loads of tx_ser (the mux4q clock gates that a sweep deck lacks are capacitors of the same
value); the data come from PWL through a two-inverter buffer like rt2's output, with the 1.0 fF route.
  - mux4q input d0 (d1..d3 are its rotations): data edge swept across the 3 UI between the close of the
    input's window (ck1 rising) and its next opening; reference: the copy whose edge is mid-gap;
  - rt2 da against the CK4 edge that samples it, rt2 db against ck2 falling (the latch closes), rtb d
    against its CK4 edge; references: the earliest copy (new value taken: its window's high end is the
    setup limit) and the latest copy (old value kept: its window's low end is the hold limit).
A copy is right when its output crosses 20/50/80 % of vdd as the reference's does, each within 0.05 UI
(meas/src/ser_margin.cpp). Both data polarities are swept.
Arrivals: tx_ser (bench/ser/ser_tb.py, lines from flip-flop-like sources) with .meas of each input's data
edges and of the clock edges they are timed against, for a rising and a falling edge of every input.
Margins = window edge - arrival (ser_margin); each is marked against 0.15 UI.
Launch window: the same tx_ser bench with the launch delay of all 16 lines moved (bisection), checked by
ser_check (every UI of main/pre/post right); the delay is measured at the line (vdd/2) from the bench's
CK2 edge.

    python3 bench/ser/timing.py MEASBIN CORNER DIR OUT.txt [--skip-launch | --launch-only] [--wfac X]
                                [--jobs N] [--launch-brackets MAXGOOD,MAXBAD,MINGOOD,MINBAD] [--launch-steps N]

--wfac 2 runs the wire-load study (every wire load doubled, bench/corner.py --wfac); --jobs sets how many
decks run at once (2). --launch-brackets sets the PWL launch offsets (ps) that each end's bisection starts
from (30,200,30,-240), and --launch-steps its steps (6); both ends of a bracket are run and must come out
right and wrong.

The margins are written to OUT.txt first; the launch window is then appended to it.
"""
import json
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
import ser_tb  # noqa: E402

UI = ser_tb.UI
T0 = ser_tb.T0
EDGE = ser_tb.EDGE
GOAL = 0.15 * UI
LIMIT = 0.05 * UI
RT2_PHASE = {0: 2, 1: 3, 2: 0, 3: 0}      # CK4 phase that retimes rt2 #j (spice/tx_ser.sp)
RT2_EDGE = {0: 2, 1: 3, 2: 4, 3: 4}       # its sampling edge for da, UI after the CK2 edge
MUX_LINES = {"main": ["ln0", "ln1", "ln2", "ln3"], "post": ["lb3", "ln0", "ln1", "ln2"],
             "pre": ["ln1", "ln2", "ln3", "ln0"]}
MUX_SPINE_LOAD = 6 * 28 * 0.06            # fF of mux4q clock gates on a spine (6 muxes x 28 fins)
RT2_CK2_LOAD = 11 * 0.06                  # fF of gates on ck2 per rt2 (11 fins)


def die(msg):
    sys.exit(f"timing.py: FAIL: {msg}")


def ngspice(d, deck, tstop):
    r = subprocess.run(["ngspice", "-b", deck], cwd=d, capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(d, deck + ".log"), "w") as f:
        f.write(log)
    m = re.search(r"^t_end\s*=\s*([-+0-9.eE]+)", log, re.M)
    if r.returncode or not m or abs(float(m.group(1)) - tstop) > 1e-12:
        die(f"{deck} did not reach its stop time (see {d}/{deck}.log)")
    vals = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    return vals


def clocks(tstop, ck2=True):
    L = []
    if ck2:
        L.append(f"Vck2 ck2_s 0 pwl({ser_tb.clock_pwl(8 * UI, T0, tstop)})")
        L.append("Rck2 ck2_s ck2 {150*rfac}")
    for k in range(4):
        L.append(f"Vck4_{k} ck4_{k}_s 0 pwl({ser_tb.clock_pwl(4 * UI, T0 + k * UI, tstop)})")
        L.append(f"Rck4_{k} ck4_{k}_s ck4_{k} {{150*rfac}}")
    return L


def data_src(name, a, b, t_change):
    """PWL a -> b at t_change behind 150 ohm and two inverters (rt2's output stage), 1.0 fF route."""
    pts = f"0 {{{a}*vdd}} {t_change - EDGE / 2:.5e} {{{a}*vdd}} {t_change + EDGE / 2:.5e} {{{b}*vdd}}"
    return [f"Vs_{name} s_{name} 0 pwl({pts})", f"Rs_{name} s_{name} sr_{name} {{150*rfac}}",
            f"Nb1n_{name} sb_{name} sr_{name} 0 0 nmos_lvt l=20n nfin=2",
            f"Nb1p_{name} sb_{name} sr_{name} vdd_b vdd_b pmos_lvt l=20n nfin=3",
            f"Nb2n_{name} {name} sb_{name} 0 0 nmos_lvt l=20n nfin=2",
            f"Nb2p_{name} {name} sb_{name} vdd_b vdd_b pmos_lvt l=20n nfin=3",
            f"Cr_{name} {name} 0 {{1.0f*cfac*wfac}}"]


def out_load(node):
    """The next stage's input: an inverter of 2+3 fins (ptap's or a mux4q branch's scale) and its wire."""
    return [f"Nl_{node}n l_{node} {node} 0 0 nmos_lvt l=20n nfin=2",
            f"Nl_{node}p l_{node} {node} vdd_b vdd_b pmos_lvt l=20n nfin=3"]


def offsets(lo, hi, step):
    n = int(round((hi - lo) / step))
    return [lo + i * step for i in range(n + 1)]


# copies a deck: a mux4q chunk is the six muxes of one set of spines (as in tx_ser), a flop chunk the eight
# rt2 of one ckbuf_h; decks run two at a time (one ngspice thread each)
CHUNK = {"mux": 6, "fl": 8}


def run_decks(d, decks):
    """Run (name, text, tstop) decks two at a time; returns the .meas values of all of them."""
    procs, vals = [], {}
    pending = list(decks)
    while pending or procs:
        while pending and len(procs) < JOBS:
            name, text, tstop = pending.pop(0)
            with open(os.path.join(d, name), "w") as f:
                f.write(text)
            procs.append((name, tstop, subprocess.Popen(["ngspice", "-b", name], cwd=d, stdout=subprocess.PIPE,
                                                        stderr=subprocess.STDOUT, text=True)))
        name, tstop, p = procs.pop(0)
        log = p.communicate()[0]
        with open(os.path.join(d, name + ".log"), "w") as f:
            f.write(log)
        m = re.search(r"^t_end\s*=\s*([-+0-9.eE]+)", log, re.M)
        if p.returncode or not m or abs(float(m.group(1)) - tstop) > 1e-12:
            die(f"{name} did not reach its stop time (see {d}/{name}.log)")
        for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
            vals[m.group(1).lower()] = float(m.group(2))
    return vals


def sweep(d, tag, copies, header, tstop):
    """copies: list of (group, name, lines, meas, out node), consecutive per group. Chunks them into decks
    (each with `header(g)` clock lines for its buffer group g), runs them, and writes per group a shifts
    file and the list of wave files. Returns {group: dict(wave=..., shifts=..., n=...)}."""
    decks, files = [], {}
    chunks = []
    for c in copies:
        if not chunks or chunks[-1][0][0] != c[0] or len(chunks[-1]) >= CHUNK[tag]:
            chunks.append([])
        chunks[-1].append(c)
    for ci, ch in enumerate(chunks):
        grp = ch[0][0]
        L = [f"* {tag} sweep, chunk {ci} (generated by bench/ser/timing.py)", ".include header.spice",
             ".include cells.spice", "Vdd vdd 0 {vdd}", "Vdd_b vdd_b 0 {vdd}"] + clocks(tstop)
        meas = []
        for k, (g, name, lines, ms, out) in enumerate(ch):
            L += header(k, len(ch), grp)
            L += lines
            meas += ms
        L += [".option method=gear", f".tran 0.25p {tstop:.5e} 0 1p uic"] + meas   # uic: see ser_tb.py
        L.append(f".meas tran t_end find time at={tstop:.5e}")
        wf = f"{tag}_{ci}.txt"
        L += [".control", "run", f"wrdata {wf} " + " ".join(f"v({c[4]})" for c in ch), ".endc", ".end"]
        files.setdefault(grp, []).append(os.path.join(d, wf))
        decks.append((f"{tag}_{ci}.sp", "\n".join(L) + "\n", tstop))
    vals = run_decks(d, decks)
    res = {}
    for grp in files:
        names = [c[1] for c in copies if c[0] == grp]
        sh = []
        for n in names:
            if f"sh_{n}" not in vals:
                die(f"{tag} sweep: .meas sh_{n} failed")
            sh.append(vals[f"sh_{n}"])
        sf = os.path.join(d, f"{tag}_{grp[0]}_{grp[1]}_shifts.txt")
        with open(sf, "w") as f:
            f.write("".join(f"{x:.6e}\n" for x in sh))
        res[grp] = dict(wave=",".join(files[grp]), shifts=sf, n=len(sh))
    return res


def sweep_mux(d):
    """mux4q d0 swept across its 3-UI gap, both polarities; reference: the copy whose edge is mid-gap."""
    tstop = T0 + 16 * UI
    t_close = T0 + 9 * UI + 15e-12        # ck1 rising at the spine closing d0's window [8, 9) UI (+ buffer)
    # 17 + 17 edges around the close and the next opening, and two mid-gap copies (the reference is the
    # last): 36 copies, six full chunks, so every copy sees the same spines (no capacitor stands in)
    offs = offsets(-32.5e-12, 7.5e-12, 2.5e-12) + offsets(3 * UI - 10e-12, 3 * UI + 30e-12, 2.5e-12) + \
        [1.25 * UI, 1.5 * UI]
    copies = []
    for pol, (a, b, other) in (("r", (0, 1, 1)), ("f", (1, 0, 0))):
        lvl = "vdd" if other else "0"
        for i, off in enumerate(offs):
            name = f"x{pol}{i}"
            lines = data_src(f"d_{name}", a, b, t_close + off - 8e-12)
            lines.append(f"Xm_{name} vdd 0 d_{name} {lvl} {lvl} {lvl} c4s_0 c4s_1 c4s_2 c4s_3 q_{name} qb_{name} mux4q")
            lines += out_load(f"q_{name}") + out_load(f"qb_{name}")
            ms = [f".meas tran tc_{name} when v(c4s_1)={{vdd/2}} rise=1 td={t_close - 0.5 * UI:.5e}",
                  f".meas tran td_{name} when v(d_{name})={{vdd/2}} cross=1 td={t_close - 1.5 * UI:.5e}",
                  f".meas tran sh_{name} param='td_{name}-tc_{name}'"]
            copies.append((("mux", pol), name, lines, ms, f"q_{name}"))

    def header(k, n, grp):
        # the chunk's four spines: ckbuf_q as in tx_ser, loaded by this chunk's muxes and capacitors for the
        # rest of tx_ser's six muxes where a chunk has fewer
        if k:
            return []
        L = [f"Xbq{p} vdd 0 ck4_{p} c4s_{p} ckbuf_q" for p in range(4)]
        if n < 6:
            L += [f"Cmx{p} c4s_{p} 0 {{{(6 - n) * MUX_SPINE_LOAD / 6:.3f}f*cfac}}" for p in range(4)]
        return L
    res = sweep(d, "mux", copies, header, tstop)
    for pol in ("r", "f"):
        res[("mux", pol)].update(ref=len(offs) - 1, t0=T0 + 6 * UI, t1=T0 + 14 * UI)
    return {pol: res[("mux", pol)] for pol in ("r", "f")}


def sweep_flops(d):
    """rt2 da (rt2 #0 on CK4<2>), rt2 db (ck2 falling) and rtb d (CK4<2>), both polarities; references:
    the earliest copy (new value taken) and the latest (old value kept)."""
    tstop = T0 + 20 * UI
    t1 = T0 + 8 * UI                        # the CK2 edge of the cycle swept
    # nominal clock edges at the pins: CK4<2> after ckbuf_q (~15 ps at tt); ck2 falling after ckbuf_h (~0.7 UI
    # after CK4<0> at tt, up to 1.2 UI at ss_hot): db's range is wider to hold both ends at every corner
    kinds = {"da": t1 + 2 * UI + 15e-12, "db": t1 + 4 * UI + 75e-12, "rtb": t1 + 2 * UI + 15e-12}
    # 24 copies each: full chunks of eight, so every copy sees the same ckbuf_h and ckbuf_q loads; da and rtb
    # from 45 ps before the edge (doubled wire loads push rt2's setup past 25 ps)
    offs_k = {"da": offsets(-45e-12, 12.5e-12, 2.5e-12), "db": offsets(-60e-12, 55e-12, 5e-12),
              "rtb": offsets(-45e-12, 12.5e-12, 2.5e-12)}
    copies = []
    for kind, t_edge in kinds.items():
        for pol, (a, b) in (("r", (0, 1)), ("f", (1, 0))):
            for i, off in enumerate(offs_k[kind]):
                name = f"{kind}{pol}{i}"
                lines = data_src(f"d_{name}", a, b, t_edge + off - 8e-12)
                if kind == "da":
                    lines.append(f"Xc_{name} vdd 0 d_{name} l{a} h0 c0 q_{name} rt2")
                    clk = f"when v(c0)={{vdd/2}} rise=1 td={t_edge - 0.5 * UI:.5e}"
                elif kind == "db":
                    lines.append(f"Xc_{name} vdd 0 l{a} d_{name} h0 c0 q_{name} rt2")
                    clk = f"when v(h0)={{vdd/2}} fall=1 td={t_edge - 1.5 * UI:.5e}"
                else:
                    lines.append(f"Xc_{name} vdd 0 d_{name} c0 q_{name} rtb")
                    clk = f"when v(c0)={{vdd/2}} rise=1 td={t_edge - 0.5 * UI:.5e}"
                lines += out_load(f"q_{name}")
                ms = [f".meas tran tc_{name} {clk}",
                      f".meas tran td_{name} when v(d_{name})={{vdd/2}} cross=1 td={t_edge - 1.5 * UI:.5e}",
                      f".meas tran sh_{name} param='td_{name}-tc_{name}'"]
                copies.append(((kind, pol), name, lines, ms, f"q_{name}"))

    def header(k, n, grp):
        if k:
            return []
        # ckbuf_h loaded as by 8 rt2 (the chunk's rt2 and capacitors for the rest), ckbuf_q on CK4<2>
        # with the six mux4q's clock gates as a capacitor
        n_rt2 = n if grp[0] in ("da", "db") else 0
        L = ["Xbh vdd 0 ck2 h0 ckbuf_h", "Xbq vdd 0 ck4_2 c0 ckbuf_q", f"Cmx c0 0 {{{MUX_SPINE_LOAD:.3f}f*cfac}}",
             "Vl0 l0 0 0", "Vl1 l1 0 {vdd}"]
        if n_rt2 < 8:
            L.append(f"Ch0 h0 0 {{{(8 - n_rt2) * RT2_CK2_LOAD:.3f}f*cfac}}")
        return L
    res = sweep(d, "fl", copies, header, tstop)
    for (kind, pol), r in res.items():
        t_edge = kinds[kind]
        r.update(t0=t1, t1=t_edge + (5.5 if kind != "db" else 4.0) * UI)
    return res


def margin(measbin, sw, ref, arrivals_key, arrival):
    cmd = [os.path.join(measbin, "ser_margin"), "--wave", sw["wave"], "--shifts", sw["shifts"], "--ref",
           str(ref), "--vdd", VDD, "--t0", f"{sw['t0']:.6e}", "--t1", f"{sw['t1']:.6e}", "--limit",
           f"{LIMIT:.6e}", "--arrival", f"{arrival:.6e}", "--goal", f"{GOAL:.6e}"]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode:
        die(f"ser_margin ({arrivals_key}): {r.stderr.strip()}")
    out = dict(re.findall(r"^(\w+) = (.*)$", r.stdout, re.M))
    return out


def arrivals_deck(d, launch_ps):
    """tx_ser with .meas of the data edges at every cell input and of the clock edges they meet."""
    r = subprocess.run([sys.executable, os.path.join(HERE, "ser_tb.py"), d, "--cycles", "4", "--src", "pwl",
                        "--launch", str(launch_ps), "--pattern", "alt"])
    if r.returncode:
        die("ser_tb.py failed")
    cfg = json.load(open(os.path.join(d, "ser_tb.json")))
    sym = [tuple(int(x) for x in l.split()) for l in open(os.path.join(d, "pattern.txt")) if l[0] != "#"]
    ncyc = cfg["cycles"]
    meas, rows = [], []

    def when(name, node, edge, td):
        meas.append(f".meas tran {name} when v({node})={{vdd/2}} {edge}=1 td={td:.5e}")

    def line_bit(s, k):
        return sym[k][0 if s == "m" else 1]

    for s in "ml":
        # rt2 inputs: da = s<j> and db = s<j+4>, launched at the CK2 edges
        for j in range(4):
            for inp, lj in (("da", j), ("db", j + 4)):
                for pol in ("r", "f"):
                    c = next((c for c in range(2, ncyc + 1) if line_bit(s, 8 * (c - 1) + lj) != line_bit(s, 8 * c + lj)
                              and line_bit(s, 8 * c + lj) == (pol == "r")), None)
                    if c is None:
                        continue
                    tc = T0 + c * 8 * UI
                    nm = f"{s}{j}{inp}{pol}"
                    when(f"tdat_{nm}", f"{s}{lj}", "rise" if pol == "r" else "fall", tc)
                    if inp == "da":
                        sp = f"xser.c4_{RT2_PHASE[j]}"
                        when(f"tsu_{nm}", sp, "rise", tc + (RT2_EDGE[j] - 0.5) * UI)
                        when(f"tho_{nm}", sp, "rise", tc + (RT2_EDGE[j] - 8.5) * UI)
                    else:
                        when(f"tsu_{nm}", "xser.c2", "fall", tc + 3.5 * UI)
                        when(f"tho_{nm}", "xser.c2", "fall", tc - 4.5 * UI)
                    meas.append(f".meas tran asu_{nm} param='tdat_{nm}-tsu_{nm}'")
                    meas.append(f".meas tran aho_{nm} param='tdat_{nm}-tho_{nm}'")
                    rows.append(dict(cell=f"rt2 {s}{j}", inp=inp, line=f"{s}{lj}", pol=pol, key=nm,
                                     kind=inp))
        # retimed lines: line j changes after CK4 edge (RT2_EDGE[j] + 4h) UI of its cycle; lb3 2 UI after ln3
        events = {}
        for j in range(4):
            for pol in ("r", "f"):
                for c in range(1, ncyc + 1):
                    found = None
                    for h in (0, 1):
                        k = 8 * c + j + 4 * h
                        if line_bit(s, k - 4) != line_bit(s, k) and line_bit(s, k) == (pol == "r"):
                            found = (T0 + c * 8 * UI + (RT2_EDGE[j] + 4 * h) * UI)
                            break
                    if found:
                        events[(f"ln{j}", pol)] = found
                        break
        for pol in ("r", "f"):
            if ("ln3", pol) in events:
                events[("lb3", pol)] = events[("ln3", pol)] + 2 * UI
        # rtb: d = ln3, sampled on CK4<2> 2 UI after ln3's edge (setup) and 2 UI before (hold)
        for pol in ("r", "f"):
            if ("ln3", pol) not in events:
                continue
            e = events[("ln3", pol)]
            nm = f"{s}b{pol}"
            when(f"tdat_{nm}", f"xser.{s}ln3", "rise" if pol == "r" else "fall", e - 0.2 * UI)
            when(f"tsu_{nm}", "xser.c4_2", "rise", e + 1.5 * UI)
            when(f"tho_{nm}", "xser.c4_2", "rise", e - 2.5 * UI)
            meas.append(f".meas tran asu_{nm} param='tdat_{nm}-tsu_{nm}'")
            meas.append(f".meas tran aho_{nm} param='tdat_{nm}-tho_{nm}'")
            rows.append(dict(cell=f"rtb {s}", inp="d", line=f"{s}ln3", pol=pol, key=nm, kind="rtb"))
        # mux4q inputs: the line's edge against the close (ck<i+1> rising) of the input's last window
        for tap, lines in MUX_LINES.items():
            for i, ln in enumerate(lines):
                for pol in ("r", "f"):
                    if (ln, pol) not in events:
                        continue
                    e = events[(ln, pol)]
                    n = int((e - T0) / UI + 0.1)
                    while (n % 4) != (i + 1) % 4:
                        n -= 1
                    nm = f"{s}{tap}{i}{pol}"
                    when(f"tdat_{nm}", f"xser.{s}{ln}", "rise" if pol == "r" else "fall", e - 0.2 * UI)
                    when(f"tcl_{nm}", f"xser.c4_{(i + 1) % 4}", "rise", T0 + (n - 0.5) * UI)
                    meas.append(f".meas tran arr_{nm} param='tdat_{nm}-tcl_{nm}'")
                    rows.append(dict(cell=f"mux4q {s}{tap}", inp=f"d{i}", line=f"{s}{ln}", pol=pol, key=nm,
                                     kind="mux"))
    deck = open(os.path.join(d, "ser_tb.sp")).read()
    deck = deck.replace(".control\n", "\n".join(meas) + "\n.control\n", 1)
    with open(os.path.join(d, "ser_tb.sp"), "w") as f:
        f.write(deck)
    vals = ngspice(d, "ser_tb.sp", cfg["tstop"])
    return rows, vals


def launch_ok(measbin, corner, d, launch_ps):
    r = subprocess.run([sys.executable, os.path.join(HERE, "run_ser.py"), measbin, corner, d, "--cycles", "3",
                        "--src", "pwl", "--launch", f"{launch_ps:.2f}", "--pattern", "alt"],
                       capture_output=True, text=True)
    with open(os.path.join(d, "run_ser.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    m = re.search(r"^launch\s*=\s*([-+0-9.eE]+)", open(os.path.join(d, "ngspice.log")).read(), re.M) \
        if os.path.exists(os.path.join(d, "ngspice.log")) else None
    if not m:
        die(f"launch sweep at {launch_ps} ps: no launch .meas (see {d})")
    return r.returncode == 0, float(m.group(1))


def launch_window(measbin, corner, d):
    """Bisection of the PWL launch offset at each end (the two ends side by side); returns the measured
    launch delays at the ends."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as ex:
        fut = {side: ex.submit(launch_side, measbin, corner, d, side, gb)
               for side, gb in (("max", BRACKETS[:2]), ("min", BRACKETS[2:]))}
        return {side: f.result() for side, f in fut.items()}


def launch_side(measbin, corner, d, side, gb):
    good, bad = gb
    ok_g, lg = launch_ok(measbin, corner, os.path.join(d, f"l_{side}_g"), good)
    if not ok_g:
        die(f"launch sweep: tx_ser fails at the launch offset {good} ps that the {side} bracket starts from")
    ok_b, lb = launch_ok(measbin, corner, os.path.join(d, f"l_{side}_b"), bad)
    if ok_b:
        return (lb, True)      # still right at the end of the search range
    right, wrong = os.path.join(d, f"l_{side}_g"), os.path.join(d, f"l_{side}_b")
    for it in range(STEPS):
        mid = 0.5 * (good + bad)
        ok, lm = launch_ok(measbin, corner, os.path.join(d, f"l_{side}_{it}"), mid)
        if ok:
            good, lg, right = mid, lm, os.path.join(d, f"l_{side}_{it}")
        else:
            bad, lb, wrong = mid, lm, os.path.join(d, f"l_{side}_{it}")
    return (lg, False, lb, lines_hit(measbin, right, wrong))


def symbol_window(measbin, d, n):
    """mmain's open window (ps) for symbol n alone, from ser_check as run_ser.py runs it."""
    r = subprocess.run([os.path.join(measbin, "ser_check"), "--wave", os.path.join(d, "ser_out.txt"), "--pattern",
                        os.path.join(d, "pattern.txt"), "--t-first", f"{T0 + (4 + n) * UI:.6e}", "--ui", f"{UI:.6e}",
                        "--delay", "35e-12", "--first", str(n), "--last", str(n)], capture_output=True, text=True)
    m = re.search(r"^mmain\s+open_ps\s*=\s*([-0-9.]+)\s+from\s+([-0-9.]+)\s+to\s+([-0-9.]+)", r.stdout, re.M)
    if not m:
        die(f"ser_check on symbol {n} in {d}: no mmain line ({r.stderr.strip()})")
    return float(m.group(2)), float(m.group(3)), float(m.group(1))


def lines_hit(measbin, right, wrong):
    """The lines whose own symbol goes wrong from the last right run to the first wrong one: each symbol of
    one CK2 cycle is checked alone, and it is right while mmain's window holds the middle of its UI; line j is
    m<j> and l<j>, which the pattern alt moves alike."""
    middle = 35.0 + UI * 1e12 / 2
    hit = []
    for n in range(8, 16):
        windows = [symbol_window(measbin, run, n) for run in (right, wrong)]
        held = [w[2] > 0 and w[0] <= middle <= w[1] for w in windows]
        if held[0] and not held[1]:
            hit.append(f"m{n % 8}/l{n % 8}")
    return hit

VDD = "0.7"
JOBS = 2
BRACKETS = (30.0, 200.0, 30.0, -240.0)
STEPS = 6


def main():
    global VDD
    a = sys.argv[1:]
    skip_launch = "--skip-launch" in a
    launch_only = "--launch-only" in a
    a = [x for x in a if x not in ("--skip-launch", "--launch-only")]
    wfac = None
    global JOBS, BRACKETS, STEPS
    for opt in ("--wfac", "--jobs", "--launch-brackets", "--launch-steps"):
        if opt in a:
            i = a.index(opt)
            if i + 1 >= len(a):
                die(f"{opt} needs a value")
            if opt == "--wfac":
                wfac = a[i + 1]
            elif opt == "--jobs":
                JOBS = int(a[i + 1])
            elif opt == "--launch-steps":
                STEPS = int(a[i + 1])
            else:
                try:
                    BRACKETS = tuple(float(x) for x in a[i + 1].split(","))
                except ValueError:
                    BRACKETS = ()
                if len(BRACKETS) != 4 or not (BRACKETS[0] < BRACKETS[1] and BRACKETS[3] < BRACKETS[2]):
                    die(f"--launch-brackets {a[i + 1]}: expected MAXGOOD,MAXBAD,MINGOOD,MINBAD in ps with "
                        f"MAXGOOD < MAXBAD and MINBAD < MINGOOD")
            del a[i:i + 2]
    if len(a) != 4:
        sys.exit(__doc__)
    measbin, corner, d, out = a
    d = os.path.abspath(d)
    os.makedirs(d, exist_ok=True)
    if subprocess.run([sys.executable, os.path.join(ROOT, "bench", "corner.py"), corner, d] +
                      (["--wfac", wfac] if wfac else [])).returncode:
        die("corner.py failed")
    VDD = re.search(r"\.param vdd=([0-9.]+)", open(os.path.join(d, "header.spice")).read()).group(1)
    if launch_only:
        append_launch(measbin, corner, d, out)
        return
    mux = sweep_mux(d)
    fl = sweep_flops(d)
    rows, vals = arrivals_deck(d, 30.0)
    lines = [f"# tx_ser timing at {corner} (generated by bench/ser/timing.py, `make ser-timing`); ps; margin "
             f"goal 0.15 UI = {GOAL * 1e12:.2f} ps; window = required data-edge window from the sweep "
             f"(edge minus clock edge, push-out limit {LIMIT * 1e12:.2f} ps); arrival from tx_ser",
             "# flops (rt2, rtb): hold limit = the earliest data edge that still leaves the old value taken, setup "
             "limit = the latest that still has the new value taken, both against the clock edge; mux4q: the first "
             "and last data edge after the close of the input's window that keep every output edge; arrival: the "
             "new value's edge against the clock edge that takes it (flops) or against the close (mux4q), and "
             "(flops) in brackets the next value's edge against the same clock edge; hold margin = arrival (next) "
             "- hold limit, setup margin = setup limit - arrival",
             "# cell | input | line | edge | timed against | hold limit | setup limit | arrival (next) | "
             "hold margin | setup margin"]
    misses = 0
    for r in rows:
        k = r["key"]
        pol = r["pol"]
        if r["kind"] == "mux":
            key = f"arr_{k}"
            if key not in vals:
                die(f"arrival .meas {key} failed")
            arr = vals[key]
            o = margin(measbin, mux[pol], mux[pol]["ref"], k, arr)
            against = "close of its last window (ck<i+1> rising)"
            win = f"{o['window_lo_ps']} | {o['window_hi_ps']}"
            hold, setup = o["margin_lo_ps"], o["margin_hi_ps"]
            arrs = f"{arr * 1e12:.2f}"
        else:
            kind = {"da": "da", "db": "db", "rtb": "rtb"}[r["kind"]]
            sw = fl[(kind, pol)]
            for key in (f"asu_{k}", f"aho_{k}"):
                if key not in vals:
                    die(f"arrival .meas {key} failed")
            su = margin(measbin, sw, 0, k, vals[f"asu_{k}"])              # earliest copy: new value taken
            ho = margin(measbin, sw, sw["n"] - 1, k, vals[f"aho_{k}"])    # latest copy: old value kept
            if su["window_hi_ps"].startswith(">=") or ho["window_lo_ps"].startswith("<="):
                # the earliest and the latest copy behave alike: the sweep missed the clock edge
                die(f"{r['cell']} {r['inp']} ({pol}): the sweep does not span the flop's window "
                    f"({su['window_hi_ps']}, {ho['window_lo_ps']}); move its range")
            against = {"da": "its CK4 sampling edge", "db": "ck2 falling (latch closes)",
                       "rtb": "its CK4 sampling edge"}[kind]
            win = f"{ho['window_lo_ps']} | {su['window_hi_ps']}"
            hold, setup = ho["margin_lo_ps"], su["margin_hi_ps"]
            arrs = f"{vals[f'asu_{k}'] * 1e12:.2f} ({vals[f'aho_{k}'] * 1e12:.2f})"
        misses += hold.endswith("MISS") + setup.endswith("MISS")
        lines.append(f"{r['cell']} | {r['inp']} | {r['line']} | {'rise' if pol == 'r' else 'fall'} | {against} | "
                     f"{win} | {arrs} | {hold} | {setup}")
    lines.append(f"# launch delay of the lines in this run (m0, bench CK2 edge to vdd/2): "
                 f"{vals.get('launch', float('nan')) * 1e12:.2f} ps")
    for key in ("dr10_ui", "c2r_lead", "c2f_lead", "phase_err", "duty_min", "duty_max"):
        if key not in vals:
            die(f".meas {key} failed")
    lines.append(f"# DR-10: ck2 at the rt2 {vals['c2r_lead'] * 1e12:.2f} ps (rising) and {vals['c2f_lead'] * 1e12:.2f} ps "
                 f"(falling) after CK4<0>; nearest retiming edge {vals['dr10_ui']:.3f} UI away (>= 0.3 UI)")
    lines.append(f"# ckbuf_q: phase error {vals['phase_err'] * 1e12:.2f} ps (<= 2), duty {vals['duty_min'] * 100:.2f} "
                 f"to {vals['duty_max'] * 100:.2f} % (50 +- 2)")
    lines.append(f"# margins below the goal: {misses}")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    if not skip_launch:
        append_launch(measbin, corner, d, out)


def append_launch(measbin, corner, d, out):
    lw = launch_window(measbin, corner, os.path.join(d, "launch"))
    lines = []
    for side in ("min", "max"):
        v = lw[side]
        if v[1]:
            lines.append(f"# launch window {side}: beyond {v[0] * 1e12:.2f} ps (still right at the search end)")
        else:
            lines.append(f"# launch window {side}: {v[0] * 1e12:.2f} ps right, {v[2] * 1e12:.2f} ps wrong "
                         f"(launch delay at the line, from the bench CK2 edge; tx_ser checked by ser_check); "
                         f"lines that lost mmain's window there: {', '.join(v[3]) or 'none'}")
    lines.append(f"# launch brackets (PWL offset, ps): max {BRACKETS[0]:g} .. {BRACKETS[1]:g}, min {BRACKETS[2]:g} .. "
                 f"{BRACKETS[3]:g}; {STEPS} bisection steps at each end")
    with open(out, "a") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
