# ---------------------------------------------------------------------------
# flow.py : figures of the band-select logic's routed flow
# ---------------------------------------------------------------------------
"""Turns the readings of flow/report.tcl into the figures signoff judges.

Run as `python3 -m meas.flow FIGURES`, where FIGURES is the file that
report.tcl wrote. Every line of it must parse, both corners must be there
and the file must end with its closing line, or no figure is printed.
"""

import os
import re
import sys

from meas.waveform import MeasureError, emit, worst

CORNERS = ("slow", "fast")
CORNER_READINGS = ("setup_slack_ns", "hold_slack_ns", "late_derate", "early_derate")

# The only registers that may take data from the other clock domain, each
# from its one source: the window enable, the returned stop, and the count,
# which is read after the stop has come back.
CROSSINGS = {
    ("clk_ref", "fdiv"): {("window_open", "open_meta")},
    ("fdiv", "clk_ref"): {("open_sync", "run_meta"), ("edges", "count")},
}
SYNCHRONISERS = {("window_open", "open_meta"), ("open_sync", "run_meta")}


# ============================================================================
# Reading
# ============================================================================

def register_of(pin):
    """Register name of a flop's pin, without bit index or mapped-cell suffix."""
    instance = pin.replace("\\", "").rsplit("/", 1)[0]
    instance = instance.split("$", 1)[0]
    return re.sub(r"\[\d+\]$", "", instance)


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"not a number in: {line}") from None


def read_figures(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no flow report {path}")
    corners = {corner: {} for corner in CORNERS}
    found = {"crossings": [], "complete": False}
    with open(path) as handle:
        for line in (raw.strip() for raw in handle):
            if not line:
                continue
            if found["complete"]:
                raise MeasureError(f"text after the closing line: {line}")
            words = line.split()
            if words[0] == "corner" and len(words) == 4:
                if words[1] not in corners or words[2] not in CORNER_READINGS:
                    raise MeasureError(f"unknown corner reading: {line}")
                corners[words[1]][words[2]] = number(words[3], line)
            elif words[0] == "drc_report" and len(words) == 2:
                found["drc_report"] = words[1]
            elif words[0] == "antenna_nets" and len(words) == 2:
                found["antenna_nets"] = int(number(words[1], line))
            elif words[0] == "crossing" and len(words) == 5:
                found["crossings"].append((words[1], words[2], words[3], words[4]))
            elif line == "report complete":
                found["complete"] = True
            else:
                raise MeasureError(f"unparsed line: {line}")
    if not found["complete"]:
        raise MeasureError("the flow report has no closing line")
    for corner, readings in corners.items():
        missing = [name for name in CORNER_READINGS if name not in readings]
        if missing:
            raise MeasureError(f"corner {corner} lacks {', '.join(missing)}")
    for key in ("drc_report", "antenna_nets"):
        if key not in found:
            raise MeasureError(f"the flow report has no {key}")
    found["corners"] = corners
    return found


def drc_violations(path):
    """Markers in a detailed-router DRC report; an empty report is clean."""
    if not os.path.isfile(path):
        raise MeasureError(f"no DRC report {path}")
    violations = 0
    with open(path) as handle:
        for line in handle:
            if line.startswith("violation type:"):
                violations += 1
            elif line.strip() and not line[0].isspace():
                raise MeasureError(f"unparsed DRC report line: {line.strip()}")
    return violations


def unexpected_crossings(crossings):
    """Crossings outside the allowed pairs; every synchroniser must be seen."""
    unexpected = []
    seen = set()
    for launch, capture, end_pin, start_pin in crossings:
        allowed = CROSSINGS.get((launch, capture))
        if allowed is None:
            raise MeasureError(f"unknown clock pair {launch} to {capture}")
        pair = (register_of(start_pin), register_of(end_pin))
        if pair in allowed:
            seen.add(pair)
        else:
            unexpected.append(f"{start_pin} ({launch}) to {end_pin} ({capture})")
    missing = SYNCHRONISERS - seen
    if missing:
        names = ", ".join(f"{source} to {sink}" for source, sink in sorted(missing))
        raise MeasureError(f"synchroniser not found in the netlist: {names}")
    return unexpected


# ============================================================================
# Figures
# ============================================================================

def flow(path):
    found = read_figures(path)
    corners = found["corners"]

    violations = drc_violations(found["drc_report"]) + found["antenna_nets"]
    crossings = unexpected_crossings(found["crossings"])
    for crossing in crossings:
        print(f"# unexpected crossing: {crossing}")

    setup = {corner: corners[corner]["setup_slack_ns"] for corner in CORNERS}
    hold = {corner: corners[corner]["hold_slack_ns"] for corner in CORNERS}
    derate = {}
    for corner in CORNERS:
        derate[f"{corner} late"] = (corners[corner]["late_derate"] - 1.0) * 100.0
        derate[f"{corner} early"] = (1.0 - corners[corner]["early_derate"]) * 100.0

    emit("route_violations", violations)
    emit("setup_slack_ns", worst(setup, "min")[1])
    emit("hold_slack_ns", worst(hold, "min")[1])
    emit("derate_pct", worst(derate, "min")[1])
    emit("unexpected_crossings", len(crossings))


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m meas.flow FIGURES", file=sys.stderr)
        return 2
    try:
        flow(argv[1])
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
