"""Reading of the flow's reports (flow/read_reports.py)

tests/cases/flow_reports holds a flow's reports cut down by hand to the keys read, with two DRC
errors, one antenna net, one fanout violation and a hold miss of 12.5 ps at the fast corner set in.
"""

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import read_reports  # noqa: E402

CASE = ROOT / "tests" / "cases" / "flow_reports"
LOGS = Path("logs", *read_reports.PLACE)
REPORTS = Path("reports", *read_reports.PLACE)


class KnownReports(unittest.TestCase):
    def test_figures(self):
        got = read_reports.figures(CASE)
        self.assertEqual(got["violations"], 4)
        self.assertAlmostEqual(got["slack_slow_ns"], 0.3756)
        self.assertAlmostEqual(got["slack_fast_ns"], -0.0125)
        self.assertAlmostEqual(got["area_um2"], 3329.42)
        self.assertAlmostEqual(got["die_area_um2"], 18156.2)

    def test_printed(self):
        from io import StringIO
        from contextlib import redirect_stdout
        out = StringIO()
        with redirect_stdout(out):
            self.assertEqual(read_reports.main(["read_reports.py", str(CASE)]), 0)
        lines = out.getvalue().splitlines()
        self.assertIn("violations = 4", lines)
        self.assertIn("slack_fast_ns = -0.0125", lines)


class BadReports(unittest.TestCase):
    def setUp(self):
        self.tmp = Path(tempfile.mkdtemp())
        self.work = self.tmp / "work"
        shutil.copytree(CASE, self.work)

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def fails(self):
        with self.assertRaises(read_reports.ReportError):
            read_reports.figures(self.work)
        self.assertEqual(read_reports.main(["read_reports.py", str(self.work)]), 1)

    def test_missing_slack_report(self):
        (self.work / REPORTS / "6_corner_slack.rpt").unlink()
        self.fails()

    def test_missing_route_report(self):
        (self.work / LOGS / "5_2_route.json").unlink()
        self.fails()

    def test_empty_folder(self):
        self.work = self.tmp / "empty"
        self.work.mkdir()
        self.fails()

    def test_truncated_json(self):
        path = self.work / LOGS / "6_report.json"
        path.write_text(path.read_text()[:200])
        self.fails()

    def test_missing_key(self):
        path = self.work / LOGS / "5_2_route.json"
        path.write_text('{"detailedroute__route__wirelength": 4672}')
        self.fails()

    def test_garbled_slack_line(self):
        path = self.work / REPORTS / "6_corner_slack.rpt"
        path.write_text("slow setup 99.6\nslow hold\nfast setup 99.8\nfast hold 0.1\n")
        self.fails()

    def test_corner_missing(self):
        path = self.work / REPORTS / "6_corner_slack.rpt"
        path.write_text("slow setup 99.6\nslow hold 0.4\n")
        self.fails()

    def test_untimed_corner(self):
        path = self.work / REPORTS / "6_corner_slack.rpt"
        path.write_text("slow setup 99.6\nslow hold 0.4\nfast setup inf\nfast hold inf\n")
        self.fails()


if __name__ == "__main__":
    unittest.main()
