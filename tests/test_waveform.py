# ---------------------------------------------------------------------------
# test_waveform.py : known-answer tests of the waveform measures
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from meas import waveform
from meas.waveform import MeasureError

CASES = Path(__file__).parent / "cases"


def sine(frequency, amplitude=0.5, phase=0.3, stop=40e-9, step=2e-12):
    time = np.arange(0.0, stop, step)
    return time, amplitude * np.sin(2 * math.pi * frequency * time + phase)


# ---- frequency --------------------------------------------------------------

def test_frequency_of_known_sine():
    time, value = sine(1.6e9)
    assert waveform.frequency(time, value) == pytest.approx(1.6e9, rel=1e-5)


def test_frequency_tells_a_factor_of_two():
    time, value = sine(0.8e9, stop=80e-9)
    assert waveform.frequency(time, value) == pytest.approx(0.8e9, rel=1e-5)


def test_frequency_needs_enough_crossings():
    time, value = sine(1.6e9, stop=10e-9)
    with pytest.raises(MeasureError):
        waveform.frequency(time, value)


def test_short_window_counts_both_edges():
    # 20 ns at 1.33 GHz holds about 26 rising and 26 falling crossings
    time, value = sine(1.33e9, stop=30e-9)
    assert waveform.frequency(time, value, start=10e-9) == pytest.approx(1.33e9, rel=1e-5)


def test_uneven_duty_cycle_keeps_the_frequency():
    time, value = sine(1.6e9)
    square = np.where(value > 0.2, 1.0, 0.0)
    assert waveform.frequency(time, square, level=0.5) == pytest.approx(1.6e9, rel=1e-4)


def test_flat_signal_has_no_frequency():
    time = np.arange(0, 40e-9, 1e-12)
    with pytest.raises(MeasureError):
        waveform.frequency(time, np.zeros_like(time))


def test_rising_and_falling_edges_differ():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([-1.0, 1.0, 1.0, -1.0])
    assert waveform.crossings(time, value, 0.0, "rise") == pytest.approx([0.5])
    assert waveform.crossings(time, value, 0.0, "fall") == pytest.approx([2.5])


# ---- swing ------------------------------------------------------------------

def test_swing_of_known_sine():
    time, value = sine(1.6e9, amplitude=0.4)
    assert waveform.swing_pp(time, value) == pytest.approx(0.8, rel=2e-3)


def test_swing_of_offset_sine_ignores_offset():
    time, value = sine(1.6e9, amplitude=0.25)
    assert waveform.swing_pp(time, value + 0.6) == pytest.approx(0.5, rel=2e-3)


# ---- settling ---------------------------------------------------------------

def test_settle_time_of_exponential_growth():
    time = np.arange(0, 300e-9, 2e-12)
    tau, enable = 10e-9, 20e-9
    growth = np.where(time > enable, 1 - np.exp(-(time - enable) / tau), 0.0)
    value = 0.5 * growth * np.sin(2 * math.pi * 1.6e9 * time)
    expected = tau * math.log(10)
    assert waveform.settle_time(time, value, enable) == pytest.approx(expected, abs=1.5e-9)


def test_settle_time_refuses_a_growing_end():
    time = np.arange(0, 100e-9, 2e-12)
    value = (time / 100e-9) * np.sin(2 * math.pi * 1.6e9 * time)
    with pytest.raises(MeasureError):
        waveform.settle_time(time, value, 0.0)


# ---- worst ------------------------------------------------------------------

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_the_least_in_both_orders(order):
    values = {"a": 1.0, "b": 2.0}
    ordered = {name: values[name] for name in order}
    assert waveform.worst(ordered, "min") == ("a", 1.0)
    assert waveform.worst(ordered, "max") == ("b", 2.0)


def test_worst_refuses_a_missing_value():
    with pytest.raises(MeasureError):
        waveform.worst({"a": 1.0, "b": float("nan")}, "min")


# ---- files ------------------------------------------------------------------

def test_read_round_trip(tmp_path):
    path = tmp_path / "point.wrdata"
    path.write_text("time v(tp,tn)\n0 0.1\n1e-12 0.2\n")
    columns = waveform.read_wrdata(path)
    assert columns["v(tp,tn)"] == pytest.approx([0.1, 0.2])


def test_repeated_time_keeps_its_last_row(tmp_path):
    # event iterations of the logic write one analog time several times
    path = tmp_path / "point.wrdata"
    path.write_text("time v(fdiv)\n0 0.0\n1e-12 0.3\n1e-12 0.9\n1e-12 1.2\n2e-12 1.1\n")
    columns = waveform.read_wrdata(path)
    assert columns["time"] == pytest.approx([0.0, 1e-12, 2e-12])
    assert columns["v(fdiv)"] == pytest.approx([0.0, 1.2, 1.1])


def test_time_going_backwards_fails(tmp_path):
    path = tmp_path / "point.wrdata"
    path.write_text("time v(fdiv)\n0 0.0\n2e-12 0.3\n1e-12 0.9\n")
    with pytest.raises(MeasureError):
        waveform.read_wrdata(path)


def test_one_frequency_written_twice_is_one_point(tmp_path):
    # a one-point .noise writes a single row; a repeat of it is the same point
    path = tmp_path / "point.wrdata"
    path.write_text("frequency onoise_spectrum\n1e6 4.2e-9\n1e6 4.3e-9\n")
    columns = waveform.read_wrdata(path)
    assert columns["onoise_spectrum"] == pytest.approx([4.3e-9])


@pytest.mark.parametrize("name", ["garbled.wrdata", "short_row.wrdata", "empty.wrdata", "missing.wrdata"])
def test_bad_files_fail(name):
    with pytest.raises(MeasureError):
        waveform.read_wrdata(CASES / name)


# ---- cycles per period ------------------------------------------------------

@pytest.mark.parametrize("divide", [4, 2, 5])
def test_whole_cycles_of_known_divider(divide):
    time, fast = sine(1.6e9, stop=80e-9)
    _, slow = sine(1.6e9 / divide, phase=1.1, stop=80e-9)
    counts = waveform.cycles_per_period(time, fast, slow, min_periods=10)
    assert set(counts) == {divide}


def test_whole_cycles_are_not_their_inverse():
    time, fast = sine(1.6e9, stop=80e-9)
    _, slow = sine(0.4e9, stop=80e-9)
    counts = waveform.cycles_per_period(time, slow, fast, min_periods=16)
    assert np.mean(counts) == pytest.approx(0.25, abs=0.02)


def test_whole_cycles_ignore_a_drifting_delay():
    # the slow edges start 0.3 of a fast period after a fast edge and slip
    # 0.2 ns (0.32 of a period) over the span, so every period still holds four
    time, fast = sine(1.6e9, stop=80e-9)
    slip = 0.2e-9 * time / time[-1]
    slow = np.sin(2 * math.pi * 0.4e9 * (time - slip) - 0.4)
    assert set(waveform.cycles_per_period(time, fast, slow)) == {4}


def test_whole_cycles_see_a_swallowed_cycle():
    # one whole fast cycle held at its minimum, from trough to trough
    time, fast = sine(1.6e9, stop=80e-9)
    _, slow = sine(0.4e9, phase=-0.4, stop=80e-9)
    trough = (64.75 - 0.3 / (2 * math.pi)) / 1.6e9
    missing = (time > trough) & (time < trough + 1 / 1.6e9)
    counts = waveform.cycles_per_period(time, np.where(missing, -0.5, fast), slow)
    assert sorted(counts)[0] == 3 and np.mean(counts) < 4


def test_whole_cycles_need_enough_periods():
    time, fast = sine(1.6e9, stop=80e-9)
    _, slow = sine(0.4e9, stop=80e-9)
    with pytest.raises(MeasureError):
        waveform.cycles_per_period(time, fast, slow, start=60e-9)
