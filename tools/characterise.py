#!/usr/bin/env python3
"""REBOS model characterisation: block benches at each corner -> model/rebos_params.svh

Runs each block bench with `signoff sim` at each corner of signoff/rebos.limits.toml, reads its figures
out of the run's log, and writes one parameter set a corner. No row of the whole IP is read.

    python3 tools/characterise.py [--corners tt,slow_cold] [--benches ea_dac,ea_ac] [--reuse] [--jobs 2]

--corners and --benches choose what to simulate; the parameters are then written from the logs in
build/characterise of every bench at every corner. --reuse simulates nothing.
"""

import argparse
import concurrent.futures
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from figures import read_figures  # noqa: E402

OUT = ROOT / "build" / "characterise"
PARAMS = ROOT / "model" / "rebos_params.svh"
K_Q = 8.617333e-5
T_ABS = 273.15
CORNERS = ["tt", "slow_cold", "fast_hot", "slow_hot"]

# bench: (configuration, figures read)
BENCHES = {
    "bg_core_model": ("signoff/bg_core.toml",
                      ["vout_v", "vbg_v", "a_v", "g_ab", "psr_dc",
                       "vbe1_cold_v", "vbe1_room_v", "vbe1_hot_v", "a_cold_v", "a_room_v", "a_hot_v",
                       "vbg_cold_v", "vbg_room_v", "vbg_hot_v", "vout_cold_v", "vout_room_v", "vout_hot_v"]
                      + [f"dv_{k}_{d}_mv" for k in ("cold", "room", "hot") for d in ("m10", "m5", "p5", "p10")]),
    "ea_dac": ("signoff/rebos.toml", ["vos_mid_mv", "half_lsb", "eo_mid_v"]),
    "ea_ac": ("signoff/rebos.toml", ["a0_db"]),
    "ea_cmp": ("signoff/rebos.toml", ["t_decide_us", "sd_thr_v"]),
    "out_stage_dc": ("signoff/rebos.toml", ["vgs_0m_v", "vgs_1m_v", "vgs_10m_v", "i_lim_ma",
                                            "ivg_1m_ua", "ivg_10m_ua"]),
    "ptat_bias_en": ("signoff/rebos.toml", ["t_ok_us", "vth_rise_v", "vth_fall_v"]),
    "ea_lsb_temp": ("signoff/rebos.toml", ["lsb_cold_mv", "lsb_room_mv", "lsb_hot_mv"]),
    "ea_psr": ("signoff/rebos.toml", ["dvos_dvdd_mv_v", "dvos_dieo_mv_a"]),
}
TEMPS = {"cold": -40.0, "room": 27.0, "hot": 125.0}
# the set offsets of bg_core_model's VOUT against a - b, in V
DAB = {"m10": -10e-3, "m5": -5e-3, "p5": 5e-3, "p10": 10e-3}


def log_of(bench, corner):
    return OUT / f"{bench}_{corner}" / "spec" / bench / corner / "run.log"


def simulate(bench, corner):
    config, _ = BENCHES[bench]
    out = OUT / f"{bench}_{corner}"
    cmd = ["signoff", "sim", "-j", "1", config, bench, "--corner", corner,
           "--out", str(out)]
    res = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    if res.returncode != 0:
        raise RuntimeError(f"{bench} at {corner} failed:\n{res.stdout}\n{res.stderr}")
    return bench, corner


def figures(bench, corner):
    _, names = BENCHES[bench]
    path = log_of(bench, corner)
    if not path.exists():
        raise RuntimeError(f"no log {path}")
    try:
        return read_figures(path.read_text(errors="replace"), names)
    except ValueError as err:
        raise RuntimeError(f"{bench} at {corner}: {err}") from err


def fit_vbe(vbe0, t0, points):
    """EG and XTI of VBE1(T) = EG - (EG - VBE1_0) T/T0 - (XTI - 1) VT ln(T/T0), least squares."""
    # VBE1(T) - VBE1_0 T/T0 = EG (1 - T/T0) - (XTI - 1) VT ln(T/T0): linear in EG and XTI - 1
    rows = []
    for t, v in points:
        x1 = 1.0 - t / t0
        x2 = -K_Q * t * math.log(t / t0)
        rows.append((x1, x2, v - vbe0 * t / t0))
    s11 = sum(r[0] * r[0] for r in rows)
    s12 = sum(r[0] * r[1] for r in rows)
    s22 = sum(r[1] * r[1] for r in rows)
    b1 = sum(r[0] * r[2] for r in rows)
    b2 = sum(r[1] * r[2] for r in rows)
    det = s11 * s22 - s12 * s12
    eg = (b1 * s22 - b2 * s12) / det
    xti_1 = (s11 * b2 - s12 * b1) / det
    return eg, xti_1 + 1.0


def fit_vgs(v0, v1, v10):
    """VGS(I) = VGS_1M + S ln((I + I_FQ) / (1 mA + I_FQ)) through the 0, 1 and 10 mA points."""
    # the ratio r = (v10 - v1) / (v1 - v0) fixes I_FQ; bisection on log(I_FQ)
    if not v0 < v1 < v10:
        raise RuntimeError(f"follower VGS {v0}, {v1}, {v10} V does not rise with current")
    r = (v10 - v1) / (v1 - v0)

    def ratio(ifq):
        return math.log((10e-3 + ifq) / (1e-3 + ifq)) / math.log((1e-3 + ifq) / ifq)

    lo, hi = 1e-9, 1.0
    if not min(ratio(lo), ratio(hi)) <= r <= max(ratio(lo), ratio(hi)):
        raise RuntimeError(f"follower VGS points {v0}, {v1}, {v10} fit no I_FQ")
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if (ratio(mid) - r) * (ratio(lo) - r) > 0:
            lo = mid
        else:
            hi = mid
    ifq = math.sqrt(lo * hi)
    slope = (v10 - v1) / math.log((10e-3 + ifq) / (1e-3 + ifq))
    return v1, slope, ifq


def fit_quadratic(t0, points):
    """c0, c1, c2 of y = c0 + c1 (T - T0) + c2 (T - T0)^2 through three points (T, y)."""
    (x1, y1), (x2, y2), (x3, y3) = [(t - t0, y) for t, y in points]
    d12 = (y2 - y1) / (x2 - x1)
    d23 = (y3 - y2) / (x3 - x2)
    c2 = (d23 - d12) / (x3 - x1)
    c1 = d12 - c2 * (x1 + x2)
    c0 = y1 - c1 * x1 - c2 * x1 * x1
    return c0, c1, c2


def fit_offset_gain(dv):
    """G, c2, c3, c4 of dVOUT = G (x + c2 x^2 + c3 x^3 + c4 x^4), the quartic through dVOUT = 0 at x = 0
    and dv {x: dVOUT} at x = -2h, -h, h, 2h (V)."""
    xs = sorted(dv)
    h = xs[2]
    if not (len(xs) == 4 and xs[0] == -2 * h and xs[1] == -h and xs[3] == 2 * h and h > 0):
        raise RuntimeError(f"offsets {xs} are not -2h, -h, h, 2h")
    # odd part: G x + G c3 x^3; even part: G c2 x^2 + G c4 x^4
    o1, o2 = (dv[h] - dv[-h]) / 2, (dv[2 * h] - dv[-2 * h]) / 2
    e1, e2 = (dv[h] + dv[-h]) / 2, (dv[2 * h] + dv[-2 * h]) / 2
    g = (8 * o1 - o2) / (6 * h)
    g3 = (o2 - 2 * o1) / (6 * h ** 3)
    g2 = (16 * e1 - e2) / (12 * h ** 2)
    g4 = (e2 - 4 * e1) / (12 * h ** 4)
    if g <= 0:
        raise RuntimeError(f"offset gain {g} is not positive")
    return g, g2 / g, g3 / g, g4 / g


def params_of(corner, cdef, f):
    t0_c = float(cdef["temp"])
    t0 = t0_c + T_ABS
    vt0 = K_Q * t0
    core = f["bg_core_model"]
    dac = f["ea_dac"]
    out = f["out_stage_dc"]
    bias = f["ptat_bias_en"]
    vbe0 = core["vbg_v"] - core["a_v"]
    points = [(TEMPS[k] + T_ABS, core[f"vbe1_{k}_v"]) for k in TEMPS]
    eg, xti = fit_vbe(vbe0, t0, points)
    # the effective RA/R1 and tap over temperature, relative to T0
    ra = [(TEMPS[k], core[f"a_{k}_v"] / (K_Q * (TEMPS[k] + T_ABS) * math.log(8.0))) for k in TEMPS]
    tap = [(TEMPS[k], core[f"vout_{k}_v"] / core[f"vbg_{k}_v"] - 1.0) for k in TEMPS]
    ra0, ra1, ra2 = fit_quadratic(t0_c, ra)
    tp0, tp1, tp2 = fit_quadratic(t0_c, tap)
    # VOUT against a - b at each temperature: G's law, and the curvature at T0 in units of a
    gfit = {k: fit_offset_gain({DAB[d]: core[f"dv_{k}_{d}_mv"] * 1e-3 for d in DAB}) for k in TEMPS}
    k0 = min(TEMPS, key=lambda k: abs(TEMPS[k] - t0_c))
    if TEMPS[k0] != t0_c:
        raise RuntimeError(f"{corner}: its temperature {t0_c} C is none of {list(TEMPS.values())}")
    g0, kg1, kg2 = fit_quadratic(t0_c, [(TEMPS[k], gfit[k][0]) for k in TEMPS])
    a0 = core[f"a_{k0}_v"]
    _, c2, c3, c4 = gfit[k0]
    lsbt = f["ea_lsb_temp"]
    l0, l1, l2 = fit_quadratic(t0_c, [(TEMPS[k], lsbt[f"lsb_{k}_mv"]) for k in TEMPS])
    vgs1, vgs_slope, ifq = fit_vgs(out["vgs_0m_v"], out["vgs_1m_v"], out["vgs_10m_v"])
    return [
        ("T0_C", t0_c, "C", "corner's temperature", "signoff/rebos.limits.toml"),
        ("VDD0", float(cdef["vdd"]), "V", "corner's VDD33", "signoff/rebos.limits.toml"),
        ("VBE1_0", vbe0, "V", "Q1's VBE at T0: vb - a", "bg_core_model"),
        ("EG", eg, "V", "VBE1 at 0 K, fitted to -40, 27, 125 C", "bg_core_model"),
        ("XTI", xti, "", "VBE1's curvature exponent, same fit", "bg_core_model"),
        ("RA_R1", core["a_v"] / (vt0 * math.log(8.0)), "", "RA/R1: a / (VT ln 8)", "bg_core_model"),
        ("KRA1", ra1 / ra0, "1/K", "its first-order TC about T0", "bg_core_model"),
        ("KRA2", ra2 / ra0, "1/K2", "its second-order TC", "bg_core_model"),
        ("RT_RB", core["vout_v"] / core["vbg_v"] - 1.0, "", "tap: VOUT / VBG - 1", "bg_core_model"),
        ("KRT1", tp1 / tp0, "1/K", "its first-order TC about T0", "bg_core_model"),
        ("KRT2", tp2 / tp0, "1/K2", "its second-order TC", "bg_core_model"),
        ("G_AB", core["g_ab"], "", "dVOUT / d(a - b) at a = b", "bg_core_model"),
        ("KG1", kg1 / g0, "1/K", "its first-order TC about T0", "bg_core_model"),
        ("KG2", kg2 / g0, "1/K2", "its second-order TC", "bg_core_model"),
        ("K2", c2 * a0, "", "VOUT's curvature in (a - b) / a, second order", "bg_core_model"),
        ("K3", c3 * a0 ** 2, "", "the same, third order", "bg_core_model"),
        ("K4", c4 * a0 ** 3, "", "the same, fourth order", "bg_core_model"),
        ("PSR_CORE", core["psr_dc"], "V/V", "dVOUT / dVDD33 of the core", "bg_core_model"),
        ("PSR_EA", f["ea_psr"]["dvos_dvdd_mv_v"] * 1e-3, "V/V", "amplifier offset / dVDD33", "ea_psr"),
        ("VOS_SYS", dac["vos_mid_mv"] * 1e-3, "V", "amplifier offset at code 32, inn - inp", "ea_dac"),
        ("VOS_CAL", dac["vos_mid_mv"] * 1e-3, "V", "the same in calibration", "ea_dac"),
        ("EO_REF", dac["eo_mid_v"], "V", "eo where VOS_SYS was read", "ea_dac"),
        ("LSB_0", l0 * 1e-3, "V", "trim step (v63 - v0) / 63 at T0, fed by ptat_bias", "ea_lsb_temp"),
        ("LSB_TC1", l1 / l0, "1/K", "its first-order TC about T0", "ea_lsb_temp"),
        ("LSB_TC2", l2 / l0, "1/K2", "its second-order TC", "ea_lsb_temp"),
        ("HALF_LSB", dac["half_lsb"], "LSB", "half-LSB unit during cal", "ea_dac"),
        ("A0", 10.0 ** (f["ea_ac"]["a0_db"] / 20.0), "V/V", "amplifier's DC gain", "ea_ac"),
        ("R_EO", f["ea_psr"]["dvos_dieo_mv_a"] * 1e-3, "V/A", "amplifier offset / current drawn from eo", "ea_psr"),
        ("VGS_1M", vgs1, "V", "follower's vg - VOUT at 1 mA", "out_stage_dc"),
        ("VGS_SLOPE", vgs_slope, "V", "its slope per e-fold of current", "out_stage_dc"),
        ("I_FQ", ifq, "A", "its current offset (sink's quiescent)", "out_stage_dc"),
        ("ILIM", out["i_lim_ma"] * 1e-3, "A", "current limit into 10 ohm", "out_stage_dc"),
        ("IVG_1M", out["ivg_1m_ua"] * 1e-6, "A", "current the stage draws from vg at 1 mA", "out_stage_dc"),
        ("IVG_SLOPE", (out["ivg_10m_ua"] - out["ivg_1m_ua"]) * 1e-6 / 9e-3, "A/A", "its change with the load",
         "out_stage_dc"),
        ("T_BIAS_NS", bias["t_ok_us"] * 1e3, "ns", "en_h to bias_ok_h", "ptat_bias_en"),
        ("VOK_RISE", bias["vth_rise_v"], "V", "bias_ok's VDD33 threshold, rising", "ptat_bias_en"),
        ("VOK_FALL", bias["vth_fall_v"], "V", "the same, falling", "ptat_bias_en"),
        ("T_CMP_NS", f["ea_cmp"]["t_decide_us"] * 1e3, "ns", "decision after eq falls", "ea_cmp"),
        ("SD_THR", f["ea_cmp"]["sd_thr_v"], "V", "sign_det's threshold on eo", "ea_cmp"),
    ]


def write_svh(sets):
    names = [p[0] for p in sets[CORNERS[0]]]
    lines = [
        "// REBOS model parameters, one set a corner",
        "// Generated by tools/characterise.py (make characterise) from the block benches named beside",
        "// each parameter, run with signoff sim at each corner; do not edit.",
        "",
    ]
    for i, name in enumerate(names):
        _, _, unit, what, src = sets[CORNERS[0]][i]
        lines.append(f"real {name};  // {what} [{unit or '1'}], from {src}")
    lines += [
        "",
        "// model choices, not characterised: the parked discharge and the rise after release",
        "localparam real TAU_OFF_NS = 1000.0;",
        "localparam real TAU_ON_NS = 500.0;",
        "localparam real SLEW_V_NS = 0.4e-3;",
        "",
        "string corner_name;",
        "initial begin",
        "  corner_name = CORNER;",
    ]
    for k, c in enumerate(CORNERS):
        lines.append(f'  {"if" if k == 0 else "end else if"} (corner_name == "{c}") begin')
        for name, value, *_ in sets[c]:
            lines.append(f"    {name} = {value:.7g};")
    lines += [
        "  end else $fatal(1, \"rebos_model: no parameters for corner %s\", corner_name);",
        "end",
    ]
    PARAMS.write_text("\n".join(lines) + "\n")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--benches", default=",".join(BENCHES))
    ap.add_argument("--reuse", action="store_true")
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args()
    run_corners = args.corners.split(",")
    run_benches = args.benches.split(",")
    unknown = [b for b in run_benches if b not in BENCHES] + [c for c in run_corners if c not in CORNERS]
    if unknown:
        ap.error(f"unknown bench or corner: {', '.join(unknown)}")
    limits = tomllib.loads((ROOT / "signoff" / "rebos.limits.toml").read_text())
    cdefs = {c["name"]: c for c in limits["corner"]}
    if not args.reuse:
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = [pool.submit(simulate, b, c) for c in run_corners for b in run_benches]
            for job in concurrent.futures.as_completed(jobs):
                bench, corner = job.result()
                print(f"ran {bench} at {corner}", flush=True)
    sets = {}
    for c in CORNERS:
        f = {b: figures(b, c) for b in BENCHES}
        sets[c] = params_of(c, cdefs[c], f)
        print(c, ", ".join(f"{p[0]}={p[1]:.6g}" for p in sets[c]))
    write_svh(sets)
    print(f"wrote {PARAMS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
