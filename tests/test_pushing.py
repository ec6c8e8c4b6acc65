# ---------------------------------------------------------------------------
# test_pushing.py : supply pushing from coverage run folders
# ---------------------------------------------------------------------------
import pytest

from meas import pushing
from meas.waveform import MeasureError


def run(folder, name, text):
    path = folder / name
    path.mkdir()
    (path / "post.log").write_text(text)


def test_pushing_known_slope(tmp_path):
    run(tmp_path, "tt_temp_27_vdd_1.14", "f_n_c32_v0.60_ghz = 1.600\nf_low_ghz = 1.5\n")
    run(tmp_path, "tt_temp_27_vdd_1.26", "f_n_c32_v0.60_ghz = 1.594\n")
    found = pushing.pushing(tmp_path)
    assert found == {("tt", 27, "n_c32_v0.60"): pytest.approx(-50.0)}


def test_pushing_sign_follows_supply_not_folder_order(tmp_path):
    run(tmp_path, "ss_cold_temp_-40_vdd_1.26", "f_w_c0_v1.20_ghz = 1.812\n")
    run(tmp_path, "ss_cold_temp_-40_vdd_1.14", "f_w_c0_v1.20_ghz = 1.800\n")
    assert pushing.pushing(tmp_path)[("ss_cold", -40, "w_c0_v1.20")] == pytest.approx(100.0)


def test_pushing_needs_both_supplies(tmp_path):
    run(tmp_path, "tt_temp_27_vdd_1.14", "f_n_c32_v0.60_ghz = 1.600\n")
    with pytest.raises(MeasureError):
        pushing.pushing(tmp_path)


def test_pushing_garbled_figure_fails(tmp_path):
    run(tmp_path, "tt_temp_27_vdd_1.14", "f_n_c32_v0.60_ghz = 1.6x\n")
    run(tmp_path, "tt_temp_27_vdd_1.26", "f_n_c32_v0.60_ghz = 1.594\n")
    with pytest.raises(MeasureError):
        pushing.pushing(tmp_path)


def test_pushing_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        pushing.pushing(tmp_path)
