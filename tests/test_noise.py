# ---------------------------------------------------------------------------
# test_noise.py : FM nodes, sensitivities and terms of the estimate
# ---------------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

from meas import noise
from meas.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as handle:
        return handle.read()


def small_core():
    return noise.fm_nodes(read("noise_core.spice"), read("noise_top.spice"))


def by_label(nodes):
    return {node.label: node for node in nodes}


# ---- terms ---------------------------------------------------------------------

def test_known_node_gives_minus_130():
    # 104 MHz/V and 4.3 nV/rtHz at 1 MHz
    assert noise.fm_term_dbc(104e6, 4.3e-9) == pytest.approx(-130.0, abs=0.05)


def test_factor_two_in_k_moves_term_six_db():
    base = noise.fm_term_dbc(50e6, 10e-9)
    assert noise.fm_term_dbc(100e6, 10e-9) - base == pytest.approx(6.02, abs=0.01)
    assert noise.fm_term_dbc(-50e6, 10e-9) == pytest.approx(base)


def test_term_falls_with_offset_squared():
    assert noise.fm_term_dbc(1e8, 1e-8, offset=2e6) - noise.fm_term_dbc(1e8, 1e-8) == pytest.approx(-6.02, abs=0.01)


def test_total_from_deviation_density():
    # 0.4472 Hz/rtHz of deviation is the same as 104 MHz/V times 4.3 nV/rtHz
    assert noise.fm_total_dbc(104e6 * 4.3e-9) == pytest.approx(noise.fm_term_dbc(104e6, 4.3e-9))


def test_bad_term_inputs_fail():
    with pytest.raises(MeasureError):
        noise.fm_term_dbc(1e8, -1e-9)
    with pytest.raises(MeasureError):
        noise.fm_term_dbc(float("nan"), 1e-9)
    with pytest.raises(MeasureError):
        noise.fm_term_dbc(1e8, 1e-9, offset=0)


def test_power_sum():
    assert noise.power_sum_dbc(-130.0, -130.0) == pytest.approx(-126.99, abs=0.01)
    assert noise.power_sum_dbc(-110.0, -140.0) == pytest.approx(-109.996, abs=0.001)


@pytest.mark.parametrize("wide, narrow, mode", [(-104.0, -112.0, "w"), (-112.0, -104.0, "n")])
def test_worse_mode_either_order(wide, narrow, mode):
    reports = {"w": {"estimate": wide}, "n": {"estimate": narrow}}
    assert noise.worse_mode(reports, "estimate") == (mode, max(wide, narrow))


def test_worse_mode_without_value_fails():
    with pytest.raises(MeasureError):
        noise.worse_mode({"w": {"estimate": -104.0}, "n": {"estimate": float("nan")}}, "estimate")


# ---- sensitivities -----------------------------------------------------------------

def test_sensitivities_solved_with_crosstalk():
    known = {"sd_p": 50.0}
    truth = {"off": 0.03, "ct": 260.0}
    shifts = {"off": {"off": 18.0, "ct": 0.0001, "sd_p": 0.0002},
              "ct": {"off": 0.14, "ct": 0.0073, "sd_p": 0.0006}}
    runs = {run: (sum(truth[name] * dv.get(name, 0.0) for name in truth) + 50.0 * dv["sd_p"], dv)
            for run, dv in shifts.items()}
    found = noise.solve_sensitivities(runs, ["off", "ct"], known)
    assert found["off"] == pytest.approx(0.03, rel=1e-9)
    assert found["ct"] == pytest.approx(260.0, rel=1e-9)


def test_swapped_sign_of_shift_is_seen():
    runs = {"ct": (1.9, {"ct": 0.0073})}
    assert noise.solve_sensitivities(runs, ["ct"], {})["ct"] == pytest.approx(260.27, abs=0.01)
    runs = {"ct": (1.9, {"ct": -0.0073})}
    assert noise.solve_sensitivities(runs, ["ct"], {})["ct"] == pytest.approx(-260.27, abs=0.01)


def test_injection_that_moves_nothing_fails():
    with pytest.raises(MeasureError):
        noise.solve_sensitivities({"off": (0.5, {"off": 0.0})}, ["off"], {})


def test_injections_that_move_the_same_nodes_fail():
    runs = {"off": (1.0, {"off": 1.0, "on": 2.0}), "on": (2.0, {"off": 2.0, "on": 4.0})}
    with pytest.raises(MeasureError):
        noise.solve_sensitivities(runs, ["off", "on"], {})


def test_missing_injection_run_fails():
    with pytest.raises(MeasureError):
        noise.solve_sensitivities({"off": (0.5, {"off": 1.0})}, ["off", "ct"], {})


# ---- netlist and node list -------------------------------------------------------

def test_node_roles_of_small_core():
    nodes, varactors = small_core()
    roles = {label: node.role for label, node in by_label(nodes).items()}
    assert roles["xvar_sd_p"] == roles["xvar_sd_n"] == "channel"
    assert roles["vtune"] == "narrow"
    assert roles["xvar_ctrl_wide"] == "wide"
    assert roles["b5"] == roles["b0"] == "gate"
    assert roles["ct"] == "ct"
    for label in ("xvar_vbias", "vpark", "mode", "xbank_ref", "ibias"):
        assert roles[label] == "drive"
    assert roles["xbank_xunit5_1_sp"] == roles["xbank_xunit5_0_sn"] == "on"
    assert roles["xbank_xunit0_sp"] == roles["xbank_xunit0_sn"] == "off"
    assert not {"tp", "tn", "vdd", "vss", "0"} & set(roles)
    assert len(varactors) == 4


def test_off_and_on_follow_the_code():
    nodes, _ = noise.fm_nodes(read("noise_core.spice"), read("noise_top.spice"), code=1)
    roles = {label: node.role for label, node in by_label(nodes).items()}
    assert roles["xbank_xunit5_1_sp"] == "off"
    assert roles["xbank_xunit0_sp"] == "on"


def test_varactor_k_split():
    nodes, varactors = small_core()
    noise.assign_varactor_k(nodes, varactors, kw=-100.0, kn=-40.0)
    found = by_label(nodes)
    assert found["vtune"].k == pytest.approx(-40.0)
    assert found["xvar_ctrl_wide"].k == pytest.approx(-60.0)
    assert found["xvar_sd_p"].k == pytest.approx(50.0)
    assert found["xvar_sd_n"].k == pytest.approx(50.0)
    assert found["xvar_vbias"].k == 0.0


def test_varactor_k_split_is_not_cumulative():
    nodes, varactors = small_core()
    noise.assign_varactor_k(nodes, varactors, kw=-100.0, kn=-40.0)
    noise.assign_varactor_k(nodes, varactors, kw=-100.0, kn=-40.0)
    assert by_label(nodes)["xvar_sd_p"].k == pytest.approx(50.0)


def test_weighted_sum_carries_sign():
    nodes, varactors = small_core()
    noise.assign_varactor_k(nodes, varactors, kw=-100.0, kn=-40.0)
    classes = noise.class_members(nodes)
    weights = dict(noise.deviation_weights(nodes, classes, {"off": 0.03, "on": 0.09, "ct": 260.0}))
    sd_p = by_label(nodes)["xvar_sd_p"].full
    # a common move of both channels and the gate by one volt leaves the frequency alone
    assert weights[sd_p] + weights[by_label(nodes)["xvar_sd_n"].full] + weights["vtune"] + \
        weights[by_label(nodes)["xvar_ctrl_wide"].full] == pytest.approx(0.0)
    assert weights["sum_ct"] == 260.0


def test_probe_lines_hold_every_node():
    nodes, varactors = small_core()
    noise.assign_varactor_k(nodes, varactors, kw=-100.0, kn=-40.0)
    classes = noise.class_members(nodes)
    text = noise.probe_lines(nodes, classes, noise.deviation_weights(nodes, classes, {name: 1.0 for name in classes}))
    for index, node in enumerate(nodes):
        assert f"bprobe{index} probe{index} 0 v = v({node.full})" in text
    assert "v(xdut.xcore.xbank.xunit5[1].sp)" in text
    assert text.count("iac") == sum(1 for node in nodes if node.role in ("drive", "gate"))
    assert "sum_gate" not in text
    assert "bdf df 0 v = " in text


def test_extracted_names_are_read_flat():
    flat = read("noise_core.spice").replace("xvar  tp tn vtune mode vpark vdd vss nowtune_var", "")
    flat = flat.replace(".ends nowtune_core", """XCCOUPLE_P xvar_sd_p tp cap_cmim w=36u l=36u
XCCOUPLE_N xvar_sd_n tn cap_cmim w=36u l=36u
XMNARROW_P xvar_sd_p vtune xvar_sd_p vss sg13_lv_nmos w=150u l=0.5u
XMNARROW_N xvar_sd_n vtune xvar_sd_n vss sg13_lv_nmos w=150u l=0.5u
C1 xvar_sd_p vss 1f
.ends nowtune_core""")
    nodes, varactors = noise.fm_nodes(flat, read("noise_top.spice"))
    assert by_label(nodes)["xvar_sd_p"].full == "xdut.xcore.xvar_sd_p"
    assert len(varactors) == 2


def test_node_one_mim_from_tank_on_nothing_fails():
    text = read("noise_core.spice").replace("XCFIX tp tn cap_cmim", "XCFIX tp floating cap_cmim")
    with pytest.raises(MeasureError, match="one MIM"):
        noise.fm_nodes(text, read("noise_top.spice"))


def test_unknown_device_fails():
    text = read("noise_core.spice").replace("XRREF ref vdd vss rhigh", "XRREF ref vdd vss nokit_res")
    with pytest.raises(MeasureError, match="nokit_res"):
        noise.fm_nodes(text, read("noise_top.spice"))


def test_subckt_without_ends_fails():
    text = read("noise_core.spice").replace(".ends nowtune_core", "")
    with pytest.raises(MeasureError):
        noise.fm_nodes(text, read("noise_top.spice"))


def test_missing_core_fails():
    with pytest.raises(MeasureError):
        noise.fm_nodes("* nothing\n", read("noise_top.spice"))


def test_spice_numbers():
    assert noise.spice_number("156u") == pytest.approx(156e-6)
    assert noise.spice_number("0.0002") == pytest.approx(2e-4)
    assert noise.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(MeasureError):
        noise.spice_number("wide")


# ---- simulator output ------------------------------------------------------------

def test_density_read():
    assert noise.read_density(CASES, "noise_density") == pytest.approx(4.3e-9)


def test_missing_density_fails():
    with pytest.raises(MeasureError):
        noise.read_density(CASES, "noise_absent")


def test_garbled_density_fails():
    with pytest.raises(MeasureError):
        noise.read_density(CASES, "noise_garbled")


def test_nodeset_lines():
    text = noise.nodeset_lines(case("noise_op.txt"))
    assert text == ".nodeset v(ct)=0.62 v(xdut.xcore.xvar.vbias)=0.18"


def test_garbled_or_missing_operating_point_fails():
    with pytest.raises(MeasureError):
        noise.nodeset_lines(case("noise_op_garbled.txt"))
    with pytest.raises(MeasureError):
        noise.nodeset_lines(case("noise_absent.txt"))


def write_point(folder, label, frequency, amplitude, **levels):
    step = 5e-12
    time = np.arange(0, 30e-9, step)
    vd = amplitude * np.sin(2 * math.pi * frequency * time + 0.3)
    names = ["vd"] + list(levels)
    with open(folder / f"{label}.wrdata", "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for index, value in enumerate(time):
            handle.write(" ".join(f"{item:.12e}" for item in [value, vd[index]] + list(levels.values())) + "\n")


def test_gains_from_points(tmp_path):
    write_point(tmp_path, "w_low", 1.5400e9, 0.8)
    write_point(tmp_path, "w_high", 1.5300e9, 0.8)
    write_point(tmp_path, "n_low", 1.5360e9, 0.8)
    write_point(tmp_path, "n_high", 1.5320e9, 0.8)
    points = {label: noise.read_point(str(tmp_path), label) for label in ("w_low", "w_high", "n_low", "n_high")}
    kw, kn = noise.gains(points)
    assert kw == pytest.approx(-100.0, rel=1e-3)
    assert kn == pytest.approx(-40.0, rel=1e-3)
    assert points["w_low"]["amplitude"] == pytest.approx(0.8, rel=1e-3)


def test_injection_shift_read(tmp_path):
    nodes, _ = small_core()
    classes = {"ct": [node for node in nodes if node.role == "ct"]}
    varactor = {f"n_{node.label}": 0.5 for node in nodes if node.role in ("narrow", "wide", "channel")}
    write_point(tmp_path, "base", 1.5400e9, 0.8, s_ct=0.62, **varactor)
    write_point(tmp_path, "inj_ct", 1.5420e9, 0.8, s_ct=0.63, **varactor)
    points = {label: noise.read_point(str(tmp_path), label) for label in ("base", "inj_ct")}
    runs = noise.injection_runs(points, classes, nodes)
    df, shifts = runs["ct"]
    assert df == pytest.approx(2.0, rel=1e-3)
    assert shifts["ct"] == pytest.approx(0.01)
    assert noise.solve_sensitivities(runs, classes, {})["ct"] == pytest.approx(200.0, rel=1e-3)


def test_injection_run_without_its_sum_fails(tmp_path):
    nodes, _ = small_core()
    classes = {"ct": [node for node in nodes if node.role == "ct"]}
    write_point(tmp_path, "base", 1.5400e9, 0.8, s_ct=0.62)
    write_point(tmp_path, "inj_ct", 1.5420e9, 0.8)
    points = {label: noise.read_point(str(tmp_path), label) for label in ("base", "inj_ct")}
    with pytest.raises(MeasureError):
        noise.injection_runs(points, classes, nodes)


def write_density(folder, label, value, column="onoise_spectrum"):
    with open(folder / f"{label}.wrdata", "w") as handle:
        handle.write(f" frequency {column}\n 1.0e+06 {value:.10e}\n")


def test_mode_report_known_answer(tmp_path):
    nodes, varactors = small_core()
    noise.assign_varactor_k(nodes, varactors, kw=-100.0, kn=-40.0)
    classes = noise.class_members(nodes)
    sensitivities = {"off": 0.03, "on": 0.09, "ct": 260.0}
    for node in nodes:
        if node.role in sensitivities:
            node.k = sensitivities[node.role]
    for name in classes:
        write_density(tmp_path, f"w_sum_{name}", 1e-9)
    for node in nodes:
        if node.role not in classes:
            write_density(tmp_path, f"w_vn_{node.label}", 10e-9)
        if node.role in ("drive", "gate"):
            with open(tmp_path / f"w_k_{node.label}.wrdata", "w") as handle:
                handle.write(" frequency k_re k_im\n 1.0e+06 -3.0 4.0\n")
    # the deviation source is in MHz: 0.4472 Hz/rtHz
    write_density(tmp_path, "w_total", 104 * 4.3e-9)
    with open(tmp_path / "w_tank.wrdata", "w") as handle:
        handle.write(" frequency inoise_spectrum\n 1.3e9 2e-11\n 1.9e9 2e-11\n")
    point = {"frequency": 1.6e9, "amplitude": 0.8}
    report = noise.mode_report(str(tmp_path), "w", point, nodes, classes, sensitivities)
    assert report["fm_total"] == pytest.approx(-130.0, abs=0.05)
    assert report["tank"] == pytest.approx(noise.phase_noise_dbc(2e-11, 1.6e9, 0.8))
    assert report["estimate"] == pytest.approx(noise.power_sum_dbc(report["tank"], report["fm_total"]))
    rows = {row[0]: row for row in report["rows"]}
    # a drive node's K is the gain's magnitude with the sign of its real part
    assert rows["xvar_vbias"][3] == pytest.approx(-5.0)
    assert rows["xvar_vbias"][5] == pytest.approx(noise.fm_term_dbc(5e6, 10e-9))
    assert rows["xvar_sd_p"][5] == pytest.approx(noise.fm_term_dbc(50e6, 10e-9))
    assert rows["ct_sum"][5] == pytest.approx(noise.fm_term_dbc(260e6, 1e-9))
    assert rows["b5"][3] == pytest.approx(-5.0)


def test_mode_report_missing_node_fails(tmp_path):
    nodes, varactors = small_core()
    noise.assign_varactor_k(nodes, varactors, kw=-100.0, kn=-40.0)
    classes = noise.class_members(nodes)
    with pytest.raises(MeasureError):
        noise.mode_report(str(tmp_path), "w", {"frequency": 1.6e9, "amplitude": 0.8}, nodes, classes,
                          {name: 1.0 for name in classes})


def test_oscillator_outside_tank_band_fails(tmp_path):
    with open(tmp_path / "w_tank.wrdata", "w") as handle:
        handle.write(" frequency inoise_spectrum\n 1.3e9 2e-11\n 1.9e9 2e-11\n")
    with pytest.raises(MeasureError):
        noise.tank_term(str(tmp_path), "w", {"frequency": 2.1e9, "amplitude": 0.8})


def test_klu_warning_is_not_an_error():
    assert not noise.SPICE_ERROR.search("Warning: singular matrix:  check node xdut.tn\n")
    assert noise.SPICE_ERROR.search("Error: singular matrix\n")
    interleaved = "OSDI(debug) n.xdut.xcore.x391.nr1: WARNING: V(i1Warning: singular matrix:  check node lo_p\n"
    assert not noise.SPICE_ERROR.search(interleaved)
    assert noise.SPICE_ERROR.search("OSDI(debug) n.x1: WARNING: V(i1\nError: singular matrix\n")
    assert noise.SPICE_ERROR.search("doAnalyses: TRAN:  Timestep too small\n")


# ---- record ------------------------------------------------------------------------

def test_record_joins_corners(tmp_path):
    for corner in ("tt", "ss_cold"):
        (tmp_path / corner).mkdir()
        text = read("noise_terms_tt.csv").replace("corner tt:", f"corner {corner}:")
        (tmp_path / corner / "noise_terms.csv").write_text(text)
    out = tmp_path / "record.csv"
    noise.record(str(out), "a title", [str(tmp_path / "tt"), str(tmp_path / "ss_cold")])
    lines = out.read_text().splitlines()
    assert lines[0] == "# a title"
    assert lines[1] == "corner," + noise.CSV_COLUMNS
    assert lines[2] == "tt,wide,xvar_vbias,drive,1,97.7400,109.7070,-102.40"
    assert lines[-1] == "ss_cold,wide,estimate,total,,,,-102.90"


def test_record_of_garbled_or_missing_terms_fails(tmp_path):
    (tmp_path / "noise_terms.csv").write_text(read("noise_terms_garbled.csv"))
    with pytest.raises(MeasureError):
        noise.record(str(tmp_path / "out.csv"), "title", [str(tmp_path)])
    with pytest.raises(MeasureError):
        noise.record(str(tmp_path / "out.csv"), "title", [str(tmp_path / "absent")])


def test_varactor_with_its_well_on_its_channel_is_read():
    text = read("noise_core.spice").replace("XMWIDE_P   sd_p ctrl_wide sd_p vss sg13_lv_nmos",
                                            "XMWIDE_P   sd_p ctrl_wide sd_p sd_p sg13_lv_pmos")
    nodes, varactors = noise.fm_nodes(text, read("noise_top.spice"))
    assert by_label(nodes)["xvar_sd_p"].role == "channel"
    assert len(varactors) == 4


def test_bulk_on_a_node_of_no_rule_fails():
    text = read("noise_core.spice").replace("XMWIDE_P   sd_p ctrl_wide sd_p vss sg13_lv_nmos",
                                            "XMWIDE_P   sd_p ctrl_wide sd_p vbias sg13_lv_pmos")
    with pytest.raises(MeasureError, match="bulk"):
        noise.fm_nodes(text, read("noise_top.spice"))


def test_bias_switch_on_a_channel_is_a_drive_device():
    text = read("noise_core.spice").replace("XMREP vdd vpark vbias vss",
                                            "XMBYPASS sd_p start vbias vss sg13_lv_nmos w=1u l=0.13u\nXMREP vdd vpark vbias vss")
    nodes, _ = noise.fm_nodes(text, read("noise_top.spice"))
    assert by_label(nodes)["xvar_start"].role == "drive"
    assert by_label(nodes)["xvar_sd_p"].role == "channel"


def test_switch_alone_on_a_bank_node_without_code_gate_fails():
    text = read("noise_core.spice").replace("XMSWITCH sp gate sn vss", "XMSWITCH sp vss sn vss")
    with pytest.raises(MeasureError, match="one MIM"):
        noise.fm_nodes(text, read("noise_top.spice"))


def test_transient_deck_probes_only_saved_roles():
    nodes, varactors = small_core()
    classes = noise.class_members(nodes)
    text = noise.probe_lines(nodes, classes, probed=noise.VARACTOR_ROLES)
    assert text.count("bprobe") == sum(1 for node in nodes if node.role in noise.VARACTOR_ROLES)
    assert "iac" not in text.replace("* unit currents", "")
