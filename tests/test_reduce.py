# ---------------------------------------------------------------------------
# test_reduce.py : merging Magic's core extraction for simulation
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "reduce_extraction.py"
spec = importlib.util.spec_from_file_location("reduce_extraction", SCRIPT)
reduce_extraction = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce_extraction)

NETLIST = """* test core
.subckt core tp tn vdd vss
X0 tp tn vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X1 vdd tn tp vdd sg13_lv_pmos ad=0.5p pd=3u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 tn tp vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X3 tp mid vss rhigh l=5u w=0.5u
X4 mid tn vss rhigh l=7u w=0.5u
Cw0 mid vss 10f
Cw1 tp tn 3f
Cw2 tn tp 2f
Cw3 tp island 4f
Rfloat0 island 0 1e15
.ends core
"""


def reduced(tmp_path, text=NETLIST):
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(text)
    reduce_extraction.reduce(str(source), str(target))
    return reduce_extraction.parse(str(target))


def test_fingers_merge_with_their_junctions_in_one_orientation(tmp_path):
    _, devices, _ = reduced(tmp_path)
    pair = [d for d in devices if d[2] == "sg13_lv_pmos" and d[1][1] == "tn"]
    assert len(pair) == 1
    _, nodes, _, params = pair[0]
    assert nodes == ["tp", "tn", "vdd", "vdd"]
    assert params["ng"] == "2"
    assert reduce_extraction.number(params["w"]) == pytest.approx(4e-6)
    assert reduce_extraction.number(params["ad"]) == pytest.approx(0.76e-12)
    assert reduce_extraction.number(params["as"]) == pytest.approx(1.0e-12)


def test_resistor_chain_merges_and_shares_its_inner_capacitance(tmp_path):
    _, devices, capacitors = reduced(tmp_path)
    resistors = [d for d in devices if d[2] == "rhigh"]
    assert len(resistors) == 1
    assert sorted(resistors[0][1][:2]) == ["tn", "tp"]
    assert reduce_extraction.number(resistors[0][3]["l"]) == pytest.approx(12e-6)
    to_vss = {tuple(sorted((a, b))): value for a, b, value in capacitors}
    assert to_vss[("tp", "vss")] == pytest.approx(5e-15)
    assert to_vss[("tn", "vss")] == pytest.approx(5e-15)


def test_parallel_capacitors_sum_and_islands_go(tmp_path):
    _, _, capacitors = reduced(tmp_path)
    found = {tuple(sorted((a, b))): value for a, b, value in capacitors}
    assert found[("tn", "tp")] == pytest.approx(5e-15)
    assert not any("island" in pair for pair in found)


def test_garbled_line_fails(tmp_path):
    with pytest.raises(reduce_extraction.ReduceError):
        reduced(tmp_path, NETLIST.replace("Cw1 tp tn 3f", "Cw1 tp tn 3 femto"))


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(reduce_extraction.ReduceError):
        reduced(tmp_path, "* nothing here\n")
