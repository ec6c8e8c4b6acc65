# ---------------------------------------------------------------------------
# waveform.py : ngspice wrdata reading and waveform measures
# ---------------------------------------------------------------------------
"""Frequency, swing and settling taken from ngspice wrdata files.

Every function raises MeasureError when its input cannot give a figure, so a
bench never prints a stale or made-up value.
"""

import math
import os

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the figure asked for."""


# ============================================================================
# Reading
# ============================================================================

def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if not header or not rows:
        raise MeasureError(f"{path}: empty")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    # ngspice writes one row for each event iteration of its XSPICE logic at
    # one analog time; the last row of a repeated time is the settled one.
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasureError(f"{path}: time goes backwards")
    data = data[np.append(step > 0, True)]
    return {name: data[:, index] for index, name in enumerate(header)}


def column(columns, name):
    if name not in columns:
        raise MeasureError(f"no column {name}; have {', '.join(columns)}")
    return columns[name]


# ============================================================================
# Crossings and frequency
# ============================================================================

def crossings(time, value, level=0.0, edge="rise"):
    """Interpolated times at which value crosses level on the given edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, start=0.0, stop=None, level=0.0, min_crossings=50):
    """Mean frequency from rising and falling crossing times.

    Both edges are fitted with one period and an intercept each, so a short
    window gives twice the crossings and an uneven duty cycle costs nothing.
    """
    keep = time >= start
    if stop is not None:
        keep &= time <= stop
    rises = crossings(time[keep], value[keep], level, "rise")
    falls = crossings(time[keep], value[keep], level, "fall")
    if len(rises) + len(falls) < min_crossings or min(len(rises), len(falls)) < 2:
        raise MeasureError(f"{len(rises)} rising and {len(falls)} falling crossings, "
                           f"need {min_crossings} in all")
    cycles = np.concatenate([np.arange(len(rises)), np.arange(len(falls))])
    is_rise = np.concatenate([np.ones(len(rises)), np.zeros(len(falls))])
    design = np.column_stack([cycles, is_rise, 1.0 - is_rise])
    period = np.linalg.lstsq(design, np.concatenate([rises, falls]), rcond=None)[0][0]
    if period <= 0:
        raise MeasureError("crossing times do not increase")
    return 1.0 / period


def cycles_per_period(time, fast, slow, start=0.0, fast_level=0.0, slow_level=0.0,
                      min_periods=16):
    """Whole rising edges of `fast` in every period of `slow` after `start`.

    Each period runs from one rising edge of the slow signal to the next, and
    holds exactly N fast edges for a divider by N, whatever its delay does.
    """
    keep = time >= start
    fast_edges = crossings(time[keep], fast[keep], fast_level, "rise")
    slow_edges = crossings(time[keep], slow[keep], slow_level, "rise")
    # a period is whole only if a fast edge follows its end
    if len(fast_edges):
        slow_edges = slow_edges[slow_edges < fast_edges[-1]]
    if len(slow_edges) < min_periods + 1:
        raise MeasureError(f"{max(len(slow_edges) - 1, 0)} whole slow periods, need {min_periods}")
    return np.diff(np.searchsorted(fast_edges, slow_edges))


def swing_pp(time, value, start=0.0, stop=None):
    """Peak-to-peak swing over the window, as the mean of per-cycle extremes."""
    keep = time >= start
    if stop is not None:
        keep &= time <= stop
    t, v = time[keep], value[keep]
    if len(t) < 4:
        raise MeasureError("too few points for a swing")
    middle = 0.5 * (v.max() + v.min())
    rises = crossings(t, v, middle, "rise")
    if len(rises) < 3:
        raise MeasureError(f"{len(rises)} cycles, need 3 for a swing")
    highs, lows = [], []
    for first, last in zip(rises[:-1], rises[1:]):
        cycle = (t >= first) & (t < last)
        highs.append(v[cycle].max())
        lows.append(v[cycle].min())
    return float(np.mean(highs) - np.mean(lows))


# ============================================================================
# Envelope and settling
# ============================================================================

def envelope(time, value, level=0.0):
    """Cycle-by-cycle peak-to-peak and the time at the end of each cycle."""
    rises = crossings(time, value, level, "rise")
    ends, sizes = [], []
    for first, last in zip(rises[:-1], rises[1:]):
        cycle = (time >= first) & (time < last)
        if np.count_nonzero(cycle) < 2:
            continue
        ends.append(last)
        sizes.append(value[cycle].max() - value[cycle].min())
    return np.array(ends), np.array(sizes)


def settle_time(time, value, enable_time, fraction=0.9, final_cycles=20):
    """Delay from enable_time to the first cycle at fraction of the final swing."""
    ends, sizes = envelope(time, value)
    if len(sizes) < final_cycles + 5:
        raise MeasureError(f"{len(sizes)} cycles, need {final_cycles + 5}")
    final = float(np.mean(sizes[-final_cycles:]))
    spread = np.ptp(sizes[-final_cycles:]) / final
    if spread > 0.05:
        raise MeasureError(f"swing still moving by {spread:.1%} at the end")
    reached = np.nonzero(sizes >= fraction * final)[0]
    first = ends[reached[0]] - enable_time
    if first < 0:
        raise MeasureError("swing reached before enable")
    return float(first)


# ============================================================================
# Picking the worst
# ============================================================================

def worst(values, sense):
    """Least (sense 'min') or greatest (sense 'max') of named values."""
    if not values:
        raise MeasureError("nothing to choose from")
    for name, value in values.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} has no value")
    pick = min if sense == "min" else max
    if sense not in ("min", "max"):
        raise MeasureError(f"sense must be min or max, not {sense}")
    name = pick(values, key=values.get)
    return name, values[name]


def emit(name, value, digits=6):
    """Print a figure the way signoff reads it."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no value")
    print(f"{name} = {value:.{digits}g}", flush=True)
