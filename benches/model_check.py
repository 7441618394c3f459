#!/usr/bin/env python3
"""model_check: the real-number model against the transistors at fixed codes, temperatures and supplies.

Run by signoff as a command bench at one corner, for one group of points: `codes` (deck
benches/model_codes.sp) or `conditions` (benches/model_check.sp). The transistors (the analog top with its
logic levels held, no calibration, 1 mA) give VOUT at each point; the model (Icarus,
model/rebos_model_run.sv) is run at the same code, temperature and supply. Prints, each the largest
|model - transistors| in mV:
  codes_mv   codes 0, 8, 56 and 63 at the corner's temperature and supply (codes)
  temps_mv   codes 32 and 0 at -40 and 125 C, the corner's supply (conditions)
  supply_mv  code 32 at VDD33 3.0 and 3.6 V, the corner's temperature (conditions)
The two groups are two benches, so that a fault aimed at one row reruns only its own transistor run.
Exits non-zero when a run fails, a figure can't be read, or a stepped code has not settled.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from figures import read_figures  # noqa: E402
from model_bench import filled  # noqa: E402

# the transistors' figure of each point, VOUT - 1.2 V in mV: (code, temperature in C, VDD33 in V);
# None is the corner's
POINTS = {
    "c0_mv": (0, None, None),
    "c8_mv": (8, None, None),
    "c56_mv": (56, None, None),
    "c63_mv": (63, None, None),
    "cold_c32_mv": (32, -40.0, None),
    "cold_c0_mv": (0, -40.0, None),
    "hot_c32_mv": (32, 125.0, None),
    "hot_c0_mv": (0, 125.0, None),
    "vdd_lo_c32_mv": (32, None, 3.0),
    "vdd_hi_c32_mv": (32, None, 3.6),
}
FIGURES = {
    "codes_mv": ["c0_mv", "c8_mv", "c56_mv", "c63_mv"],
    "temps_mv": ["cold_c32_mv", "cold_c0_mv", "hot_c32_mv", "hot_c0_mv"],
    "supply_mv": ["vdd_lo_c32_mv", "vdd_hi_c32_mv"],
}
# each group: its deck and its figures
GROUPS = {
    "codes": ("model_codes.sp", ["codes_mv"]),
    "conditions": ("model_check.sp", ["temps_mv", "supply_mv"]),
}
# a stepped code is read at its end and 3 us before; it must have moved less than this
SETTLED = {name: name.replace("_mv", "_3us_mv") for name in
           ["c0_mv", "c8_mv", "c56_mv", "c63_mv", "cold_c0_mv", "hot_c0_mv"]}
SETTLE_UV = 100.0


def fail(msg):
    print(f"model_check: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run under signoff")
    return value


def transistors(work, header, netlist, name):
    """Deck: the corner's header and netlist, then the group's deck in benches/ with $ROOT filled in."""
    body = filled(ROOT / "benches" / name, work)
    title, rest = body.split("\n", 1)
    deck = work / name
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{rest}")
    log = work / name.replace(".sp", ".log")
    with open(log, "w") as out:
        res = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdout=out,
                             stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = run_failures(text, res.returncode)
    if bad:
        fail(f"the transistors' run failed ({'; '.join(bad)}), see {log}")
    return text


def run_failures(text, returncode):
    """Why an ngspice run is not to be trusted: its exit code, and the log's marks of a failed analysis.
    A failed operating point falls back on a transient one, which may leave the rail off."""
    bad = [f"ngspice exit {returncode}"] if returncode != 0 else []
    low = text.lower()
    return bad + [w for w in ("aborted", "timestep too small", "could not be simulated", "transient op")
                  if w in low]


def transistor_figures(text, points=tuple(POINTS)):
    """VOUT in V at the named points, and the largest settling move in uV; ValueError if a figure is
    missing or bad, or the rail is not regulating."""
    ends = [SETTLED[name] for name in points if name in SETTLED]
    mv = read_figures(text, list(points) + ends)
    vout = {name: 1.2 + mv[name] * 1e-3 for name in points}
    for name, v in vout.items():
        if not 0.9 < v < 1.5:
            raise ValueError(f"{name} = {mv[name]} mV: the rail is not regulating")
    return vout, settle_uv(mv)


def settle_uv(mv):
    """Largest |VOUT at a code's end - VOUT 3 us before| over the stepped codes among the figures, in uV,
    from figures in mV."""
    moves = [abs(mv[name] - mv[end]) for name, end in SETTLED.items() if name in mv]
    if not moves:
        raise ValueError("no stepped code among the figures")
    return max(moves) * 1e3


def compile_model(work, corner):
    vvp = work / "rebos_model_run.vvp"
    cmd = ["iverilog", "-g2012", "-I", str(ROOT / "model"), f"-DCORNER_NAME=\"{corner}\"",
           "-s", "rebos_model_run", "-o", str(vvp),
           str(ROOT / "model" / "rebos_model.sv"), str(ROOT / "model" / "rebos_model_run.sv"),
           str(ROOT / "rtl" / "rebos_cal.sv")]
    res = subprocess.run(cmd, cwd=work, capture_output=True, text=True)
    if res.returncode != 0:
        fail(f"the model does not compile:\n{res.stdout}{res.stderr}")
    return vvp


def model_vout(vvp, work, code, temp, vdd):
    """The model's VOUT at 1 mA at one point."""
    res = subprocess.run(["vvp", "-n", str(vvp), f"+code={code}", f"+temp={temp}", f"+vdd33={vdd}"],
                         cwd=work, capture_output=True, text=True)
    with open(work / "model_run.log", "a") as log:
        log.write(f"# code {code}, {temp} C, {vdd} V\n{res.stdout}{res.stderr}")
    if res.returncode != 0:
        fail(f"the model's run failed:\n{res.stdout}{res.stderr}")
    try:
        return read_figures(res.stdout, ["vout_1m_v"])["vout_1m_v"]
    except ValueError as err:
        fail(f"the model's log: {err}")


def worst_mv(trans, mod, names):
    """Largest |model - transistors| over the named points, in mV."""
    return max(abs(mod[n] - trans[n]) for n in names) * 1e3


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in GROUPS:
        fail(f"usage: model_check.py {' | '.join(GROUPS)}")
    deck, figures = GROUPS[sys.argv[1]]
    points = [name for fig in figures for name in FIGURES[fig]]
    corner = env("SIGNOFF_CORNER")
    temp = float(env("SIGNOFF_TEMP"))
    vdd = float(env("SIGNOFF_VDD"))
    work = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    work.mkdir(parents=True, exist_ok=True)

    print(f"model_check: transistors at {corner}, {sys.argv[1]}", flush=True)
    try:
        trans, settle = transistor_figures(transistors(work, header, netlist, deck), points)
    except ValueError as err:
        fail(f"the transistors' log: {err}")
    if settle > SETTLE_UV:
        fail(f"a stepped code moved {settle:.1f} uV in its last 3 us (at most {SETTLE_UV:.0f})")

    print(f"model_check: model at {len(points)} points", flush=True)
    vvp = compile_model(work, corner)
    (work / "model_run.log").write_text("")
    mod = {}
    for name in points:
        code, t, v = POINTS[name]
        mod[name] = model_vout(vvp, work, code, temp if t is None else t, vdd if v is None else v)

    for name in points:
        print(f"{name.replace('_mv', '')}: tran {trans[name]:.6f} V, model {mod[name]:.6f} V, "
              f"{1e3 * (mod[name] - trans[name]):+.3f} mV")
    print(f"settle_uv = {settle:.2f}")
    for fig in figures:
        print(f"{fig} = {worst_mv(trans, mod, FIGURES[fig]):.4f}")


if __name__ == "__main__":
    main()
