"""Tests of the datasheet script's reading (tools/plot_datasheet.py); no matplotlib needed."""
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import plot_datasheet as pd  # noqa: E402

WRDATA = """ frequency         rej
 1.0000000000e+00  7.8422491371e+01
 1.0000000000e+01  7.8400000000e+01
 1.0000000000e+05  3.5159210000e+01
"""

LOG = """Note: Simulation executed from .control section
vos_raw_mv = 0.906181
vos_res_mv = 0.0547969
"""


class Base(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp(prefix="plot_datasheet_")

    def tearDown(self):
        shutil.rmtree(self.dir)

    def write(self, name, text):
        path = os.path.join(self.dir, name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as f:
            f.write(text)
        return path


class ReadWrdata(Base):
    def test_known_file(self):
        path = self.write("psrr.dat", WRDATA)
        columns = pd.read_wrdata(path, ["rej"])
        self.assertEqual(columns["scale"], [1.0, 10.0, 1e5])
        self.assertEqual(columns["rej"], [78.422491371, 78.4, 35.15921])

    def test_missing_file(self):
        with self.assertRaisesRegex(pd.DataError, "missing"):
            pd.read_wrdata(os.path.join(self.dir, "none.dat"), ["rej"])

    def test_missing_column(self):
        path = self.write("psrr.dat", WRDATA)
        with self.assertRaisesRegex(pd.DataError, "no column v\\(vout\\)"):
            pd.read_wrdata(path, ["v(vout)"])

    def test_garbled_value(self):
        path = self.write("psrr.dat", WRDATA.replace("7.8400000000e+01", "7.84O0e+01"))
        with self.assertRaisesRegex(pd.DataError, "line 3: not a number"):
            pd.read_wrdata(path, ["rej"])

    def test_short_row(self):
        path = self.write("psrr.dat", WRDATA + " 1.0e+06\n")
        with self.assertRaisesRegex(pd.DataError, "1 values under 2 names"):
            pd.read_wrdata(path, ["rej"])

    def test_not_finite(self):
        path = self.write("psrr.dat", WRDATA.replace("3.5159210000e+01", "nan"))
        with self.assertRaisesRegex(pd.DataError, "not finite"):
            pd.read_wrdata(path, ["rej"])

    def test_empty(self):
        path = self.write("psrr.dat", " frequency rej\n")
        with self.assertRaisesRegex(pd.DataError, "fewer than two rows"):
            pd.read_wrdata(path, ["rej"])


class ReadOffsets(Base):
    def spec(self, samples=2):
        rows = ["row,where,value,unit,netlist"]
        for s in range(1, samples + 1):
            rows.append("vos_residual,tt sample %d,0.0%d,mV,schematic" % (s, s))
            self.write("offset/tt_sample_%d/run.log" % s, LOG.replace("0.906181", "-1.5%d" % s))
        rows.append('vos_before,"tt, sigma of %d samples",1.37,mV,schematic' % samples)
        self.write("values.csv", "\n".join(rows) + "\n")

    def test_known_folder(self):
        self.spec()
        self.assertEqual(pd.read_offsets(self.dir, ["tt"]), {"tt": [(1, -1.51, 0.01), (2, -1.52, 0.02)]})

    def test_missing_corner(self):
        self.spec()
        with self.assertRaisesRegex(pd.DataError, "no vos_residual samples at slow_cold"):
            pd.read_offsets(self.dir, ["tt", "slow_cold"])

    def test_missing_log(self):
        self.spec()
        os.remove(os.path.join(self.dir, "offset", "tt_sample_2", "run.log"))
        with self.assertRaisesRegex(pd.DataError, "missing"):
            pd.read_offsets(self.dir, ["tt"])

    def test_log_without_figure(self):
        self.spec()
        self.write("offset/tt_sample_1/run.log", "ngspice stopped\n")
        with self.assertRaisesRegex(pd.DataError, "prints no vos_raw_mv"):
            pd.read_offsets(self.dir, ["tt"])

    def test_garbled_csv(self):
        self.spec()
        self.write("values.csv", "row,where,value,unit,netlist\nvos_residual,tt sample 1,zero,mV,schematic\n")
        with self.assertRaisesRegex(pd.DataError, "unreadable"):
            pd.read_offsets(self.dir, ["tt"])


class Script(Base):
    def test_missing_run_writes_nothing(self):
        doc = os.path.join(self.dir, "doc")
        os.makedirs(doc)
        status = pd.main([os.path.join(self.dir, "none"), "--sheet", self.dir, "--doc", doc])
        self.assertEqual(status, 1)
        self.assertEqual(os.listdir(doc), [])

    def test_reading_needs_no_matplotlib(self):
        self.assertNotIn("matplotlib", sys.modules)


if __name__ == "__main__":
    unittest.main()
