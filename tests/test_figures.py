"""Tests of the figures read out of logs (benches/figures.py) and the model bench's use of them."""
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import figures  # noqa: E402
import model_bench  # noqa: E402

NGSPICE_LOG = """
No. of Data Rows : 3516
vout_1m             =  1.201373e+00
vout_1m_v = 1.20137
vout_0m_v = 1.2021
vout_10m_v = 1.19955
b5                  =  1.080000e+00
code = 33
"""


class ReadFigure(unittest.TestCase):
    def test_known_values(self):
        self.assertAlmostEqual(figures.read_figure(NGSPICE_LOG, "vout_1m_v"), 1.20137)
        self.assertAlmostEqual(figures.read_figure(NGSPICE_LOG, "vout_1m"), 1.201373)
        self.assertEqual(figures.read_code(NGSPICE_LOG), 33)

    def test_last_line_wins(self):
        self.assertEqual(figures.read_figure("x = 1\nx = 2\n", "x"), 2.0)

    def test_name_is_whole(self):
        # vout_1m must not be read from vout_1m_v, nor the reverse
        with self.assertRaises(ValueError):
            figures.read_figure("vout_1m_v = 1.2\n", "vout_1m")

    def test_missing(self):
        with self.assertRaises(ValueError):
            figures.read_figure(NGSPICE_LOG, "err_mv")
        with self.assertRaises(ValueError):
            figures.read_code("")

    def test_garbled(self):
        for text in ("code = nan\n", "code = 3x\n", "code = \n", "code = inf\n", "code = 1.2.3\n"):
            with self.assertRaises(ValueError, msg=text):
                figures.read_code(text)

    def test_code_range(self):
        for text in ("code = 64\n", "code = -1\n", "code = 31.5\n"):
            with self.assertRaises(ValueError, msg=text):
                figures.read_code(text)

    def test_several(self):
        got = figures.read_figures(NGSPICE_LOG, ["vout_0m_v", "vout_10m_v"])
        self.assertEqual(got, {"vout_0m_v": 1.2021, "vout_10m_v": 1.19955})
        with self.assertRaises(ValueError):
            figures.read_figures(NGSPICE_LOG, ["vout_0m_v", "vout_5m_v"])


TRANSISTORS_LOG = """
vout_1m_v = 1.20109
vout_0m_v = 1.20112
vout_10m_v = 1.20103
done = 1
code = 32
"""
MODEL_LOG = """code = 32
lsb_mv = 0.33279
vout_1m_v = 1.2016292
vout_0m_v = 1.2016566
vout_10m_v = 1.2015819
"""


class ModelBench(unittest.TestCase):
    def test_known_answer(self):
        code, trans = model_bench.transistor_figures(TRANSISTORS_LOG)
        mod = figures.read_figures(MODEL_LOG, model_bench.LOADS)
        self.assertEqual(code, 32)
        self.assertAlmostEqual(model_bench.err_mv(trans, mod), 0.5519, places=4)

    def test_done_low(self):
        with self.assertRaises(ValueError):
            model_bench.transistor_figures(TRANSISTORS_LOG.replace("done = 1", "done = 0"))

    def test_missing_load(self):
        with self.assertRaises(ValueError):
            model_bench.transistor_figures(TRANSISTORS_LOG.replace("vout_10m_v = 1.20103\n", ""))

    def test_garbled_code(self):
        with self.assertRaises(ValueError):
            model_bench.transistor_figures(TRANSISTORS_LOG.replace("code = 32", "code = 3 2"))


if __name__ == "__main__":
    unittest.main()
