# ---------------------------------------------------------------------------
# results.py : datasheet tables from one sign-off run
# ---------------------------------------------------------------------------
"""Writes the generated tables of the datasheet from one `signoff run`.

    python3 -m meas.results RUN OUTPUT [--core CORE_RUN] [--search LOG] [--label TEXT]

RUN is the spec folder of the macro's run (build/signoff/nowtune/spec),
CORE_RUN that of the core's (default RUN/../../nowtune_core/spec). Every
row of the configurations must have values in the run or stand in the
pending list as not built yet, or the script stops without writing.
"""

import argparse
import csv
import datetime
import json
import math
import os
import re
import subprocess
import sys
import tomllib

from meas import pushing
from meas.waveform import MeasureError

MACRO_CONFIG = "signoff/nowtune.toml"
CORE_CONFIG = "signoff/nowtune_core.toml"
PENDING = "signoff/pending"
BANDSEL = "rtl/nowtune_bandsel.sv"
REF_PERIOD_NS = 20.0

# Command benches and the circuit their figures come from. Every other bench
# is a deck, and its run folder's cells.spice says which netlist it ran.
COMMAND_SOURCES = {
    "model": "model",
    "logic_tb": "model with RTL",
    "reset_x": "RTL",
    "flow": "RTL, OpenROAD flow",
}


# ============================================================================
# Reading
# ============================================================================

def read_values(path):
    """Values by row, in file order, from a signoff values.csv."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise MeasureError(f"{path}: header is {header}, not row,where,value,unit,netlist")
        rows = {}
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != 5:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, need 5")
            row, where, text, unit, netlist = fields
            if not row or not text.strip():
                raise MeasureError(f"{path}:{number}: row {row or '?'} has no value")
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: value {text} is not finite")
            rows.setdefault(row, []).append(
                {"where": where, "value": value, "unit": unit, "netlist": netlist})
    if not rows:
        raise MeasureError(f"{path}: no values")
    return rows


def read_figures(path):
    """Figures printed as NAME = VALUE in a bench's post.log; # lines are notes."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            match = re.fullmatch(r"(\w[\w.]*) = (\S+)", text)
            if not match:
                raise MeasureError(f"{path}:{number}: unreadable line: {text}")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
    if not found:
        raise MeasureError(f"{path}: no figure")
    return found


def read_toml(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def read_specs(path, root="."):
    """Rows of a configuration, each tagged with the file it came from."""
    config = read_toml(os.path.join(root, path))
    specs = []
    include = config.get("include")
    if include:
        specs += read_specs(include, root)
    for spec in config.get("spec", []):
        if "name" not in spec or "figure" not in spec or ("min" not in spec and "max" not in spec):
            raise MeasureError(f"{path}: a [[spec]] lacks a name, a figure or a limit")
        specs.append(dict(spec, origin=path))
    return specs


def read_corners(path, root="."):
    config = read_toml(os.path.join(root, path))
    names = [corner["name"] for corner in config.get("corner", [])]
    include = config.get("include")
    if include:
        names = read_corners(include, root) + names
    return names


def read_report(path):
    """Verdict, spec items by name and the notes of a signoff report.json."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        with open(path) as handle:
            report = json.load(handle)
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        return report["verdict"], items, spec.get("notes", []), report["checks"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: not a signoff report ({error})") from None


def read_pending(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = {}
    with open(path) as handle:
        for line in handle:
            if line.strip():
                key, _, text = line.strip().partition(" ")
                rows[key] = text.strip()
    return rows


def read_parameters(path):
    """Integer parameters of a SystemVerilog module header."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    found = {name: int(value) for name, value in
             re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text)}
    if not found:
        raise MeasureError(f"{path}: no integer parameter")
    return found


# ============================================================================
# Choosing and wording
# ============================================================================

def worst(entries, low=None, high=None):
    """Entry nearest its limit: greatest under a maximum, least over a minimum,
    least margin to either bound of a range. The first of equal entries wins."""
    if not entries:
        raise MeasureError("no values to choose from")
    if low is None and high is None:
        raise MeasureError("a row needs a minimum or a maximum")

    def margin(entry):
        value = entry["value"]
        sides = []
        if low is not None:
            sides.append(value - low)
        if high is not None:
            sides.append(high - value)
        return min(sides)

    return min(entries, key=margin)


def number(value, digits=5):
    if value == 0:
        return "0"
    text = f"{value:.{digits}g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        return f"{mantissa} x 10^{int(exponent)}"
    return text


def with_unit(value, unit):
    return f"{number(value)} {unit}".strip()


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        if spec["min"] == spec["max"]:
            return f"exactly {with_unit(spec['min'], unit)}"
        return f"{number(spec['min'])} to {with_unit(spec['max'], unit)}"
    if "min" in spec:
        return f"at least {with_unit(spec['min'], unit)}"
    return f"at most {with_unit(spec['max'], unit)}"


def where_text(where):
    """'ff_hot temp=-40 vdd=1.14' as 'ff_hot, -40 C, 1.14 V'; plain words stay one phrase."""
    parts, phrase = [], []
    for word in re.sub(r"sample (\d+)", r"sample=\1", where).split():
        key, equals, value = word.partition("=")
        if not equals:
            phrase.append(word)
            continue
        if phrase:
            parts.append(" ".join(phrase))
            phrase = []
        if key == "temp":
            parts.append(f"{value} C")
        elif key == "vdd":
            parts.append(f"{value} V")
        elif key == "legs":
            parts.append("en = 01" if value == "1" else "en = 11" if value == "2" else f"legs {value}")
        else:
            parts.append(f"{key} {value}")
    if phrase:
        parts.append(" ".join(phrase))
    return ", ".join(parts)


def point_text(label):
    """'n_c32_v0.60' as 'code 32, vtune 0.60 V, narrow'."""
    match = re.fullmatch(r"([wn])_c(\d+)_v(\d\.\d\d)", label)
    if not match:
        raise MeasureError(f"point {label!r} is not MODE_cCODE_vVTUNE")
    mode = "wide" if match.group(1) == "w" else "narrow"
    return f"code {match.group(2)}, vtune {match.group(3)} V, {mode}"


def status_text(spec, item, notes, has_values):
    """The run's own judgement of a row, in the datasheet's words."""
    name = spec["name"]
    if spec.get("stretch"):
        for note in notes:
            match = re.match(rf"stretch row {re.escape(name)}, ([^:]+):", note)
            if match:
                phrase = match.group(1)
                if phrase.startswith("met"):
                    return "met (stretch)"
                if phrase.startswith(("not met", "missed", "unmet", "fail")):
                    return "not met (stretch)"
                raise MeasureError(f"stretch row {name}: unknown judgement {phrase!r}")
        raise MeasureError(f"stretch row {name}: the report gives no judgement")
    if item is None:
        raise MeasureError(f"row {name}: not in the report")
    if item.get("status") == "pass":
        if not has_values:
            raise MeasureError(f"row {name}: passed with no value in values.csv")
        return "met"
    if item.get("status") == "fail":
        if not has_values:
            return "not built yet"
        return "not met, pending" if item.get("pending") else "not met"
    raise MeasureError(f"row {name}: status {item.get('status')!r}")


def cells_source(path):
    """Which netlist of the core a deck bench ran, from its cells.spice."""
    with open(path) as handle:
        for line in handle:
            if line.startswith(".subckt"):
                break
            match = re.match(r"\*\s*nowtune_core(,\s*extracted\b.*)?\s*$", line.strip())
            if match:
                return "extracted core" if match.group(1) else "schematic"
    raise MeasureError(f"{path}: names no nowtune_core netlist")


def bench_source(run, bench, netlists):
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    folder = os.path.join(run, bench)
    if os.path.isdir(folder):
        found = set()
        for entry in sorted(os.listdir(folder)):
            path = os.path.join(folder, entry, "cells.spice")
            if os.path.isfile(path):
                found.add(cells_source(path))
        if len(found) == 1:
            return found.pop()
        if len(found) > 1:
            raise MeasureError(f"{folder}: runs on different netlists ({', '.join(sorted(found))})")
    if netlists == {"layout"}:
        return "drawn layout"
    raise MeasureError(f"bench {bench}: no cells.spice under {folder}, so its netlist is unknown")


# ============================================================================
# Run label
# ============================================================================

def run_label(run):
    """Commit and date of a run, from the checkout that holds it."""
    values = os.path.join(run, "values.csv")
    if not os.path.isfile(values):
        raise MeasureError(f"{values}: no such file")
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(values), datetime.timezone.utc)
    try:
        commit = subprocess.run(["git", "-C", run, "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = ""
    where = f"commit {commit}" if commit else os.path.abspath(run)
    return f"signoff run of {stamp:%Y-%m-%d} at {where}"


# ============================================================================
# Tables
# ============================================================================

def escape(text):
    """reStructuredText markup characters of plain text, escaped; ``literals`` are kept."""
    if text.startswith("``") and text.endswith("``"):
        return text
    return re.sub(r"([|*`_\\])", r"\\\1", text)


def list_table(caption, header, rows, widths=None):
    lines = [f".. list-table:: {caption}".rstrip(), "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        if len(row) != len(header):
            raise MeasureError(f"table row {row} does not fit header {header}")
        for index, cell in enumerate(row):
            text = escape(str(cell).replace("\n", " ").strip()) or "-"
            lines.append(f"   {'*' if index == 0 else ' '} - {text}")
    return "\n".join(lines) + "\n"


def block(name, text):
    return f".. begin {name}\n\n{text}\n.. end {name}\n"


CHARACTERISTIC_HEADER = ["row", "definition", "limit", "figure", "at", "range", "circuit", "result"]
CHARACTERISTIC_WIDTHS = [10, 30, 10, 10, 12, 12, 8, 8]


def characteristics(specs, values, report, pending, run, config_name):
    _, items, notes, _ = report
    rows = []
    for spec in specs:
        name = spec["name"]
        entries = values.get(name, [])
        status = status_text(spec, items.get(name), notes, bool(entries))
        if not entries:
            key = f"{config_name}:spec:{name}"
            if not pending.get(key, "").startswith("not built yet"):
                raise MeasureError(f"row {name} has no value and {key} is not pending as not built yet")
            rows.append([f"``{name}``", spec.get("about", ""), limit_text(spec),
                         "not built yet", "-", "-", "-", "not built yet"])
            continue
        pick = worst(entries, spec.get("min"), spec.get("max"))
        unit = spec.get("unit", pick["unit"])
        figures = [entry["value"] for entry in entries]
        spread = (f"{number(min(figures))} to {number(max(figures))} ({len(figures)} values)"
                  if len(figures) > 1 else "one value")
        bench = spec["figure"].split(".")[0]
        source = bench_source(run, bench, {entry["netlist"] for entry in entries})
        rows.append([f"``{name}``", spec.get("about", ""), limit_text(spec),
                     with_unit(pick["value"], unit), where_text(pick["where"]) or "-",
                     spread, source, status])
    return rows


def corner_folders(run, bench, corners):
    found = [corner for corner in corners if os.path.isdir(os.path.join(run, bench, corner))]
    if not found:
        raise MeasureError(f"{os.path.join(run, bench)}: no run at {', '.join(corners)}")
    return found


def bench_figure(run, benches, corner, name):
    """A figure from the first of the benches whose post.log at corner has it."""
    for bench in benches:
        path = os.path.join(run, bench, corner, "post.log")
        if os.path.isfile(path):
            figures = read_figures(path)
            if name in figures:
                return figures[name]
    raise MeasureError(f"no {name} at {corner} in {', '.join(benches)}")


def kvco_rows(run, corners):
    rows = []
    for corner in corner_folders(run, "kvco", corners):
        figures = read_figures(os.path.join(run, "kvco", corner, "post.log"))
        need = ("kvco_wide_mhz_per_v", "kvco_narrow_mhz_per_v", "kvco_ratio")
        missing = [name for name in need if name not in figures]
        if missing:
            raise MeasureError(f"kvco at {corner}: no {', '.join(missing)}")
        park = bench_figure(run, ("kvco", "handover"), corner, "park_v")
        rows.append([corner, number(figures["kvco_wide_mhz_per_v"], 4),
                     number(figures["kvco_narrow_mhz_per_v"], 4),
                     number(figures["kvco_ratio"], 3), number(park, 4)])
    return rows


def startup_rows(values):
    if "startup" not in values:
        raise MeasureError("values.csv has no startup row")
    return [[where_text(entry["where"]), with_unit(entry["value"], entry["unit"])]
            for entry in values["startup"]]


def prescaler_rows(run, corners):
    rows = []
    for corner in corner_folders(run, "prescaler", corners):
        figures = read_figures(os.path.join(run, "prescaler", corner, "post.log"))
        try:
            rows.append([corner, number(figures["swing_mvpp"], 4), number(figures["div_ratio"], 5),
                         number(figures["fdiv_high_v"], 3), number(figures["fdiv_low_v"], 2),
                         number(figures["tail_margin_mv"], 4)])
        except KeyError as error:
            raise MeasureError(f"prescaler at {corner}: no {error}") from None
    return rows


def phase_noise_rows(run, corners):
    """A row a corner and mode from the phase_noise command bench's log."""
    rows = []
    for corner in corner_folders(run, "phase_noise", corners):
        figures = read_figures(os.path.join(run, "phase_noise", corner, "command.log"))
        for mode, prefix in (("wide", "w_"), ("narrow", "n_")):
            try:
                rows.append([corner, mode, number(figures[prefix + "f_osc_ghz"], 5),
                             number(figures[prefix + "tank_dbc"], 4),
                             number(figures[prefix + "fm_total_dbc"], 4),
                             number(figures[prefix + "estimate_dbc"], 4)])
            except KeyError as error:
                raise MeasureError(f"phase_noise at {corner}: no {error}") from None
    return rows


def supply_rows(run, corners):
    rows = []
    for corner in corner_folders(run, "supply", corners):
        figures = read_figures(os.path.join(run, "supply", corner, "post.log"))
        try:
            rows.append([corner, number(figures["idd_ma"], 4), number(figures["idd_low_ma"], 4),
                         number(figures["idd_off_ua"], 3)])
        except KeyError as error:
            raise MeasureError(f"supply at {corner}: no {error}") from None
    return rows


def pushing_rows(run):
    found = pushing.pushing(os.path.join(run, "coverage"))
    points = {}
    for (corner, temp, point), value in found.items():
        points.setdefault(point, []).append(value)
    rows = []
    for point in sorted(points, key=lambda label: (label[0] != "n", label)):
        rows.append([point_text(point), f"{min(points[point]):+.1f}", f"{max(points[point]):+.1f}",
                     str(len(points[point]))])
    return rows


def read_search(path):
    figures = read_figures(path)
    need = ("search_cycles", "windows", "first_window_cycles", "window_cycles", "step_cycles")
    missing = [name for name in need if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return figures


def timing_rows(parameters, search):
    wanted = [("SETTLE_LONG", "wait after start, before the first window"),
              ("WINDOW_LONG", "counting window of a search (and of measure)"),
              ("WINDOW_SHORT", "counting window of measure with short_win"),
              ("SETTLE_SHORT", "wait before a short measure window"),
              ("SETTLE_CODE", "wait after each code step"),
              ("STOP_WAIT", "longest stop handshake before error")]
    rows = []
    for name, meaning in wanted:
        if name in parameters:
            cycles = parameters[name]
            rows.append([f"``{name}``", meaning, str(cycles), number(cycles * REF_PERIOD_NS / 1e3, 4)])
    for name in ("SETTLE_LONG", "WINDOW_LONG", "SETTLE_CODE"):
        if name not in parameters:
            raise MeasureError(f"{BANDSEL}: no parameter {name}")
    if search is not None:
        if search["window_cycles"] != parameters["WINDOW_LONG"]:
            raise MeasureError(f"search bench counted a {search['window_cycles']:g}-cycle window, "
                               f"WINDOW_LONG is {parameters['WINDOW_LONG']}")
        rows.append(["code step (measured)", "end of one window to the start of the next",
                     f"{search['step_cycles']:g}", number(search["step_cycles"] * REF_PERIOD_NS / 1e3, 4)])
        rows.append(["search (measured)", f"start to done, {search['windows']:g} windows",
                     f"{search['search_cycles']:g}", number(search["search_cycles"] * REF_PERIOD_NS / 1e3, 4)])
    return rows


def layout_rows(core_report):
    _, items, _, checks = core_report
    rows = []
    for check in ("drc", "lvs", "pex"):
        if check not in checks:
            raise MeasureError(f"core report: no {check} check")
        for item in checks[check]["items"]:
            rows.append([check.upper() if check != "pex" else "extraction",
                         checks[check]["status"], item.get("text", "")])
    return rows


# ============================================================================
# Document
# ============================================================================

def build(run, core_run, search_path=None, label=None, root="."):
    label = label or run_label(run)
    macro_report = read_report(os.path.join(run, os.pardir, "report.json"))
    core_report = read_report(os.path.join(core_run, os.pardir, "report.json"))
    values = read_values(os.path.join(run, "values.csv"))
    core_values = read_values(os.path.join(core_run, "values.csv"))
    pending = read_pending(os.path.join(root, PENDING))
    corners = read_corners(MACRO_CONFIG, root)

    specs = read_specs(MACRO_CONFIG, root)
    limits_file = read_toml(os.path.join(root, MACRO_CONFIG)).get("include")
    locked = [spec for spec in specs if spec["origin"] == limits_file]
    own = [spec for spec in specs if spec["origin"] != limits_file]
    core_specs = read_specs(CORE_CONFIG, root)
    for found, named, config in ((values, specs, MACRO_CONFIG), (core_values, core_specs, CORE_CONFIG)):
        stray = sorted(set(found) - {spec["name"] for spec in named})
        if stray:
            raise MeasureError(f"values.csv holds rows that {config} does not name: {', '.join(stray)}")

    parameters = read_parameters(os.path.join(root, BANDSEL))
    search = read_search(search_path) if search_path else None

    parts = [
        f".. Generated by meas/results.py from {run} and {core_run}, the {label}. Do not edit.\n",
        block("run", f"The figures below come from the {label}. The macro's configuration "
                     f"ended SIGNOFF {macro_report[0]} and the core's SIGNOFF {core_report[0]}.\n"),
        block("specification", list_table(
            "", CHARACTERISTIC_HEADER,
            characteristics(locked, values, macro_report, pending, run, "nowtune"),
            CHARACTERISTIC_WIDTHS)),
        block("own", list_table(
            "", CHARACTERISTIC_HEADER,
            characteristics(own, values, macro_report, pending, run, "nowtune"),
            CHARACTERISTIC_WIDTHS)),
        block("core", list_table(
            "", CHARACTERISTIC_HEADER,
            characteristics(core_specs, core_values, core_report, pending, core_run, "nowtune_core"),
            CHARACTERISTIC_WIDTHS)),
        block("kvco", list_table(
            "", ["corner", "Kvco wide (MHz/V)", "Kvco narrow (MHz/V)", "ratio", "vpark (V)"],
            kvco_rows(run, corners))),
        block("startup", list_table("", ["case, from en = 00", "enable to 90 % of the settled swing"],
                                    startup_rows(values))),
        block("prescaler", list_table(
            "", ["corner", "least input swing (mVpp)", "ratio", "fdiv high (V)", "fdiv low (V)",
                 "first latch tail margin (mV)"],
            prescaler_rows(run, corners))),
        block("phase_noise", list_table(
            "", ["corner", "mode", "frequency (GHz)", "tank term (dBc/Hz)",
                 "FM total (dBc/Hz)", "estimate at 1 MHz (dBc/Hz)"],
            phase_noise_rows(run, corners))),
        block("pushing", list_table(
            "", ["point", "least (MHz/V)", "largest (MHz/V)", "corner and temperature pairs"],
            pushing_rows(run))),
        block("supply", list_table(
            "", ["corner", "en = 11 (mA)", "en = 01 (mA)", "en = 00 (uA)"], supply_rows(run, corners))),
        block("timing", list_table(
            "", ["parameter", "use", "clk_ref cycles", "time (us)"], timing_rows(parameters, search))),
        block("layout", list_table("", ["check", "status", "result"], layout_rows(core_report))),
    ]
    return "\n".join(parts)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.results")
    parser.add_argument("run")
    parser.add_argument("output")
    parser.add_argument("--core")
    parser.add_argument("--search")
    parser.add_argument("--label")
    args = parser.parse_args(argv[1:])
    core = args.core or os.path.join(args.run, os.pardir, os.pardir, "nowtune_core", "spec")
    try:
        text = build(args.run, os.path.normpath(core), args.search, args.label)
    except MeasureError as error:
        print(f"results failed: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
