"""Tests of the loop-gain measurement (benches/loopgain.py)."""
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import loopgain  # noqa: E402


def two_pole(freq, dc_gain, pole1, pole2):
    s = 1j * freq
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def analytic_margin(dc_gain, pole1, pole2):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, dc_gain, pole1, pole2)) > 1:
            low = middle
        else:
            high = middle
    crossing = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2)), crossing


class KnownLoop(unittest.TestCase):
    def test_ngspice_probe_on_two_pole_loop(self):
        # same probe and formula as the stability bench, on a loop with a known answer
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not installed")
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(HERE, "cases", "tian_loop.sp"), folder)
            run = subprocess.run(["ngspice", "-b", "tian_loop.sp"], cwd=folder,
                                 capture_output=True, text=True, timeout=120)
            self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
            freq, vx1, ii1, vx2, ii2 = loopgain.read_probe(os.path.join(folder, "loopgain.dat"))
        margin, ugf = loopgain.margins(freq, loopgain.tian_loop_gain(vx1, ii1, vx2, ii2))
        expected_margin, expected_ugf = analytic_margin(100, 1e3, 1e6)
        self.assertAlmostEqual(margin, expected_margin, delta=0.1)
        self.assertLess(abs(ugf / expected_ugf - 1), 0.005)

    def test_margin_of_analytic_gain(self):
        freq = np.logspace(0, 9, 901)
        margin, ugf = loopgain.margins(freq, two_pole(freq, 1000, 1e3, 2e6))
        expected_margin, expected_ugf = analytic_margin(1000, 1e3, 2e6)
        self.assertAlmostEqual(margin, expected_margin, delta=0.1)
        self.assertLess(abs(ugf / expected_ugf - 1), 0.01)

    def test_twice_the_gain_moves_the_crossing(self):
        freq = np.logspace(0, 9, 901)
        _, ugf1 = loopgain.margins(freq, two_pole(freq, 1000, 1e3, 1e8))
        _, ugf2 = loopgain.margins(freq, two_pole(freq, 2000, 1e3, 1e8))
        self.assertAlmostEqual(ugf2 / ugf1, 2.0, delta=0.05)

    def test_inverted_loop_is_not_a_good_margin(self):
        # positive feedback: the same magnitude with the sign swapped gives a margin near 0 or 180 off
        freq = np.logspace(0, 9, 901)
        good, _ = loopgain.margins(freq, two_pole(freq, 1000, 1e3, 2e6))
        swapped, _ = loopgain.margins(freq, -two_pole(freq, 1000, 1e3, 2e6))
        self.assertGreater(abs(swapped - good), 90)


class WorstCrossing(unittest.TestCase):
    def gain_with_two_crossings(self, first_margin, second_margin):
        # magnitude falls through 0 dB at 1 kHz, rises, and falls again at 1 MHz
        freq = np.logspace(1, 8, 701)
        magnitude = np.where(freq < 1e3, 10.0, np.where(freq < 3e4, 0.5, np.where(freq < 1e6, 5.0, 0.2)))
        phase = np.where(freq < 1e5, first_margin - 180.0, second_margin - 180.0)
        return freq, magnitude * np.exp(1j * np.radians(phase))

    def test_worst_is_taken_in_either_order(self):
        freq, gain = self.gain_with_two_crossings(70.0, 40.0)
        self.assertAlmostEqual(loopgain.margins(freq, gain)[0], 40.0, delta=1e-6)
        freq, gain = self.gain_with_two_crossings(40.0, 70.0)
        self.assertAlmostEqual(loopgain.margins(freq, gain)[0], 40.0, delta=1e-6)

    def test_no_crossing_fails(self):
        freq = np.logspace(0, 3, 31)
        with self.assertRaises(loopgain.LoopGainError):
            loopgain.margins(freq, two_pole(freq, 1000, 1e9, 1e10))


class BadInput(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_missing_file(self):
        with self.assertRaises(loopgain.LoopGainError):
            loopgain.read_probe("/nonexistent/loopgain.dat")

    def test_garbled_line(self):
        good = " ".join(["1e3"] + ["0.5"] * 11)
        path = self.write(good + "\n" + good.replace("0.5", "x", 1) + "\n")
        with self.assertRaises(loopgain.LoopGainError):
            loopgain.read_probe(path)

    def test_short_line(self):
        path = self.write("1e3 0.5 0.5\n2e3 0.5 0.5\n")
        with self.assertRaises(loopgain.LoopGainError):
            loopgain.read_probe(path)

    def test_main_fails_without_data(self):
        self.assertEqual(loopgain.main(["loopgain.py", "/nonexistent/loopgain.dat"]), 1)


if __name__ == "__main__":
    unittest.main()
