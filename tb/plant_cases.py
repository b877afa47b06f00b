#!/usr/bin/env python3
# plant_cases: trim plant parameter files
import math
import os
import sys

# type the block figures of the calibration and driver notes
# The driver's static map is not in those notes, so it is taken as a compressive tanh whose outer swing and
# untrimmed RLM are the block figures. Settling times other than VDRV's are assumed until the trim path's
# block runs measure them.
# corner: R_REF at the code nearest 1 kohm, that code, VDRV, outer swing (Vppd), RLM at the nominal lt,
# start-up of the bias from the held zero state (s)
CORNERS = {
    "tt":      (999.9, 13, 0.5094, 0.384, 0.974, 2.96e-6),
    "ss_hot":  (994.4, 1, 0.4979, 0.330, 0.841, 4.13e-6),
    "ss_cold": (1000.5, 30, 0.5609, 0.383, 0.992, 2.62e-6),
    "ff_cold": (1000.0, 30, 0.5134, 0.398, 0.958, 2.03e-6),
}

R_STEP_TT = 14.8          # ohm a code at tt, binary-weighted segments
UNIT_MSB = 16.1e-6
UNIT_LSB_NOMINAL = 8.07e-6
LSB_UNIT_CODE0 = 8.857e-6  # pbias's simulated LSB unit at tt: code 0 + lt x step
LSB_UNIT_STEP = 0.1190e-6
LT_ZERO = 32
MAP_POINTS = 61
MAP_SPAN = 1.6            # map covers +-1.6 x the outer-level current


def compression(rlm):
    """k of tanh(k x) / tanh(k) whose inner levels at x = 1/3 give 1.5 (1 - t) = rlm."""
    want = 1 - rlm / 1.5
    if want <= 1 / 3 + 1e-12:
        return 1e-6
    lo, hi = 1e-6, 10.0
    for _ in range(200):
        mid = (lo + hi) / 2
        t = math.tanh(mid / 3) / math.tanh(mid)
        lo, hi = (mid, hi) if t < want else (lo, mid)
    return (lo + hi) / 2


def write(corner, folder):
    r_at, code_at, vdrv, swing, rlm, settle_bias = CORNERS[corner]
    r_step = R_STEP_TT * r_at / (1000 + (code_at - 13) * R_STEP_TT)
    rref = [r_at + (c - code_at) * r_step for c in range(32)]
    lsb = [UNIT_LSB_NOMINAL * (LSB_UNIT_CODE0 + lt * LSB_UNIT_STEP) / (LSB_UNIT_CODE0 + LT_ZERO * LSB_UNIT_STEP)
           for lt in range(64)]
    outer = 64 * (UNIT_MSB + UNIT_LSB_NOMINAL)
    k = compression(rlm)
    current = [outer * MAP_SPAN * (2 * i / (MAP_POINTS - 1) - 1) for i in range(MAP_POINTS)]
    diff = [swing / 2 * math.tanh(k * i / outer) / math.tanh(k) for i in current]
    vp = [vdrv / 2 + d / 2 for d in diff]
    vn = [vdrv / 2 - d / 2 for d in diff]

    path = os.path.join(folder, f"plant_{corner}.txt")
    fmt = lambda xs: " ".join(f"{x:.6g}" for x in xs)
    with open(path, "w") as f:
        f.write(f"# trim plant, {corner}: typed from the tx_cal and driver block figures by tb/plant_cases.py; "
                "the model's extraction replaces it\n")
        f.write(f"# static map: tanh compression k = {k:.4f} for swing {swing} Vppd and RLM {rlm} at lt {LT_ZERO} "
                "(assumed shape); settling times other than settle_bias_s are assumed\n")
        f.write(f"corner {corner}\n")
        f.write(f"rref_ohm {fmt(rref)}\n")
        f.write("rext_ohm 1000\n")
        f.write("itrim_a 100e-6\n")
        f.write(f"unit_msb_a {UNIT_MSB:.6g}\n")
        f.write(f"unit_lsb_a {fmt(lsb)}\n")
        f.write(f"drv_iin_a {fmt(current)}\n")
        f.write(f"drv_vp_v {fmt(vp)}\n")
        f.write(f"drv_vn_v {fmt(vn)}\n")
        f.write(f"vdrv_v {vdrv}\n")
        f.write("cmp_offset_v 0.2e-3\n")
        f.write("ldac_step_v 0.25e-3\n")
        f.write("ldac_offset_v 0\n")
        f.write("settle_zt_s 10e-9\n")
        f.write("settle_lt_s 100e-9\n")
        f.write("settle_ldac_s 10e-9\n")
        f.write("settle_sample_s 10e-9\n")
        f.write(f"settle_bias_s {settle_bias:.6g}\n")
        f.write("settle_level_s 50e-9\n")
    print(f"plant_cases: {path}: k = {k:.4f}")


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), "..", "tests", "cases")
    for corner in CORNERS:
        write(corner, folder)


if __name__ == "__main__":
    main()
