# ---------------------------------------------------------------------------
# test_vpark.py : settling of a loop filter switched onto vpark
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from meas import vpark
from meas.waveform import MeasureError

PARK = 0.6
TAU = 1e-6


def exponential(start, tau=TAU, stop=40e-6, step=5e-9, park=PARK):
    """vtune held at start until the switch, then an RC approach to vpark."""
    time = np.arange(0.0, stop, step)
    after = np.clip(time - vpark.SWITCH_S, 0.0, None)
    vtune = np.where(time < vpark.SWITCH_S, start, park + (start - park) * np.exp(-after / tau))
    return time, vtune, np.full_like(time, park)


@pytest.mark.parametrize("start", [0.0, 1.2])
def test_settle_time_known_answer_from_either_rail(start):
    # |start - park| e^(-t/tau) = 2 mV at t = tau ln(0.6 V / 2 mV) = 5.704 us
    settle, final = vpark.settle_time(*exponential(start))
    assert settle == pytest.approx(TAU * math.log(0.6 / 2e-3), abs=10e-9)
    assert final == pytest.approx(PARK)


def test_settle_time_scales_with_the_time_constant():
    short, _ = vpark.settle_time(*exponential(0.0, tau=0.5e-6))
    long, _ = vpark.settle_time(*exponential(0.0, tau=2e-6))
    assert long == pytest.approx(4 * short, rel=0.01)


def test_settle_time_is_zero_when_vtune_starts_at_vpark():
    settle, _ = vpark.settle_time(*exponential(PARK + 1e-3))
    assert settle == 0.0


def test_a_record_that_has_not_settled_fails():
    with pytest.raises(MeasureError):
        vpark.settle_time(*exponential(0.0, tau=20e-6))


def test_a_short_record_fails():
    with pytest.raises(MeasureError):
        vpark.settle_time(*exponential(0.0, stop=1e-6))


def test_slowest_case_in_both_orders():
    first = {(10, "0"): (2e-6, PARK), (47, "1.2"): (8e-6, PARK)}
    second = {(47, "1.2"): (8e-6, PARK), (10, "0"): (2e-6, PARK)}
    for found in (first, second):
        assert vpark.slowest_case(found) == ("47 pF from 1.2 V", 8e-6)


def write_case(folder, cap, rail, start):
    time, vtune, park = exponential(start)
    with open(folder / f"vpark_c{cap}_v{rail}.wrdata", "w") as handle:
        handle.write(" time vtune vpark\n")
        for row in zip(time, vtune, park):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_record_writes_every_case(tmp_path):
    for cap in vpark.CAPS_PF:
        for rail in vpark.RAILS:
            write_case(tmp_path, cap, rail, float(rail))
    stem = tmp_path / "vpark_tt"
    vpark.record(str(tmp_path), str(stem))
    lines = open(f"{stem}.csv").read().splitlines()
    assert lines[0].startswith("# python3 -m meas.vpark")
    assert len(lines) == 2 + len(vpark.CAPS_PF) * len(vpark.RAILS)


def test_a_missing_case_fails(tmp_path):
    write_case(tmp_path, 10, "0", 0.0)
    assert vpark.main(["vpark", str(tmp_path), str(tmp_path / "out")]) == 1


def test_a_garbled_case_fails(tmp_path):
    for cap in vpark.CAPS_PF:
        for rail in vpark.RAILS:
            write_case(tmp_path, cap, rail, float(rail))
    (tmp_path / "vpark_c47_v0.wrdata").write_text(" time vtune vpark\n 0 0.1 x\n")
    assert vpark.main(["vpark", str(tmp_path), str(tmp_path / "out")]) == 1


def test_a_missing_folder_fails(tmp_path):
    assert vpark.main(["vpark", str(tmp_path / "absent"), str(tmp_path / "out")]) == 1
