# ---------------------------------------------------------------------------
# tank_load.py : wiring capacitance on the tank nodes of the extraction
# ---------------------------------------------------------------------------
"""Print the extracted wiring capacitance on tp and tn.

Reads the extracted core netlist named by SIGNOFF_NETLIST (or the first
argument) and sums, in fF, the capacitors from tp and from tn to nets that
reach a device or a port: the total on each node, the part between them
and the parts to vss and vdd. Capacitors to nets that reach neither (metal
and implant islands the extractor leaves floating) are summed apart, since
they load the tank only in series. Last comes the imbalance of the two
totals in percent.
"""
import os
import re
import sys
from collections import defaultdict

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
TANK = ("tp", "tn")


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    unit = match.group(2).lower()
    return float(match.group(1)) * SCALE.get(unit[:1], 1.0)


def tank_caps(path):
    pairs = defaultdict(float)
    wired = set()
    inside = False
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "nowtune_core":
            inside = True
            wired.update(words[2:])
        elif words[0].lower() == ".ends":
            inside = False
        elif not inside or words[0].startswith("+"):
            continue
        elif words[0][0] in "Cc" and len(words) >= 4:
            first, second = words[1], words[2]
            if first in TANK or second in TANK:
                pairs[tuple(sorted((first, second)))] += farads(words[3])
        else:
            wired.update(word for word in words[1:-1] if "=" not in word)
    if not pairs:
        raise SystemExit(f"{path} holds no capacitor on tp or tn")
    return pairs, wired


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_NETLIST", "")
    if not path or not os.path.exists(path):
        raise SystemExit("no extracted netlist: set SIGNOFF_NETLIST or give a path")
    pairs, wired = tank_caps(path)
    total, floating = {}, {}
    for node in TANK:
        touching = [(pair, c) for pair, c in pairs.items() if node in pair]
        total[node] = 1e15 * sum(c for pair, c in touching if all(net in wired for net in pair))
        floating[node] = 1e15 * sum(c for pair, c in touching if not all(net in wired for net in pair))
    between = pairs.get(("tn", "tp"), 0.0) * 1e15
    print(f"c_tp_ff = {total['tp']:.2f}")
    print(f"c_tn_ff = {total['tn']:.2f}")
    print(f"c_tp_tn_ff = {between:.2f}")
    for node in TANK:
        for other in ("vss", "vdd"):
            value = pairs.get(tuple(sorted((node, other))), 0.0) * 1e15
            print(f"c_{node}_{other}_ff = {value:.2f}")
        print(f"c_{node}_floating_ff = {floating[node]:.2f}")
    mean = (total["tp"] + total["tn"]) / 2.0
    print(f"imbalance_pct = {100.0 * abs(total['tp'] - total['tn']) / mean:.2f}")


if __name__ == "__main__":
    main()
