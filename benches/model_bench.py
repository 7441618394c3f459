#!/usr/bin/env python3
"""model: the real-number model against the transistors at one corner.

Run by signoff as a command bench. The transistors (the whole IP with rebos_cal through d_cosim,
benches/model_rail.sp) calibrate at the corner; their code and VOUT at 0, 1 and 10 mA are read from the
log. The model (Icarus) is then run at that code, the corner's temperature and supply, and the same loads.
Prints err_mv, the largest |model - transistors| in mV. Exits non-zero when a run fails or a figure
can't be read.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from figures import read_code, read_figures  # noqa: E402

LOADS = ["vout_0m_v", "vout_1m_v", "vout_10m_v"]


def fail(msg):
    print(f"model: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run under signoff")
    return value


def filled(path, work):
    """Text of a project deck with $ROOT filled in; its project includes copied to work, filled too."""
    lines = []
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        # ngspice lowercases a model's string parameters, so a d_cosim path with capitals (a clone in
        # /tmp/ci_A) is lost: the logic's image is linked into the run folder under a lowercase name and
        # named relative to it, as signoff does for its own decks
        vvp = re.search(r'sim_args=\["([^"]+\.vvp)"\]', line)
        if vvp:
            link = work / Path(vvp.group(1)).name.lower()
            if link.is_symlink() or link.exists():
                link.unlink()
            link.symlink_to(vvp.group(1))
            line = line.replace(vvp.group(1), link.name)
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(str(ROOT / "benches")):
            inc = Path(words[1])
            copy = work / inc.name
            copy.write_text(filled(inc, work))
            line = f".include {copy}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def transistors(work, header, netlist):
    """Deck: the corner's header and netlist, then benches/model_rail.sp with $ROOT filled in."""
    body = filled(ROOT / "benches" / "model_rail.sp", work)
    title, rest = body.split("\n", 1)
    deck = work / "model_rail.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{rest}")
    log = work / "model_rail.log"
    with open(log, "w") as out:
        res = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdout=out,
                             stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if res.returncode != 0 or "aborted" in text or "timestep too small" in text:
        fail(f"the transistors' run failed (ngspice exit {res.returncode}), see {log}")
    return text


def model(work, corner, code, temp, vdd):
    vvp = work / "rebos_model_run.vvp"
    cmd = ["iverilog", "-g2012", "-I", str(ROOT / "model"), f"-DCORNER_NAME=\"{corner}\"",
           "-s", "rebos_model_run", "-o", str(vvp),
           str(ROOT / "model" / "rebos_model.sv"), str(ROOT / "model" / "rebos_model_run.sv"),
           str(ROOT / "rtl" / "rebos_cal.sv")]
    res = subprocess.run(cmd, cwd=work, capture_output=True, text=True)
    if res.returncode != 0:
        fail(f"the model does not compile:\n{res.stdout}{res.stderr}")
    res = subprocess.run(["vvp", "-n", str(vvp), f"+code={code}", f"+temp={temp}", f"+vdd33={vdd}"],
                         cwd=work, capture_output=True, text=True)
    (work / "model_run.log").write_text(res.stdout + res.stderr)
    if res.returncode != 0:
        fail(f"the model's run failed:\n{res.stdout}{res.stderr}")
    return res.stdout


def transistor_figures(text):
    """Code, and VOUT at each load, from the transistors' log; ValueError if DONE was low or a figure is bad."""
    code = read_code(text)
    if read_figures(text, ["done"])["done"] != 1:
        raise ValueError("DONE was low when the loads were read")
    return code, read_figures(text, LOADS)


def err_mv(trans, mod):
    """Largest |model - transistors| over the loads, in mV."""
    return max(abs(mod[n] - trans[n]) for n in LOADS) * 1e3


def main():
    corner = env("SIGNOFF_CORNER")
    temp = float(env("SIGNOFF_TEMP"))
    vdd = float(env("SIGNOFF_VDD"))
    work = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    work.mkdir(parents=True, exist_ok=True)

    try:
        code, trans = transistor_figures(transistors(work, header, netlist))
    except ValueError as err:
        fail(f"the transistors' log: {err}")
    try:
        mod = read_figures(model(work, corner, code, temp, vdd), LOADS)
    except ValueError as err:
        fail(f"the model's log: {err}")

    print(f"code = {code}")
    for name in LOADS:
        print(f"{name.replace('vout', 'tran')} = {trans[name]:.6f}")
        print(f"{name.replace('vout', 'model')} = {mod[name]:.6f}")
    print(f"err_mv = {err_mv(trans, mod):.4f}")


if __name__ == "__main__":
    main()
