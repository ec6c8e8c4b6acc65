# ---------------------------------------------------------------------------
# pushing.py : supply pushing from the coverage runs
# ---------------------------------------------------------------------------
"""Frequency change per volt of supply, from the figures that the coverage
bench printed at 1.14 and 1.26 V for the same corner and temperature.

    python3 -m meas.pushing COVERAGE_FOLDER
"""

import glob
import os
import re
import sys

from meas.waveform import MeasureError

RUN = re.compile(r"^(?P<corner>[a-z_]+?)_temp_(?P<temp>-?\d+)_vdd_(?P<vdd>\d+\.\d+)$")
FIGURE = re.compile(r"^f_(?P<point>[wn]_c\d+_v\d\.\d\d)_ghz = (?P<value>\S+)$")


def read_points(post_log):
    """Frequencies in GHz by point label, from one run's post.log."""
    if not os.path.isfile(post_log):
        raise MeasureError(f"{post_log}: no such file")
    points = {}
    with open(post_log) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                try:
                    points[match.group("point")] = float(match.group("value"))
                except ValueError:
                    raise MeasureError(f"{post_log}: unreadable figure: {line.strip()}") from None
    if not points:
        raise MeasureError(f"{post_log}: no frequency figure")
    return points


def pushing(folder):
    """Pushing in MHz/V by (corner, temperature, point), low supply to high."""
    runs = {}
    for path in sorted(glob.glob(os.path.join(folder, "*"))):
        match = RUN.match(os.path.basename(path))
        if match:
            key = (match.group("corner"), int(match.group("temp")))
            runs.setdefault(key, {})[float(match.group("vdd"))] = read_points(
                os.path.join(path, "post.log"))
    if not runs:
        raise MeasureError(f"no coverage runs under {folder}")
    found = {}
    for (corner, temp), by_supply in sorted(runs.items()):
        if len(by_supply) != 2:
            raise MeasureError(f"{corner} at {temp} C has runs at {sorted(by_supply)}, need two supplies")
        (low, at_low), (high, at_high) = sorted(by_supply.items())
        for point in sorted(set(at_low) & set(at_high)):
            found[(corner, temp, point)] = (at_high[point] - at_low[point]) * 1e3 / (high - low)
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m meas.pushing COVERAGE_FOLDER", file=sys.stderr)
        return 2
    try:
        found = pushing(argv[1])
    except MeasureError as error:
        print(f"pushing failed: {error}", file=sys.stderr)
        return 1
    print(f"{'corner':8} {'temp':>5}  {'point':14} {'MHz/V':>8}")
    for (corner, temp, point), value in found.items():
        print(f"{corner:8} {temp:5d}  {point:14} {value:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
