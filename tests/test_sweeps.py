# ---------------------------------------------------------------------------
# test_sweeps.py : tuning records from synthetic sweep runs
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from meas import sweeps
from meas.waveform import MeasureError

STEP = 20e-12


def write_point(folder, label, frequency):
    time = np.arange(0, 50e-9, STEP)
    value = 0.6 * np.sin(2 * math.pi * frequency * time + 0.1)
    with open(folder / f"{label}.wrdata", "w") as handle:
        handle.write("time vd\n")
        for t, v in zip(time, value):
            handle.write(f"{t:.6e} {v:.6e}\n")


def frequency_of(code, vtune):
    return 1.80e9 - 6e6 * code + 40e6 * vtune


def tank_runs(root, skip=None):
    for group in range(8):
        run = root / f"tt_group_{group}.0"
        run.mkdir()
        for code in range(8 * group, 8 * group + 8):
            for vtune in sweeps.TANK_VTUNES:
                if (code, vtune) != skip:
                    write_point(run, f"w_c{code}_v{vtune:.2f}", frequency_of(code, vtune))


def test_tank_record(tmp_path):
    tank_runs(tmp_path)
    stem = tmp_path / "tank_tt"
    sweeps.tank("tt", str(tmp_path), str(stem))
    rows = [line.split(",") for line in stem.with_suffix(".csv").read_text().splitlines()[2:]]
    assert len(rows) == 64
    assert float(rows[63][1]) == pytest.approx(frequency_of(63, 0.0) / 1e9, abs=2e-5)
    assert float(rows[0][3]) == pytest.approx(frequency_of(0, 1.2) / 1e9, abs=2e-5)
    assert stem.with_suffix(".png").stat().st_size > 1000


def test_tank_record_missing_point_fails(tmp_path):
    tank_runs(tmp_path, skip=(17, 0.6))
    with pytest.raises(MeasureError):
        sweeps.tank("tt", str(tmp_path), str(tmp_path / "tank_tt"))


def test_other_corner_finds_nothing(tmp_path):
    tank_runs(tmp_path)
    with pytest.raises(MeasureError):
        sweeps.tank("ss_cold", str(tmp_path), str(tmp_path / "tank_ss"))


def test_kvco_record(tmp_path):
    for code in sweeps.KVCO_CODES:
        run = tmp_path / f"tt_code_{code}.0"
        run.mkdir()
        for step in range(13):
            write_point(run, f"n_c{code}_v{step / 10:.2f}", 1.6e9 + 2e7 * step / 10)
    stem = tmp_path / "kvco"
    sweeps.kvco("tt", "narrow", str(tmp_path), str(stem))
    rows = stem.with_suffix(".csv").read_text().splitlines()[2:]
    assert len(rows) == 12
    assert [float(x) for x in rows[0].split(",")[1:]] == pytest.approx([20.0, 20.0, 20.0], rel=1e-3)


def chirp_point(folder, label, settled, early, stop=200e-9):
    """A tone at `early` for its first 20 ns, then at `settled`."""
    time = np.arange(0, stop, STEP)
    frequency = np.where(time < 20e-9, early, settled)
    phase = 2 * math.pi * np.cumsum(frequency) * STEP
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{label}.wrdata", "w") as handle:
        handle.write("time vd\n")
        for t, v in zip(time, 0.6 * np.sin(phase + 0.1)):
            handle.write(f"{t:.6e} {v:.6e}\n")


def test_point_length_known_drift(tmp_path):
    chirp_point(tmp_path, "w_c63_v0.00", 1.40e9, 1.40e9)
    chirp_point(tmp_path, "w_c0_v1.20", 1.80e9, 1.80e9 * 1.002)
    # half of the short window runs 0.2 % fast
    assert sweeps.point_length(str(tmp_path)) == pytest.approx(0.1, abs=0.01)


def test_point_length_refuses_a_short_run(tmp_path):
    chirp_point(tmp_path, "w_c63_v0.00", 1.40e9, 1.40e9, stop=40e-9)
    with pytest.raises(MeasureError):
        sweeps.point_length(str(tmp_path))


def test_point_length_needs_points(tmp_path):
    with pytest.raises(MeasureError):
        sweeps.point_length(str(tmp_path))


def test_point_length_of_parallel_runs_writes_its_record(tmp_path):
    chirp_point(tmp_path / "tt_code_0_tune_0.6_wide_1", "w_c0_t60", 1.80e9, 1.80e9)
    chirp_point(tmp_path / "tt_code_63_tune_0.3_wide_0", "n_c63_t30", 1.40e9, 1.40e9 * 0.996)
    chirp_point(tmp_path / "ss_cold_code_0_tune_0.6_wide_1", "w_c0_t60", 1.70e9, 1.70e9 * 1.01)
    worst = sweeps.point_length(str(tmp_path), "tt", str(tmp_path / "record"))
    # the slow corner's run is left out; half the short window of n_c63_t30 runs 0.4 % slow
    assert worst == pytest.approx(0.2, abs=0.02)
    lines = (tmp_path / "record.csv").read_text().splitlines()
    assert lines[0].startswith("# make length CORNER=tt")
    assert [line.split(",")[0] for line in lines[2:]] == ["w_c0_t60", "n_c63_t30"]
    assert float(lines[3].split(",")[3]) < 0


def test_point_length_of_an_absent_corner_fails(tmp_path):
    chirp_point(tmp_path / "tt_code_0_tune_0.6_wide_1", "w_c0_t60", 1.80e9, 1.80e9)
    with pytest.raises(MeasureError):
        sweeps.point_length(str(tmp_path), "ff_hot")


def settle_run(path, stop=400e-9, drop=None):
    time = np.arange(0, stop, STEP)
    carrier = 0.8 * np.sin(2 * math.pi * 1.5e9 * time)
    names = [name for name in sweeps.SETTLE_NODES if name != drop]
    with open(path, "w") as handle:
        handle.write("time vd " + " ".join(names) + "\n")
        for t, v in zip(time, carrier):
            # each node rides the carrier; vbias decays from +20 mV with 30 ns, sd_p falls
            levels = {name: 0.5 + 0.05 * v for name in names}
            if "vbias" in levels:
                levels["vbias"] += 0.020 * math.exp(-t / 30e-9)
            if "sd_p" in levels:
                levels["sd_p"] -= 0.010 * (1 - math.exp(-t / 50e-9))
            handle.write(f"{t:.6e} {v:.6e} " + " ".join(f"{levels[n]:.7e}" for n in names) + "\n")


def test_node_settle_known_moves(tmp_path):
    settle_run(tmp_path / "c16.wrdata")
    moves = sweeps.node_settle("tt", str(tmp_path / "c16.wrdata"), str(tmp_path / "record"))
    # means over the 8 cycles from 10 ns, which end at 10 + 8 / 1.5 GHz
    start, stop = 10e-9, 10e-9 + 8 / 1.5e9

    def window_mean(tau):
        return tau / (stop - start) * (math.exp(-start / tau) - math.exp(-stop / tau))

    assert moves["vbias"] * 1e3 == pytest.approx(-20 * window_mean(30e-9), abs=0.05)
    assert moves["sd_p"] * 1e3 == pytest.approx(-10 * window_mean(50e-9), abs=0.05)
    assert moves["ct"] == pytest.approx(0, abs=1e-4)
    assert "vbias,0.5200" in (tmp_path / "record.csv").read_text()


def test_node_settle_missing_node_fails(tmp_path):
    settle_run(tmp_path / "c16.wrdata", drop="ctrl_wide")
    with pytest.raises(MeasureError):
        sweeps.node_settle("tt", str(tmp_path / "c16.wrdata"), str(tmp_path / "record"))


def test_node_settle_short_run_fails(tmp_path):
    settle_run(tmp_path / "c16.wrdata", stop=200e-9)
    with pytest.raises(MeasureError):
        sweeps.node_settle("tt", str(tmp_path / "c16.wrdata"), str(tmp_path / "record"))
