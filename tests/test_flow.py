# ---------------------------------------------------------------------------
# test_flow.py : figures of the routed logic from written reports
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from meas import flow
from meas.waveform import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def report(folder, replace=None, drop=None, drc="flow_drc_four.rpt"):
    drc_path = folder / "drc.rpt"
    if drc is not None:
        drc_path.write_text((CASES / drc).read_text())
    text = (CASES / "flow_figures.txt").read_text().replace("DRC_REPORT", str(drc_path))
    for old, new in (replace or {}).items():
        assert old in text
        text = text.replace(old, new)
    lines = [line for line in text.splitlines() if drop is None or drop not in line]
    path = folder / "figures.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def figures_of(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


# ---- known answer ---------------------------------------------------------------

def test_known_report(tmp_path, capsys):
    flow.flow(report(tmp_path))
    found = figures_of(capsys)
    assert found["route_violations"] == 6
    assert found["setup_slack_ns"] == pytest.approx(0.30)
    assert found["hold_slack_ns"] == pytest.approx(0.12)
    assert found["derate_pct"] == pytest.approx(4.0)
    assert found["unexpected_crossings"] == 1


def test_drc_report_counts_markers():
    assert flow.drc_violations(CASES / "flow_drc_four.rpt") == 4


def test_empty_drc_report_is_clean(tmp_path):
    path = tmp_path / "clean.rpt"
    path.write_text("")
    assert flow.drc_violations(path) == 0


def test_register_names():
    assert flow.register_of("count[10]$_DFFE_PN0P_/D") == "count"
    assert flow.register_of("\\count\\[3\\]$_DFFE_PN0P_/D") == "count"
    assert flow.register_of("run_meta$_DFF_PN0_/D") == "run_meta"


# ---- worst of the corners, both orders ------------------------------------------

@pytest.mark.parametrize("slow, fast", [("0.3000", "0.8000"), ("0.8000", "0.3000")])
def test_setup_worst_either_corner(tmp_path, capsys, slow, fast):
    path = report(tmp_path, {"corner slow setup_slack_ns 0.3000": f"corner slow setup_slack_ns {slow}",
                             "corner fast setup_slack_ns 0.8000": f"corner fast setup_slack_ns {fast}"})
    flow.flow(path)
    assert figures_of(capsys)["setup_slack_ns"] == pytest.approx(0.30)


@pytest.mark.parametrize("slow, fast", [("-0.0400", "0.1200"), ("0.1200", "-0.0400")])
def test_negative_hold_either_corner(tmp_path, capsys, slow, fast):
    path = report(tmp_path, {"corner slow hold_slack_ns 0.5000": f"corner slow hold_slack_ns {slow}",
                             "corner fast hold_slack_ns 0.1200": f"corner fast hold_slack_ns {fast}"})
    flow.flow(path)
    assert figures_of(capsys)["hold_slack_ns"] == pytest.approx(-0.04)


def test_derate_late_and_early_signs(tmp_path, capsys):
    path = report(tmp_path, {"corner slow late_derate 1.05000": "corner slow late_derate 1.02000",
                             "corner fast early_derate 0.96000": "corner fast early_derate 0.95000"})
    flow.flow(path)
    assert figures_of(capsys)["derate_pct"] == pytest.approx(2.0)


def test_no_derate_reads_zero(tmp_path, capsys):
    replace = {f"corner {corner} {side}_derate {value}": f"corner {corner} {side}_derate 1.00000"
               for corner, side, value in [("slow", "late", "1.05000"), ("slow", "early", "0.95000"),
                                           ("fast", "late", "1.05000"), ("fast", "early", "0.96000")]}
    flow.flow(report(tmp_path, replace))
    assert figures_of(capsys)["derate_pct"] == pytest.approx(0.0)


# ---- missing or garbled input ---------------------------------------------------

def test_missing_report(tmp_path):
    with pytest.raises(MeasureError):
        flow.flow(tmp_path / "none.txt")


def test_missing_corner(tmp_path):
    with pytest.raises(MeasureError, match="fast"):
        flow.flow(report(tmp_path, drop="corner fast hold"))


def test_cut_report(tmp_path):
    with pytest.raises(MeasureError, match="closing"):
        flow.flow(report(tmp_path, drop="report complete"))


def test_garbled_line(tmp_path):
    with pytest.raises(MeasureError, match="unparsed"):
        flow.flow(report(tmp_path, {"antenna_nets 2": "antenna nets: 2"}))


def test_garbled_number(tmp_path):
    with pytest.raises(MeasureError, match="number"):
        flow.flow(report(tmp_path, {"setup_slack_ns 0.3000": "setup_slack_ns 0.3O00"}))


def test_missing_drc_report(tmp_path):
    with pytest.raises(MeasureError, match="DRC"):
        flow.flow(report(tmp_path, drc=None))


def test_garbled_drc_report(tmp_path):
    path = tmp_path / "garbled.rpt"
    path.write_text("Short on Metal1 at 145.7, 28.4\n")
    with pytest.raises(MeasureError, match="unparsed"):
        flow.drc_violations(path)


def test_missing_synchroniser(tmp_path):
    with pytest.raises(MeasureError, match="open_sync to run_meta"):
        flow.flow(report(tmp_path, drop="run_meta"))


def test_main_fails_on_bad_report(tmp_path):
    assert flow.main(["flow", str(tmp_path / "none.txt")]) == 1
