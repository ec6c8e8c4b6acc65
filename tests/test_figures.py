# ---------------------------------------------------------------------------
# test_figures.py : bench figures from synthetic points
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from meas import figures
from meas.waveform import MeasureError

STEP = 5e-12


def write(folder, label, **signals):
    names = list(signals)
    length = len(next(iter(signals.values())))
    time = np.arange(length) * STEP
    with open(folder / f"{label}.wrdata", "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for index in range(length):
            handle.write(" ".join(f"{value:.10e}" for value in
                                  [time[index]] + [signals[name][index] for name in names]) + "\n")


def tone(frequency, amplitude=0.6, stop=50e-9, offset=0.0):
    time = np.arange(0, stop, STEP)
    return offset + amplitude * np.sin(2 * math.pi * frequency * time + 0.2)


def figures_of(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


# ---- coverage -----------------------------------------------------------------

@pytest.mark.parametrize("low_code", [63, 0])
def test_coverage_edges_in_both_orders(tmp_path, capsys, low_code):
    for code, vtune in figures.COVERAGE_POINTS:
        write(tmp_path, figures.code_label(code, vtune), vd=tone(1.36e9 if code == low_code else 1.80e9))
    for label, frequency in zip(figures.HOLD_POINTS, (1.58e9, 1.57e9)):
        write(tmp_path, label, vd=tone(frequency))
    figures.coverage(tmp_path)
    found = figures_of(capsys)
    assert found["f_low_ghz"] == pytest.approx(1.36, rel=1e-4)
    assert found["f_high_ghz"] == pytest.approx(1.80, rel=1e-4)
    assert found["f_n_c32_v0.60_ghz"] == pytest.approx(1.57, rel=1e-4)


def test_coverage_missing_point_fails(tmp_path):
    write(tmp_path, figures.code_label(63, 0.0), vd=tone(1.4e9))
    with pytest.raises(MeasureError):
        figures.coverage(tmp_path)


# ---- overlap ------------------------------------------------------------------

@pytest.mark.parametrize("first,second", [((1.0, 2.0), (1.5, 3.0)), ((1.5, 3.0), (1.0, 2.0))])
def test_overlap_share_of_smaller_span_in_both_orders(first, second):
    assert figures.overlap_pct(first, second) == pytest.approx(50.0)


def test_overlap_gap_is_negative():
    assert figures.overlap_pct((1.0, 2.0), (2.5, 3.0)) == pytest.approx(-100.0)


def test_overlap_least_pair(tmp_path, capsys):
    spans = {15: (1.600, 1.640), 16: (1.630, 1.670), 31: (1.500, 1.540), 32: (1.520, 1.560),
             47: (1.400, 1.440), 48: (1.436, 1.476)}
    for code, (low, high) in spans.items():
        write(tmp_path, figures.code_label(code, 0.0), vd=tone(low * 1e9))
        write(tmp_path, figures.code_label(code, 1.2), vd=tone(high * 1e9))
    figures.overlap(tmp_path)
    found = figures_of(capsys)
    assert found["overlap_15_16_pct"] == pytest.approx(25.0, abs=0.1)
    assert found["overlap_31_32_pct"] == pytest.approx(50.0, abs=0.1)
    assert found["overlap_min_pct"] == pytest.approx(10.0, abs=0.1)


# ---- kvco ---------------------------------------------------------------------

def kvco_points(folder, wide_gain, narrow_gain, fold=False):
    centre = 1.55e9
    for vtune in (0.55, 0.65):
        write(folder, figures.code_label(32, vtune), vd=tone(centre + wide_gain * (vtune - 0.6)))
        write(folder, figures.code_label(32, vtune, "n"), vd=tone(centre + narrow_gain * (vtune - 0.6)))
    for code in figures.SLOPE_CODES:
        for point, vtune in zip(figures.SLOPE_POINTS, (0.0, 0.4, 0.6, 0.8, 1.2)):
            bend = -2 * wide_gain * max(vtune - 0.8, 0) if fold else 0.0
            write(folder, f"w_c{code}_{point}",
                  vd=tone(centre - code * 1e6 + wide_gain * (vtune - 0.6) + bend))


def test_kvco_ratio_and_slope(tmp_path, capsys):
    kvco_points(tmp_path, 50e6, 20e6)
    figures.kvco(tmp_path)
    found = figures_of(capsys)
    assert found["kvco_wide_mhz_per_v"] == pytest.approx(50.0, rel=1e-3)
    assert found["kvco_ratio"] == pytest.approx(0.4, rel=1e-3)
    assert found["slope_sign_changes"] == 0


def test_kvco_ratio_keeps_sign_and_sees_a_fold(tmp_path, capsys):
    kvco_points(tmp_path, 50e6, -20e6, fold=True)
    figures.kvco(tmp_path)
    found = figures_of(capsys)
    assert found["kvco_ratio"] == pytest.approx(-0.4, rel=1e-3)
    assert found["slope_sign_changes"] == 3


# ---- prescaler ------------------------------------------------------------------

def square(frequency, stop=80e-9, high=1.2):
    return high * (tone(frequency, 1.0, stop) > 0)


def level(value, stop=80e-9):
    return np.full(len(np.arange(0, stop, STEP)), value)


def write_prescaler(folder, label, vlo, fdiv, tail=0.30, vdsat=0.10):
    write(folder, label, vlo=vlo, fdiv=fdiv, tail=level(tail), vdsat=level(vdsat),
          vsup_level=level(1.2))


@pytest.mark.parametrize("divide,expected", [(4, 4.0), (2, 2.0)])
def test_prescaler_ratio_and_swing(tmp_path, capsys, divide, expected):
    for enable, code, vtune in figures.PRESCALER_POINTS:
        amplitude = 0.2 if (enable, code, vtune) == ("e01", 63, 1.2) else 0.3
        label = f"{enable}_{figures.code_label(code, vtune)}"
        write_prescaler(tmp_path, label, tone(1.6e9, amplitude, 80e-9), square(1.6e9 / divide))
    figures.prescaler(tmp_path)
    found = figures_of(capsys)
    assert found["div_ratio"] == pytest.approx(expected, rel=1e-4)
    assert found["swing_mvpp"] == pytest.approx(400.0, rel=5e-3)


def test_prescaler_worst_ratio_in_both_orders(tmp_path, capsys):
    for index, (enable, code, vtune) in enumerate(figures.PRESCALER_POINTS):
        divide = 2 if index in (0, len(figures.PRESCALER_POINTS) - 1) else 4
        label = f"{enable}_{figures.code_label(code, vtune)}"
        write_prescaler(tmp_path, label, tone(1.6e9, 0.3, 80e-9), square(1.6e9 / divide))
    figures.prescaler(tmp_path)
    assert figures_of(capsys)["div_ratio"] == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("low_index", [0, -1])
def test_prescaler_tail_margin_least_in_both_orders(tmp_path, capsys, low_index):
    points = figures.PRESCALER_POINTS
    for index, (enable, code, vtune) in enumerate(points):
        tail = 0.15 if index == range(len(points))[low_index] else 0.30
        label = f"{enable}_{figures.code_label(code, vtune)}"
        write_prescaler(tmp_path, label, tone(1.6e9, 0.3, 80e-9), square(0.4e9), tail=tail)
    figures.prescaler(tmp_path)
    assert figures_of(capsys)["tail_margin_mv"] == pytest.approx(50.0, rel=1e-3)


def test_prescaler_fdiv_levels_in_both_orders(tmp_path, capsys):
    points = figures.PRESCALER_POINTS
    for index, (enable, code, vtune) in enumerate(points):
        high = 1.05 if index == len(points) - 1 else 1.2
        label = f"{enable}_{figures.code_label(code, vtune)}"
        write_prescaler(tmp_path, label, tone(1.6e9, 0.3, 80e-9), square(0.4e9, high=high))
    figures.prescaler(tmp_path)
    found = figures_of(capsys)
    assert found["fdiv_high_v"] == pytest.approx(1.05)
    assert found["fdiv_low_v"] == pytest.approx(0.0, abs=1e-9)


def test_prescaler_missing_tail_column_fails(tmp_path):
    for enable, code, vtune in figures.PRESCALER_POINTS:
        label = f"{enable}_{figures.code_label(code, vtune)}"
        write(tmp_path, label, vlo=tone(1.6e9, 0.3, 80e-9), fdiv=square(0.4e9),
              vsup_level=level(1.2))
    with pytest.raises(MeasureError):
        figures.prescaler(tmp_path)


# ---- start-up and supply --------------------------------------------------------

def growing(tau, stop=250e-9):
    time = np.arange(0, stop, STEP)
    enable = figures.ENABLE_NS * 1e-9
    envelope = np.where(time > enable, 1 - np.exp(-(time - enable) / tau), 0.0)
    return 0.6 * envelope * np.sin(2 * math.pi * 1.6e9 * time)


@pytest.mark.parametrize("tau", [10e-9, 20e-9])
def test_startup_known_growth(tmp_path, capsys, tau):
    write(tmp_path, "startup", vd=growing(tau))
    figures.startup(tmp_path)
    assert figures_of(capsys)["t_start_ns"] == pytest.approx(tau * 1e9 * math.log(10), abs=1.5)


def test_startup_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures.startup(tmp_path)


def test_supply_mean_current(tmp_path, capsys):
    write(tmp_path, "supply", idd=np.full(20000, -5e-3))
    write(tmp_path, "supply_low", idd=np.full(20000, -3.5e-3))
    write(tmp_path, "off", idd=np.full(20000, -0.7e-6))
    figures.supply(tmp_path)
    found = figures_of(capsys)
    assert found["idd_ma"] == pytest.approx(5.0)
    assert found["idd_low_ma"] == pytest.approx(3.5)
    assert found["idd_off_ua"] == pytest.approx(0.7)


def test_supply_without_off_run_fails(tmp_path):
    write(tmp_path, "supply", idd=np.full(20000, -5e-3))
    write(tmp_path, "supply_low", idd=np.full(20000, -3.5e-3))
    with pytest.raises(MeasureError):
        figures.supply(tmp_path)


# ---- code step ------------------------------------------------------------------

def step_run(folder, stepped, held, wait=10, step_ns=40.0, stop=None, held_stop=None):
    """A stepped run at `stepped` through the window after `wait` cycles and
    at `held` elsewhere, and a held run at `held` throughout."""
    window_start = (step_ns + wait * figures.REF_PERIOD_NS) * 1e-9
    window_stop = window_start + figures.STEP_WINDOW_NS * 1e-9
    stop = stop or window_stop + 1e-9
    time = np.arange(0, stop, STEP)
    inside = (time >= window_start) & (time < window_stop)
    phase = np.cumsum(np.where(inside, stepped, held)) * STEP
    length = len(time)
    write(folder, "step", vd=0.6 * np.sin(2 * math.pi * phase + 0.3),
          step_ns=np.full(length, step_ns), wait_cycles=np.full(length, float(wait)))
    held_time = np.arange(0, held_stop or stop, STEP)
    write(folder, "held", vd=0.6 * np.sin(2 * math.pi * held * held_time + 0.3))


def test_codestep_error_counts(tmp_path, capsys):
    step_run(tmp_path, 1.60e9 + 3 * figures.ONE_COUNT_HZ, 1.60e9)
    figures.codestep(tmp_path)
    found = figures_of(capsys)
    assert found["step_error_counts"] == pytest.approx(3.0, rel=5e-3)
    assert found["f_held_ghz"] == pytest.approx(1.60, rel=1e-5)
    assert found["wait_cycles"] == 10


def test_codestep_low_window_reads_positive(tmp_path, capsys):
    step_run(tmp_path, 1.60e9 - 2 * figures.ONE_COUNT_HZ, 1.60e9)
    figures.codestep(tmp_path)
    assert figures_of(capsys)["step_error_counts"] == pytest.approx(2.0, rel=5e-3)


def test_codestep_window_follows_the_wait(tmp_path, capsys):
    # the window after 4 cycles is off by 3 counts, the one after 10 matches
    step_run(tmp_path, 1.60e9 + 3 * figures.ONE_COUNT_HZ, 1.60e9, wait=4, stop=300e-9)
    rows = figures.step_windows(tmp_path, [4, 10])
    assert rows[0][3] == pytest.approx(3.0, rel=5e-3)
    assert rows[1][3] == pytest.approx(0.0, abs=0.02)


def test_codestep_held_run_too_short_fails(tmp_path):
    step_run(tmp_path, 1.60e9, 1.60e9, held_stop=200e-9)
    with pytest.raises(MeasureError):
        figures.codestep(tmp_path)


def test_codestep_without_held_run_fails(tmp_path):
    step_run(tmp_path, 1.60e9, 1.60e9)
    (tmp_path / "held.wrdata").unlink()
    with pytest.raises(MeasureError):
        figures.codestep(tmp_path)


def test_codestep_sequence_record(tmp_path, capsys):
    step_run(tmp_path, 1.60e9 - 2 * figures.ONE_COUNT_HZ, 1.60e9, wait=6, stop=700e-9)
    record = tmp_path / "record.csv"
    figures.codestep_sequence(tmp_path, record)
    found = figures_of(capsys)
    assert found["error_w06_counts"] == pytest.approx(2.0, rel=5e-3)
    assert found["error_w28_counts"] == pytest.approx(0.0, abs=0.02)
    lines = record.read_text().splitlines()
    assert lines[0].startswith("wait_cycles,")
    assert len(lines) == 1 + len(figures.SEQUENCE_WAITS)


# ---- extract_match and count ------------------------------------------------------

def test_extract_match_error(tmp_path, capsys):
    write(tmp_path, "extracted", vd=tone(1.50e9))
    write(tmp_path, "schematic", vd=tone(1.60e9))
    figures.extract_match(tmp_path)
    assert figures_of(capsys)["freq_error_pct"] == pytest.approx(6.25, rel=1e-4)


def count_file(folder, value, done=1.2, f_div=400e6, window=(100e-9, 420e-9), clock_edges=1):
    """A finished window of 16 reference cycles from 100 ns; clock_edges = 2
    is a clock that the logic saw twice per edge, so its window is 8 cycles."""
    stop = 500e-9
    time = np.arange(0, stop, STEP)
    length = len(time)
    bits = {f"c{bit}": np.full(length, 1.2 * ((value >> bit) & 1)) for bit in range(11)}
    clock = square(50e6, stop)
    opened = (time > window[0] + 0.1e-9) & (time < window[0] + (window[1] - window[0]) / clock_edges + 0.1e-9)
    write(folder, "count", fdiv=square(f_div, stop), clk_ref=clock, window=1.2 * opened,
          done=np.full(length, done), vsup_level=np.full(length, 1.2), **bits)


def test_count_known_window(tmp_path, capsys):
    count_file(tmp_path, 128)
    figures.count(tmp_path)
    found = figures_of(capsys)
    assert found["count_value"] == 128
    assert found["count_error"] == pytest.approx(0.0, abs=0.01)
    assert found["window_cycles"] == 16


def test_count_sees_a_window_of_half_length(tmp_path, capsys):
    count_file(tmp_path, 128, clock_edges=2)
    figures.count(tmp_path)
    assert figures_of(capsys)["window_cycles"] == 8


def test_count_reads_msb_first(tmp_path, capsys):
    count_file(tmp_path, 16)
    figures.count(tmp_path)
    assert figures_of(capsys)["count_error"] == pytest.approx(112.0, abs=0.01)


def test_count_unfinished_window_fails(tmp_path):
    count_file(tmp_path, 128, done=0.0)
    with pytest.raises(MeasureError):
        figures.count(tmp_path)


def test_count_window_that_never_closes_fails(tmp_path):
    count_file(tmp_path, 128, window=(100e-9, 600e-9))
    with pytest.raises(MeasureError):
        figures.count(tmp_path)


def test_cli_refuses_unknown_bench():
    assert figures.main(["figures", "nonsense", "."]) == 2


# ---- handover and phase noise -------------------------------------------------------

BASES_MHZ = {0: 1700.0, 1: 1697.0, 31: 1605.0, 32: 1600.0, 62: 1504.0, 63: 1500.0}


def write_park_point(folder, label, frequency, park, tune):
    vd = tone(frequency, stop=40e-9)
    write(folder, label, vd=vd, park_level=np.full(len(vd), park), tune_level=np.full(len(vd), tune))


def handover_points(folder, narrow_gain, park=0.55, bases=None, wide_gains=None):
    """Wide gain -50 MHz/V unless given per code, narrow gain as given."""
    bases = {**BASES_MHZ, **(bases or {})}
    wide_gains = wide_gains or {}
    for code in figures.HANDOVER_CODES:
        gain = wide_gains.get(code, -50e6)
        for point, offset in (("low", -0.2), ("park", 0.0), ("high", 0.2)):
            write_park_point(folder, f"w_c{code}_{point}", bases[code] * 1e6 + gain * offset,
                             park, park + offset)
        for point, vtune in (("v0.00", 0.0), ("park", park), ("v1.20", 1.2)):
            write_park_point(folder, f"n_c{code}_{point}",
                             bases[code] * 1e6 + narrow_gain * (vtune - park), park, vtune)
    for code in (1, 31, 62):
        write_park_point(folder, f"w_c{code}_park", bases[code] * 1e6, park, park)


# steps 3, 5 and 4 MHz: need = 5 / 2 + 1.5 x 1.5625 = 4.84375 MHz
NEED_MHZ = 4.84375


def test_handover_half_window_and_reach(tmp_path, capsys):
    handover_points(tmp_path, -20e6)
    figures.handover(tmp_path)
    found = figures_of(capsys)
    assert found["need_mhz"] == pytest.approx(NEED_MHZ, abs=1e-3)
    assert found["park_v"] == pytest.approx(0.55, abs=1e-6)
    # each half moves 10 MHz; the narrow curve reaches 11 MHz down and 13 MHz up
    assert found["half_window_margin_mhz"] == pytest.approx(10.0 - NEED_MHZ, abs=1e-3)
    assert found["reach_margin_mhz"] == pytest.approx(11.0 - NEED_MHZ, abs=1e-3)
    assert found["jump_c32_mhz"] == pytest.approx(0.0, abs=1e-3)
    assert found["vn_c32_above_v"] == pytest.approx(0.55 - NEED_MHZ / 20, abs=1e-3)


@pytest.mark.parametrize("bases,need", [({1: 1692.0}, 4.0 + 2.34375), ({62: 1507.0}, 3.5 + 2.34375)])
def test_handover_largest_step_in_any_pair(tmp_path, capsys, bases, need):
    handover_points(tmp_path, -20e6, bases=bases)
    figures.handover(tmp_path)
    assert figures_of(capsys)["need_mhz"] == pytest.approx(need, abs=1e-3)


@pytest.mark.parametrize("weak_code", [0, 63])
def test_handover_least_half_window_in_both_orders(tmp_path, capsys, weak_code):
    handover_points(tmp_path, -20e6, wide_gains={weak_code: -20e6})
    figures.handover(tmp_path)
    assert figures_of(capsys)["half_window_margin_mhz"] == pytest.approx(4.0 - NEED_MHZ, abs=1e-3)


def test_handover_out_of_reach_is_negative(tmp_path, capsys):
    handover_points(tmp_path, -3e6)
    figures.handover(tmp_path)
    found = figures_of(capsys)
    # the narrow curve reaches only 1.65 MHz below and 1.95 MHz above
    assert found["reach_margin_mhz"] == pytest.approx(1.65 - NEED_MHZ, abs=1e-3)
    assert "vn_c32_below_v" not in found


def test_handover_park_shift_while_running(tmp_path, capsys):
    handover_points(tmp_path, -20e6)
    vd = tone(1.6e9, stop=40e-9)
    park = np.where(np.arange(len(vd)) * STEP < 5e-9, 0.55, 0.51)
    park[0] = 0.55
    write(tmp_path, "n_c32_park", vd=vd, park_level=park, tune_level=np.full(len(vd), 0.55))
    figures.handover(tmp_path)
    assert figures_of(capsys)["park_shift_mv"] == pytest.approx(40.0, abs=0.01)


def test_handover_vtune_away_from_park_fails(tmp_path):
    handover_points(tmp_path, -20e6)
    write_park_point(tmp_path, "w_c32_park", 1600e6, 0.55, 0.60)
    with pytest.raises(MeasureError):
        figures.handover(tmp_path)


def test_handover_missing_step_point_fails(tmp_path):
    handover_points(tmp_path, -20e6)
    (tmp_path / "w_c31_park.wrdata").unlink()
    with pytest.raises(MeasureError):
        figures.handover(tmp_path)


def test_handover_point_without_park_column_fails(tmp_path):
    handover_points(tmp_path, -20e6)
    write(tmp_path, "n_c0_v1.20", vd=tone(1.69e9, stop=40e-9))
    with pytest.raises(MeasureError):
        figures.handover(tmp_path)


def test_phase_noise_known_answer():
    # 4kT/R for 440 ohm, a 5.066 pF tank at 1.58 GHz and 0.6 V peak
    density = math.sqrt(4 * figures.BOLTZMANN * 300 / 440)
    frequency = 1 / (2 * math.pi * math.sqrt(2e-9 * 5.066e-12))
    charge = 5.066e-12 * 0.6
    expected = 10 * math.log10(density ** 2 / (4 * charge ** 2 * (2 * math.pi * 1e6) ** 2))
    assert figures.phase_noise_dbc(density, frequency, 0.6) == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(-135.9, abs=0.1)
    # twice the swing is 6 dB better
    assert figures.phase_noise_dbc(density, frequency, 1.2) == pytest.approx(expected - 6.02, abs=0.01)


def test_phase_noise_refuses_zero_swing():
    with pytest.raises(MeasureError):
        figures.phase_noise_dbc(1e-11, 1.6e9, 0.0)
