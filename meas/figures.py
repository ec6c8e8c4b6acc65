# ---------------------------------------------------------------------------
# figures.py : bench figures from the points a deck wrote
# ---------------------------------------------------------------------------
"""Turns the wrdata files of one bench run into the figures signoff judges.

Run as `python3 -m meas.figures BENCH [FOLDER]`; FOLDER defaults to
$SIGNOFF_DIR. Any missing point or unreadable waveform stops the run with an
error, so no figure is printed from a part of the points.
"""

import os
import sys
from pathlib import Path

import numpy as np

from meas import waveform
from meas.waveform import MeasureError, emit

SETTLED_NS = 10.0          # frequency benches start near the settled swing
WINDOW_NS = 16 * 20.0      # short counting window, 16 reference cycles
COUNT_FROM_NS = 150.0      # the code is settled and the window not yet open


# ============================================================================
# Points
# ============================================================================

def load(folder, label):
    return waveform.read_wrdata(os.path.join(folder, f"{label}.wrdata"))


def tank_frequency(folder, label, start_ns=SETTLED_NS):
    columns = load(folder, label)
    time = waveform.column(columns, "time")
    return waveform.frequency(time, waveform.column(columns, "vd"), start=start_ns * 1e-9)


def code_label(code, vtune, mode="w"):
    return f"{mode}_c{code}_v{vtune:.2f}"


# ============================================================================
# Tuning
# ============================================================================

# f falls as Vtune rises at every code (row slope_sign), so the band ends lie here
COVERAGE_POINTS = [(63, 1.2), (0, 0.0)]


# code 32 at the hold level in both modes, read across supplies by meas.pushing
HOLD_POINTS = [code_label(32, 0.6, mode) for mode in ("w", "n")]


def coverage(folder):
    found = {code_label(c, v): tank_frequency(folder, code_label(c, v)) for c, v in COVERAGE_POINTS}
    for label, value in found.items():
        emit(f"f_{label}_ghz", value / 1e9)
    for label in HOLD_POINTS:
        emit(f"f_{label}_ghz", tank_frequency(folder, label) / 1e9)
    emit("f_low_ghz", waveform.worst(found, "min")[1] / 1e9)
    emit("f_high_ghz", waveform.worst(found, "max")[1] / 1e9)


OVERLAP_PAIRS = [(15, 16), (31, 32), (47, 48)]


def overlap_pct(span_a, span_b):
    """Shared part of two frequency intervals over the smaller one, in percent."""
    low_a, high_a = sorted(span_a)
    low_b, high_b = sorted(span_b)
    smaller = min(high_a - low_a, high_b - low_b)
    if smaller <= 0:
        raise MeasureError("a code has no tuning span")
    return 100.0 * (min(high_a, high_b) - max(low_a, low_b)) / smaller


def overlap(folder):
    spans = {}
    for pair in OVERLAP_PAIRS:
        for code in pair:
            spans[code] = (tank_frequency(folder, code_label(code, 0.0)),
                           tank_frequency(folder, code_label(code, 1.2)))
    results = {f"{a}_{b}": overlap_pct(spans[a], spans[b]) for a, b in OVERLAP_PAIRS}
    for name, value in results.items():
        emit(f"overlap_{name}_pct", value)
    emit("overlap_min_pct", waveform.worst(results, "min")[1])


KVCO_STEP = 0.05
SLOPE_POINTS = ("v0.00", "low", "park", "high", "v1.20")   # Vtune rising
SLOPE_CODES = (0, 32, 63)


def slope_sign_changes(frequencies):
    """Sign changes of f against Vtune, ignoring steps under 10 kHz."""
    steps = np.diff(np.asarray(frequencies, dtype=float))
    signs = np.sign(np.where(np.abs(steps) < 1e4, 0.0, steps))
    signs = signs[signs != 0]
    return int(np.count_nonzero(signs[1:] != signs[:-1]))


def kvco(folder):
    gains = {}
    for mode in ("w", "n"):
        low = tank_frequency(folder, code_label(32, 0.6 - KVCO_STEP, mode))
        high = tank_frequency(folder, code_label(32, 0.6 + KVCO_STEP, mode))
        gains[mode] = (high - low) / (2 * KVCO_STEP)
    if gains["w"] == 0:
        raise MeasureError("wide-mode gain is zero")
    emit("kvco_wide_mhz_per_v", gains["w"] / 1e6)
    emit("kvco_narrow_mhz_per_v", gains["n"] / 1e6)
    emit("kvco_ratio", gains["n"] / gains["w"])

    changes = 0
    for code in SLOPE_CODES:
        curve = [tank_frequency(folder, f"w_c{code}_{point}") for point in SLOPE_POINTS]
        for point, value in zip(SLOPE_POINTS, curve):
            emit(f"f_w_c{code}_{point}_ghz", value / 1e9)
        changes += slope_sign_changes(curve)
    emit("slope_sign_changes", changes)


HANDOVER_CODES = (0, 32, 63)
STEP_PAIRS = ((0, 1), (31, 32), (62, 63))
WINDOW_POINTS = ("low", "park", "high")
NARROW_POINTS = (("v0.00", 0.0), ("park", None), ("v1.20", 1.2))
AIM_COUNTS = 1.5
ONE_COUNT_HZ = 4 * 50e6 / 128     # one count of a 128-cycle window, at the tank
PARK_TOLERANCE_V = 0.005


def narrow_vtune(curve, target):
    """Narrow-mode Vtune that gives target on a monotonic curve, or None."""
    vtunes = np.array([vtune for vtune, _ in curve])
    values = np.array([value for _, value in curve])
    if slope_sign_changes(values) != 0:
        raise MeasureError("narrow-mode curve is not monotonic")
    if values[-1] < values[0]:
        vtunes, values = vtunes[::-1], values[::-1]
    if not values[0] <= target <= values[-1]:
        return None
    return float(np.interp(target, values, vtunes))


def park_point(folder, label):
    """Frequency, park voltage at the operating point, its shift while running, and Vtune."""
    columns = load(folder, label)
    time = waveform.column(columns, "time")
    frequency = waveform.frequency(time, waveform.column(columns, "vd"), start=SETTLED_NS * 1e-9)
    level = waveform.column(columns, "park_level")
    shift = float(np.mean(level[time >= SETTLED_NS * 1e-9])) - float(level[0])
    tune = float(waveform.column(columns, "tune_level")[-1])
    return frequency, float(level[0]), shift, tune


def handover(folder):
    wide, narrow, parks = {}, {}, {}
    for code in HANDOVER_CODES:
        for point in WINDOW_POINTS:
            wide[code, point] = park_point(folder, f"w_c{code}_{point}")
        for point, _ in NARROW_POINTS:
            narrow[code, point] = park_point(folder, f"n_c{code}_{point}")
    for pair in STEP_PAIRS:
        for code in pair:
            if (code, "park") not in wide:
                wide[code, "park"] = park_point(folder, f"w_c{code}_park")
    shifts = {}
    for mode, points in (("w", wide), ("n", narrow)):
        for (code, point), (_, park, shift, tune) in points.items():
            parks[mode, code, point] = park
            shifts[f"{mode}_c{code}_{point}"] = abs(shift)
            if point == "park" and abs(tune - park) > PARK_TOLERANCE_V:
                raise MeasureError(f"code {code}: Vtune {tune:.4f} V is not the park voltage {park:.4f} V")

    steps = {f"{a}_{b}": abs(wide[b, "park"][0] - wide[a, "park"][0]) for a, b in STEP_PAIRS}
    need = waveform.worst(steps, "max")[1] / 2 + AIM_COUNTS * ONE_COUNT_HZ
    emit("park_v", float(np.mean(list(parks.values()))))
    emit("park_shift_mv", waveform.worst(shifts, "max")[1] * 1e3)
    for name, value in steps.items():
        emit(f"step_{name}_mhz", value / 1e6)
    emit("need_mhz", need / 1e6)

    halves, reach = {}, {}
    for code in HANDOVER_CODES:
        low, centre, high = (wide[code, point][0] for point in WINDOW_POINTS)
        halves[f"c{code}_low"] = abs(centre - low) - need
        halves[f"c{code}_high"] = abs(high - centre) - need
        park = parks["n", code, "park"]
        curve = [(park if vtune is None else vtune, narrow[code, point][0])
                 for point, vtune in NARROW_POINTS]
        lowest = min(value for _, value in curve)
        highest = max(value for _, value in curve)
        reach[f"c{code}"] = min(centre - need - lowest, highest - centre - need)
        emit(f"half_c{code}_low_mhz", abs(centre - low) / 1e6)
        emit(f"half_c{code}_high_mhz", abs(high - centre) / 1e6)
        emit(f"reach_c{code}_mhz", reach[f"c{code}"] / 1e6)
        emit(f"jump_c{code}_mhz", (narrow[code, "park"][0] - centre) / 1e6)
        for side, target in (("below", centre - need), ("above", centre + need)):
            vtune = narrow_vtune(curve, target)
            if vtune is not None:
                emit(f"vn_c{code}_{side}_v", vtune)
    emit("half_window_margin_mhz", waveform.worst(halves, "min")[1] / 1e6)
    emit("reach_margin_mhz", waveform.worst(reach, "min")[1] / 1e6)


# ============================================================================
# Output chain
# ============================================================================

# the band's highest and lowest frequency at both enable levels
PRESCALER_POINTS = [(enable, code, vtune) for enable in ("e11", "e01")
                    for code, vtune in ((0, 0.0), (63, 1.2))]
PERIODS = 16


def prescaler(folder):
    swings, ratios, margins, highs, lows = {}, {}, {}, {}, {}
    for enable, code, vtune in PRESCALER_POINTS:
        label = f"{enable}_{code_label(code, vtune)}"
        columns = load(folder, label)
        time = waveform.column(columns, "time")
        start = SETTLED_NS * 1e-9
        settled = time >= start
        lo = waveform.column(columns, "vlo")
        fdiv = waveform.column(columns, "fdiv")
        supply = float(waveform.column(columns, "vsup_level")[-1])
        swings[label] = waveform.swing_pp(time, lo, start=start)
        counts = waveform.cycles_per_period(time, lo, fdiv, start=start,
                                            slow_level=0.5 * supply, min_periods=PERIODS)
        ratios[label] = float(np.mean(counts))
        highs[label] = float(fdiv[settled].max())
        lows[label] = float(fdiv[settled].min())
        margins[label] = (waveform.column(columns, "tail")[settled].mean()
                          - waveform.column(columns, "vdsat")[settled].mean())
    for label in swings:
        emit(f"swing_{label}_mvpp", swings[label] * 1e3)
        emit(f"ratio_{label}", ratios[label])
    emit("swing_mvpp", waveform.worst(swings, "min")[1] * 1e3)
    error = {label: abs(value - 4.0) for label, value in ratios.items()}
    emit("div_ratio", ratios[waveform.worst(error, "max")[0]])
    emit("fdiv_high_v", waveform.worst(highs, "min")[1])
    emit("fdiv_low_v", waveform.worst(lows, "max")[1])
    emit("tail_margin_mv", waveform.worst(margins, "min")[1] * 1e3)


# ============================================================================
# Start-up and supply
# ============================================================================

ENABLE_NS = 5.0


def startup(folder):
    """One case a run: the enable level and the code are the run's parameters."""
    columns = load(folder, "startup")
    delay = waveform.settle_time(waveform.column(columns, "time"),
                                 waveform.column(columns, "vd"), ENABLE_NS * 1e-9)
    emit("t_start_ns", delay * 1e9)


def mean_current(folder, label, start_ns=20.0):
    columns = load(folder, label)
    time = waveform.column(columns, "time")
    current = -waveform.column(columns, "idd")
    keep = time >= start_ns * 1e-9
    if np.count_nonzero(keep) < 10:
        raise MeasureError(f"{label}: too few points after settling")
    return np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def supply(folder):
    emit("idd_ma", mean_current(folder, "supply") * 1e3)
    emit("idd_low_ma", mean_current(folder, "supply_low") * 1e3)
    emit("idd_off_ua", mean_current(folder, "off") * 1e6)


STEP_WINDOW_NS = 40.0     # frequency window after the code step
REF_PERIOD_NS = 20.0      # one reference cycle of the logic's wait


def step_windows(folder, waits):
    """Frequency of the stepped and the held run in the window after each wait.

    The stepped run (step.wrdata) carries its step time in step_ns; the held
    run (held.wrdata) stays at the new code for the same time. Returns rows
    of (wait in cycles, stepped Hz, held Hz, error in counts).
    """
    stepped = load(folder, "step")
    held = load(folder, "held")
    time_s = waveform.column(stepped, "time")
    time_h = waveform.column(held, "time")
    step = float(waveform.column(stepped, "step_ns")[-1]) * 1e-9
    window = STEP_WINDOW_NS * 1e-9
    rows = []
    for wait in waits:
        start = step + wait * REF_PERIOD_NS * 1e-9
        stop = start + window
        if not (time_s[0] < step and stop <= time_s[-1] + 1e-12 and stop <= time_h[-1] + 1e-12):
            raise MeasureError(f"window after {wait} cycles ({start * 1e9:.1f} ns) is not inside both runs")
        f_step = waveform.frequency(time_s, waveform.column(stepped, "vd"), start=start, stop=stop)
        f_held = waveform.frequency(time_h, waveform.column(held, "vd"), start=start, stop=stop)
        rows.append((wait, f_step, f_held, abs(f_step - f_held) / ONE_COUNT_HZ))
    return rows


def codestep(folder):
    wait = int(round(float(waveform.column(load(folder, "step"), "wait_cycles")[-1])))
    _, f_step, f_held, error = step_windows(folder, [wait])[0]
    emit("wait_cycles", wait)
    emit("f_held_ghz", f_held / 1e9)
    emit("f_window_ghz", f_step / 1e9)
    emit("step_error_counts", error)


SEQUENCE_WAITS = tuple(range(0, 29, 2))


def codestep_sequence(folder, record=None):
    """Error against the wait, printed and written as a csv record."""
    rows = step_windows(folder, SEQUENCE_WAITS)
    lines = ["wait_cycles,f_step_ghz,f_held_ghz,error_counts"]
    for wait, f_step, f_held, error in rows:
        emit(f"error_w{wait:02d}_counts", error)
        lines.append(f"{wait},{f_step / 1e9:.7f},{f_held / 1e9:.7f},{error:.4f}")
    if record:
        Path(record).write_text("\n".join(lines) + "\n")


# ============================================================================
# Parasitic centring
# ============================================================================

def extract_match(folder):
    extracted = tank_frequency(folder, "extracted")
    schematic = tank_frequency(folder, "schematic")
    emit("f_extracted_ghz", extracted / 1e9)
    emit("f_schematic_ghz", schematic / 1e9)
    emit("freq_error_pct", 100.0 * abs(extracted - schematic) / schematic)


# ============================================================================
# Phase noise estimate
# ============================================================================

BOLTZMANN = 1.380649e-23
COIL_NH = 2.0
OFFSET_HZ = 1e6


def phase_noise_dbc(current_density, frequency, amplitude_pk, offset=OFFSET_HZ,
                    inductance=COIL_NH * 1e-9):
    """Phase noise of a parallel tank driven by a white noise current.

    current_density is the single-sided density across the tank in A/rtHz,
    amplitude_pk the differential peak swing. The tank capacitance follows
    from resonance with the coil.
    """
    if min(current_density, frequency, amplitude_pk, offset) <= 0:
        raise MeasureError("phase noise needs positive density, frequency and swing")
    capacitance = 1.0 / ((2 * np.pi * frequency) ** 2 * inductance)
    charge = capacitance * amplitude_pk
    ratio = current_density ** 2 / (4 * charge ** 2 * (2 * np.pi * offset) ** 2)
    return 10 * np.log10(ratio)


# ============================================================================
# Whole circuit with the logic
# ============================================================================

COUNT_BITS = [f"c{bit}" for bit in range(10, -1, -1)]


def logic_word(columns, names, threshold):
    """Unsigned value of logic waveforms at the last point, first name MSB."""
    word = 0
    for name in names:
        word = 2 * word + int(waveform.column(columns, name)[-1] > threshold)
    return word


def window_cycles(time, window, clock, threshold):
    """Reference clock edges inside the one counting window, its closing edge included."""
    opens = waveform.crossings(time, window, threshold, "rise")
    closes = waveform.crossings(time, window, threshold, "fall")
    if len(opens) != 1 or len(closes) != 1 or closes[0] <= opens[0]:
        raise MeasureError(f"{len(opens)} window openings and {len(closes)} closings, need one each")
    edges = waveform.crossings(time, clock, threshold, "rise")
    return int(np.count_nonzero((edges > opens[0]) & (edges <= closes[0])))


def count(folder):
    columns = load(folder, "count")
    time = waveform.column(columns, "time")
    threshold = 0.5 * float(waveform.column(columns, "vsup_level")[-1])
    if waveform.column(columns, "done")[-1] < threshold:
        raise MeasureError("the counting window never finished")
    counted = logic_word(columns, COUNT_BITS, threshold)
    fdiv = waveform.column(columns, "fdiv")
    f_div = waveform.frequency(time, fdiv, start=COUNT_FROM_NS * 1e-9, level=threshold)
    expected = f_div * WINDOW_NS * 1e-9
    emit("count_value", counted)
    emit("count_expected", expected)
    emit("f_div_mhz", f_div / 1e6)
    emit("window_cycles", window_cycles(time, waveform.column(columns, "window"),
                                        waveform.column(columns, "clk_ref"), threshold))
    emit("count_error", abs(counted - expected))


DEVVOLT_POINTS = [code_label(code, vtune, mode) for code in (0, 63)
                  for mode in ("w", "n") for vtune in (0.0, 1.2)]


def devvolt(folder):
    from meas import devices
    devices.devvolt(folder, DEVVOLT_POINTS)


def tuning(folder):
    """The kvco bench's points serve the gain, hand-over and device-voltage figures."""
    kvco(folder)
    handover(folder)
    devvolt(folder)


BENCHES = {
    "coverage": coverage,
    "overlap": overlap,
    "kvco": tuning,
    "prescaler": prescaler,
    "startup": startup,
    "supply": supply,
    "codestep": codestep,
    "codestep_sequence": codestep_sequence,
    "extract_match": extract_match,
    "count": count,
}


def main(argv):
    if len(argv) not in (2, 3, 4) or argv[1] not in BENCHES or (len(argv) == 4 and argv[1] != "codestep_sequence"):
        print(f"usage: python3 -m meas.figures {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        print("       python3 -m meas.figures codestep_sequence FOLDER RECORD.csv", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) >= 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        if len(argv) == 4:
            codestep_sequence(folder, argv[3])
        else:
            BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
