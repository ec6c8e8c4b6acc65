# ---------------------------------------------------------------------------
# test_model.py : model fit, figures and the SystemVerilog model
# ---------------------------------------------------------------------------
import math
import os
import subprocess

import numpy as np
import pytest

from meas import model
from meas.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
KNOWN = os.path.join(CASES, "model_known.params")
STUB = os.path.join(CASES, "nowtune_bandsel_stub.sv")
PROBE = os.path.join(CASES, "model_probe.sv")


def resonance(capacitance, inductance=2.0e-9):
    return 1.0 / (2 * math.pi * math.sqrt(inductance * capacitance))


# by hand from tests/cases/model_known.params: C = 3 pF + 0.5 (C_bank + C_var)
KNOWN_POINTS = {
    (0, 0.6, 1): resonance(3.2e-12),
    (1, 0.6, 1): resonance(3.22e-12),
    (63, 1.2, 1): resonance(4.56e-12),
    (5, 0.3, 0): resonance(3.275e-12),
    (5, -0.5, 0): resonance(3.25e-12),     # held at the table's end
    (5, 2.0, 1): resonance(3.4e-12),
}


# ---- SystemVerilog model -----------------------------------------------------

def run_probe(tmp_path, params, code=32):
    program = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_probe", f'-DMODEL_PARAMS="{params}"', "-o", str(program),
                    PROBE, "rtl/nowtune_model.sv", STUB], check=True)
    done = subprocess.run(["vvp", "-n", str(program), f"+code={code}"], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def probe_values(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "freq":
            found[int(fields[1]), float(fields[2]), int(fields[3])] = float(fields[4])
        elif fields and fields[0] in ("f_hz", "fdiv", "first_edge_ns", "vpark"):
            found[fields[0]] = float(fields[1])
        elif fields and fields[0] == "off_edges":
            found["off_edges"], found["off_f_hz"] = int(fields[1]), float(fields[3])
    return found


def test_model_tank_equation_known_answer(tmp_path):
    code, text = run_probe(tmp_path, KNOWN)
    assert code == 0, text
    found = probe_values(text)
    for point, frequency in KNOWN_POINTS.items():
        assert found[point] == pytest.approx(frequency, rel=1e-9), point
    assert found["vpark"] == pytest.approx(0.6)


def test_bank_curvature_known_answer(tmp_path):
    # k = 1e10 /F adds 1e10 x (2520 fF)^2 = 63.504 fF at code 63 and
    # 1e10 x (40 fF)^2 = 0.016 fF at code 1
    curved = broken(tmp_path, "bank_quad     0.0", "bank_quad     1.0e10")
    code, text = run_probe(tmp_path, curved, code=63)
    assert code == 0, text
    found = probe_values(text)
    assert found[63, 1.2, 1] == pytest.approx(resonance(4.56e-12 + 63.504e-15), rel=1e-9)
    assert found[1, 0.6, 1] == pytest.approx(resonance(3.22e-12 + 0.016e-15), rel=1e-9)
    assert found[0, 0.6, 1] == pytest.approx(resonance(3.2e-12), rel=1e-9)
    params = model.read_params(curved)
    assert model.model_frequency(params, 63, 1.2, 1) == pytest.approx(resonance(4.56e-12 + 63.504e-15), rel=1e-9)


def test_varactor_scale_known_answer(tmp_path):
    # s_w = 1 doubles the wide table's share and leaves the narrow one:
    # code 0, 0.6 V wide gives 3 pF + 1 x 400 fF, code 63, 1.2 V wide gives
    # 3 pF + 0.5 x 2520 fF + 600 fF, and code 5, 0.3 V narrow stays at
    # 3 pF + 0.5 x (200 fF + 350 fF)
    scaled = broken(tmp_path, "var_scale_wide 0.5", "var_scale_wide 1.0")
    code, text = run_probe(tmp_path, scaled, code=63)
    assert code == 0, text
    found = probe_values(text)
    assert found[0, 0.6, 1] == pytest.approx(resonance(3.4e-12), rel=1e-9)
    assert found[63, 1.2, 1] == pytest.approx(resonance(4.86e-12), rel=1e-9)
    assert found[5, 0.3, 0] == pytest.approx(resonance(3.275e-12), rel=1e-9)
    params = model.read_params(scaled)
    assert model.model_frequency(params, 63, 1.2, 1) == pytest.approx(resonance(4.86e-12), rel=1e-9)
    assert model.model_frequency(params, 5, 0.3, 0) == pytest.approx(resonance(3.275e-12), rel=1e-9)


def test_python_equation_matches_the_model():
    params = model.read_params(KNOWN)
    for (code, vtune, wide), frequency in KNOWN_POINTS.items():
        assert model.model_frequency(params, code, vtune, wide) == pytest.approx(frequency, rel=1e-9)


def test_fdiv_is_a_quarter_of_the_tank_after_the_startup_delay(tmp_path):
    code, text = run_probe(tmp_path, KNOWN, code=0)
    assert code == 0, text
    found = probe_values(text)
    tank = KNOWN_POINTS[0, 0.6, 1]
    assert found["f_hz"] == pytest.approx(tank, rel=1e-9)
    # one edge in a 10 us gate is 0.1 MHz
    assert found["fdiv"] == pytest.approx(tank / 4, abs=0.11e6)
    assert 50.0 <= found["first_edge_ns"] <= 50.0 + 2e9 / tank
    assert found["off_edges"] == 0 and found["off_f_hz"] == 0


def test_fdiv_follows_the_code(tmp_path):
    _, text = run_probe(tmp_path, KNOWN, code=63)
    found = probe_values(text)
    expected = resonance(3.0e-12 + 0.5 * (2520e-15 + 400e-15))
    assert found["fdiv"] == pytest.approx(expected / 4, abs=0.11e6)


def broken(tmp_path, old, new):
    with open(KNOWN) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / "broken.params"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new", [
    ("c_fixed       3.0e-12", "c_fixed       three"),
    ("c_bit         40e-15 80e-15 160e-15 320e-15 640e-15 1280e-15", "c_bit         40e-15 80e-15"),
    ("c_var_wide    200e-15 400e-15 600e-15", "c_var_wide    200e-15 400e-15"),
    ("vpark         0.6\n", ""),
    ("block_scale   0.5", "block_scale   0.5\nblock_scale   0.6"),
    ("bank_quad     0.0\n", ""),
    ("var_scale_wide 0.5\n", ""),
    ("var_scale_narrow 0.5", "var_scale_narrow -0.5"),
    ("var_vtune     0.0 0.6 1.2", "var_vtune     0.0 1.2 0.6"),
    ("corner        tt", "corner        tt\nl_coil 2e-9"),
])
def test_model_stops_on_a_garbled_parameter_file(tmp_path, old, new):
    code, text = run_probe(tmp_path, broken(tmp_path, old, new))
    assert code != 0
    assert "FATAL" in text
    with pytest.raises(MeasureError):
        model.read_params(broken(tmp_path, old, new))


def test_model_stops_on_a_missing_parameter_file(tmp_path):
    code, text = run_probe(tmp_path, tmp_path / "absent.params")
    assert code != 0 and "cannot open" in text
    with pytest.raises(MeasureError):
        model.read_params(str(tmp_path / "absent.params"))


def test_bandsel_fails_when_the_logic_never_runs(monkeypatch, capsys):
    monkeypatch.setenv("BANDSEL_RTL", STUB)
    with pytest.raises(MeasureError, match="did not finish"):
        model.bandsel("1.575G", KNOWN)
    assert "not finished" in capsys.readouterr().out


# ---- block runs and fit --------------------------------------------------------

def drive_currents(capacitance, conductance, frequency=1.6e9, amplitude=0.4, stop=30e-9):
    """ngspice's i(vp) and i(vn) for a differential load driven by +/- amplitude sin(wt)."""
    time = np.arange(0, stop, 2e-12)
    omega = 2 * math.pi * frequency
    into_tp = 2 * amplitude * (conductance * np.sin(omega * time) + capacitance * omega * np.cos(omega * time))
    return {"time": time, "ip": -into_tp, "in": into_tp}


def test_fundamental_capacitance_known_answer():
    columns = drive_currents(250e-15, 2e-3)
    assert model.fundamental_capacitance(columns, 1.6e9, 0.4) == pytest.approx(250e-15, rel=1e-4)


def test_fundamental_capacitance_sign_and_scale():
    columns = drive_currents(250e-15, 2e-3)
    swapped = {"time": columns["time"], "ip": columns["in"], "in": columns["ip"]}
    assert model.fundamental_capacitance(swapped, 1.6e9, 0.4) == pytest.approx(-250e-15, rel=1e-4)
    assert model.fundamental_capacitance(columns, 1.6e9, 0.8) == pytest.approx(125e-15, rel=1e-4)


def test_fundamental_capacitance_needs_whole_periods():
    columns = drive_currents(250e-15, 0.0, stop=12e-9)
    with pytest.raises(MeasureError):
        model.fundamental_capacitance(columns, 1.6e9, 0.4)


def tank_of(fixed, scale, quad, var_scale, bits, code, var):
    bank = model.bank_capacitance(code, bits)
    return fixed + scale * bank + quad * bank ** 2 + var_scale * var


def fit_points(fixed, scale, quad, scales, bits, var, codes=model.FIT_CODES, tuned_points=model.TUNED_POINTS):
    """The fit's macro points for a tank of known parameters; scales and var map the wide flag."""
    held = float(np.interp(model.CHECK_VTUNE, model.VAR_VTUNES, var[1]))
    anchors = {code: {"frequency": resonance(tank_of(fixed, scale, quad, scales[1], bits, code, held))}
               for code in codes}
    tuned = []
    for code, vtune, wide in tuned_points:
        moved = float(np.interp(vtune, model.VAR_VTUNES, var[wide]))
        tuned.append(((code, vtune, wide),
                      {"frequency": resonance(tank_of(fixed, scale, quad, scales[wide], bits, code, moved))}))
    return anchors, tuned


def leaf_tables():
    return {1: np.linspace(180e-15, 550e-15, len(model.VAR_VTUNES)),
            0: np.linspace(300e-15, 480e-15, len(model.VAR_VTUNES))}


BITS44 = [44e-15 * 2 ** bit for bit in range(model.BITS)]


@pytest.mark.parametrize("quad, wide, narrow", [(0.0, 0.875, 0.875), (1.2e10, 0.80, 0.90), (-0.8e10, 0.95, 0.85)])
def test_fit_recovers_fixed_scales_and_curvature(quad, wide, narrow):
    var = leaf_tables()
    anchors, tuned = fit_points(3.78e-12, 0.875, quad, {1: wide, 0: narrow}, BITS44, var)
    fixed, scale, curve, var_wide, var_narrow = model.fit(anchors, tuned, BITS44, var)
    assert fixed == pytest.approx(3.78e-12, rel=1e-7)
    assert scale == pytest.approx(0.875, rel=1e-7)
    assert curve == pytest.approx(quad, abs=1e6)
    assert var_wide == pytest.approx(wide, rel=1e-7)
    assert var_narrow == pytest.approx(narrow, rel=1e-7)


def test_fit_needs_three_points_at_the_check_vtune():
    var = leaf_tables()
    anchors, tuned = fit_points(3.78e-12, 0.875, 0.0, {1: 0.875, 0: 0.875}, BITS44, var, codes=(16, 48))
    with pytest.raises(MeasureError):
        model.fit(anchors, tuned, BITS44, var)


def test_fit_needs_a_tuned_point_in_each_mode():
    var = leaf_tables()
    anchors, tuned = fit_points(3.78e-12, 0.875, 0.0, {1: 0.875, 0: 0.875}, BITS44, var,
                                tuned_points=((24, 0.0, 1), (24, 1.2, 1)))
    with pytest.raises(MeasureError):
        model.fit(anchors, tuned, BITS44, var)


def test_fit_refuses_a_varactor_that_does_not_move():
    flat = {1: np.full(len(model.VAR_VTUNES), 300e-15), 0: np.full(len(model.VAR_VTUNES), 300e-15)}
    anchors, tuned = fit_points(3.78e-12, 0.875, 0.0, {1: 0.875, 0: 0.875}, BITS44, flat)
    with pytest.raises(MeasureError):
        model.fit(anchors, tuned, BITS44, flat)


def test_fit_refuses_a_bank_equal_at_two_fit_codes():
    var = leaf_tables()
    anchors, tuned = fit_points(3.78e-12, 0.875, 0.0, {1: 0.875, 0: 0.875}, BITS44, var)
    # bits 2, 3 and 4 dead: codes 4 and 24 both read nothing
    dead = BITS44[:2] + [0.0, 0.0, 0.0] + BITS44[5:]
    with pytest.raises(MeasureError):
        model.fit(anchors, tuned, dead, var)


# ---- figures on the model --------------------------------------------------------

def table_of(top=1.80e9, step=6e6, span=50e6, narrow_span=20e6, shifted=None):
    """Wide and narrow curves falling linearly with Vtune, code 0 highest."""
    table = {}
    vtunes = [round(0.05 * i, 3) for i in range(25)]
    for code in range(model.CODES):
        centre = top - step * code + (18e6 if code == shifted else 0.0)
        for vtune in vtunes:
            table[code, 1, vtune] = centre - span * (vtune - 0.6) / 1.2
            table[code, 0, vtune] = centre - narrow_span * (vtune - 0.6) / 1.2
    return table


@pytest.mark.parametrize("shifted", [3, 60])
def test_overlap_min_finds_the_worst_pair_in_both_orders(shifted):
    # 50 MHz spans 6 MHz apart overlap by 88 %; a code lifted by 18 MHz sits
    # 24 MHz from the next code down, which leaves 52 %
    pair, least = model.overlap_min(table_of(shifted=shifted))
    assert least == pytest.approx(52.0, abs=1e-6)
    assert pair == f"{shifted}_{shifted + 1}"


def search(target, band, **flags):
    found = {"target_hz": target, "target": 0, "band": band, "count": 0, "busy": False, "done": True,
             "error": False, "out_of_range": False, "cycles": 1228}
    found.update(flags)
    return found


def test_misses_use_the_reach_window_and_the_flags():
    table = table_of()
    # code 10 sits at 1.74 GHz at 0.6 V and reaches 1.74 +/- 12.5 MHz over 0.3 to 0.9 V
    centre = 1.80e9 - 6e6 * 10
    cases = [search(centre + 12e6, 10), search(centre + 13e6, 10), search(centre - 13e6, 10),
             search(centre, 10, error=True), search(centre, 10, done=False, busy=True), search(centre, 11)]
    missed = model.misses(cases, table)
    assert [cases.index(case) for case in missed] == [1, 2, 3, 4]


@pytest.mark.parametrize("weak_code", [0, 63])
def test_margins_pick_the_weakest_code_in_both_orders(weak_code):
    table = table_of()
    aim, narrow_park = {}, {}
    for code in range(model.CODES):
        slope = 50e6 / 1.2 * (0.3 if code == weak_code else 1.0)
        for side in (-1, 0, 1):
            aim[code, side] = table[code, 1, 0.6] - slope * side * model.AIM_HALF_V
        narrow_park[code] = table[code, 0, 0.6]
    need, (half_code, half), (reach_code, reach) = model.margins(aim, narrow_park, table)
    assert need == pytest.approx(3e6 + 1.5 * model.ONE_COUNT_HZ)
    assert half_code == weak_code
    assert half == pytest.approx(0.3 * 50e6 / 6 - need)
    assert reach == pytest.approx(10e6 - need)


@pytest.mark.parametrize("windows, expected", [
    ((1547, 128, 128), 128), ((1547, 127, 128), 127), ((1547, 128, 130), 130),
    ((1547, 120, 129), 120), ((1547, 127, 136), 136),
])
def test_window_figure_reports_the_farthest_length(windows, expected):
    assert model.window_figure(windows, [{}] * 221) == expected


@pytest.mark.parametrize("windows", [None, (0, 0, 0), (1000, 128, 128)])
def test_window_figure_refuses_missing_windows(windows):
    with pytest.raises(MeasureError):
        model.window_figure(windows, [{}] * 221)


def test_parse_run_refuses_a_garbled_line():
    with pytest.raises(MeasureError):
        model.parse_run(["table 3 1 0.600 1.6e9", "search 1480000000.0 947 x 948 0 1 0 0 1228"])


def test_parse_run_reads_every_kind_of_line():
    run = model.parse_run(["vpark 0.604746", "table 3 1 0.600 1.6e9", "aim 3 -1 1.61e9", "narrow_park 3 1.6e9",
                           "search 1480000000.0 947 37 948 0 1 0 0 1228", "vtune 1 0.612 1.575e9",
                           "windows 7 128 128"])
    assert run["table"][3, 1, 0.6] == 1.6e9
    assert run["aim"][3, -1] == 1.61e9
    assert run["searches"][0]["band"] == 37 and run["searches"][0]["done"]
    assert run["windows"] == (7, 128, 128) and run["vpark"] == pytest.approx(0.604746)


def test_target_count_covers_the_specified_range():
    assert model.targets() == 221


@pytest.mark.parametrize("text, value", [("1.575G", 1.575e9), ("1575M", 1.575e9), ("1.575e9", 1.575e9),
                                         ("1.6GHz", 1.6e9)])
def test_frequency_text(text, value):
    assert model.frequency_text(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["fast", "1.5X", ""])
def test_frequency_text_refuses_garbage(text):
    with pytest.raises(MeasureError):
        model.frequency_text(text)


@pytest.mark.parametrize("text", ["1.47G", "1.71G"])
def test_bandsel_refuses_a_target_outside_the_range(text):
    with pytest.raises(MeasureError, match="outside"):
        model.bandsel(text, KNOWN)


def test_write_and_read_params_round_trip(tmp_path):
    params = model.read_params(KNOWN)
    path = tmp_path / "again.params"
    model.write_params(path, "tt", params)
    again = model.read_params(str(path))
    assert again["c_bit"] == pytest.approx(params["c_bit"])
    assert again["c_var_narrow"] == pytest.approx(params["c_var_narrow"])
    assert open(path).readline().startswith("# generated by meas/model.py")


# ---- runs ---------------------------------------------------------------------

GOOD_DECK = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
wrdata divider.wrdata v(b)
.endc
.end
"""


def test_run_ngspice_passes_a_good_deck(tmp_path):
    model.run_ngspice(str(tmp_path), "good", GOOD_DECK)
    assert (tmp_path / "divider.wrdata").exists()


@pytest.mark.parametrize("line", ["x1 a c nosuch", "r3 a"])
def test_run_ngspice_fails_on_an_error(tmp_path, line):
    with pytest.raises(MeasureError, match="ngspice failed"):
        model.run_ngspice(str(tmp_path), "bad", GOOD_DECK.replace("r2 b 0 1k", f"r2 b 0 1k\n{line}"))


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        model.environment()


# ---- record ---------------------------------------------------------------------

POINTS_CSV = """# model bench at tt: wide mode, Vtune 0.6 V; fit points are read by the fit, check points only compared
code,role,f_transistor_hz,f_model_hz,error_pct
0,check,1753260775.1,1755304567.9,0.1166
16,fit,1635979643.9,1635979713.4,0.0000
"""

TABLE_CSV = """# model at tt: frequency in Hz of every code, both modes, Vtune 0 to 1.2 V
code,wide,vtune,f_hz
0,1,0.000,1.79e9
0,1,0.600,1.75e9
16,1,0.600,1.63e9
"""


def test_record_writes_csv_and_plot(tmp_path):
    (tmp_path / "model_points.csv").write_text(POINTS_CSV)
    (tmp_path / "model_table.csv").write_text(TABLE_CSV)
    model.record(str(tmp_path), str(tmp_path / "model_tt"))
    lines = (tmp_path / "model_tt.csv").read_text().splitlines()
    assert lines[0].startswith("# make model CORNER=tt")
    assert lines[2] == "0,check,1.753261,1.755305,0.1166"
    assert (tmp_path / "model_tt.png").stat().st_size > 1000


@pytest.mark.parametrize("text", [POINTS_CSV.replace("0,check,", "0,check,x,"),
                                  POINTS_CSV.replace("1753260775.1", "fast"),
                                  POINTS_CSV.split("\n", 1)[1]])
def test_record_refuses_a_garbled_csv(tmp_path, text):
    (tmp_path / "model_points.csv").write_text(text)
    (tmp_path / "model_table.csv").write_text(TABLE_CSV)
    with pytest.raises(MeasureError):
        model.record(str(tmp_path), str(tmp_path / "model_tt"))


def test_record_refuses_a_missing_run(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model.record(str(tmp_path), str(tmp_path / "model_tt"))
