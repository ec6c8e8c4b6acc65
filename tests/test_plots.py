# ---------------------------------------------------------------------------
# test_plots.py : inputs of the datasheet plots
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from meas import plots
from meas.waveform import MeasureError

STEP = 5e-12


def curves_file(path, codes=64, drop=None, extra=""):
    lines = []
    for wide in (1, 0):
        for code in range(codes):
            if (wide, code) == drop:
                continue
            for step in range(3):
                vtune = 0.6 * step
                lines.append(f"freq {wide} {code} {vtune:.4f} {1.8e9 - 5e6 * code - 1e8 * vtune:.6e}")
    path.write_text("\n".join(lines) + "\n" + extra)
    return str(path)


def tone_file(path, frequency, tune=None, stop=30e-9):
    time = np.arange(0, stop, STEP)
    vd = 0.8 * np.sin(2 * math.pi * frequency * time + 0.3)
    names = ["time", "vd"] + (["tune_level"] if tune is not None else [])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index in range(len(time)):
            row = [time[index], vd[index]] + ([tune] if tune is not None else [])
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# ---- model curves -------------------------------------------------------------------

def test_curves_known_answer(tmp_path):
    curves = plots.read_curves(curves_file(tmp_path / "model_tt.txt"))
    vtunes, hertz = curves[1, 10]
    assert list(vtunes) == [0.0, 0.6, 1.2]
    assert hertz[2] == pytest.approx(1.8e9 - 5e7 - 1.2e8)
    assert len(curves) == 128


def test_curves_missing_code_fails(tmp_path):
    with pytest.raises(MeasureError, match="code 40 in narrow"):
        plots.read_curves(curves_file(tmp_path / "model_tt.txt", drop=(0, 40)))


def test_curves_garbled_line_fails(tmp_path):
    with pytest.raises(MeasureError, match="unreadable"):
        plots.read_curves(curves_file(tmp_path / "model_tt.txt", extra="freq 1 3 0.6 1.6e9x\n"))
    with pytest.raises(MeasureError, match="unreadable"):
        plots.read_curves(curves_file(tmp_path / "model_tt.txt", extra="FATAL: model stopped\n"))


def test_curves_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        plots.read_curves(str(tmp_path / "model_tt.txt"))


# ---- kvco points --------------------------------------------------------------------

def test_kvco_points_from_name_and_column(tmp_path):
    tone_file(tmp_path / "w_c32_v0.55.wrdata", 1.55e9)
    tone_file(tmp_path / "w_c32_v0.65.wrdata", 1.54e9)
    tone_file(tmp_path / "n_c32_park.wrdata", 1.545e9, tune=0.603)
    curves = plots.kvco_curves(str(tmp_path))
    assert [vtune for vtune, _ in curves["w", 32]] == [0.55, 0.65]
    assert curves["w", 32][0][1] == pytest.approx(1.55, rel=1e-4)
    assert curves["w", 32][1][1] == pytest.approx(1.54, rel=1e-4)
    assert curves["n", 32] == [(0.603, pytest.approx(1.545, rel=1e-4))]


def test_kvco_point_without_vtune_fails(tmp_path):
    tone_file(tmp_path / "w_c32_park.wrdata", 1.55e9)
    with pytest.raises(MeasureError, match="no tune_level"):
        plots.kvco_curves(str(tmp_path))


def test_kvco_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="no kvco point"):
        plots.kvco_curves(str(tmp_path))


# ---- prescaler point ----------------------------------------------------------------

@pytest.mark.parametrize("swings", [(844.0, 775.3), (775.3, 844.0)])
def test_least_swing_in_both_orders(tmp_path, swings):
    for corner, swing in zip(("tt", "ff_hot"), swings):
        folder = tmp_path / "prescaler" / corner
        folder.mkdir(parents=True)
        folder.joinpath("post.log").write_text(
            f"swing_e11_w_c0_v0.00_mvpp = 1300\nswing_e01_w_c63_v1.20_mvpp = {swing}\n"
            f"swing_mvpp = {swing}\n")
    corner = "ff_hot" if swings[1] < swings[0] else "tt"
    assert plots.least_swing(str(tmp_path)) == (corner, "e01_w_c63_v1.20")


def test_least_swing_without_runs_fails(tmp_path):
    with pytest.raises(MeasureError, match="no swing figure"):
        plots.least_swing(str(tmp_path))
