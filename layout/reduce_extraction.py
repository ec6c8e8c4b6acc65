# ---------------------------------------------------------------------------
# reduce_extraction.py : Magic's core netlist merged for simulation
# ---------------------------------------------------------------------------
"""Merges Magic's extraction of the core into the netlist that the benches
simulate.

    python3 layout/reduce_extraction.py EXTRACTED REDUCED

Magic gives every gate finger its own transistor (the pair alone is 560) and
every bent resistor segment its own device, which makes the macro about ten
times slower than the schematic. Fingers with the same gate, bulk, length and
pair of source and drain nets become one device with ng fingers and summed
junction areas. Resistor chains whose inner nodes touch nothing but the two
segments and capacitors become one resistor, and the inner nodes' capacitance
is split between the chain's ends. Nets that reach only capacitors (metal
islands) are dropped with their capacitors, which load their neighbours only
in series, and parallel capacitors are summed.
"""

import collections
import re
import sys

MOS = re.compile(r"^sg13_(lv|hv)_[np]mos$")
RESISTORS = ("rhigh", "rppd", "rsil")
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ReduceError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([afpnum]?)", text)
    if not match:
        raise ReduceError(f"unreadable number {text}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def parse(path):
    """Ports, devices (name, nodes, model, params) and capacitors."""
    ports, devices, capacitors = None, [], []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            head = fields[0].lower()
            if head == ".subckt":
                ports = fields[2:]
            elif head.startswith("."):
                continue
            elif head.startswith("x"):
                words = [word for word in fields[1:] if "=" not in word]
                params = dict(word.split("=", 1) for word in fields[1:] if "=" in word)
                devices.append((fields[0], words[:-1], words[-1], params))
            elif head.startswith("c"):
                if len(fields) != 4:
                    raise ReduceError(f"{path}: unexpected capacitor: {line.strip()}")
                capacitors.append((fields[1], fields[2], number(fields[3])))
            elif head.startswith("r") and fields[0].lower().startswith("rfloat"):
                continue
            else:
                raise ReduceError(f"{path}: unexpected line: {line.strip()}")
    if ports is None or not devices:
        raise ReduceError(f"{path}: no subcircuit or no device")
    return ports, devices, capacitors


def merge_mos(devices):
    groups = collections.OrderedDict()
    others = []
    for name, nodes, model, params in devices:
        if not MOS.match(model):
            others.append((name, nodes, model, params))
            continue
        drain, gate, source, bulk = nodes
        key = (model, params["l"], gate, bulk, frozenset((drain, source)))
        values = {k: number(params[k]) for k in ("w", "ad", "as", "pd", "ps")}
        if key in groups:
            first = groups[key]
            if (drain, source) != (first["drain"], first["source"]):
                values["ad"], values["as"] = values["as"], values["ad"]
                values["pd"], values["ps"] = values["ps"], values["pd"]
            for k in values:
                first[k] += values[k]
            first["ng"] += int(number(params.get("ng", "1")))
        else:
            groups[key] = dict(values, name=name, drain=drain, gate=gate, source=source,
                               bulk=bulk, model=model, l=params["l"],
                               ng=int(number(params.get("ng", "1"))))
    merged = []
    for group in groups.values():
        params = {"w": f"{group['w']:.6g}", "l": group["l"], "ng": str(group["ng"]),
                  "ad": f"{group['ad']:.6g}", "as": f"{group['as']:.6g}",
                  "pd": f"{group['pd']:.6g}", "ps": f"{group['ps']:.6g}", "pre_layout": "0"}
        merged.append((group["name"], [group["drain"], group["gate"], group["source"], group["bulk"]],
                       group["model"], params))
    return merged + others


def merge_resistors(devices, capacitors, ports):
    """Series chains of one model and width become one resistor."""
    touches = collections.Counter()
    for _, nodes, model, params in devices:
        for node in nodes[:2] if model in RESISTORS else nodes:
            touches[node] += 1 if model in RESISTORS else 100
    resistors = [d for d in devices if d[2] in RESISTORS]
    others = [d for d in devices if d[2] not in RESISTORS]
    by_node = collections.defaultdict(list)
    for index, (_, nodes, _, _) in enumerate(resistors):
        for node in nodes[:2]:
            by_node[node].append(index)

    def inner(node):
        if node in ports or touches[node] != 2 or len(by_node[node]) != 2:
            return False
        a, b = (resistors[i] for i in by_node[node])
        return (a[2], a[3]["w"], a[1][2]) == (b[2], b[3]["w"], b[1][2])

    used, chains = set(), []
    for start in range(len(resistors)):
        if start in used:
            continue
        chain, ends = [start], list(resistors[start][1][:2])
        used.add(start)
        for side in (0, 1):
            while inner(ends[side]):
                nxt = [i for i in by_node[ends[side]] if i not in used]
                if not nxt:
                    break
                used.add(nxt[0])
                chain.append(nxt[0])
                a, b = resistors[nxt[0]][1][:2]
                ends[side] = b if a == ends[side] else a
        chains.append((chain, ends))

    mapping, merged = {}, []
    for chain, ends in chains:
        first = resistors[chain[0]]
        length = sum(number(resistors[i][3]["l"]) for i in chain)
        params = dict(first[3], l=f"{length:.6g}")
        merged.append((first[0], [ends[0], ends[1], first[1][2]], first[2], params))
        for i in chain:
            for node in resistors[i][1][:2]:
                if node not in ends:
                    mapping[node] = tuple(ends)

    moved = []
    for a, b, value in capacitors:
        sides_a = mapping.get(a, (a,))
        sides_b = mapping.get(b, (b,))
        share = value / (len(sides_a) * len(sides_b))
        moved.extend((x, y, share) for x in sides_a for y in sides_b)
    return others + merged, moved


def reduce_capacitors(devices, capacitors, ports):
    live = set(ports)
    for _, nodes, _, _ in devices:
        live.update(nodes)
    summed = collections.defaultdict(float)
    for a, b, value in capacitors:
        if a == b or a not in live or b not in live:
            continue
        summed[tuple(sorted((a, b)))] += value
    return [(a, b, value) for (a, b), value in sorted(summed.items())]


def write(path, ports, devices, capacitors, source):
    with open(path, "w") as handle:
        handle.write(f"* nowtune_core: {source} merged by layout/reduce_extraction.py\n")
        handle.write(f".subckt nowtune_core {' '.join(ports)}\n")
        for name, nodes, model, params in devices:
            text = " ".join(f"{k}={v}" for k, v in params.items())
            handle.write(f"{name} {' '.join(nodes)} {model} {text}\n")
        for index, (a, b, value) in enumerate(capacitors):
            handle.write(f"Cw{index} {a} {b} {value:.5g}\n")
        handle.write(".ends nowtune_core\n")


def reduce(source, target):
    ports, devices, capacitors = parse(source)
    total = sum(value for _, _, value in capacitors)
    devices = merge_mos(devices)
    devices, capacitors = merge_resistors(devices, capacitors, set(ports))
    capacitors = reduce_capacitors(devices, capacitors, ports)
    kept = sum(value for _, _, value in capacitors)
    write(target, ports, devices, capacitors, source)
    print(f"{len(devices)} devices, {len(capacitors)} capacitors, "
          f"{kept * 1e15:.1f} of {total * 1e15:.1f} fF kept")


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        reduce(argv[1], argv[2])
    except (OSError, ReduceError, KeyError) as error:
        print(f"reduce_extraction failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
