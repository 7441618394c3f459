"""Tests of the model check bench's reading and figures (benches/model_check.py)."""
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import model_check as mc  # noqa: E402

# VOUT - 1.2 V in mV, as the deck prints it (tt figures)
LOG = """
No. of Data Rows : 1
vdd_lo_c32_mv = 1.08
vdd_hi_c32_mv = 1.16
c32_mv = 1.12
c0_mv = -116.04
c0_3us_mv = -116.03
c8_mv = -86.02
c8_3us_mv = -86.02
c56_mv = 85.51
c56_3us_mv = 85.56
c63_mv = 109.79
c63_3us_mv = 109.79
cold_c32_mv = 0.75
cold_c0_mv = -119.09
cold_c0_3us_mv = -119.1
hot_c32_mv = -2.02
hot_c0_mv = -119.61
hot_c0_3us_mv = -119.62
"""


class TransistorFigures(unittest.TestCase):
    def test_known_answer(self):
        vout, settle = mc.transistor_figures(LOG)
        self.assertAlmostEqual(vout["c0_mv"], 1.08396, places=9)
        self.assertAlmostEqual(vout["c63_mv"], 1.30979, places=9)
        self.assertAlmostEqual(vout["hot_c32_mv"], 1.19798, places=9)
        self.assertEqual(sorted(vout), sorted(mc.POINTS))
        # c56 moved 0.05 mV in its last 3 us, the most of any code
        self.assertAlmostEqual(settle, 50.0, places=6)

    def test_missing(self):
        text = LOG.replace("c8_mv = -86.02\n", "")
        with self.assertRaises(ValueError):
            mc.transistor_figures(text)
        text = LOG.replace("hot_c0_3us_mv = -119.62\n", "")
        with self.assertRaises(ValueError):
            mc.transistor_figures(text)

    def test_garbled(self):
        for bad in ("nan", "", "1.2.3", "-116.04mV"):
            with self.assertRaises(ValueError, msg=bad):
                mc.transistor_figures(LOG.replace("c0_mv = -116.04", f"c0_mv = {bad}"))

    def test_rail_off(self):
        # VOUT at 0 V: the rail held off is no figure of the model's law
        with self.assertRaises(ValueError):
            mc.transistor_figures(LOG.replace("cold_c0_mv = -119.09", "cold_c0_mv = -1200"))


class Groups(unittest.TestCase):
    def test_every_figure_in_one_group(self):
        figures = sum((list(figs) for _, figs in mc.GROUPS.values()), [])
        self.assertEqual(sorted(figures), sorted(mc.FIGURES))
        for deck, _ in mc.GROUPS.values():
            self.assertTrue(os.path.isfile(os.path.join(HERE, "..", "benches", deck)), msg=deck)

    def test_codes_alone(self):
        # the code run's log holds the stepped codes and no temperature or supply point
        codes = list(mc.FIGURES["codes_mv"])
        text = "".join(line + "\n" for line in LOG.splitlines()
                       if line.startswith(("c0", "c8", "c56", "c63", "c32")))
        vout, settle = mc.transistor_figures(text, codes)
        self.assertEqual(sorted(vout), sorted(codes))
        self.assertAlmostEqual(vout["c56_mv"], 1.28551, places=9)
        self.assertAlmostEqual(settle, 50.0, places=6)
        with self.assertRaises(ValueError):
            mc.transistor_figures(text.replace("c63_3us_mv = 109.79\n", ""), codes)

    def test_conditions_settle_on_their_own_codes(self):
        names = mc.FIGURES["temps_mv"] + mc.FIGURES["supply_mv"]
        text = LOG.replace("c56_3us_mv = 85.56", "c56_3us_mv = 95.56")
        vout, settle = mc.transistor_figures(text, names)
        self.assertEqual(sorted(vout), sorted(names))
        # c56 is not a point of this group, so its 10 mV move is not counted
        self.assertAlmostEqual(settle, 10.0, places=6)


class Settle(unittest.TestCase):
    def figures(self, moves):
        mv = {}
        for name, end in mc.SETTLED.items():
            mv[name] = 10.0
            mv[end] = 10.0 + moves.get(name, 0.0)
        return mv

    def test_worst_either_order(self):
        # 0.03 mV down at c0 against 0.07 mV up at c63, and the reverse
        self.assertAlmostEqual(mc.settle_uv(self.figures({"c0_mv": -0.03, "c63_mv": 0.07})), 70.0)
        self.assertAlmostEqual(mc.settle_uv(self.figures({"c0_mv": -0.07, "c63_mv": 0.03})), 70.0)

    def test_every_stepped_code_counts(self):
        for name in mc.SETTLED:
            self.assertAlmostEqual(mc.settle_uv(self.figures({name: 0.2})), 200.0, msg=name)


class Worst(unittest.TestCase):
    def test_known_answer(self):
        trans = {"a": 1.2000, "b": 1.1000}
        mod = {"a": 1.2010, "b": 1.0980}
        self.assertAlmostEqual(mc.worst_mv(trans, mod, ["a", "b"]), 2.0)
        self.assertAlmostEqual(mc.worst_mv(trans, mod, ["b", "a"]), 2.0)
        self.assertAlmostEqual(mc.worst_mv(trans, mod, ["a"]), 1.0)
        # the model low by 3 mV at one point and high by 1 mV at the other
        self.assertAlmostEqual(mc.worst_mv({"a": 1.2, "b": 1.2}, {"a": 1.197, "b": 1.201}, ["a", "b"]), 3.0)
        self.assertAlmostEqual(mc.worst_mv({"a": 1.2, "b": 1.2}, {"a": 1.201, "b": 1.197}, ["a", "b"]), 3.0)

    def test_rows_hold_their_points(self):
        self.assertEqual(sorted(sum(mc.FIGURES.values(), [])), sorted(mc.POINTS))
        for name in mc.FIGURES["codes_mv"]:
            self.assertEqual(mc.POINTS[name][1:], (None, None), msg=name)
        for name in mc.FIGURES["temps_mv"]:
            self.assertIn(mc.POINTS[name][1], (-40.0, 125.0), msg=name)
        for name in mc.FIGURES["supply_mv"]:
            self.assertEqual(mc.POINTS[name][0], 32, msg=name)


class RunFailures(unittest.TestCase):
    def test_clean(self):
        self.assertEqual(mc.run_failures("Note: Dynamic gmin stepping completed\n", 0), [])

    def test_marks(self):
        self.assertTrue(mc.run_failures("doAnalyses: TRAN:  Timestep too small; time = 1e-06\n", 0))
        self.assertTrue(mc.run_failures("Note: Transient op started\n", 0))
        self.assertTrue(mc.run_failures("tran simulation(s) aborted\n", 0))
        self.assertTrue(mc.run_failures("", 1))


if __name__ == "__main__":
    unittest.main()
