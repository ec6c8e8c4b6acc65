# ---------------------------------------------------------------------------
# test_devices.py : known-answer tests of the device-voltage measure
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from meas import devices
from meas.waveform import MeasureError

CASES = Path(__file__).parent / "cases"


def test_listing_gives_terminals_in_order():
    found = devices.read_devices(CASES / "listing.txt")
    assert found["n.x1.xmn.nsg13_lv_nmos"] == ("out", "in", "0", "0")
    assert found["n.x1.xmp.nsg13_lv_pmos"] == ("out", "in", "vdd", "vdd")


def test_listing_without_devices_fails():
    with pytest.raises(MeasureError):
        devices.read_devices(CASES / "garbled.wrdata")


def columns(vin, vout, vdd=1.2):
    time = np.linspace(0, 1e-9, len(vin))
    return {"time": time, "in": np.array(vin), "out": np.array(vout), "vdd": np.full(len(vin), vdd)}


def test_worst_voltages_known_answer():
    found = devices.read_devices(CASES / "listing.txt")
    # out peaks at 1.6 V while in sits at 0: the NMOS has |Vds| 1.6 and |Vgd| 1.6
    result = devices.worst_voltages(found, columns([0.0, 0.0, 1.2], [1.2, 1.6, 0.0]))
    assert result["vds"] == ("n.x1.xmn.nsg13_lv_nmos", pytest.approx(1.6))
    assert result["vgd"][1] == pytest.approx(1.6)
    assert result["vgs"][1] == pytest.approx(1.2)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_device_in_both_orders(order):
    found = devices.read_devices(CASES / "listing.txt")
    names = list(found)
    if order:
        found = {name: found[name] for name in reversed(names)}
    # the PMOS sees vdd - out = 1.2 - (-0.5) = 1.7 V, more than the NMOS's 0.5 V
    result = devices.worst_voltages(found, columns([0.0, 0.0], [-0.5, 0.0]))
    assert result["vds"] == ("n.x1.xmp.nsg13_lv_pmos", pytest.approx(1.7))


def test_missing_node_fails():
    found = devices.read_devices(CASES / "listing.txt")
    data = columns([0.0, 0.0], [0.0, 0.0])
    del data["vdd"]
    with pytest.raises(MeasureError):
        devices.worst_voltages(found, data)


def test_forward_bias_of_an_nmos_drain_below_its_bulk():
    found = devices.read_devices(CASES / "listing.txt")
    # out dips to -0.3 V: the NMOS drain (n+ in p bulk at 0) is forward by 0.3 V,
    # the PMOS drain stays below its well at vdd
    result = devices.worst_voltages(found, columns([1.2, 1.2, 1.2], [0.6, -0.3, 0.6]))
    assert result["forward"] == ("n.x1.xmn.nsg13_lv_nmos", pytest.approx(0.3))


@pytest.mark.parametrize("order", [0, 1])
def test_forward_bias_of_a_pmos_drain_above_its_well_in_both_orders(order):
    found = devices.read_devices(CASES / "listing.txt")
    if order:
        found = {name: found[name] for name in reversed(list(found))}
    # out peaks 0.2 V above vdd while it dips only 0.05 V below ground
    result = devices.worst_voltages(found, columns([0.0, 0.0, 0.0], [1.4, 0.6, -0.05]))
    assert result["forward"] == ("n.x1.xmp.nsg13_lv_pmos", pytest.approx(0.2))


def test_reverse_junctions_read_no_forward_bias():
    found = devices.read_devices(CASES / "listing.txt")
    result = devices.worst_voltages(found, columns([0.0, 0.6], [0.6, 0.6]))
    # both devices have their sources on their bulks, so zero is the largest
    assert result["forward"][1] == pytest.approx(0.0)
