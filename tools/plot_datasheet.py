# Datasheet curves of REBOS
# Usage: /usr/bin/python3 tools/plot_datasheet.py [RUN] [--sheet DIR] [--from BENCH=DIR] [--corner tt] [--doc doc]
#
# RUN is the spec folder of a sign-off run (default build/signoff/rebos/spec), where the benches psrr,
# loadstep, rail and offset left their run folders; --sheet is the parent of the `signoff sim --out`
# folders of the datasheet benches vout_temp and vout_load (default build/sheet, as `make datasheet`
# writes them). --from psrr=build/sheet/psrr/spec takes one bench from another spec folder. Every file is
# read before any picture is drawn: a missing or unreadable file stops the script with a message and
# exit status 1, and no picture is written. The reading needs no matplotlib (tests/test_plot_datasheet.py).
import argparse
import csv
import math
import os
import re
import sys
import tomllib

LIMITS = "signoff/rebos.limits.toml"
NETLISTS = "schematic, bg_core and ea_input extracted"
SIZE = (6.0, 4.0)
DPI = 100
CODES = (32, 48, 63)  # the codes of vout_temp, --at code=32,48,63 in make datasheet


class DataError(Exception):
    """A file that a curve needs is missing or unreadable."""


# ---- reading ----

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of lists of floats: the scale under "scale", then each of names. Raises DataError
    when the file is missing, a name is absent, a value is not a finite number, or there are fewer
    than two rows."""
    if not os.path.isfile(path):
        raise DataError("%s: missing" % path)
    try:
        with open(path) as f:
            lines = [line.split() for line in f if line.strip()]
    except (OSError, UnicodeDecodeError) as err:
        raise DataError("%s: unreadable (%s)" % (path, err))
    if len(lines) < 3:
        raise DataError("%s: fewer than two rows of data" % path)
    header = lines[0]
    for name in names:
        if name not in header:
            raise DataError("%s: no column %s (columns: %s)" % (path, name, " ".join(header)))
    columns = {"scale": []}
    columns.update({name: [] for name in names})
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise DataError("%s, line %d: %d values under %d names" % (path, number, len(row), len(header)))
        try:
            values = [float(v) for v in row]
        except ValueError:
            raise DataError("%s, line %d: not a number: %s" % (path, number, " ".join(row)))
        if not all(math.isfinite(v) for v in values):
            raise DataError("%s, line %d: not finite: %s" % (path, number, " ".join(row)))
        columns["scale"].append(values[0])
        for name in names:
            columns[name].append(values[header.index(name)])
    return columns


def read_printed(path, name):
    """Values printed as 'name = number' in a run's log, in order."""
    if not os.path.isfile(path):
        raise DataError("%s: missing" % path)
    pattern = re.compile(r"^%s\s*=\s*(\S+)\s*$" % re.escape(name))
    values = []
    with open(path, errors="replace") as f:
        for line in f:
            match = pattern.match(line)
            if match:
                try:
                    values.append(float(match.group(1)))
                except ValueError:
                    raise DataError("%s: %s is not a number: %s" % (path, name, match.group(1)))
    if not values:
        raise DataError("%s: prints no %s" % (path, name))
    return values


def read_offsets(spec, corners):
    """Offset before and after calibration, one value a sample, at each corner.

    Before: vos_raw_mv (signed, the enable with SKIP at code 32) from the offset bench's log of each
    sample, SPEC/offset/CORNER_sample_N/run.log. After: the row vos_residual (|V(a) - V(b)| after the
    calibrated enable) from SPEC/values.csv. Returns {corner: [(sample, before_mv, after_mv), ...]}."""
    path = os.path.join(spec, "values.csv")
    if not os.path.isfile(path):
        raise DataError("%s: missing" % path)
    after = {}
    with open(path, newline="") as f:
        try:
            for row in csv.DictReader(f):
                if row.get("row") != "vos_residual":
                    continue
                match = re.match(r"^(\S+) sample (\d+)$", row.get("where") or "")
                if not match:
                    raise DataError("%s: vos_residual at an unknown place: %s" % (path, row.get("where")))
                value = float(row["value"])
                if not math.isfinite(value):
                    raise DataError("%s: vos_residual not finite at %s" % (path, row["where"]))
                after[(match.group(1), int(match.group(2)))] = value
        except (ValueError, KeyError, TypeError, csv.Error) as err:
            raise DataError("%s: unreadable (%s)" % (path, err))
    found = {}
    for corner in corners:
        samples = sorted(s for (c, s) in after if c == corner)
        if not samples:
            raise DataError("%s: no vos_residual samples at %s" % (path, corner))
        points = []
        for sample in samples:
            log = os.path.join(spec, "offset", "%s_sample_%d" % (corner, sample), "run.log")
            before = read_printed(log, "vos_raw_mv")[-1]
            points.append((sample, before, after[(corner, sample)]))
        found[corner] = points
    return found


def read_corners(limits=LIMITS):
    """Names and conditions of the specification's corners, from the limits file."""
    try:
        with open(limits, "rb") as f:
            data = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise DataError("%s: unreadable (%s)" % (limits, err))
    corners = {}
    for corner in data.get("corner", []):
        words = ["%s, %g V, %g C" % (corner["process"], corner["vdd"], corner["temp"])]
        if "res" in corner:
            words.append("passives %s" % corner["res"])
        corners[corner["name"]] = ", ".join(words)
    if not corners:
        raise DataError("%s: no corners" % limits)
    return corners


def bench_file(folders, bench, corner, name):
    return os.path.join(folders[bench], bench, corner, name)


def code_file(spec, corner, code):
    """vout_temp.dat of the run at one code: signoff names the folder CORNER_code_32.0 (or _32)."""
    for name in ("%s_code_%d.0" % (corner, code), "%s_code_%d" % (corner, code)):
        path = os.path.join(spec, "vout_temp", name, "vout_temp.dat")
        if os.path.isfile(path):
            return path
    return path


def read_all(folders, corner, offset_corners):
    """Every curve's data; raises DataError at the first file that is missing or unreadable."""
    data = {}
    data["psrr"] = read_wrdata(bench_file(folders, "psrr", corner, "psrr.dat"), ["rej"])
    data["loadstep"] = read_wrdata(bench_file(folders, "loadstep", corner, "loadstep.dat"), ["v(vout)"])
    data["rail"] = read_wrdata(bench_file(folders, "rail", corner, "rail.dat"), ["vout", "done", "en"])
    data["vout_temp"] = {code: read_wrdata(code_file(folders["vout_temp"], corner, code), ["vout"])
                         for code in CODES}
    data["vout_load"] = read_wrdata(bench_file(folders, "vout_load", corner, "vout_load.dat"), ["vout"])
    data["offset"] = read_offsets(folders["offset"], offset_corners)
    return data


# ---- drawing ----

def draw(data, corner, corners, doc):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    where = "%s corner (%s)" % (corner, corners[corner])
    written = []

    def figure():
        fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
        ax.grid(True, color="0.85", linewidth=0.6)
        return fig, ax

    def save(fig, name, title):
        fig.suptitle(title, fontsize=9)
        fig.tight_layout()
        path = os.path.join(doc, name)
        fig.savefig(path, dpi=DPI, metadata={"Comment": "Generated by tools/plot_datasheet.py; not edited by hand"})
        plt.close(fig)
        written.append(path)

    # VOUT against temperature at three codes
    fig, ax = figure()
    for code in CODES:
        d = data["vout_temp"][code]
        ax.plot(d["scale"], d["vout"], marker="o", markersize=3, label="code %d" % code)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VOUT (V)")
    ax.legend(fontsize=8, loc="center", bbox_to_anchor=(0.5, 0.25), ncol=3)  # between codes 32 and 48
    save(fig, "datasheet_vout_temp.png",
         "VOUT against temperature at fixed trim codes, 1 mA, %s process and supply\n%s" % (corner, NETLISTS))

    # VOUT against load
    d = data["vout_load"]
    fig, ax = figure()
    ax.plot(d["scale"], d["vout"])
    ax.set_xlabel("load current (mA)")
    ax.set_ylabel("VOUT (V)")
    ax.ticklabel_format(axis="y", useOffset=False)
    save(fig, "datasheet_vout_load.png", "VOUT against load at code 32, %s\n%s" % (where, NETLISTS))

    # PSRR against frequency
    d = data["psrr"]
    fig, ax = figure()
    ax.semilogx(d["scale"], d["rej"])
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("rejection of VDD33 (dB)")
    save(fig, "datasheet_psrr.png", "PSRR against frequency, 1 mA, 50 pF, code 32, %s\n%s" % (where, NETLISTS))

    # load step: the two edges
    d = data["loadstep"]
    fig, axes = plt.subplots(1, 2, sharey=True, figsize=SIZE, dpi=DPI)
    for ax, start, label in ((axes[0], 10.0, "1 to 10 mA at 10 us"), (axes[1], 30.0, "10 to 1 mA at 30 us")):
        shown = [(t * 1e6, v) for t, v in zip(d["scale"], d["v(vout)"]) if start - 0.5 <= t * 1e6 <= start + 2.5]
        ax.plot([t for t, _ in shown], [v for _, v in shown])
        ax.set_xlabel("time (us); %s" % label, fontsize=8)
        ax.grid(True, color="0.85", linewidth=0.6)
    axes[0].set_ylabel("VOUT (V), 100 ns edges")
    axes[0].ticklabel_format(axis="y", useOffset=False)
    save(fig, "datasheet_loadstep.png", "Load step 1 to 10 mA and back, 50 pF, code 32, %s\n%s" % (where, NETLISTS))

    # start-up with DONE
    d = data["rail"]
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI,
                                      gridspec_kw={"height_ratios": [3, 1]})
    time_us = [t * 1e6 for t in d["scale"]]
    top.plot(time_us, d["vout"], label="VOUT")
    top.set_ylabel("VOUT (V)")
    top.grid(True, color="0.85", linewidth=0.6)
    bottom.plot(time_us, d["en"], label="EN", color="0.5")
    bottom.plot(time_us, d["done"], label="DONE", color="C3")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us); VDD33 ramps 0 to 10 us, EN at 1 us; load 1 mA, then 0, 0.1, 10 mA from 115 us")
    bottom.xaxis.label.set_size(8)
    bottom.legend(fontsize=7, loc="center right")
    bottom.grid(True, color="0.85", linewidth=0.6)
    save(fig, "datasheet_startup.png", "Start-up: power-up, calibration, regulation, %s\n%s, logic in Icarus" % (where, NETLISTS))

    # offset before and after calibration
    d = data["offset"]
    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    names = list(d)
    for number, name in enumerate(names):
        points = d[name]
        x = [number + (s - 1) / (2.0 * len(points)) - 0.25 for s, _, _ in points]
        left.plot(x, [b for _, b, _ in points], "o", markersize=3, color="C%d" % number)
        right.plot(x, [a for _, _, a in points], "o", markersize=3, color="C%d" % number)
    right.axhline(0.6, color="C3", linewidth=0.8, linestyle="--")
    right.text(len(names) - 0.6, 0.58, "limit 0.6 mV", ha="right", va="top", fontsize=7, color="C3")
    for ax, label in ((left, "before: SKIP, code 32, mV"), (right, "after calibration: |V(a) - V(b)|, mV")):
        ax.set_xlim(-0.5, len(names) - 0.5)
        ax.set_xticks(range(len(names)))
        ax.set_xticklabels(names, fontsize=7)
        ax.set_ylabel(label, fontsize=8)
        ax.grid(True, color="0.85", linewidth=0.6)
    right.set_ylim(0, 0.7)
    save(fig, "datasheet_offset.png",
         "Amplifier offset, one point a mismatch sample and corner (%d samples a corner)\n%s" % (len(d[names[0]]), NETLISTS))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from the benches' run folders.")
    parser.add_argument("run", nargs="?", default="build/signoff/rebos/spec",
                        help="spec folder of the run of psrr, loadstep, rail and offset")
    parser.add_argument("--sheet", default="build/sheet", help="parent of the vout_temp and vout_load folders")
    parser.add_argument("--from", dest="sources", action="append", default=[], metavar="BENCH=DIR",
                        help="take one bench from another spec folder")
    parser.add_argument("--corner", default="tt", help="corner of the curves (default tt)")
    parser.add_argument("--doc", default="doc", help="folder of the pictures")
    args = parser.parse_args(argv)

    folders = {bench: args.run for bench in ("psrr", "loadstep", "rail", "offset")}
    for bench in ("vout_temp", "vout_load"):
        folders[bench] = os.path.join(args.sheet, bench, "spec")
    try:
        for source in args.sources:
            bench, _, folder = source.partition("=")
            if bench not in folders or not folder:
                raise DataError("--from %s: give BENCH=DIR with BENCH one of %s" % (source, " ".join(folders)))
            folders[bench] = folder
        corners = read_corners()
        if args.corner not in corners:
            raise DataError("corner %s is not in %s" % (args.corner, LIMITS))
        data = read_all(folders, args.corner, list(corners))
    except DataError as err:
        print("plot_datasheet: %s; no picture written" % err, file=sys.stderr)
        return 1
    for path in draw(data, args.corner, corners, args.doc):
        print("wrote %s (%d bytes)" % (path, os.path.getsize(path)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
