"""REBOS calibration logic: figures of the flow's own reports

Prints, as "name = number":
  violations     routing DRC errors, antenna nets, and slew, capacitance and fanout violations
  slack_slow_ns  worst of setup and hold slack at the slow corner
  slack_fast_ns  the same at the fast corner
  area_um2       standard-cell area of the logic (fillers and taps aside)
  die_area_um2   the routed block's die, power ring included
Exits non-zero when a report is missing or cannot be read.
"""

import json
import math
import sys
from pathlib import Path

PLACE = ("ihp-sg13g2", "rebos_cal", "base")


class ReportError(Exception):
    pass


def _json(path):
    try:
        return json.loads(path.read_text())
    except OSError as err:
        raise ReportError(f"missing report {path}: {err.strerror}") from None
    except ValueError as err:
        raise ReportError(f"garbled report {path}: {err}") from None


def _number(metrics, key, path):
    try:
        value = float(metrics[key])
    except KeyError:
        raise ReportError(f"{path} has no {key}") from None
    except (TypeError, ValueError):
        raise ReportError(f"{path}: {key} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value}")
    return value


def corner_slack(path):
    """Worst setup and hold slack of each corner, from corner_slack.tcl's report."""
    try:
        text = path.read_text()
    except OSError as err:
        raise ReportError(f"missing report {path}: {err.strerror}") from None
    slack = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in ("setup", "hold"):
            raise ReportError(f"garbled line in {path}: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ReportError(f"garbled slack in {path}: {line!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"slack {value} in {path}: nothing timed")
        slack[(fields[0], fields[1])] = value
    return slack


def figures(work):
    """The flow's figures, from the work folder that ORFS wrote (WORK_HOME)."""
    work = Path(work)
    logs = work.joinpath("logs", *PLACE)
    reports = work.joinpath("reports", *PLACE)

    route_path = logs / "5_2_route.json"
    route = _json(route_path)
    final_path = logs / "6_report.json"
    final = _json(final_path)

    violations = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        violations += int(_number(route, key, route_path))
    for key in ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                "finish__timing__drv__max_fanout"):
        violations += int(_number(final, key, final_path))

    slack = corner_slack(reports / "6_corner_slack.rpt")
    out = {"violations": violations}
    for corner in ("slow", "fast"):
        try:
            out[f"slack_{corner}_ns"] = min(slack[(corner, "setup")], slack[(corner, "hold")])
        except KeyError:
            raise ReportError(f"no setup and hold slack for corner {corner}") from None
    out["area_um2"] = _number(final, "finish__design__instance__area__stdcell", final_path)
    out["die_area_um2"] = _number(final, "finish__design__die__area", final_path)
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: read_reports.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except ReportError as err:
        print(f"read_reports: {err}", file=sys.stderr)
        return 1
    print(f"violations = {result['violations']}")
    print(f"slack_slow_ns = {result['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {result['slack_fast_ns']:.4f}")
    print(f"area_um2 = {result['area_um2']:.1f}")
    print(f"die_area_um2 = {result['die_area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
