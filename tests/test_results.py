# ---------------------------------------------------------------------------
# test_results.py : datasheet tables from sign-off run files
# ---------------------------------------------------------------------------
import json
import os

import pytest

from meas import results
from meas.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")

COVERAGE_LOW = {"name": "coverage_low", "figure": "coverage.f_low_ghz", "max": 1.472, "unit": "GHz",
                "about": "lowest frequency"}
KVCO_RATIO = {"name": "kvco_ratio", "figure": "kvco.kvco_ratio", "min": 0.25, "max": 0.5,
              "about": "narrow over wide"}
MODEL_MATCH = {"name": "model_match", "figure": "model.model_error_pct", "max": 1, "unit": "%"}
PHASE_NOISE = {"name": "phase_noise", "figure": "phase_noise.pn_1mhz_dbc", "max": -110,
               "unit": "dBc/Hz", "stretch": True}


def entries(*values):
    return [{"where": f"point {index}", "value": value, "unit": "", "netlist": "schematic"}
            for index, value in enumerate(values)]


def bench_run(folder, bench, header="* nowtune_core, extracted by the project"):
    run = folder / bench / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(f"* The cells of bench {bench}\n{header}\n.subckt nowtune_core tp tn\n")


# ---- values.csv -------------------------------------------------------------------

def test_values_known_answer():
    values = results.read_values(os.path.join(CASES, "results_values.csv"))
    assert [entry["value"] for entry in values["coverage_low"]] == [1.40, 1.45, 1.32]
    assert values["kvco_ratio"][1]["where"] == "ss_cold"
    assert values["phase_noise"][0]["unit"] == "dBc/Hz"


def test_worst_of_the_case_file():
    values = results.read_values(os.path.join(CASES, "results_values.csv"))
    low = results.worst(values["coverage_low"], high=1.472)
    assert (low["value"], low["where"]) == (1.45, "ff_hot temp=110 vdd=1.26")
    ratio = results.worst(values["kvco_ratio"], low=0.25, high=0.5)
    assert (ratio["value"], ratio["where"]) == (0.27, "ss_cold")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    assert results.worst(entries(1.40, 1.45, 1.32)[::order], high=1.472)["value"] == 1.45
    assert results.worst(entries(88.9, 88.3, 89.4)[::order], low=30)["value"] == 88.3
    assert results.worst(entries(0.44, 0.27, 0.46)[::order], low=0.25, high=0.5)["value"] == 0.27
    assert results.worst(entries(0.44, 0.29, 0.49)[::order], low=0.25, high=0.5)["value"] == 0.49


def test_worst_keeps_the_first_of_equals():
    picked = results.worst(entries(4.0, 4.0, 4.0), low=3.999, high=4.001)
    assert picked["where"] == "point 0"


def test_values_missing_file_fails():
    with pytest.raises(MeasureError, match="no such file"):
        results.read_values(os.path.join(CASES, "no_such_values.csv"))


def test_values_garbled_line_fails():
    with pytest.raises(MeasureError, match="not a number"):
        results.read_values(os.path.join(CASES, "results_garbled.csv"))


def test_values_row_with_no_value_fails():
    with pytest.raises(MeasureError, match="count has no value"):
        results.read_values(os.path.join(CASES, "results_no_value.csv"))


def test_values_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ncoverage_low,1.4\n")
    with pytest.raises(MeasureError, match="header"):
        results.read_values(str(path))


# ---- post.log and search log ---------------------------------------------------------

def test_figures_skip_notes_and_fail_on_garbled(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("# worst vgs at w_c0: x1\nv_max_v = 1.28\n")
    assert results.read_figures(str(path)) == {"v_max_v": 1.28}
    path.write_text("v_max_v = 1.28\nngspice stopped\n")
    with pytest.raises(MeasureError, match="unreadable"):
        results.read_figures(str(path))


def test_search_log_needs_every_figure(tmp_path):
    path = tmp_path / "search.log"
    path.write_text("search_cycles = 1227\nwindows = 7\n")
    with pytest.raises(MeasureError, match="first_window_cycles"):
        results.read_search(str(path))


def test_timing_rows_check_the_window_against_the_parameter():
    parameters = {"SETTLE_LONG": 128, "WINDOW_LONG": 128, "SETTLE_CODE": 28}
    search = {"search_cycles": 1227, "windows": 7, "first_window_cycles": 128,
              "window_cycles": 128, "step_cycles": 33}
    rows = results.timing_rows(parameters, search)
    assert rows[-1][2:] == ["1227", "24.54"]
    with pytest.raises(MeasureError, match="64-cycle window"):
        results.timing_rows(parameters, dict(search, window_cycles=64))


def test_parameters_of_the_logic():
    parameters = results.read_parameters(results.BANDSEL)
    assert parameters["WINDOW_LONG"] == 128
    assert parameters["WINDOW_SHORT"] == 16


# ---- wording ------------------------------------------------------------------------

@pytest.mark.parametrize("where, text", [
    ("ff_hot temp=-40 vdd=1.14", "ff_hot, -40 C, 1.14 V"),
    ("ss_cold sample 2", "ss_cold, sample 2"),
    ("ss_cold code=63 legs=2", "ss_cold, code 63, en = 11"),
    ("ss_cold code=0 legs=1", "ss_cold, code 0, en = 01"),
    ("the bounding box of nowtune_core", "the bounding box of nowtune_core"),
])
def test_where_text(where, text):
    assert results.where_text(where) == text


def test_limit_text():
    assert results.limit_text(COVERAGE_LOW) == "at most 1.472 GHz"
    assert results.limit_text(KVCO_RATIO) == "0.25 to 0.5"
    assert results.limit_text({"min": 16, "max": 16, "unit": "cycles"}) == "exactly 16 cycles"


def test_point_text_and_garbled_point():
    assert results.point_text("n_c32_v0.60") == "code 32, vtune 0.60 V, narrow"
    with pytest.raises(MeasureError):
        results.point_text("c32_v0.60")


def test_table_escapes_markup():
    text = results.list_table("", ["a", "b"], [["``row_name``", "|f(x)| * 2"]])
    assert "``row_name``" in text
    assert r"\|f(x)\| \* 2" in text


# ---- circuit of a row ---------------------------------------------------------------

def test_source_extracted_and_schematic(tmp_path):
    bench_run(tmp_path, "kvco")
    bench_run(tmp_path, "cv", header="* nowtune_core")
    assert results.bench_source(str(tmp_path), "kvco", {"schematic"}) == "extracted core"
    assert results.bench_source(str(tmp_path), "cv", {"schematic"}) == "schematic"
    assert results.bench_source(str(tmp_path), "model", set()) == "model"


def test_source_unknown_fails(tmp_path):
    bench_run(tmp_path, "kvco", header="* nowtune_var")
    with pytest.raises(MeasureError, match="names no nowtune_core"):
        results.bench_source(str(tmp_path), "kvco", {"schematic"})
    with pytest.raises(MeasureError, match="netlist is unknown"):
        results.bench_source(str(tmp_path), "supply", {"schematic"})


# ---- rows against the report ------------------------------------------------------------

def report(items, notes=()):
    return "OPEN", {item["name"]: item for item in items}, list(notes), {}


def test_characteristics_known_rows(tmp_path):
    bench_run(tmp_path, "coverage")
    bench_run(tmp_path, "phase_noise")
    values = results.read_values(os.path.join(CASES, "results_values.csv"))
    rows = results.characteristics(
        [COVERAGE_LOW, MODEL_MATCH, PHASE_NOISE], values,
        report([{"name": "coverage_low", "status": "pass"},
                {"name": "model_match", "status": "fail", "pending": "not built yet: the model"}],
               ["stretch row phase_noise, met on the schematic: -129.4 dBc/Hz"]),
        {"nowtune:spec:model_match": "not built yet: the model"}, str(tmp_path), "nowtune")
    assert rows[0][3:] == ["1.45 GHz", "ff_hot, 110 C, 1.26 V", "1.32 to 1.45 (3 values)",
                           "extracted core", "met"]
    assert rows[1][3] == rows[1][7] == "not built yet"
    assert rows[2][3] == "-129.4 dBc/Hz" and rows[2][7] == "met (stretch)"


def test_row_without_value_must_be_pending(tmp_path):
    values = results.read_values(os.path.join(CASES, "results_values.csv"))
    with pytest.raises(MeasureError, match="model_match has no value"):
        results.characteristics(
            [MODEL_MATCH], values,
            report([{"name": "model_match", "status": "fail"}]), {}, str(tmp_path), "nowtune")


def test_row_missing_from_report_fails(tmp_path):
    bench_run(tmp_path, "coverage")
    values = results.read_values(os.path.join(CASES, "results_values.csv"))
    with pytest.raises(MeasureError, match="not in the report"):
        results.characteristics([COVERAGE_LOW], values, report([]), {}, str(tmp_path), "nowtune")


def test_failed_row_with_value_is_not_met(tmp_path):
    bench_run(tmp_path, "coverage")
    values = results.read_values(os.path.join(CASES, "results_values.csv"))
    rows = results.characteristics([COVERAGE_LOW], values,
                                   report([{"name": "coverage_low", "status": "fail"}]),
                                   {}, str(tmp_path), "nowtune")
    assert rows[0][7] == "not met"


def test_report_garbled_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "checks": {}}))
    with pytest.raises(MeasureError, match="not a signoff report"):
        results.read_report(str(path))
    path.write_text("{")
    with pytest.raises(MeasureError, match="not a signoff report"):
        results.read_report(str(path))


# ---- whole document from a small project and run --------------------------------------

LIMITS = """
kind = "models"
[[corner]]
name = "tt"
[[spec]]
name = "coverage_low"
figure = "coverage.f_low_ghz"
max = 1.472
unit = "GHz"
[[spec]]
name = "model_match"
figure = "model.model_error_pct"
max = 1
unit = "%"
"""

OWN = """
include = "signoff/limits.toml"
[[spec]]
name = "startup"
figure = "startup.t_start_ns"
max = 200
unit = "ns"
"""

CORE = """
[[spec]]
name = "core_area"
figure = "nowtune_core.area_um2"
max = 22500
unit = "um2"
"""

# a command bench prints its figures into command.log
LOG_NAMES = {"phase_noise": "command.log"}

POST_LOGS = {
    "kvco": "kvco_wide_mhz_per_v = -97.2\nkvco_narrow_mhz_per_v = -43.1\nkvco_ratio = 0.444\npark_v = 0.6047\n",
    "prescaler": "swing_mvpp = 844\ndiv_ratio = 4\nfdiv_high_v = 1.22\nfdiv_low_v = -0.017\n"
                 "tail_margin_mv = 132.8\n",
    "phase_noise": "w_f_osc_ghz = 1.538\nw_tank_dbc = -129.4\nw_fm_total_dbc = -102.9\n"
                   "w_estimate_dbc = -102.9\nn_f_osc_ghz = 1.539\nn_tank_dbc = -129.4\n"
                   "n_fm_total_dbc = -111.7\nn_estimate_dbc = -111.7\npn_1mhz_dbc = -102.9\n",
    "supply": "idd_ma = 6.08\nidd_low_ma = 4.83\nidd_off_ua = 0.098\n",
}


def small_project(root):
    (root / "signoff").mkdir()
    (root / "signoff" / "limits.toml").write_text(LIMITS)
    (root / "signoff" / "nowtune.toml").write_text(OWN)
    (root / "signoff" / "nowtune_core.toml").write_text(CORE)
    (root / "signoff" / "pending").write_text("nowtune:spec:model_match   not built yet: the model\n")
    (root / "rtl").mkdir()
    (root / "rtl" / "nowtune_bandsel.sv").write_text(
        "module nowtune_bandsel #(parameter int WINDOW_LONG = 128, parameter int SETTLE_LONG = 128,\n"
        "    parameter int SETTLE_CODE = 28) ();\nendmodule\n")

    run = root / "signoff" / "nowtune" / "spec"
    run.mkdir(parents=True)
    (run / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "coverage_low,tt temp=-40 vdd=1.14,1.40,GHz,schematic\n"
        "coverage_low,tt temp=-40 vdd=1.26,1.41,GHz,schematic\n"
        "startup,tt code=63 legs=2,50.6,ns,schematic\n")
    (run.parent / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {
        "items": [{"name": "coverage_low", "status": "pass"}, {"name": "startup", "status": "pass"},
                  {"name": "model_match", "status": "fail", "pending": "not built yet: the model"}],
        "notes": []}}}))
    for bench in ("coverage", "startup"):
        bench_run(run, bench)
    for bench, text in POST_LOGS.items():
        bench_run(run, bench)
        (run / bench / "tt" / LOG_NAMES.get(bench, "post.log")).write_text(text)
    for vdd, value in (("1.14", "1.600"), ("1.26", "1.594")):
        folder = run / "coverage" / f"tt_temp_27_vdd_{vdd}"
        folder.mkdir()
        (folder / "post.log").write_text(f"f_n_c32_v0.60_ghz = {value}\n")

    core = root / "signoff" / "nowtune_core" / "spec"
    core.mkdir(parents=True)
    (core / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "core_area,the bounding box of nowtune_core,46280.4,um2,layout\n")
    (core.parent / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {
        "spec": {"items": [{"name": "core_area", "status": "fail", "pending": "best 46,280 um2"}]},
        "drc": {"status": "pass", "items": [{"name": "nowtune_core", "text": "no violation"}]},
        "lvs": {"status": "pass", "items": [{"name": "nowtune_core", "text": "374 devices match"}]},
        "pex": {"status": "pass", "items": [{"name": "nowtune_core", "text": "6152 fF"}]}}}))
    return str(run), str(core)


def test_document_from_a_small_run(tmp_path):
    run, core = small_project(tmp_path)
    text = results.build(run, core, label="test run", root=str(tmp_path))
    assert text.startswith(".. Generated by meas/results.py")
    assert "test run" in text.splitlines()[0]
    assert "     - 1.41 GHz\n     - tt, -40 C, 1.26 V" in text
    assert text.count("not built yet") == 2
    assert "not met, pending" in text
    assert "code 32, vtune 0.60 V, narrow\n     - -50.0\n     - -50.0" in text
    assert "   * - tt\n     - narrow\n     - 1.539\n     - -129.4\n     - -111.7\n     - -111.7" in text


@pytest.mark.parametrize("missing", ["supply", "kvco", "phase_noise"])
def test_document_missing_bench_fails(tmp_path, missing):
    run, core = small_project(tmp_path)
    os.remove(os.path.join(run, missing, "tt", LOG_NAMES.get(missing, "post.log")))
    with pytest.raises(MeasureError):
        results.build(run, core, label="test run", root=str(tmp_path))


def test_document_stray_row_fails(tmp_path):
    run, core = small_project(tmp_path)
    with open(os.path.join(run, "values.csv"), "a") as handle:
        handle.write("devvolt_old,tt,1.3,V,schematic\n")
    with pytest.raises(MeasureError, match="devvolt_old"):
        results.build(run, core, label="test run", root=str(tmp_path))
