# ---------------------------------------------------------------------------
# test_backcalc.py : tank capacitance fit and extracted wiring
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from meas import backcalc
from meas.waveform import MeasureError


def tank(fixed, lsb, codes=backcalc.CODES):
    return [1 / (2 * math.pi * math.sqrt(backcalc.COIL_H * (fixed + lsb * c))) for c in codes]


def test_fit_recovers_fixed_and_lsb():
    fixed, lsb = backcalc.fit(backcalc.CODES, tank(3.2e-12, 43e-15))
    assert fixed == pytest.approx(3.2e-12, rel=1e-9)
    assert lsb == pytest.approx(43e-15, rel=1e-9)


def test_fit_is_not_fooled_by_code_order():
    codes = list(reversed(backcalc.CODES))
    fixed, lsb = backcalc.fit(codes, tank(3.2e-12, 43e-15, codes))
    assert lsb > 0 and fixed == pytest.approx(3.2e-12, rel=1e-9)


def test_fit_needs_three_points():
    with pytest.raises(MeasureError):
        backcalc.fit([0, 63], tank(3e-12, 43e-15, [0, 63]))


def test_wiring_sums_each_side(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("* extracted\nC0 tp vss 20f\nC1 tn VSS 30.0fF\nc2 tp tn 5e-15\n"
                       "C3 ct vss 9f\nC4 vdd tp 1.5f\nM1 tp tn vdd vdd sg13_lv_pmos w=1u l=0.13u\n")
    positive, negative, between = backcalc.wiring(str(netlist))
    assert positive == pytest.approx(21.5e-15)
    assert negative == pytest.approx(30e-15)
    assert between == pytest.approx(5e-15)
    assert backcalc.differential(positive, negative, between) == pytest.approx(
        21.5 * 30 / 51.5 * 1e-15 + 5e-15)


def test_wiring_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        backcalc.wiring(str(tmp_path / "absent.spice"))


def test_wiring_garbled_value_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("C0 tp vss twentyf\n")
    with pytest.raises(MeasureError):
        backcalc.wiring(str(netlist))


def test_backcalc_refuses_other_corners(tmp_path):
    with pytest.raises(MeasureError):
        backcalc.backcalc("ss_cold", str(tmp_path), str(tmp_path), str(tmp_path / "n"), str(tmp_path / "out"))
