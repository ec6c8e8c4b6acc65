# ---------------------------------------------------------------------------
# plots.py : datasheet plots from a sign-off run and the model
# ---------------------------------------------------------------------------
"""Draws the datasheet's plots into a records folder.

    python3 -m meas.plots waves RUN RECORDS [--label TEXT]
    python3 -m meas.plots tuning CURVES RECORDS [--label TEXT]

RUN is the spec folder of a `signoff run` of the macro. CURVES holds
model_CORNER.txt, the output of benches/model_curves.sv at each corner.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

from meas import figures, results, waveform
from meas.waveform import MeasureError

CORNERS = ("tt", "ss_cold", "ff_hot")
BAND_GHZ = (1.472, 1.704)
FIGURE_DPI = 80
PALETTE_COLOURS = 64
PRESCALER_SPAN_NS = (60.0, 68.0)
BAND_ENDS = (("band top", 0, "v0.00"), ("band bottom", 63, "v1.20"))


# ============================================================================
# Model curves
# ============================================================================

def read_curves(path, codes=64):
    """Frequency against vtune by (wide, code) from model_curves output."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    points = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 5 or fields[0] != "freq":
                raise MeasureError(f"{path}:{number}: unreadable line: {text}")
            try:
                wide, code = int(fields[1]), int(fields[2])
                vtune, hertz = float(fields[3]), float(fields[4])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable line: {text}") from None
            if wide not in (0, 1) or not 0 <= code < codes:
                raise MeasureError(f"{path}:{number}: mode {wide} or code {code} out of range")
            if not (math.isfinite(hertz) and hertz > 0):
                raise MeasureError(f"{path}:{number}: frequency {fields[4]} is not positive")
            points.setdefault((wide, code), []).append((vtune, hertz))
    curves = {}
    grid = None
    for wide in (1, 0):
        for code in range(codes):
            if (wide, code) not in points:
                raise MeasureError(f"{path}: no curve for code {code} in {'wide' if wide else 'narrow'} mode")
            vtunes, hertz = (np.array(column) for column in zip(*points[wide, code]))
            if len(vtunes) < 2 or np.any(np.diff(vtunes) <= 0):
                raise MeasureError(f"{path}: code {code}: vtune must rise over two points or more")
            if grid is None:
                grid = vtunes
            elif len(vtunes) != len(grid) or np.any(np.abs(vtunes - grid) > 1e-9):
                raise MeasureError(f"{path}: code {code}: vtune points differ from code 0's")
            curves[wide, code] = (vtunes, hertz)
    return curves


# ============================================================================
# Kvco points
# ============================================================================

POINT = re.compile(r"^(?P<mode>[wn])_c(?P<code>\d+)_(?P<point>[\w.]+)\.wrdata$")


def point_vtune(columns, point):
    """Vtune of a point: its tune_level column, or the value in its label."""
    if "tune_level" in columns:
        return float(columns["tune_level"][-1])
    match = re.fullmatch(r"v(\d+\.\d+)", point)
    if not match:
        raise MeasureError(f"point {point} has no tune_level column and no vtune in its name")
    return float(match.group(1))


def kvco_curves(folder):
    """(mode, code) -> sorted (vtune, GHz) pairs of every point in a kvco run."""
    curves = {}
    for name in sorted(os.listdir(folder)):
        match = POINT.match(name)
        if not match:
            continue
        columns = waveform.read_wrdata(os.path.join(folder, name))
        time = waveform.column(columns, "time")
        hertz = waveform.frequency(time, waveform.column(columns, "vd"),
                                   start=figures.SETTLED_NS * 1e-9)
        key = (match.group("mode"), int(match.group("code")))
        curves.setdefault(key, {})[round(point_vtune(columns, match.group("point")), 4)] = hertz / 1e9
    if not curves:
        raise MeasureError(f"{folder}: no kvco point")
    return {key: sorted(found.items()) for key, found in curves.items()}


# ============================================================================
# Drawing
# ============================================================================

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as plot
    return plot


def save(figure, path, layout=True):
    """PNG on an adaptive palette, which keeps many-line plots small."""
    import io

    from PIL import Image

    if layout:
        figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=FIGURE_DPI)
    pyplot().close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=PALETTE_COLOURS).save(path, optimize=True)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def startup_plot(run, records, label, corner="ss_cold"):
    folder = os.path.join(run, "startup")
    cases = []
    for name in sorted(os.listdir(folder)) if os.path.isdir(folder) else []:
        match = re.fullmatch(rf"{corner}_code_(\d+)_legs_(\d+)", name)
        if match:
            cases.append((int(match.group(1)), int(match.group(2)), os.path.join(folder, name)))
    if not cases:
        raise MeasureError(f"{folder}: no start-up run at {corner}")
    source = results.bench_source(run, "startup", set())

    plot = pyplot()
    figure, axes = plot.subplots(figsize=(6.4, 3.6))
    enable_ns = figures.ENABLE_NS
    for code, legs, path in sorted(cases, key=lambda case: (case[1], case[0])):
        columns = figures.load(path, "startup")
        time = waveform.column(columns, "time")
        ends, sizes = waveform.envelope(time, waveform.column(columns, "vd"))
        delay = results.read_figures(os.path.join(path, "post.log"))["t_start_ns"]
        enable = "01" if legs == 1 else "11"
        line, = axes.plot(ends * 1e9, sizes, label=f"code {code}, en = {enable}: {delay:.1f} ns")
        reached = enable_ns + delay
        axes.plot([reached], [np.interp(reached, ends * 1e9, sizes)], "o", color=line.get_color())
    axes.axvline(enable_ns, color="0.5", linestyle=":", label="enable")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential swing per cycle (Vpp)")
    axes.set_title(f"Start-up at {corner}, 90 % marked ({source})\n{label}", fontsize=9)
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, os.path.join(records, f"startup_{corner}.png"))


def least_swing(run):
    """Corner and point with the least prescaler input swing in the run."""
    found = {}
    for corner in CORNERS:
        path = os.path.join(run, "prescaler", corner, "post.log")
        if os.path.isfile(path):
            for name, value in results.read_figures(path).items():
                match = re.fullmatch(r"swing_(e\d\d_[wn]_c\d+_v\d\.\d\d)_mvpp", name)
                if match:
                    found[corner, match.group(1)] = value
    if not found:
        raise MeasureError(f"{run}/prescaler: no swing figure at {', '.join(CORNERS)}")
    return waveform.worst(found, "min")[0]


def prescaler_plot(run, records, label):
    corner, point = least_swing(run)
    enable = point.split("_")[0]
    folder = os.path.join(run, "prescaler", corner)
    source = results.bench_source(run, "prescaler", set())
    swings = results.read_figures(os.path.join(folder, "post.log"))

    plot = pyplot()
    figure, panels = plot.subplots(1, 2, figsize=(8.0, 3.4), sharey=True)
    start, stop = (edge * 1e-9 for edge in PRESCALER_SPAN_NS)
    bottom = 0.0
    for axes, (title, code, vtune) in zip(panels, BAND_ENDS):
        name = f"{enable}_w_c{code}_{vtune}"
        columns = figures.load(folder, name)
        time = waveform.column(columns, "time")
        keep = (time >= start) & (time <= stop)
        if np.count_nonzero(keep) < 10:
            raise MeasureError(f"{folder}/{name}: no points in {PRESCALER_SPAN_NS} ns")
        swing = swings.get(f"swing_{name}_mvpp")
        if swing is None:
            raise MeasureError(f"{folder}/post.log: no swing_{name}_mvpp")
        vlo = waveform.column(columns, "vlo")[keep]
        axes.plot(time[keep] * 1e9, vlo, label=f"lo_p - lo_n, {swing:.0f} mVpp")
        axes.plot(time[keep] * 1e9, waveform.column(columns, "fdiv")[keep], label="fdiv")
        axes.set_title(f"{title}: code {code}, vtune {vtune[1:]} V", fontsize=9)
        axes.set_xlabel("time (ns)")
        axes.grid(True, alpha=0.4)
        axes.legend(fontsize=8, loc="lower center", ncol=2)
        bottom = min(bottom, float(vlo.min()) - 0.45)
    panels[0].set_ylim(bottom=bottom)
    panels[0].set_ylabel("V")
    level = "01" if enable == "e01" else "11"
    figure.suptitle(f"Prescaler input and output at {corner}, en = {level}, least swing of the run "
                    f"({source})\n{label}", fontsize=9)
    save(figure, os.path.join(records, "prescaler_band_ends.png"))


def kvco_plot(run, records, label):
    source = results.bench_source(run, "kvco", set())
    corners = [corner for corner in CORNERS if os.path.isdir(os.path.join(run, "kvco", corner))]
    if not corners:
        raise MeasureError(f"{run}/kvco: no run at {', '.join(CORNERS)}")

    plot = pyplot()
    figure, panels = plot.subplots(1, len(corners), figsize=(3.2 * len(corners), 3.6),
                                   sharey=True, squeeze=False)
    colours = {}
    for axes, corner in zip(panels[0], corners):
        folder = os.path.join(run, "kvco", corner)
        gains = results.read_figures(os.path.join(folder, "post.log"))
        for (mode, code), points in sorted(kvco_curves(folder).items(), key=lambda item: item[0][1]):
            if len(points) < 2:
                continue
            vtunes, ghz = zip(*points)
            colour = colours.setdefault(code, f"C{len(colours)}")
            wide = mode == "w"
            axes.plot(vtunes, ghz, color=colour, marker="." if wide else "x",
                      linestyle="-" if wide else "--", linewidth=1.0 if wide else 1.8,
                      zorder=2 if wide else 3,
                      label=f"code {code}, {'wide' if wide else 'narrow'}")
        axes.set_title(f"{corner}: code 32, {gains['kvco_wide_mhz_per_v']:.0f} and "
                       f"{gains['kvco_narrow_mhz_per_v']:.0f} MHz/V", fontsize=9)
        axes.set_xlabel("vtune (V)")
        axes.grid(True, alpha=0.4)
    panels[0][0].set_ylabel("frequency (GHz)")
    handles, names = panels[0][-1].get_legend_handles_labels()
    figure.legend(handles, names, fontsize=8, loc="lower center", ncol=len(names))
    figure.suptitle(f"Frequency against vtune, wide (solid) and narrow (dashed) ({source})\n{label}",
                    fontsize=9)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, os.path.join(records, "kvco_modes.png"), layout=False)


def tuning_plot(curves_folder, records, label):
    plot = pyplot()
    figure, panels = plot.subplots(1, len(CORNERS), figsize=(9.6, 3.6), sharey=True)
    colours = plot.get_cmap("viridis")
    for axes, corner in zip(panels, CORNERS):
        curves = read_curves(os.path.join(curves_folder, f"model_{corner}.txt"))
        codes = sorted(code for wide, code in curves if wide == 1)
        for code in codes:
            vtunes, hertz = curves[1, code]
            axes.plot(vtunes, hertz / 1e9, color=colours(code / (len(codes) - 1)), linewidth=0.7)
        axes.axhspan(*BAND_GHZ, color="0.85", zorder=0, label="required band")
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("vtune (V)")
        axes.grid(True, alpha=0.4)
    panels[0].set_ylabel("frequency (GHz)")
    panels[0].legend(fontsize=8, loc="lower left")
    figure.suptitle(f"Wide mode, codes 0 (top) to 63 (bottom) (model)\n{label}", fontsize=9)
    save(figure, os.path.join(records, "tuning_model.png"))


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.plots")
    parser.add_argument("what", choices=("waves", "tuning"))
    parser.add_argument("source")
    parser.add_argument("records")
    parser.add_argument("--label")
    args = parser.parse_args(argv[1:])
    try:
        os.makedirs(args.records, exist_ok=True)
        if args.what == "waves":
            label = args.label or results.run_label(args.source)
            startup_plot(args.source, args.records, label)
            prescaler_plot(args.source, args.records, label)
            kvco_plot(args.source, args.records, label)
        else:
            tuning_plot(args.source, args.records, args.label or f"model curves in {args.source}")
    except (MeasureError, KeyError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
