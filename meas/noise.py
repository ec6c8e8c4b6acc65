# ---------------------------------------------------------------------------
# noise.py : phase noise at 1 MHz from .noise and FM nodes
# ---------------------------------------------------------------------------
"""Phase-noise estimate of the macro at code 32 in both modes.

    python3 -m meas.noise                 the phase_noise bench, in $SIGNOFF_DIR
    python3 -m meas.noise nodes NETLIST   list the FM nodes of a core netlist
    python3 -m meas.noise record OUT TITLE FOLDER...
                                          one CSV of the terms of several runs

The estimate is the tank's own term (white noise current across the tank at
the DC operating point, converted with the settled swing) plus the FM of every
node on a device of the core, each node's noise from .noise at the operating
point and its frequency sensitivity K from transient points of the macro.
It leaves out flicker up-conversion, the tail's noise folded from twice the
carrier, the pair's cyclostationary gain and the varactor's large-signal
averaging of v_n.
"""

import math
import os
import re
import string
import sys

import numpy as np

from meas import spice, waveform
from meas.spice import child_seconds
from meas.figures import SETTLED_NS, phase_noise_dbc
from meas.waveform import MeasureError, emit

# ============================================================================
# Conditions
# ============================================================================

OFFSET_HZ = 1e6
CODE = 32
PARK_V = 0.6
GAIN_STEP_V = 0.05
STOP_NS = 30.0
TANK_BAND_HZ = (1.3e9, 1.9e9, 41)
MODES = {"w": 1, "n": 0}
MODE_NAMES = {"w": "wide", "n": "narrow"}

# Bench injections for the sensitivity of nodes that no gain point moves.
# Each moves its nodes by under 0.1 V and the frequency by far more than two
# runs of the same deck differ.
INJECTIONS = {
    "off":  0.1,     # uA into every off node of the bank, 92 kohm each to its line
    "on":   0.5,     # uA into every on node of the bank
    "ct":   200.0,   # uA into the centre tap, 6 % of the tail
}

# The bank's switch gates sit at a rail, where the switch is deep off or fully
# on and its gate moves the tank's loss, not its capacitance. They are taken
# through the .ac gain like drive nodes rather than by a transient point of
# their own.
GAINED_ROLES = ("drive", "gate")
VARACTOR_ROLES = ("narrow", "wide", "channel")

SUPPLY_PORTS = ("vdd", "vss")
TANK_PORTS = ("tp", "tn")
TERM_FLOOR_DBC = -300.0

STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CORE_PATH = "xdut.xcore"
MACRO_LEVELS = ("spice/nowtune.spice", "spice/coil.spice", "spice/wireload_chain.spice")

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
CAP_MODELS = ("cap_cmim", "cap_rfcmim")
RES_MODELS = ("rppd", "rhigh", "rsil")


# ============================================================================
# Netlist
# ============================================================================

def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text)
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def instance_line(tokens):
    """Nodes, model and parameters of an X line."""
    plain = [token for token in tokens[1:] if "=" not in token]
    params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
    if len(plain) < 2:
        raise MeasureError(f"instance {tokens[0]} has no nodes")
    return plain[:-1], plain[-1], params


def parse_netlist(text):
    """Subcircuits as {name: (ports, instances)} and the top-level instances.

    An instance is (name, nodes, model, parameters). Only X and M lines are
    kept: the extraction's C lines are wiring, not devices.
    """
    subckts, top, current = {}, [], None
    for line in logical_lines(text):
        tokens = line.split()
        word = tokens[0]
        if word == ".subckt":
            if current is not None:
                raise MeasureError(f".subckt {tokens[1]} inside {current}")
            if len(tokens) < 2:
                raise MeasureError(".subckt with no name")
            current = tokens[1]
            subckts[current] = ([token for token in tokens[2:] if "=" not in token], [])
        elif word.startswith(".ends"):
            if current is None:
                raise MeasureError(".ends with no .subckt")
            current = None
        elif word[0] in "xm":
            nodes, model, params = instance_line(tokens)
            if word[0] == "m":
                if len(nodes) < 4:
                    raise MeasureError(f"MOS line {word} has {len(nodes)} nodes")
                nodes, model = nodes[:4], (nodes[4:] + [model])[0]
            (subckts[current][1] if current else top).append((word, nodes, model, params))
    if current is not None:
        raise MeasureError(f".subckt {current} has no .ends")
    return subckts, top


def device_kind(model):
    if MOS_MODEL.match(model):
        return "mos"
    if model in CAP_MODELS:
        return "cap"
    if model in RES_MODELS:
        return "res"
    return None


def node_name(node, path, nets):
    if node in ("0", "gnd"):
        return "0"
    if node in nets:
        return nets[node]
    return f"{path}.{node}" if path else node


def flatten(subckts, instances, path, nets):
    """Kit devices below the given instances as (path, kind, full node names, parameters)."""
    devices = []
    for name, nodes, model, params in instances:
        full = [node_name(node, path, nets) for node in nodes]
        here = f"{path}.{name}"
        if model in subckts:
            ports, children = subckts[model]
            if len(ports) != len(full):
                raise MeasureError(f"{here}: {len(full)} nodes for {model}, which has {len(ports)} ports")
            devices += flatten(subckts, children, here, dict(zip(ports, full)))
            continue
        kind = device_kind(model)
        if kind is None:
            raise MeasureError(f"{here}: {model} is neither a subcircuit of the netlist nor a kit device")
        if kind == "mos" and len(full) != 4:
            raise MeasureError(f"{here}: a MOS with {len(full)} terminals")
        devices.append((here, kind, full, params))
    return devices


def core_ports(subckts, top, core_path=CORE_PATH):
    """The core's ports as full node names, its instances and its path."""
    path, instances, nets = "", top, {}
    for step in core_path.split("."):
        match = [item for item in instances if item[0] == step]
        if not match:
            raise MeasureError(f"no instance {step} on the way to {core_path}")
        name, nodes, model, _ = match[0]
        if model not in subckts:
            raise MeasureError(f"{step} is an instance of {model}, which the netlist does not hold")
        full = [node_name(node, path, nets) for node in nodes]
        ports, instances = subckts[model]
        if len(ports) != len(full):
            raise MeasureError(f"{step}: {len(full)} nodes for {model}, which has {len(ports)} ports")
        nets = dict(zip(ports, full))
        path = f"{path}.{name}" if path else name
    return nets, instances, path


# ============================================================================
# Frequency-modulating nodes
# ============================================================================

class Node:
    """A node of the core with its role, its K in MHz/V and its display name."""

    def __init__(self, full, label, role):
        self.full, self.label, self.role = full, label, role
        self.k = 0.0


def label_of(full, ports, core_path=CORE_PATH):
    for port, net in ports.items():
        if net == full:
            return port
    name = full[len(core_path) + 1:] if full.startswith(core_path + ".") else full
    return re.sub(r"[^a-z0-9]+", "_", name).strip("_")


def fm_nodes(text, top_text, code=CODE, core_path=CORE_PATH):
    """Every node on a device of the core but the tank and supplies, each with its role.

    Roles: narrow and wide (varactor gates), channel (varactor source and
    drain), off and on (bank nodes one MIM from the tank), gate (bank switch
    gates), ct (centre tap) and drive (every other node, which acts through
    the nodes it drives). Returns the nodes and the varactor devices as
    (path, width, gate, channel).
    """
    subckts, _ = parse_netlist(text)
    top_subckts, top = parse_netlist(top_text)
    subckts = {**top_subckts, **subckts}
    ports, instances, path = core_ports(subckts, top, core_path)
    for port in TANK_PORTS + SUPPLY_PORTS + ("ct", "vtune"):
        if port not in ports:
            raise MeasureError(f"the core has no port {port}")
    devices = flatten(subckts, instances, path, ports)
    if not devices:
        raise MeasureError("the core holds no kit device")

    tank = {ports[port] for port in TANK_PORTS}
    fixed = tank | {ports[port] for port in SUPPLY_PORTS} | {"0"}
    coupled = set()
    for _, kind, nodes, _ in devices:
        if kind == "cap" and set(nodes[:2]) & tank:
            coupled |= set(nodes[:2]) - fixed

    listed = []
    for _, kind, nodes, _ in devices:
        for node in (nodes[:2] if kind == "res" else nodes):
            if node not in fixed and node not in listed:
                listed.append(node)

    # MOS devices with a channel terminal one MIM from the tank
    roles, varactors = {}, []
    for here, kind, nodes, params in devices:
        if kind != "mos":
            continue
        drain, gate, source, bulk = nodes
        if not {drain, source} & coupled:
            continue
        if drain == source:
            if "w" not in params:
                raise MeasureError(f"{here}: varactor with no width")
            varactors.append((here, spice_number(params["w"]), gate, drain))
            roles[drain] = "channel"
            roles[gate] = "narrow" if gate == ports["vtune"] else "wide"
        elif bank_bit(gate, ports) is not None:
            state = "on" if (code >> bank_bit(gate, ports)) & 1 else "off"
            for node in (drain, source):
                if node in coupled:
                    roles[node] = state
            roles[gate] = "gate"
        else:
            # a bias device on a varactor channel: its gate acts through the channel
            continue
        if bulk not in fixed | {drain, source}:
            raise MeasureError(f"{here}: bulk on {bulk}, which no rule gives a sensitivity")
    roles[ports["ct"]] = "ct"
    for node in coupled:
        if node not in roles:
            raise MeasureError(f"{node} is one MIM from the tank but on no varactor or switch")
    if not varactors:
        raise MeasureError("no varactor (a MOS with its source on its drain) one MIM from the tank")

    if ports["ct"] not in listed:
        listed.append(ports["ct"])
    nodes = [Node(full, label_of(full, ports, core_path), roles.get(full, "drive")) for full in listed]
    return nodes, varactors


def bank_bit(gate, ports):
    """Bit of the bank code port that drives gate, or None."""
    for port, net in ports.items():
        if net == gate and re.fullmatch(r"b[0-9]", port):
            return int(port[1:])
    return None


def assign_varactor_k(nodes, varactors, kw, kn):
    """K of varactor gates and channels in MHz/V.

    Each device moves the frequency with its gate and against its channel.
    The narrow segment (gates on vtune) carries Kn and the wide segment the
    rest of Kw, each shared among its devices by width.
    """
    by_full = {node.full: node for node in nodes}
    shares = {"narrow": kn, "wide": kw - kn}
    totals = {}
    for _, width, gate, _ in varactors:
        role = by_full[gate].role
        totals[role] = totals.get(role, 0.0) + width
    if "narrow" not in totals:
        raise MeasureError("no varactor has its gate on vtune")
    for node in by_full.values():
        if node.role in VARACTOR_ROLES:
            node.k = 0.0
    for _, width, gate, channel in varactors:
        role = by_full[gate].role
        share = shares[role] * width / totals[role]
        by_full[gate].k += share
        by_full[channel].k -= share


# ============================================================================
# Terms
# ============================================================================

def fm_term_dbc(k_hz_per_v, noise_v_rthz, offset=OFFSET_HZ):
    """(K v_n)^2 / (2 f_m^2) in dBc/Hz, for a node of known noise and sensitivity."""
    if offset <= 0 or noise_v_rthz < 0 or not math.isfinite(k_hz_per_v) or not math.isfinite(noise_v_rthz):
        raise MeasureError("an FM term needs a finite K, a noise of at least zero and a positive offset")
    ratio = (k_hz_per_v * noise_v_rthz) ** 2 / (2 * offset ** 2)
    return 10 * math.log10(ratio) if ratio > 0 else TERM_FLOOR_DBC


def fm_total_dbc(deviation_hz_rthz, offset=OFFSET_HZ):
    """FM total from the noise of the weighted sum of the tank nodes, in Hz/rtHz."""
    return fm_term_dbc(1.0, deviation_hz_rthz, offset)


def power_sum_dbc(*terms):
    total = sum(10 ** (term / 10) for term in terms)
    if total <= 0:
        raise MeasureError("no term to add")
    return 10 * math.log10(total)


def solve_sensitivities(runs, classes, known):
    """K of each injected class from injection runs against one baseline.

    runs maps an injection to (df in MHz, {class: dV of its summed nodes});
    known gives K of classes already set (varactor nodes), whose dV is taken
    off each run's df first.
    """
    order = list(classes)
    if sorted(runs) != sorted(order):
        raise MeasureError(f"injection runs {sorted(runs)} do not match the classes {sorted(order)}")
    matrix = np.array([[runs[run][1].get(name, 0.0) for name in order] for run in order])
    rhs = np.array([runs[run][0] - sum(k * runs[run][1].get(name, 0.0) for name, k in known.items())
                    for run in order])
    scale = np.abs(matrix).max(axis=0)
    if np.any(scale == 0) or np.linalg.cond(matrix / scale) > 1e3:
        raise MeasureError("the injections do not move their own nodes apart; no sensitivity solved")
    return dict(zip(order, np.linalg.solve(matrix, rhs)))


# ============================================================================
# Decks
# ============================================================================

class Deck(string.Template):
    delimiter = "@"


HARNESS = Deck("""\
* nowtune phase noise: @title
.include "@header"
.include "@netlist"
.include "@stdcell"
.include "@root/spice/nowtune.spice"
.include "@root/spice/coil.spice"
.include "@root/spice/wireload_chain.spice"
.include "@root/benches/common/controls.spice"
.include "@root/benches/common/code.spice"
.csparam vsup = {vdd}

* supplies
vdd   vdd  0 {vdd}
vbsup bsup 0 {vdd}

* bias current
* An ideal current source is noiseless in .noise, so the bench's 50 uA
* reaches ibias through a kit PMOS mirror, which carries a mirror's noise.
iref  mirror 0 50u
xmref mirror mirror bsup bsup sg13_lv_pmos w=8u l=2u ng=2
xmout ibias  mirror bsup bsup sg13_lv_pmos w=8u l=2u ng=2

@top
clo_p lo_p 0 100f
clo_n lo_n 0 100f
xcounter_in fdiv_b fdiv vdd 0 sg13g2_inv_1
.ic v(xdut.xdiv.s1p)=1.2 v(xdut.xdiv.s1n)=0.8
.option num_threads=1 method=trap reltol=1e-4@solver
.include "@root/benches/common/kick.spice"
iprobe xdut.tp xdut.tn dc 0 ac 0

@probes
@nodeset
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam bank_code = @code
@control
.endc
.end
""")

TOP = "xdut vdd 0 ibias en1 en0 vtune mode b5 b4 b3 b2 b1 b0 lo_p lo_n fdiv vpark nowtune"

TRAN_POINT = Deck("""\
alterparam wide = @wide
alterparam tune_v = @vtune
@injections
reset
save xdut.tp xdut.tn @saves
tran 10p @{stop}n
let vd = v(xdut.tp) - v(xdut.tn)
@lets
wrdata @label.wrdata vd @vectors
""")

NOISE_AT = f"lin 1 {OFFSET_HZ:g} {OFFSET_HZ:g}"


def continued(terms, per_line=4):
    """A long B-source expression over continuation lines."""
    lines = [" + ".join(terms[index:index + per_line]) for index in range(0, len(terms), per_line)]
    return "\n+ + ".join(lines)


def probe_lines(nodes, classes, weights=None, probed=None):
    """Probes of the nodes, sums of each class, injections and the deviation source.

    Every node is read through a noiseless B-source copy, because ngspice's
    control language cannot name the bracketed nodes of a bus instance. The
    transient deck probes only the roles it saves, since each B source is
    evaluated at every time step.
    """
    lines = ["* probes of the FM nodes"]
    for index, node in enumerate(nodes):
        if probed is None or node.role in probed:
            lines.append(f"bprobe{index} probe{index} 0 v = v({node.full})")
    lines.append("* class sums and bench injections")
    lines.append(".param " + " ".join(f"inj_{name}=0" for name in classes))
    for name, members in classes.items():
        lines.append(f"bsum_{name} sum_{name} 0 v = " + continued([f"v({node.full})" for node in members]))
        for index, node in enumerate(members):
            lines.append(f"iinj_{name}{index} 0 {node.full} dc {{inj_{name} * 1u}}")
    lines.append("* unit currents for the gains of drive nodes")
    for index, node in enumerate(nodes):
        if probed is None and node.role in GAINED_ROLES:
            lines.append(f"iac{index} 0 {node.full} dc 0 ac 0")
    if weights is not None:
        lines.append("* frequency deviation in MHz")
        lines.append("bdf df 0 v = " + continued([f"{k:.6e} * v({name})" for name, k in weights]))
    return "\n".join(lines)


def class_members(nodes):
    """Injected classes: the bank's off and on nodes, and ct."""
    classes = {}
    for role in INJECTIONS:
        members = [node for node in nodes if node.role == role]
        if members:
            classes[role] = members
    return classes


def gain_points():
    """Transient points: label, wide flag, Vtune and injection."""
    points = []
    for mode, wide in MODES.items():
        for sign, tag in ((-1, "low"), (1, "high")):
            points.append((f"{mode}_{tag}", wide, PARK_V + sign * GAIN_STEP_V, None))
    points.append(("base", 1, PARK_V, None))
    for name in INJECTIONS:
        points.append((f"inj_{name}", 1, PARK_V, name))
    return points


def tran_deck(common, nodes, classes):
    varactor = [(index, node) for index, node in enumerate(nodes) if node.role in VARACTOR_ROLES]
    saves = [f"sum_{name}" for name in classes] + [f"probe{index}" for index, _ in varactor]
    lets = [f"let s_{name} = v(sum_{name})" for name in classes]
    lets += [f"let n_{node.label} = v(probe{index})" for index, node in varactor]
    vectors = [f"s_{name}" for name in classes] + [f"n_{node.label}" for _, node in varactor]
    control = []
    for label, wide, vtune, injected in gain_points():
        if injected is not None and injected not in classes:
            continue
        injections = "\n".join(f"alterparam inj_{name} = {INJECTIONS[name] if name == injected else 0:g}"
                               for name in classes)
        control.append(TRAN_POINT.substitute(wide=wide, vtune=f"{vtune:g}", injections=injections,
                                             saves=" ".join(saves), stop=f"{STOP_NS:g}",
                                             lets="\n".join(lets), label=label, vectors=" ".join(vectors)))
    return HARNESS.substitute(common, title=f"gain and injection points at code {CODE}", solver=" klu",
                              probes=probe_lines(nodes, classes, probed=VARACTOR_ROLES), nodeset="",
                              control="\n".join(control))


def deviation_weights(nodes, classes, sensitivities):
    """Terms of the deviation source: node or class sum, and K in MHz/V."""
    weights = [(node.full, node.k) for node in nodes if node.role in VARACTOR_ROLES]
    weights += [(f"sum_{name}", sensitivities[name]) for name in classes]
    return weights


def op_deck(common, nodes, classes, weights):
    control = []
    for mode, wide in MODES.items():
        control += [f"alterparam wide = {wide}", f"alterparam tune_v = {PARK_V:g}", "reset", "op",
                    f"print all > op_{mode}.txt"]
    return HARNESS.substitute(common, title=f"operating points at code {CODE}, both modes", solver="",
                              probes=probe_lines(nodes, classes, weights), nodeset="",
                              control="\n".join(control))


def nodeset_lines(path, per_line=6):
    """.nodeset lines from a printed operating point.

    Every .noise and .ac below starts its own operating point, and from the
    kit's defaults each needs gmin stepping (0.3 s). Started from the point
    already found, each converges directly (0.08 s) to the same solution.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    values = []
    with open(path) as handle:
        for line in handle:
            if " = " not in line:
                continue
            name, value = (field.strip() for field in line.split(" = ", 1))
            if "#" in name or "(" in name or name.startswith("@"):
                continue
            try:
                values.append(f"v({name})={float(value):.9g}")
            except ValueError:
                raise MeasureError(f"{path}: {line.strip()!r} is not a node voltage") from None
    if not values:
        raise MeasureError(f"{path}: no node voltage")
    return "\n".join(".nodeset " + " ".join(values[index:index + per_line])
                     for index in range(0, len(values), per_line))


def noise_deck(common, nodes, classes, weights, mode, nodeset):
    low, high, count = TANK_BAND_HZ
    # A sweep of several points leaves its spectrum in the first of two plots
    # and makes the second current.
    control = [f"alterparam wide = {MODES[mode]}", f"alterparam tune_v = {PARK_V:g}", "reset",
               f"noise v(xdut.tp, xdut.tn) iprobe lin {count} {low:g} {high:g}",
               "setplot noise1",
               f"wrdata {mode}_tank.wrdata inoise_spectrum",
               f"noise v(df) iprobe {NOISE_AT}",
               f"wrdata {mode}_total.wrdata onoise_spectrum"]
    for name in classes:
        control += [f"noise v(sum_{name}) iprobe {NOISE_AT}",
                    f"wrdata {mode}_sum_{name}.wrdata onoise_spectrum"]
    for index, node in enumerate(nodes):
        if node.role in classes:
            continue
        control += [f"noise v(probe{index}) iprobe {NOISE_AT}",
                    f"wrdata {mode}_vn_{node.label}.wrdata onoise_spectrum"]
        if node.role in GAINED_ROLES:
            control += [f"alter @iac{index}[acmag] = 1",
                        f"ac {NOISE_AT}",
                        f"let k_re = real(v(df) / v(probe{index}))",
                        f"let k_im = imag(v(df) / v(probe{index}))",
                        f"wrdata {mode}_k_{node.label}.wrdata k_re k_im",
                        f"alter @iac{index}[acmag] = 0"]
    return HARNESS.substitute(common, title=f".noise at {OFFSET_HZ / 1e6:g} MHz, code {CODE}, "
                                            f"{MODE_NAMES[mode]} mode", solver="",
                              probes=probe_lines(nodes, classes, weights), nodeset=nodeset,
                              control="\n".join(control))


# ============================================================================
# Runs
# ============================================================================

# KLU warns of a singular matrix on the first Newton step of the operating
# point and then completes it by gmin stepping; only the error is fatal. The
# kit's OSDI debug lines can run into the warning on one line, so the word
# just before the message decides, not the start of the line.
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|Timestep too small|"
                         r"no such command|is not a valid .* line, ignored|Undefined parameter|Unable to open|"
                         r"(?<!warning: )(?<!warning:)singular matrix|cannot open|no such vector|PPerror",
                         re.IGNORECASE | re.MULTILINE)


def run_ngspice(folder, name, text):
    return spice.run_ngspice(folder, name, text, SPICE_ERROR)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}; run through signoff")
    values = {name: os.path.abspath(os.environ[name]) for name in names}
    values["stdcell"] = os.path.join(values["PDK_ROOT"], STDCELL)
    for path in (values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], values["stdcell"]) + MACRO_LEVELS:
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file")
    return values


def top_text(root="."):
    with open(os.path.join(root, MACRO_LEVELS[0])) as handle:
        return handle.read() + "\n" + TOP + "\n"


# ============================================================================
# Figures
# ============================================================================

def read_point(folder, label):
    columns = waveform.read_wrdata(os.path.join(folder, f"{label}.wrdata"))
    time = waveform.column(columns, "time")
    start = SETTLED_NS * 1e-9
    keep = time >= start
    if np.count_nonzero(keep) < 10:
        raise MeasureError(f"{label}: no settled samples after {SETTLED_NS:g} ns")
    vd = waveform.column(columns, "vd")
    point = {"frequency": waveform.frequency(time, vd, start=start),
             "amplitude": 0.5 * waveform.swing_pp(time, vd, start=start)}
    for name, values in columns.items():
        if name not in ("time", "vd"):
            point[name] = float(np.mean(values[keep]))
    return point


def gains(points, step=2 * GAIN_STEP_V):
    """Kw and Kn in MHz/V from the points on either side of the park level."""
    found = {}
    for mode in MODES:
        found[mode] = (points[f"{mode}_high"]["frequency"] - points[f"{mode}_low"]["frequency"]) / step / 1e6
    return found["w"], found["n"]


def injection_runs(points, classes, nodes):
    """df (MHz) and the dV of every class sum and varactor node in each injection run."""
    base = points["base"]
    names = [f"s_{name}" for name in classes] + [f"n_{node.label}" for node in nodes
                                                 if node.role in VARACTOR_ROLES]
    runs = {}
    for name in classes:
        point = points[f"inj_{name}"]
        shifts = {}
        for vector in names:
            if vector not in point or vector not in base:
                raise MeasureError(f"inj_{name}: no vector {vector}")
            shifts[vector[2:]] = point[vector] - base[vector]
        runs[name] = ((point["frequency"] - base["frequency"]) / 1e6, shifts)
    return runs


def read_density(folder, label, column="onoise_spectrum"):
    data = waveform.read_wrdata(os.path.join(folder, f"{label}.wrdata"))
    values = waveform.column(data, column)
    if len(values) != 1 or values[0] < 0:
        raise MeasureError(f"{label}: expected one density of at least zero")
    return float(values[0])


def read_gain(folder, label):
    data = waveform.read_wrdata(os.path.join(folder, f"{label}.wrdata"))
    real, imag = waveform.column(data, "k_re"), waveform.column(data, "k_im")
    if len(real) != 1:
        raise MeasureError(f"{label}: expected one gain")
    return float(math.hypot(real[0], imag[0])), float(real[0])


def tank_term(folder, mode, point):
    data = waveform.read_wrdata(os.path.join(folder, f"{mode}_tank.wrdata"))
    scale = waveform.column(data, "frequency")
    frequency = point["frequency"]
    if not scale[0] <= frequency <= scale[-1]:
        raise MeasureError(f"{mode}: {frequency / 1e9:.4f} GHz lies outside the tank's .noise band")
    density = float(np.interp(frequency, scale, waveform.column(data, "inoise_spectrum")))
    return density, phase_noise_dbc(density, frequency, point["amplitude"])


def mode_report(folder, mode, point, nodes, classes, sensitivities):
    """Every node's noise and term in one mode; the tank term, FM total and estimate."""
    rows = []
    for name, members in classes.items():
        noise = read_density(folder, f"{mode}_sum_{name}")
        k = sensitivities[name]
        rows.append((f"{name}_sum", name, len(members), k, noise, fm_term_dbc(k * 1e6, noise)))
    for node in nodes:
        if node.role in classes:
            continue
        noise = read_density(folder, f"{mode}_vn_{node.label}")
        k = drive_k(folder, mode, node.label) if node.role in GAINED_ROLES else node.k
        rows.append((node.label, node.role, 1, k, noise, fm_term_dbc(k * 1e6, noise)))
    density, tank = tank_term(folder, mode, point)
    total = fm_total_dbc(read_density(folder, f"{mode}_total") * 1e6)
    return {"rows": rows, "tank": tank, "tank_density": density, "fm_total": total,
            "estimate": power_sum_dbc(tank, total), "point": point}


def drive_k(folder, mode, label):
    """Effective K of a drive node in MHz/V, the magnitude of the deviation per volt at the
    node for a current into it, with the sign of its real part."""
    magnitude, real = read_gain(folder, f"{mode}_k_{label}")
    return math.copysign(magnitude, real)


def worse_mode(reports, key):
    """The mode with the higher (worse) value of key, and that value."""
    return waveform.worst({mode: report[key] for mode, report in reports.items()}, "max")


def narrow_point(points):
    low, high = points["n_low"], points["n_high"]
    return {name: 0.5 * (low[name] + high[name]) for name in ("frequency", "amplitude")}


CSV_COLUMNS = "mode,node,role,nodes,k_mhz_v,vn_nv_rthz,term_dbc"


def print_mode(mode, report):
    point = report["point"]
    print(f"# {MODE_NAMES[mode]} mode, code {CODE}, Vtune {PARK_V:g} V: {point['frequency'] / 1e9:.4f} GHz, "
          f"swing {point['amplitude']:.3f} V peak")
    print(f"# {'node':<22} {'role':<8} {'nodes':>5} {'K (MHz/V)':>10} {'v_n (nV/rtHz)':>14} {'term (dBc/Hz)':>14}")
    for label, role, count, k, noise, term in sorted(report["rows"], key=lambda row: -row[5]):
        print(f"# {label:<22} {role:<8} {count:>5} {k:>10.3f} {noise * 1e9:>14.3f} {term:>14.1f}")
    print(f"# tank term {report['tank']:.1f}, FM total {report['fm_total']:.1f}, "
          f"estimate {report['estimate']:.1f} dBc/Hz")


def emit_mode(mode, report):
    point = report["point"]
    emit(f"{mode}_f_osc_ghz", point["frequency"] / 1e9)
    emit(f"{mode}_swing_pk_v", point["amplitude"])
    emit(f"{mode}_tank_density_pa_rthz", report["tank_density"] * 1e12)
    for label, _, _, _, noise, term in report["rows"]:
        emit(f"{mode}_{label}_nv", noise * 1e9)
        emit(f"{mode}_{label}_dbc", term)
    emit(f"{mode}_tank_dbc", report["tank"])
    emit(f"{mode}_fm_total_dbc", report["fm_total"])
    emit(f"{mode}_estimate_dbc", report["estimate"])


def write_terms(path, corner, reports):
    with open(path, "w") as handle:
        handle.write(f"# phase noise at {OFFSET_HZ / 1e6:g} MHz, code {CODE}, corner {corner}: "
                     "each node's noise and term, the tank term and the totals\n")
        handle.write(CSV_COLUMNS + "\n")
        for mode, report in reports.items():
            for label, role, count, k, noise, term in report["rows"]:
                handle.write(f"{MODE_NAMES[mode]},{label},{role},{count},{k:.4f},{noise * 1e9:.4f},{term:.2f}\n")
            for name in ("tank", "fm_total", "estimate"):
                handle.write(f"{MODE_NAMES[mode]},{name},total,,,,{report[name]:.2f}\n")


# ============================================================================
# Bench
# ============================================================================

def bench():
    start = child_seconds()
    where = environment()
    folder, root = where["SIGNOFF_DIR"], os.path.abspath(".")
    with open(where["SIGNOFF_NETLIST"]) as handle:
        nodes, varactors = fm_nodes(handle.read(), top_text(root))
    classes = class_members(nodes)
    common = {"header": where["SIGNOFF_HEADER"], "netlist": where["SIGNOFF_NETLIST"],
              "stdcell": where["stdcell"], "root": root, "top": TOP, "code": CODE}

    # sensitivities from transient points
    run_ngspice(folder, "points", tran_deck(common, nodes, classes))
    points = {label: read_point(folder, label) for label, _, _, injected in gain_points()
              if injected is None or injected in classes}
    kw, kn = gains(points)
    assign_varactor_k(nodes, varactors, kw, kn)
    known = {node.label: node.k for node in nodes
             if node.role in VARACTOR_ROLES}
    sensitivities = solve_sensitivities(injection_runs(points, classes, nodes), classes, known)
    for node in nodes:
        if node.role in sensitivities:
            node.k = sensitivities[node.role]
    emit("kw_mhz_v", kw)
    emit("kn_mhz_v", kn)
    for name, k in sensitivities.items():
        emit(f"k_{name}_mhz_v", k)

    # noise of every node and of the deviation
    weights = deviation_weights(nodes, classes, sensitivities)
    run_ngspice(folder, "op", op_deck(common, nodes, classes, weights))
    for mode in MODES:
        nodeset = nodeset_lines(os.path.join(folder, f"op_{mode}.txt"))
        run_ngspice(folder, f"noise_{mode}", noise_deck(common, nodes, classes, weights, mode, nodeset))
    reports = {"w": mode_report(folder, "w", points["base"], nodes, classes, sensitivities),
               "n": mode_report(folder, "n", narrow_point(points), nodes, classes, sensitivities)}
    for mode, report in reports.items():
        print_mode(mode, report)
        emit_mode(mode, report)
    write_terms(os.path.join(folder, "noise_terms.csv"), os.environ.get("SIGNOFF_CORNER", "unknown"), reports)

    for key, figure in (("estimate", "pn_1mhz_dbc"), ("fm_total", "fm_total_dbc")):
        mode, value = worse_mode(reports, key)
        print(f"# worse {key.replace('_', ' ')} in {MODE_NAMES[mode]} mode")
        emit(figure, value)
    emit("cpu_seconds", child_seconds() - start)


def read_terms(path):
    """Corner and rows of a bench run's noise_terms.csv."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    match = re.match(r"# .*corner (\w+):", lines[0]) if lines else None
    if not match or len(lines) < 3 or lines[1] != CSV_COLUMNS:
        raise MeasureError(f"{path}: not a noise_terms.csv of the phase_noise bench")
    width = len(CSV_COLUMNS.split(","))
    for line in lines[2:]:
        fields = line.split(",")
        if len(fields) != width:
            raise MeasureError(f"{path}: {line!r} has {len(fields)} fields, not {width}")
        try:
            float(fields[-1])
        except ValueError:
            raise MeasureError(f"{path}: {line!r} has no term") from None
    return match.group(1), lines[2:]


def record(out, title, folders):
    """One CSV of every corner's terms and totals, under a title line naming the run."""
    rows = []
    for folder in folders:
        corner, lines = read_terms(os.path.join(folder, "noise_terms.csv"))
        rows += [f"{corner},{line}" for line in lines]
    with open(out, "w") as handle:
        handle.write(f"# {title}\n")
        handle.write("corner," + CSV_COLUMNS + "\n")
        handle.write("\n".join(rows) + "\n")


def list_nodes(path):
    with open(path) as handle:
        nodes, _ = fm_nodes(handle.read(), top_text())
    for node in nodes:
        print(f"{node.label:<24} {node.role:<8} {node.full}")


def main(argv):
    try:
        if len(argv) == 1:
            bench()
        elif len(argv) == 3 and argv[1] == "nodes":
            list_nodes(argv[2])
        elif len(argv) >= 5 and argv[1] == "record":
            record(argv[2], argv[3], argv[4:])
        else:
            print("usage: python3 -m meas.noise [nodes NETLIST | record OUT TITLE FOLDER...]", file=sys.stderr)
            return 2
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
