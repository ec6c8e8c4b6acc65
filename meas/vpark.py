# ---------------------------------------------------------------------------
# vpark.py : settling of a loop filter switched onto vpark
# ---------------------------------------------------------------------------
"""Settling times of the vpark_settle bench.

    python3 -m meas.vpark FOLDER STEM     prints each case and writes STEM.csv

FOLDER is one corner's run folder of the vpark_settle bench. Each case is a
loop-filter capacitance and a precharge rail; its time is from the switch's
closing to the last moment vtune is more than TOLERANCE_V from its final
level, which is vpark with the filter joined.
"""

import os
import sys

import numpy as np

from meas import figures, waveform
from meas.waveform import MeasureError

CAPS_PF = (10, 47, 100)
RAILS = ("0", "1.2")
SWITCH_S = 10e-9           # the hold switch closes here
TOLERANCE_V = 2e-3         # 0.21 MHz at the wide-mode gain of -103 MHz/V
FINAL_S = 1e-6             # the last stretch, over which vtune must be flat
FLAT_V = 0.2e-3


def settle_time(time, vtune, vpark, switch=SWITCH_S, tolerance=TOLERANCE_V):
    """Time from switch until vtune stays within tolerance of its final level."""
    time, vtune, vpark = (np.asarray(column, dtype=float) for column in (time, vtune, vpark))
    if len(time) < 10 or not (len(time) == len(vtune) == len(vpark)):
        raise MeasureError("too few or uneven samples")
    if time[-1] - switch < 2 * FINAL_S:
        raise MeasureError(f"the record ends {1e6 * (time[-1] - switch):.2f} us after the switch")
    last = time >= time[-1] - FINAL_S
    final = float(np.mean(vpark[last]))
    if np.ptp(vtune[last]) > FLAT_V or abs(float(np.mean(vtune[last])) - final) > FLAT_V:
        raise MeasureError("vtune is still moving at the end of the record")
    after = time >= switch
    outside = np.nonzero(after & (np.abs(vtune - final) > tolerance))[0]
    if len(outside) == 0:
        return 0.0, final
    if outside[-1] + 1 >= len(time):
        raise MeasureError("vtune is outside the tolerance at the end of the record")
    return float(time[outside[-1] + 1] - switch), final


def cases(folder):
    found = {}
    for cap in CAPS_PF:
        for rail in RAILS:
            columns = figures.load(folder, f"vpark_c{cap}_v{rail}")
            found[cap, rail] = settle_time(waveform.column(columns, "time"), waveform.column(columns, "vtune"),
                                           waveform.column(columns, "vpark"))
    return found


def record(folder, stem):
    found = cases(folder)
    with open(f"{stem}.csv", "w") as handle:
        handle.write(f"# python3 -m meas.vpark on {folder}: loop filter from a rail to within "
                     f"{TOLERANCE_V * 1e3:g} mV of vpark (schematic)\n")
        handle.write("cload_pf,precharge_v,settle_us,vpark_v\n")
        for (cap, rail), (settle, final) in found.items():
            handle.write(f"{cap},{rail},{settle * 1e6:.3f},{final:.5f}\n")
            print(f"cload {cap:>3} pF from {rail:>3} V: {settle * 1e6:7.3f} us to within "
                  f"{TOLERANCE_V * 1e3:g} mV of {final:.4f} V")
    name, slowest = slowest_case(found)
    print(f"slowest: {name}, {slowest * 1e6:.3f} us")


def slowest_case(found):
    """The case with the longest settling, named."""
    return waveform.worst({f"{cap} pF from {rail} V": settle for (cap, rail), (settle, _) in found.items()},
                          "max")


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        if not os.path.isdir(argv[1]):
            raise MeasureError(f"{argv[1]}: no such run folder")
        record(argv[1], argv[2])
    except MeasureError as error:
        print(f"vpark settling failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
