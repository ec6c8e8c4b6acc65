# ---------------------------------------------------------------------------
# model.py : block runs, fit and checks of the SystemVerilog model
# ---------------------------------------------------------------------------
"""Fits rtl/nowtune_model.sv to one corner and judges it.

    python3 -m meas.model                          the model bench, in $SIGNOFF_DIR
    python3 -m meas.model bandsel TARGET PARAMS    one search on the model
    python3 -m meas.model record FOLDER STEM       CSV and plot of a bench run

The bench runs the bank and varactor leaves and five whole-macro points
(codes 4, 24 and 48 at Vtune 0.6 V in wide mode, and code 24 at 0 V in each
mode), fits the parameter file, runs the band search on the model in Icarus
and prints its figures. The whole-macro points at codes 0, 32 and 63 are only
compared with the model, never fitted.
"""

import math
import os
import re
import string
import subprocess
import sys

import numpy as np

from meas import figures, spice, waveform
from meas.spice import child_seconds
from meas.waveform import MeasureError, emit

# ============================================================================
# Conditions
# ============================================================================

COIL_H = 2.0e-9               # differential inductance of the coil model
FIT_CODES = (4, 24, 48)       # whole-macro points the fit reads, between the check points
TUNED_POINTS = ((24, 0.0, 1),  # two more fit points: code, Vtune and wide flag,
                (24, 0.0, 0))  # one in each mode
CHECK_CODES = (0, 32, 63)     # whole-macro points the model is compared with
CHECK_VTUNE = 0.6
BITS = 6
CODES = 2 ** BITS
BANK_CODES = (0,) + tuple(2 ** bit for bit in range(BITS))
VAR_VTUNES = tuple(round(0.1 * step, 2) for step in range(13))
SETTLED_NS = figures.SETTLED_NS
STOP_NS = 30.0
# The bank leaf has no AC-coupled node to settle: from 10 to 20 ns it reads
# each code within 2 aF of 10 to 30 ns (ss_cold). The varactor leaf's channel
# settles over about 15 ns and keeps STOP_NS.
BANK_STOP_NS = 20.0

# The start-up row's worst case (ss_cold, en = 11, code 63) serves every
# corner; the bench does not repeat the start-up runs.
STARTUP_DELAY_S = 50.65e-9

REFERENCE_HZ = 50e6
WINDOW_CYCLES = 128
DIVIDE = 4
TARGET_FIRST_HZ = 1.48e9
TARGET_LAST_HZ = 1.70e9
TARGET_STEP_HZ = 1e6
REACH_VTUNE = (0.3, 0.9)
AIM_HALF_V = 0.2
ONE_COUNT_HZ = figures.ONE_COUNT_HZ
AIM_COUNTS = figures.AIM_COUNTS

STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BANK_LEAF = "build/xschem/nowtune_bank.spice"
VAR_LEAF = "build/xschem/nowtune_var.spice"
MODEL_SOURCES = ("benches/model_search.sv", "rtl/nowtune_model.sv")
BANDSEL_SOURCE = "rtl/nowtune_bandsel.sv"


class FitError(MeasureError):
    """Block runs that give no usable model."""


# ============================================================================
# Decks
# ============================================================================

class Deck(string.Template):
    delimiter = "@"


# One macro point from a fresh operating point, written to @{point}.wrdata
MACRO_POINT = """\
reset
save xdut.tp xdut.tn xdut.ct vpark
tran 10p @{stop}n
let vd = v(xdut.tp) - v(xdut.tn)
let ct = v(xdut.ct)
let park = v(vpark)
wrdata @{point}.wrdata vd ct park
"""

MACRO_DECK = Deck("""\
* nowtune model: whole macro, codes @codes at Vtune 0.6 V in wide mode@tuned_title
.include "@header"
.include "@netlist"
.include "@stdcell"
.include "@root/benches/common/macro.spice"
.include "@root/benches/common/controls.spice"
.include "@root/benches/common/code.spice"
.option num_threads=1 method=trap reltol=1e-4
.include "@root/benches/common/kick.spice"

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam tune_v = 0.6
alterparam wide = 1
foreach code @codes
  alterparam bank_code = $code
""" + MACRO_POINT.replace("@{point}", "@{prefix}_c{$code}") + """\
end
@tuned.endc
.end
""")

# A tuned fit point: one code at another Vtune and mode, after the loop above.
TUNED_RUN = Deck("""\
alterparam tune_v = @vtune
alterparam wide = @wide
alterparam bank_code = @code
""" + MACRO_POINT.replace("@{point}", "@{prefix}_@{label}"))


def tuned_label(code, vtune, wide):
    return f"c{code}_w{wide}_v{vtune:.2f}"

# Both leaves are driven by the settled tank swing around the centre tap,
# and their capacitance is read from the fundamental of the drive current.
DRIVE = """\
.param ct_level=@ct_level amplitude=@amplitude fosc=@frequency
vsupply vdd 0 {vdd}
vct ct 0 {ct_level}
vp  tp ct sin(0 {amplitude} {fosc})
vn  tn ct sin(0 {-amplitude} {fosc})
"""

BANK_DECK = Deck("""\
* nowtune model: bank leaf, on minus off capacitance of each bit
.include "@header"
.include "@root/@leaf"
.include "@root/benches/common/code.spice"
""" + DRIVE + """\
ven0 en0 0 {vdd}
* the line reference's bias, a 25 uA sink of the pair's bias block
iref iref 0 25u
xbank tp tn b5 b4 b3 b2 b1 b0 en0 iref vdd 0 nowtune_bank
.option num_threads=1 method=trap reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code @codes
  alterparam bank_code = $code
  reset
  save i(vp) i(vn)
  tran 10p @{stop}n
  let ip = i(vp)
  let in = i(vn)
  wrdata bank_c{$code}.wrdata ip in
end
.endc
.end
""")

# The varactor's sink is an ideal source set so that the leaf's vpark equals
# the macro's, because vpark and the bias that follows it place the C-V curve.
VAR_DECK = Deck("""\
* nowtune model: varactor leaf, swing-averaged C-V in both modes
.include "@header"
.include "@root/@leaf"
""" + DRIVE + """\
.param tune_v=0.6 wide=1 sink_ua=25
isink ivar 0 {sink_ua * 1u}
vtun  vtune_s 0 {tune_v}
vmode mode_s  0 {vdd * wide}
rtun  vtune_s vtune 1k
rmode mode_s  mode  1k
xvar tp tn vtune mode vpark ivar vdd vdd 0 nowtune_var
.option num_threads=1 method=trap reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let sink = 25 * @park / v(vpark)
set sink_text = "$&sink"
alterparam sink_ua = $sink_text
reset
op
let sink = $sink_text * @park / v(vpark)
set sink_text = "$&sink"
alterparam sink_ua = $sink_text
reset
op
let leaf_park = v(vpark)
echo "leaf sink $sink_text uA, park $&leaf_park V"
destroy all
foreach wide 1 0
  alterparam wide = $wide
  foreach vt @vtunes
    alterparam tune_v = $vt
    reset
    save i(vp) i(vn)
    tran 10p @{stop}n
    let ip = i(vp)
    let in = i(vn)
    wrdata var_w{$wide}_v{$vt}.wrdata ip in
    destroy all
  end
end
.endc
.end
""")


# ============================================================================
# Runs
# ============================================================================

SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|Timestep too small|"
                         r"no such command|is not a valid .* line, ignored|Undefined parameter|Unable to open|"
                         r"singular matrix|cannot open", re.IGNORECASE | re.MULTILINE)


def run_ngspice(folder, name, text):
    return spice.run_ngspice(folder, name, text, SPICE_ERROR)


def run_model(folder, params, arguments, label):
    """Compile the search bench around the model and run it; its printed lines."""
    before = child_seconds()
    bandsel = os.environ.get("BANDSEL_RTL", BANDSEL_SOURCE)
    sources = [os.path.abspath(path) for path in (*MODEL_SOURCES, bandsel)]
    for path in sources + [params]:
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file")
    program = os.path.join(folder, f"{label}.vvp")
    log = os.path.join(folder, f"{label}.log")
    define = f'-DMODEL_PARAMS="{os.path.abspath(params)}"'
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "model_search", define, "-o", program, *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip().splitlines()[0]}")
    with open(log, "w") as handle:
        done = subprocess.run(["vvp", "-n", program, *arguments], stdout=handle, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        lines = handle.read().splitlines()
    stopped = [line for line in lines if re.match(r"\s*(FATAL|ERROR|VVP ERROR)", line)]
    if done.returncode != 0 or stopped:
        reason = stopped[0].strip() if stopped else f"exit code {done.returncode}"
        raise MeasureError(f"the model run failed ({reason}); see {log}")
    print(f"{label} compiled and ran in {child_seconds() - before:.1f} CPU seconds", flush=True)
    return lines


# ============================================================================
# Block runs
# ============================================================================

def fundamental_capacitance(columns, frequency, amplitude, start_ns=SETTLED_NS):
    """Differential capacitance of a leaf from its drive currents.

    tp and tn are driven by +/- amplitude sin(wt); the in-phase part of the
    differential current is the conductance and the quadrature part the
    capacitance. Whole periods from start_ns are used.
    """
    time = waveform.column(columns, "time")
    current = -(waveform.column(columns, "ip") - waveform.column(columns, "in")) / 2
    start = start_ns * 1e-9
    periods = int((time[-1] - start) * frequency)
    if periods < 10 or amplitude <= 0:
        raise MeasureError(f"{periods} whole periods of drive after {start_ns} ns, need 10")
    grid = np.linspace(start, start + periods / frequency, 200 * periods, endpoint=False)
    sample = np.interp(grid, time, current)
    omega = 2 * math.pi * frequency
    quadrature = 2 * np.mean(sample * np.cos(omega * grid))
    return quadrature / (omega * 2 * amplitude)


def macro_point(folder, label):
    """Frequency, differential swing, centre-tap level and park voltage of one point."""
    columns = figures.load(folder, label)
    time = waveform.column(columns, "time")
    vd = waveform.column(columns, "vd")
    start = SETTLED_NS * 1e-9
    return {"frequency": waveform.frequency(time, vd, start=start),
            "swing": waveform.swing_pp(time, vd, start=start),
            "ct": float(np.mean(waveform.column(columns, "ct")[time >= start])),
            "park": float(waveform.column(columns, "park")[0])}


def tank_capacitance(frequency, inductance=COIL_H):
    return 1.0 / ((2 * math.pi * frequency) ** 2 * inductance)


def bank_capacitance(code, bits):
    return sum(bits[bit] for bit in range(BITS) if (code >> bit) & 1)


def fit(anchors, tuned, bits, var, vtunes=VAR_VTUNES, inductance=COIL_H):
    """Fixed capacitance, bank scale and curvature, and a varactor scale in each mode.

    C = C_fixed + s_b C_bank(code) + k C_bank(code)^2 + s_m C_var(vtune, mode),
    with s_m = s_w in wide mode and s_n in narrow mode. Magic's wiring on the
    off nodes and the pair's large-signal capacitance put s_b near 0.86. The
    tank's capacitance also grows faster than the leaf bank's across the
    band (its step per LSB is about 9 % larger at code 63 than at code 0 at
    ss_cold), which no leaf shows, so k carries that curvature. The three
    points at Vtune 0.6 V in wide mode differ by the bank alone, and the two
    tuned points, at another Vtune in each mode, by the varactor, which gives
    s_w and s_n. var maps the wide flag to the leaf's table against vtunes.
    """
    if len(anchors) != 3:
        raise FitError(f"the fit needs three macro points at {CHECK_VTUNE} V, not {len(anchors)}")
    if sorted(wide for (_, _, wide), _ in tuned) != [0, 1]:
        raise FitError("the fit needs one tuned macro point in each mode")
    held = float(np.interp(CHECK_VTUNE, vtunes, var[1]))
    codes = sorted(anchors)
    banks = [bank_capacitance(code, bits) for code in codes]
    if len(set(banks)) != len(banks):
        raise FitError(f"the leaf's bank holds the same capacitance at two of codes {codes}")
    rows = [[1.0, bank, bank ** 2, held, 0.0] for bank in banks]
    tanks = [tank_capacitance(anchors[code]["frequency"], inductance) for code in codes]
    for (code, vtune, wide), point in tuned:
        moved = float(np.interp(vtune, vtunes, var[wide]))
        if wide and abs(moved - held) < 1e-15:
            raise FitError(f"the varactor leaf does not move between {CHECK_VTUNE} and {vtune} V")
        bank = bank_capacitance(code, bits)
        rows.append([1.0, bank, bank ** 2, moved if wide else 0.0, 0.0 if wide else moved])
        tanks.append(tank_capacitance(point["frequency"], inductance))
    fixed, scale, quad, var_wide, var_narrow = (float(value) for value in
                                                np.linalg.solve(np.array(rows), np.array(tanks)))
    if not (scale > 0 and fixed > 0 and var_wide > 0 and var_narrow > 0):
        raise FitError(f"no positive fit: bank scale {scale:.4g}, varactor scales {var_wide:.4g} and "
                       f"{var_narrow:.4g}, fixed {fixed * 1e15:.1f} fF")
    return fixed, scale, quad, var_wide, var_narrow


def model_frequency(params, code, vtune, wide):
    """The model's equation, for the tests and the record; the model itself is the SystemVerilog."""
    table = params["c_var_wide"] if wide else params["c_var_narrow"]
    var = float(np.interp(vtune, params["var_vtune"], table))
    bank = bank_capacitance(code, params["c_bit"])
    tank = (params["c_fixed"] + params["block_scale"] * bank + params["bank_quad"] * bank ** 2
            + (params["var_scale_wide"] if wide else params["var_scale_narrow"]) * var)
    return 1.0 / (2 * math.pi * math.sqrt(params["l_tank"] * tank))


# ============================================================================
# Parameter file
# ============================================================================

def write_params(path, corner, params):
    rows = [
        ("corner", corner),
        ("l_tank", f"{params['l_tank']:.6e}"),
        ("c_fixed", f"{params['c_fixed']:.6e}"),
        ("block_scale", f"{params['block_scale']:.6f}"),
        ("bank_quad", f"{params['bank_quad']:.6e}"),
        ("var_scale_wide", f"{params['var_scale_wide']:.6f}"),
        ("var_scale_narrow", f"{params['var_scale_narrow']:.6f}"),
        ("c_bit", " ".join(f"{value:.6e}" for value in params["c_bit"])),
        ("var_points", str(len(params["var_vtune"]))),
        ("var_vtune", " ".join(f"{value:.4f}" for value in params["var_vtune"])),
        ("c_var_wide", " ".join(f"{value:.6e}" for value in params["c_var_wide"])),
        ("c_var_narrow", " ".join(f"{value:.6e}" for value in params["c_var_narrow"])),
        ("vpark", f"{params['vpark']:.5f}"),
        ("startup_delay", f"{params['startup_delay']:.4e}"),
    ]
    with open(path, "w") as handle:
        handle.write(f"# generated by meas/model.py (make model) at corner {corner} from the model "
                     "bench's block runs; SI units (H, F, V, s)\n")
        for name, value in rows:
            handle.write(f"{name:<18}{value}\n")


def read_params(path):
    """The parameter file as numbers, checked as strictly as the model checks it."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise MeasureError(f"{path}: the first line must be a comment naming the generator")
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        name, values = fields[0], fields[1:]
        if name in found:
            raise MeasureError(f"{path}:{number}: {name} is given twice")
        if name == "corner":
            found[name] = " ".join(values)
            continue
        try:
            found[name] = [float(value) for value in values]
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} holds a value that is not a number") from None
    need = {"l_tank": 1, "c_fixed": 1, "block_scale": 1, "bank_quad": 1, "var_scale_wide": 1,
            "var_scale_narrow": 1, "c_bit": BITS, "vpark": 1,
            "startup_delay": 1, "var_points": 1}
    unknown = set(found) - set(need) - {"corner", "var_vtune", "c_var_wide", "c_var_narrow"}
    if unknown:
        raise MeasureError(f"{path}: unknown name {sorted(unknown)[0]}")
    for name, size in need.items():
        if len(found.get(name, [])) != size:
            raise MeasureError(f"{path}: {name} needs {size} value(s)")
    points = int(found["var_points"][0])
    for name in ("var_vtune", "c_var_wide", "c_var_narrow"):
        if len(found.get(name, [])) != points:
            raise MeasureError(f"{path}: {name} needs {points} values")
    if "corner" not in found:
        raise MeasureError(f"{path}: corner is missing")
    if np.any(np.diff(found["var_vtune"]) <= 0):
        raise MeasureError(f"{path}: var_vtune must rise")
    for name in ("l_tank", "c_fixed", "block_scale", "var_scale_wide", "var_scale_narrow"):
        if not found[name][0] > 0:
            raise MeasureError(f"{path}: {name} must be positive")
    params = {name: (value[0] if need.get(name) == 1 else value) for name, value in found.items()}
    params["var_points"] = points
    return params


# ============================================================================
# Model run
# ============================================================================

def parse_run(lines):
    """Tables, searches and windows printed by the search bench."""
    table, aim, narrow_park, searches, vtunes = {}, {}, {}, [], []
    windows = park = None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "table":
                table[int(fields[1]), int(fields[2]), round(float(fields[3]), 3)] = float(fields[4])
            elif fields[0] == "aim":
                aim[int(fields[1]), int(fields[2])] = float(fields[3])
            elif fields[0] == "narrow_park":
                narrow_park[int(fields[1])] = float(fields[2])
            elif fields[0] == "search":
                searches.append({"target_hz": float(fields[1]), "target": int(fields[2]),
                                 "band": int(fields[3]), "count": int(fields[4]),
                                 "busy": fields[5] == "1", "done": fields[6] == "1",
                                 "error": fields[7] == "1", "out_of_range": fields[8] == "1",
                                 "cycles": int(fields[9])})
            elif fields[0] == "vtune":
                vtunes.append((int(fields[1]), float(fields[2]), float(fields[3])))
            elif fields[0] == "windows":
                windows = tuple(int(field) for field in fields[1:4])
            elif fields[0] == "vpark":
                park = float(fields[1])
        except (ValueError, IndexError):
            raise MeasureError(f"unreadable line from the model run: {line.strip()}") from None
    return {"table": table, "aim": aim, "narrow_park": narrow_park, "searches": searches,
            "vtunes": vtunes, "windows": windows, "vpark": park}


def curve(table, code, wide, low=0.0, high=1.2):
    """Frequencies of the table at one code and mode, Vtune from low to high."""
    points = [(vtune, value) for (c, w, vtune), value in table.items()
              if c == code and w == wide and low - 1e-9 <= vtune <= high + 1e-9]
    if len(points) < 2:
        raise MeasureError(f"the model's table has no curve at code {code}, mode {wide}")
    return [value for _, value in sorted(points)]


def overlap_min(table):
    """Least overlap of adjacent codes in wide mode, Vtune 0 to 1.2 V, and the pair."""
    spans = {code: (min(curve(table, code, 1)), max(curve(table, code, 1))) for code in range(CODES)}
    overlaps = {f"{code}_{code + 1}": figures.overlap_pct(spans[code], spans[code + 1])
                for code in range(CODES - 1)}
    return waveform.worst(overlaps, "min")


def misses(searches, table, reach=REACH_VTUNE):
    """Targets whose search did not end on a code that reaches them in wide mode."""
    missed = []
    for search in searches:
        finished = search["done"] and not (search["busy"] or search["error"] or search["out_of_range"])
        values = curve(table, search["band"], 1, *reach)
        if not finished or not min(values) <= search["target_hz"] <= max(values):
            missed.append(search)
    return missed


def largest_step(aim):
    steps = {code: abs(aim[code + 1, 0] - aim[code, 0]) for code in range(CODES - 1)}
    return waveform.worst(steps, "max")[1]


def margins(aim, narrow_park, table):
    """Least half-window and hand-over margins over every code, in Hz."""
    need = largest_step(aim) / 2 + AIM_COUNTS * ONE_COUNT_HZ
    halves, reach = {}, {}
    for code in range(CODES):
        low, centre, high = aim[code, -1], aim[code, 0], aim[code, 1]
        halves[code] = min(abs(centre - low), abs(high - centre)) - need
        narrow = curve(table, code, 0) + [narrow_park[code]]
        reach[code] = min(centre - need - min(narrow), max(narrow) - centre - need)
    return need, waveform.worst(halves, "min"), waveform.worst(reach, "min")


def window_figure(windows, searches):
    """Reference cycles of the search windows: their one length, or the one farthest from 128."""
    if windows is None or windows[0] == 0:
        raise MeasureError("the model run counted no window")
    if windows[0] < 7 * len(searches):
        raise MeasureError(f"{windows[0]} windows for {len(searches)} searches, need 7 each")
    _, least, most = windows
    return least if abs(least - WINDOW_CYCLES) >= abs(most - WINDOW_CYCLES) else most


def targets(first=TARGET_FIRST_HZ, last=TARGET_LAST_HZ, step=TARGET_STEP_HZ):
    return int(round((last - first) / step)) + 1


# ============================================================================
# Bench
# ============================================================================

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}; run through signoff")
    values = {name: os.environ[name] for name in names}
    values["stdcell"] = os.path.join(values["PDK_ROOT"], STDCELL)
    for path in (values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], values["stdcell"], BANK_LEAF, VAR_LEAF):
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file")
    return values


def block_runs(where):
    """The leaf runs and the five fitted macro points of this corner: the parameters."""
    folder, root = where["SIGNOFF_DIR"], os.path.abspath(".")
    common = {"header": where["SIGNOFF_HEADER"], "netlist": where["SIGNOFF_NETLIST"],
              "stdcell": where["stdcell"], "root": root, "stop": f"{STOP_NS:g}"}

    tuned_run = "".join(TUNED_RUN.substitute(common, code=code, vtune=f"{vtune:g}", wide=wide,
                                             label=tuned_label(code, vtune, wide), prefix="fit")
                        for code, vtune, wide in TUNED_POINTS)
    run_ngspice(folder, "fit_macro", MACRO_DECK.substitute(
        common, codes=" ".join(map(str, FIT_CODES)), prefix="fit", tuned=tuned_run,
        tuned_title="".join(f"; code {code} at Vtune {vtune:g} V in {'wide' if wide else 'narrow'} mode"
                            for code, vtune, wide in TUNED_POINTS)))
    anchors = {code: macro_point(folder, f"fit_c{code}") for code in FIT_CODES}
    tuned = [(point, macro_point(folder, f"fit_{tuned_label(*point)}")) for point in TUNED_POINTS]
    drive = {"frequency": float(np.mean([point["frequency"] for point in anchors.values()])),
             "amplitude": float(np.mean([point["swing"] for point in anchors.values()])) / 4,
             "ct_level": float(np.mean([point["ct"] for point in anchors.values()])),
             "park": float(np.mean([point["park"] for point in anchors.values()]))}
    levels = {name: f"{value:.6g}" for name, value in drive.items()}

    run_ngspice(folder, "bank", BANK_DECK.substitute({**common, **levels, "stop": f"{BANK_STOP_NS:g}"},
                                                     leaf=BANK_LEAF,
                                                     codes=" ".join(map(str, BANK_CODES))))
    bank = {code: fundamental_capacitance(figures.load(folder, f"bank_c{code}"),
                                          drive["frequency"], drive["amplitude"]) for code in BANK_CODES}
    bits = [bank[2 ** bit] - bank[0] for bit in range(BITS)]

    # The park level is a point of its own, so that both modes meet exactly
    # there, as the circuit does.
    points = {f"{vtune:.2f}": vtune for vtune in VAR_VTUNES}
    points[f"{drive['park']:.4f}"] = drive["park"]
    grid = sorted(points.items(), key=lambda item: item[1])
    run_ngspice(folder, "var", VAR_DECK.substitute({**common, **levels}, leaf=VAR_LEAF,
                                                   vtunes=" ".join(text for text, _ in grid)))
    var = {wide: [fundamental_capacitance(figures.load(folder, f"var_w{wide}_v{text}"),
                                          drive["frequency"], drive["amplitude"]) for text, _ in grid]
           for wide in (1, 0)}
    vtunes = [vtune for _, vtune in grid]

    fixed, scale, quad, var_wide, var_narrow = fit(anchors, tuned, bits, var, vtunes)
    params = {"l_tank": COIL_H, "c_fixed": fixed, "block_scale": scale, "bank_quad": quad,
              "var_scale_wide": var_wide, "var_scale_narrow": var_narrow, "c_bit": bits,
              "var_vtune": vtunes, "c_var_wide": var[1], "c_var_narrow": var[0],
              "vpark": drive["park"], "startup_delay": STARTUP_DELAY_S}
    return params, anchors, drive


def bench():
    start = child_seconds()
    where = environment()
    folder, corner = where["SIGNOFF_DIR"], where["SIGNOFF_CORNER"]

    params, anchors, drive = block_runs(where)
    path = os.path.join(folder, f"nowtune_{corner}.params")
    write_params(path, corner, params)

    root = os.path.abspath(".")
    common = {"header": where["SIGNOFF_HEADER"], "netlist": where["SIGNOFF_NETLIST"],
              "stdcell": where["stdcell"], "root": root, "stop": f"{STOP_NS:g}"}
    run_ngspice(folder, "check_macro", MACRO_DECK.substitute(common, codes=" ".join(map(str, CHECK_CODES)),
                                                             tuned="", tuned_title="",
                                                             prefix="check"))
    checks = {code: macro_point(folder, f"check_c{code}")["frequency"] for code in CHECK_CODES}

    lines = run_model(folder, path, [f"+first_hz={TARGET_FIRST_HZ:.6e}", f"+last_hz={TARGET_LAST_HZ:.6e}",
                                     f"+step_hz={TARGET_STEP_HZ:.6e}", "+table"], "model_search")
    run = parse_run(lines)
    report(folder, corner, params, anchors, drive, checks, run)

    emit("cpu_seconds", child_seconds() - start)


def report(folder, corner, params, anchors, drive, checks, run):
    table = run["table"]
    expected = targets()
    if len(run["searches"]) != expected:
        raise MeasureError(f"the model run searched {len(run['searches'])} targets, not {expected}")

    # agreement with the transistors
    rows, errors = [], {}
    for code in sorted(set(FIT_CODES) | set(CHECK_CODES)):
        modelled = table.get((code, 1, CHECK_VTUNE))
        if modelled is None:
            raise MeasureError(f"the model's table has no point at code {code}, {CHECK_VTUNE} V")
        measured = checks[code] if code in checks else anchors[code]["frequency"]
        error = 100.0 * (modelled - measured) / measured
        rows.append((code, "check" if code in checks else "fit", measured, modelled, error))
        if code in checks:
            errors[f"c{code}"] = abs(error)
            emit(f"f_transistor_c{code}_ghz", measured / 1e9)
            emit(f"f_model_c{code}_ghz", modelled / 1e9)
    with open(os.path.join(folder, "model_points.csv"), "w") as handle:
        handle.write(f"# model bench at {corner}: wide mode, Vtune {CHECK_VTUNE} V; fit points are "
                     "read by the fit, check points only compared (extracted transistors)\n")
        handle.write("code,role,f_transistor_hz,f_model_hz,error_pct\n")
        for code, role, measured, modelled, error in rows:
            handle.write(f"{code},{role},{measured:.1f},{modelled:.1f},{error:.4f}\n")
    with open(os.path.join(folder, "model_table.csv"), "w") as handle:
        handle.write(f"# model at {corner}: frequency in Hz of every code, both modes, Vtune 0 to 1.2 V\n")
        handle.write("code,wide,vtune,f_hz\n")
        for (code, wide, vtune), value in sorted(table.items()):
            handle.write(f"{code},{wide},{vtune:.3f},{value:.1f}\n")

    emit("block_scale", params["block_scale"])
    emit("var_scale_wide", params["var_scale_wide"])
    emit("var_scale_narrow", params["var_scale_narrow"])
    emit("c_fixed_ff", params["c_fixed"] * 1e15)
    emit("bank_curve_ff", params["bank_quad"] * bank_capacitance(CODES - 1, params["c_bit"]) ** 2 * 1e15)
    emit("lsb_ff", params["c_bit"][0] * 1e15)
    emit("var_range_ff", (max(params["c_var_wide"]) - min(params["c_var_wide"])) * 1e15)
    emit("drive_swing_vpp", 4 * drive["amplitude"])
    emit("vpark_v", params["vpark"])
    emit("model_error_pct", waveform.worst(errors, "max")[1])

    # overlap and search
    pair, least = overlap_min(table)
    print(f"least overlap between codes {pair.replace('_', ' and ')}")
    emit("overlap_min_pct", least)
    missed = misses(run["searches"], table)
    for search in missed[:10]:
        print(f"missed {search['target_hz'] / 1e6:.0f} MHz: code {search['band']}, count {search['count']}")
    emit("window_cycles", window_figure(run["windows"], run["searches"]))
    emit("bandsel_misses", len(missed))
    emit("bandsel_targets", len(run["searches"]))

    need, (half_code, half), (reach_code, reach) = margins(run["aim"], run["narrow_park"], table)
    print(f"least half-window margin at code {half_code}, least hand-over margin at code {reach_code}")
    emit("need_mhz", need / 1e6)
    emit("half_window_margin_mhz", half / 1e6)
    emit("handover_margin_mhz", reach / 1e6)


# ============================================================================
# make bandsel and make model
# ============================================================================

SUFFIXES = {"": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}


def frequency_text(text):
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*([kMG]?)(?:Hz)?\s*", text)
    if not match:
        raise MeasureError(f"TARGET {text!r} is not a frequency (for example 1.575G)")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def bandsel(target_text, params_path):
    frequency = frequency_text(target_text)
    if not TARGET_FIRST_HZ <= frequency <= TARGET_LAST_HZ:
        raise MeasureError(f"TARGET {frequency / 1e9:.4f} GHz is outside {TARGET_FIRST_HZ / 1e9:.2f} "
                           f"to {TARGET_LAST_HZ / 1e9:.2f} GHz")
    params = read_params(params_path)
    folder = os.path.join("build", "bandsel")
    os.makedirs(folder, exist_ok=True)
    lines = run_model(folder, params_path, [f"+first_hz={frequency:.6e}", f"+last_hz={frequency:.6e}",
                                            f"+step_hz={TARGET_STEP_HZ:.6e}", "+vtune"], "bandsel")
    run = parse_run(lines)
    if len(run["searches"]) != 1 or len(run["vtunes"]) != 2:
        raise MeasureError("the model run printed no search")
    search = run["searches"][0]
    print(f"model of corner {params['corner']}, parameters {params_path}")
    print(f"target {frequency / 1e9:.6f} GHz, count target {search['target']} "
          f"({WINDOW_CYCLES} reference cycles of {1e9 / REFERENCE_HZ:.0f} ns, divided by {DIVIDE})")
    state = "done" if search["done"] and not search["busy"] else "not finished"
    flags = [name for name in ("error", "out_of_range") if search[name]]
    print(f"search {state}{', ' + ' and '.join(flags) if flags else ''} after {search['cycles']} "
          f"reference cycles: code {search['band']}, last count {search['count']}")
    window_s = WINDOW_CYCLES / REFERENCE_HZ
    at_park = {wide: value for wide, _, value in run["vtunes"]}
    print(f"count at code {search['band']} with Vtune at vpark ({params['vpark']:.4f} V): "
          f"{at_park[1] / DIVIDE * window_s:.1f}")
    print("mode     f at vpark (GHz)   Vtune for the target (V)")
    for wide, vtune, at_park in sorted(run["vtunes"], reverse=True):
        reached = f"{vtune:.4f}" if vtune >= 0 else "out of reach over 0 to 1.2 V"
        print(f"{'wide' if wide else 'narrow':<8} {at_park / 1e9:<18.6f} {reached}")
    if not search["done"] or search["busy"] or search["error"] or search["out_of_range"]:
        raise MeasureError("the search did not finish on a code")


def read_csv(path, names):
    """Rows of a CSV written by the bench, as dicts, and its first comment line."""
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines or not lines[0].startswith("#") or len(lines) < 3 or lines[1].split(",") != list(names):
        raise MeasureError(f"{path}: not a CSV of the model bench with columns {', '.join(names)}")
    rows = []
    for line in lines[2:]:
        fields = line.split(",")
        if len(fields) != len(names):
            raise MeasureError(f"{path}: {line!r} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append({name: field if name == "role" else float(field) for name, field in zip(names, fields)})
        except ValueError:
            raise MeasureError(f"{path}: {line!r} holds a value that is not a number") from None
    return rows, lines[0]


def record(folder, stem):
    """CSV and plot of a model bench run: model against transistors."""
    points_path = os.path.join(folder, "model_points.csv")
    table_path = os.path.join(folder, "model_table.csv")
    for path in (points_path, table_path):
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file; run the model bench first")
    points, heading = read_csv(points_path, ("code", "role", "f_transistor_hz", "f_model_hz", "error_pct"))
    table, _ = read_csv(table_path, ("code", "wide", "vtune", "f_hz"))
    corner = heading.split(" at ")[1].split(":")[0] if " at " in heading else "?"
    with open(f"{stem}.csv", "w") as handle:
        handle.write(f"# make model CORNER={corner}: model against the extracted transistors, wide mode, "
                     f"Vtune {CHECK_VTUNE} V; fit points set the model, check points are compared\n")
        handle.write("code,role,f_transistor_ghz,f_model_ghz,error_pct\n")
        for row in points:
            handle.write(f"{row['code']:.0f},{row['role']},{row['f_transistor_hz'] / 1e9:.6f},"
                         f"{row['f_model_hz'] / 1e9:.6f},{row['error_pct']:.4f}\n")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.4, 6.0), dpi=80, sharex=True,
                                             gridspec_kw={"height_ratios": [3, 1]})
    for vtune in (0.0, CHECK_VTUNE, 1.2):
        rows = [row for row in table if row["wide"] == 1 and abs(row["vtune"] - vtune) < 1e-6]
        upper.plot([row["code"] for row in rows], [row["f_hz"] / 1e9 for row in rows],
                   label=f"model, Vtune {vtune:.1f} V")
    for role, marker in (("fit", "s"), ("check", "o")):
        rows = [row for row in points if row["role"] == role]
        style = {"color": "black", "fillstyle": "none" if role == "fit" else "full"}
        upper.plot([row["code"] for row in rows], [row["f_transistor_hz"] / 1e9 for row in rows], marker,
                   label=f"extracted transistors, {role} points", **style)
        lower.plot([row["code"] for row in rows], [row["error_pct"] for row in rows], marker, **style)
    upper.axhspan(1.472, 1.704, color="0.9", label="required band")
    upper.set_title(f"make model CORNER={corner}: wide mode")
    upper.set_ylabel("frequency (GHz)")
    upper.grid(True, alpha=0.4)
    upper.legend(fontsize="small")
    lower.axhspan(-1, 1, color="0.9")
    lower.set_ylabel("model error (%)")
    lower.set_xlabel("bank code")
    lower.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(f"{stem}.png")
    pyplot.close(figure)


def main(argv):
    try:
        if len(argv) == 1:
            bench()
        elif len(argv) == 4 and argv[1] == "bandsel":
            bandsel(argv[2], argv[3])
        elif len(argv) == 4 and argv[1] == "record":
            record(argv[2], argv[3])
        else:
            print(__doc__.strip(), file=sys.stderr)
            return 2
    except MeasureError as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
