#!/usr/bin/env python3
"""Loop gain from a Tian probe: phase margin and unity-gain frequency.

Reads the file that the stability bench writes with wrdata: for each frequency, the node voltage
and probe current of the voltage-injection run (vx1, ii1) and of the current-injection run
(vx2, ii2), each as frequency, real, imaginary. Prints pm_deg and ugf_hz.
"""
import math
import os
import sys

import numpy as np


class LoopGainError(Exception):
    pass


def read_probe(path):
    if not os.path.isfile(path):
        raise LoopGainError(f"no probe data at {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 12:
                raise LoopGainError(f"{path}:{number}: {len(fields)} columns, expected 12")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise LoopGainError(f"{path}:{number}: not a number")
            if not all(math.isfinite(value) for value in values):
                raise LoopGainError(f"{path}:{number}: not finite")
            rows.append(values)
    if len(rows) < 2:
        raise LoopGainError(f"{path}: fewer than two frequencies")
    data = np.array(rows)
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise LoopGainError(f"{path}: frequencies not rising")
    vx1 = data[:, 1] + 1j * data[:, 2]
    ii1 = data[:, 4] + 1j * data[:, 5]
    vx2 = data[:, 7] + 1j * data[:, 8]
    ii2 = data[:, 10] + 1j * data[:, 11]
    return freq, vx1, ii1, vx2, ii2


def tian_loop_gain(vx1, ii1, vx2, ii2):
    """Return ratio; positive real at low frequency for a negative-feedback loop."""
    return -1.0 / (1.0 - 1.0 / (2.0 * (ii1 * vx2 - vx1 * ii2) + vx1 + ii2))


def margins(freq, gain):
    """Worst phase margin over every downward unity crossing, and the frequency of that crossing."""
    magnitude_db = 20.0 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    logf = np.log10(freq)
    worst = None
    for k in range(len(freq) - 1):
        if magnitude_db[k] >= 0.0 > magnitude_db[k + 1]:
            share = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
            crossing = logf[k] + share * (logf[k + 1] - logf[k])
            phase_at = phase[k] + share * (phase[k + 1] - phase[k])
            margin = 180.0 + phase_at
            if worst is None or margin < worst[0]:
                worst = (margin, 10.0 ** crossing)
    if worst is None:
        raise LoopGainError("the loop gain never falls through 0 dB")
    return worst


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "loopgain.dat")
    try:
        freq, vx1, ii1, vx2, ii2 = read_probe(path)
        pm_deg, ugf_hz = margins(freq, tian_loop_gain(vx1, ii1, vx2, ii2))
    except LoopGainError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {pm_deg:.3f}")
    print(f"ugf_hz = {ugf_hz:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
