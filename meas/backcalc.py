# ---------------------------------------------------------------------------
# backcalc.py : tank capacitance from frequency against code
# ---------------------------------------------------------------------------
"""Fits 1/f^2 against bank code to get the tank's fixed capacitance, on the
extracted core and on the schematic core without wire loads, and compares
their difference with the wiring capacitance that Magic extracted on tp and tn.

    python3 -m meas.backcalc CORNER EXTRACTED_RUN SCHEMATIC_RUN NETLIST OUTPUT_STEM
"""

import math
import os
import re
import sys

import numpy as np

from meas import figures
from meas.waveform import MeasureError

COIL_H = 2.0e-9                 # differential inductance of the coil model
CODES = (0, 16, 32, 48, 63)
VTUNE = 0.6
CORNERS = ("tt",)
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
VALUE = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([afpnu]?)F?$", re.IGNORECASE)


def fit(codes, frequencies, inductance=COIL_H):
    """Fixed and per-code differential capacitance of an LC tank, in F."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(codes) < 3 or len(codes) != len(frequencies) or np.any(frequencies <= 0):
        raise MeasureError("need three or more positive frequencies, one per code")
    slope, intercept = np.polyfit(codes, 1.0 / frequencies ** 2, 1)
    scale = (2 * math.pi) ** 2 * inductance
    return intercept / scale, slope / scale


def capacitance(text):
    match = VALUE.match(text)
    if not match:
        raise MeasureError(f"unreadable capacitance {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2).lower(), 1.0)


def wiring(netlist, positive="tp", negative="tn"):
    """Capacitors on the two tank nets: (positive to others, negative to
    others, between them), in F, from the C lines of an extracted netlist."""
    if not os.path.isfile(netlist):
        raise MeasureError(f"{netlist}: no extracted netlist")
    sides = {positive: 0.0, negative: 0.0}
    between = 0.0
    seen = 0
    with open(netlist) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0][0] not in "cC" or len(fields) < 4:
                continue
            seen += 1
            nodes = {fields[1].lower(), fields[2].lower()}
            value = capacitance(fields[3].split("=")[-1])
            if nodes == {positive, negative}:
                between += value
            else:
                for net in (positive, negative):
                    if net in nodes:
                        sides[net] += value
    if not seen:
        raise MeasureError(f"{netlist}: no capacitor")
    if sides[positive] == 0 or sides[negative] == 0:
        raise MeasureError(f"{netlist}: no capacitance on {positive} or {negative}")
    return sides[positive], sides[negative], between


def differential(positive, negative, between):
    """Differential capacitance of two single-ended loads and a bridge."""
    return positive * negative / (positive + negative) + between


def tank_fit(run):
    labels = [figures.code_label(code, VTUNE) for code in CODES]
    return fit(CODES, [figures.tank_frequency(run, label) for label in labels])


def backcalc(corner, extracted_run, schematic_run, netlist, stem):
    if corner not in CORNERS:
        raise MeasureError(f"backcalc runs at {', '.join(CORNERS)} only, not {corner}")
    fixed_extracted, lsb_extracted = tank_fit(extracted_run)
    fixed_schematic, lsb_schematic = tank_fit(schematic_run)
    positive, negative, between = wiring(netlist)
    from_fit = fixed_extracted - fixed_schematic
    from_magic = differential(positive, negative, between)
    rows = [
        ("fixed_extracted_ff", fixed_extracted * 1e15, "fit of 1/f^2 on the extracted core"),
        ("fixed_schematic_ff", fixed_schematic * 1e15, "fit on the schematic core without wire loads"),
        ("lsb_extracted_ff", lsb_extracted * 1e15, "per-code capacitance, extracted core"),
        ("lsb_schematic_ff", lsb_schematic * 1e15, "per-code capacitance, schematic core"),
        ("parasitic_fit_ff", from_fit * 1e15, "fixed capacitance that the layout adds (fit)"),
        ("magic_tp_ff", positive * 1e15, "Magic: tp to every net but tn"),
        ("magic_tn_ff", negative * 1e15, "Magic: tn to every net but tp"),
        ("magic_tp_tn_ff", between * 1e15, "Magic: tp to tn"),
        ("parasitic_magic_ff", from_magic * 1e15, "Magic's wiring capacitance, differential"),
    ]
    with open(f"{stem}.csv", "w") as handle:
        handle.write(f"# make backcalc CORNER={corner}: codes {', '.join(map(str, CODES))} "
                     f"at Vtune {VTUNE} V, wide mode, L = {COIL_H * 1e9:.1f} nH\n")
        handle.write("name,value,meaning\n")
        for name, value, meaning in rows:
            handle.write(f"{name},{value:.2f},{meaning}\n")
            print(f"{name:20} {value:9.2f}  {meaning}")
    return from_fit, from_magic


def main(argv):
    if len(argv) != 6:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        backcalc(*argv[1:])
    except MeasureError as error:
        print(f"backcalc failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
