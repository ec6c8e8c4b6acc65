# ---------------------------------------------------------------------------
# sweeps.py : tuning records of make tank and make kvco
# ---------------------------------------------------------------------------
"""Collects the points of the sweep benches into a CSV and a plot.

    python3 -m meas.sweeps tank CORNER SOURCE OUTPUT_STEM
    python3 -m meas.sweeps kvco CORNER MODE SOURCE OUTPUT_STEM
    python3 -m meas.sweeps length SOURCE [CORNER OUTPUT_STEM]
    python3 -m meas.sweeps settle CORNER WRDATA OUTPUT_STEM

SOURCE is the bench folder that signoff sim wrote (its runs are named
CORNER_PARAMETER_VALUE); OUTPUT_STEM gets .csv and .png.
"""

import glob
import os
import re
import sys

import numpy as np

from meas import figures, waveform
from meas.waveform import MeasureError

POINT = re.compile(r"([wn])_c(\d+)_v(\d\.\d\d)\.wrdata$")
TANK_VTUNES = (0.0, 0.6, 1.2)
KVCO_CODES = (0, 32, 63)


def collect(source, corner):
    """Frequency of every point under the runs of one corner, by (mode, code, vtune)."""
    runs = sorted(glob.glob(os.path.join(source, f"{corner}_*")))
    if not runs:
        raise MeasureError(f"no runs of corner {corner} under {source}")
    points = {}
    for run in runs:
        for path in sorted(glob.glob(os.path.join(run, "*.wrdata"))):
            match = POINT.search(os.path.basename(path))
            if not match:
                continue
            mode, code, vtune = match.group(1), int(match.group(2)), float(match.group(3))
            label = os.path.basename(path)[: -len(".wrdata")]
            points[(mode, code, vtune)] = figures.tank_frequency(run, label)
    return points


def require(points, keys):
    missing = [key for key in keys if key not in points]
    if missing:
        raise MeasureError(f"{len(missing)} points missing, first {missing[0]}")


def tank(corner, source, stem):
    points = collect(source, corner)
    require(points, [("w", code, v) for code in range(64) for v in TANK_VTUNES])
    with open(f"{stem}.csv", "w") as handle:
        handle.write(f"# make tank CORNER={corner}: wide mode, frequency in GHz, extracted core\n")
        handle.write("code,f_vtune_0v0,f_vtune_0v6,f_vtune_1v2\n")
        for code in range(64):
            values = [points[("w", code, v)] / 1e9 for v in TANK_VTUNES]
            handle.write(f"{code}," + ",".join(f"{value:.5f}" for value in values) + "\n")
    plot(stem, f"make tank CORNER={corner} (extracted core)", "bank code", "frequency (GHz)",
         [(f"Vtune {v:.1f} V", list(range(64)), [points[("w", c, v)] / 1e9 for c in range(64)])
          for v in TANK_VTUNES], band=True)


def kvco(corner, mode, source, stem):
    letter = {"wide": "w", "narrow": "n"}[mode]
    points = collect(source, corner)
    vtunes = [step / 10 for step in range(13)]
    require(points, [(letter, code, v) for code in KVCO_CODES for v in vtunes])
    curves = []
    with open(f"{stem}.csv", "w") as handle:
        handle.write(f"# make kvco MODE={mode} at {corner}: Kvco in MHz/V between 0.1 V steps, extracted core\n")
        handle.write("vtune_mid," + ",".join(f"kvco_code_{code}" for code in KVCO_CODES) + "\n")
        gains = {}
        for code in KVCO_CODES:
            values = [points[(letter, code, v)] for v in vtunes]
            gains[code] = [(b - a) / 0.1 / 1e6 for a, b in zip(values, values[1:])]
        middles = [v + 0.05 for v in vtunes[:-1]]
        for index, middle in enumerate(middles):
            handle.write(f"{middle:.2f}," + ",".join(f"{gains[c][index]:.2f}" for c in KVCO_CODES) + "\n")
        curves = [(f"code {code}", middles, gains[code]) for code in KVCO_CODES]
    plot(stem, f"make kvco MODE={mode} at {corner} (extracted core)", "Vtune (V)", "Kvco (MHz/V)", curves)


SHORT_POINT_NS = (10.0, 30.0)
LONG_POINT_NS = (50.0, 200.0)


def point_length(source, corner=None, record=None):
    """Frequency of each long point read as a CI point and as a settled one.

    source holds the points, or with corner the runs CORNER_* that hold them;
    record, if given, is the stem of a CSV of every point."""
    pattern = os.path.join(source, f"{corner}_*", "*.wrdata") if corner else \
        os.path.join(source, "*.wrdata")
    paths = sorted(glob.glob(pattern))
    if not paths:
        raise MeasureError(f"no points under {source}")
    errors = {}
    rows = []
    for path in paths:
        columns = waveform.read_wrdata(path)
        time = waveform.column(columns, "time")
        value = waveform.column(columns, "vd")
        if time[-1] < LONG_POINT_NS[1] * 1e-9 * 0.999:
            raise MeasureError(f"{path}: ends at {time[-1] * 1e9:.1f} ns")
        short = waveform.frequency(time, value, *(edge * 1e-9 for edge in SHORT_POINT_NS))
        long = waveform.frequency(time, value, *(edge * 1e-9 for edge in LONG_POINT_NS))
        label = os.path.basename(path)[: -len(".wrdata")]
        if label in errors:
            raise MeasureError(f"{path}: point {label} twice")
        errors[label] = 100.0 * (short - long) / long
        rows.append((label, short, long, errors[label]))
        print(f"{label}: {short / 1e9:.6f} GHz short, {long / 1e9:.6f} GHz long, "
              f"{errors[label]:+.4f} %")
    name, worst = waveform.worst({key: abs(value) for key, value in errors.items()}, "max")
    print(f"largest difference {worst:.4f} % at {name}")
    if record:
        with open(f"{record}.csv", "w") as handle:
            handle.write(f"# make length CORNER={corner}: 10 to 30 ns against 50 to 200 ns of one "
                         f"200 ns run, extracted core; {run_label()}\n")
            handle.write("point,short_ghz,settled_ghz,difference_pct\n")
            for label, short, long, error in rows:
                handle.write(f"{label},{short / 1e9:.6f},{long / 1e9:.6f},{error:+.4f}\n")
    return worst


# ---- node settling ------------------------------------------------------------
SETTLE_NODES = ("ct", "ref", "line0", "vbias", "sd_p", "ctrl_wide", "vpark_v")
SETTLE_TIMES_NS = (10.0, 30.0, 100.0, 300.0)
SETTLE_CYCLES = 8


def cycle_mean(time, value, rises, start):
    """Mean of value over whole carrier cycles from the first of the rising crossings after start."""
    rises = rises[rises >= start]
    if len(rises) < SETTLE_CYCLES + 1:
        raise MeasureError(f"{len(rises)} carrier cycles after {start * 1e9:.0f} ns, "
                           f"need {SETTLE_CYCLES + 1}")
    grid = np.linspace(rises[0], rises[SETTLE_CYCLES], 64 * SETTLE_CYCLES + 1)
    return float(np.mean(np.interp(grid[:-1], time, value)))


def node_settle(corner, path, record):
    """Level of each bias node, cycle-averaged, at fixed times and at the end of one run.

    The move after 10 ns is what a frequency point that starts reading at
    10 ns still sees; the move from the operating point is what the swing
    does to the node."""
    columns = waveform.read_wrdata(path)
    time = waveform.column(columns, "time")
    carrier = waveform.column(columns, "vd")
    last = time[-1] - 2 * SETTLE_CYCLES / waveform.frequency(time, carrier, time[-1] / 2)
    starts = [t * 1e-9 for t in SETTLE_TIMES_NS] + [last]
    if last <= starts[-2]:
        raise MeasureError(f"{path}: ends at {time[-1] * 1e9:.1f} ns, before the last read")
    rises = waveform.crossings(time, carrier, 0.0, "rise")
    rows = []
    for node in SETTLE_NODES:
        value = waveform.column(columns, node)
        levels = [cycle_mean(time, value, rises, start) for start in starts]
        rows.append((node, float(value[0]), levels))
        print(f"{node}: {value[0]:.4f} V at the operating point, {levels[0]:.4f} V at 10 ns, "
              f"{levels[-1]:.4f} V at the end, {1e3 * (levels[-1] - levels[0]):+.1f} mV after 10 ns")
    with open(f"{record}.csv", "w") as handle:
        handle.write(f"# node_settle at {corner}: cycle means over {SETTLE_CYCLES} carrier cycles "
                     f"from each time, extracted core, code 16, Vtune 0.6 V, wide mode; "
                     f"{run_label()}\n")
        times = ",".join(f"v_{t:g}ns" for t in SETTLE_TIMES_NS)
        handle.write(f"node,v_op,{times},v_end,move_after_10ns_mv,move_from_op_mv\n")
        for node, operating, levels in rows:
            values = ",".join(f"{level:.4f}" for level in levels)
            handle.write(f"{node},{operating:.4f},{values},{1e3 * (levels[-1] - levels[0]):+.1f},"
                         f"{1e3 * (levels[-1] - operating):+.1f}\n")
    return {node: levels[-1] - levels[0] for node, _, levels in rows}


def run_label():
    """Commit of the tree that made a record, and the day."""
    import datetime
    import subprocess
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "unknown commit", ""
    suffix = " with uncommitted changes" if dirty else ""
    return f"run of {datetime.date.today().isoformat()} at {commit}{suffix}"


def plot(stem, title, xlabel, ylabel, curves, band=False):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=80)
    for label, xs, ys in curves:
        axes.plot(xs, ys, marker=".", label=label)
    if band:
        axes.axhspan(1.472, 1.704, color="0.9", label="required band")
    axes.set_title(title)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.4)
    axes.legend()
    figure.tight_layout()
    figure.savefig(f"{stem}.png")
    pyplot.close(figure)


def main(argv):
    try:
        if len(argv) == 5 and argv[1] == "tank":
            tank(argv[2], argv[3], argv[4])
        elif len(argv) == 6 and argv[1] == "kvco" and argv[3] in ("wide", "narrow"):
            kvco(argv[2], argv[3], argv[4], argv[5])
        elif len(argv) == 3 and argv[1] == "length":
            point_length(argv[2])
        elif len(argv) == 5 and argv[1] == "length":
            point_length(argv[2], argv[3], argv[4])
        elif len(argv) == 5 and argv[1] == "settle":
            node_settle(argv[2], argv[3], argv[4])
        else:
            print(__doc__.strip(), file=sys.stderr)
            return 2
    except MeasureError as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
