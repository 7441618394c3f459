# Tests of the project's own layout rules (tools/layout_rules.py), on tiny drawn layouts
import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import layout_rules  # noqa: E402

ACTIV, PSD, CONT, M2 = (1, 0), (14, 0), (6, 0), (10, 0)


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(path)


def nplus_and_tie(gap, contacted=True):
    """An N+ box, then a ptap box gap um to its right."""
    shapes = [(ACTIV, (0, 0, 1, 1)), (ACTIV, (1 + gap, 0, 2 + gap, 1)), (PSD, (0.9 + gap, -0.1, 2.1 + gap, 1.1))]
    if contacted:
        shapes.append((CONT, (1.42 + gap, 0.42, 1.58 + gap, 0.58)))
    return shapes


def wide_pair(space, run=2.0):
    """A 1 um wide Metal2 line and a thin one beside it over run um."""
    return [(M2, (0, 0, 5, 1)), (M2, (1, 1 + space, 1 + run, 1.2 + space))]


class LayoutRules(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.dir.cleanup()

    def rules(self, shapes):
        path = os.path.join(self.dir.name, "t.gds")
        write(path, shapes)
        return [rule for rule, _ in layout_rules.check(path)[1]]

    def test_tie_15um_passes(self):
        self.assertEqual(self.rules(nplus_and_tie(15.0)), [])

    def test_tie_25um_fails(self):
        self.assertEqual(self.rules(nplus_and_tie(25.0)), ["LU.b"])

    def test_uncontacted_tie_fails(self):
        self.assertEqual(self.rules(nplus_and_tie(5.0, contacted=False)), ["LU.b"])

    def test_wide_metal2_close_fails(self):
        self.assertEqual(self.rules(wide_pair(0.2)), ["M2.wide"])

    def test_wide_metal2_spaced_passes(self):
        self.assertEqual(self.rules(wide_pair(0.3)), [])

    def test_missing_file_fails(self):
        script = os.path.join(os.path.dirname(layout_rules.__file__), "layout_rules.py")
        run = subprocess.run([sys.executable, script, os.path.join(self.dir.name, "none.gds")],
                             capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)


if __name__ == "__main__":
    unittest.main()
