"""Tests of the model's parameter fits (tools/characterise.py)."""
import math
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import characterise as ch  # noqa: E402


def vbe_law(t, t0, vbe0, eg, xti):
    return eg - (eg - vbe0) * t / t0 - (xti - 1) * ch.K_Q * t * math.log(t / t0)


class Fits(unittest.TestCase):
    def test_vbe_known_answer(self):
        t0 = 300.15
        pts = [(t, vbe_law(t, t0, 0.65, 1.12, 3.5)) for t in (233.15, 300.15, 398.15)]
        eg, xti = ch.fit_vbe(0.65, t0, pts)
        self.assertAlmostEqual(eg, 1.12, places=6)
        self.assertAlmostEqual(xti, 3.5, places=4)

    def test_vgs_known_answer(self):
        def law(i):
            return 0.84 + 0.09 * math.log((i + 0.4e-3) / (1e-3 + 0.4e-3))
        v1, slope, ifq = ch.fit_vgs(law(0.0), law(1e-3), law(10e-3))
        self.assertAlmostEqual(v1, 0.84, places=9)
        self.assertAlmostEqual(slope, 0.09, places=6)
        self.assertAlmostEqual(ifq / 0.4e-3, 1.0, places=5)

    def test_quadratic_known_answer(self):
        law = lambda t: 0.333 + 2e-5 * (t - 27) + 3e-7 * (t - 27) ** 2  # noqa: E731
        c0, c1, c2 = ch.fit_quadratic(125.0, [(t, law(t)) for t in (-40.0, 27.0, 125.0)])
        self.assertAlmostEqual(c0, law(125.0), places=12)
        self.assertAlmostEqual(c1, 2e-5 + 2 * 3e-7 * 98, places=12)
        self.assertAlmostEqual(c2, 3e-7, places=12)

    def test_offset_gain_known_answer(self):
        def law(x):
            return 10.6 * (x - 1.9 * x ** 2 + 40 * x ** 3 - 900 * x ** 4)
        dv = {x: law(x) for x in (-10e-3, -5e-3, 5e-3, 10e-3)}
        g, c2, c3, c4 = ch.fit_offset_gain(dv)
        self.assertAlmostEqual(g, 10.6, places=9)
        self.assertAlmostEqual(c2, -1.9, places=6)
        self.assertAlmostEqual(c3, 40.0, places=4)
        self.assertAlmostEqual(c4, -900.0, places=2)

    def test_offset_gain_sides(self):
        # the two sides of a - b taken the wrong way round read a negative gain
        dv = {x: 10.6 * x for x in (-10e-3, -5e-3, 5e-3, 10e-3)}
        swapped = {-x: v for x, v in dv.items()}
        with self.assertRaises(RuntimeError):
            ch.fit_offset_gain(swapped)

    def test_offset_gain_points(self):
        with self.assertRaises(RuntimeError):
            ch.fit_offset_gain({-10e-3: -0.1, 5e-3: 0.05, 10e-3: 0.1})
        with self.assertRaises(RuntimeError):
            ch.fit_offset_gain({-10e-3: -0.1, -4e-3: -0.04, 5e-3: 0.05, 10e-3: 0.1})

    def test_vgs_impossible(self):
        # VGS falling with current fits no follower
        with self.assertRaises(RuntimeError):
            ch.fit_vgs(0.9, 0.85, 0.8)


if __name__ == "__main__":
    unittest.main()
