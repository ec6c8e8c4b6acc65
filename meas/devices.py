# ---------------------------------------------------------------------------
# devices.py : worst terminal voltages of every MOS device
# ---------------------------------------------------------------------------
"""Reads an ngspice expanded listing and node waveforms, and gives the
largest |Vgs|, |Vgd| and |Vds| of every MOS device over the run, and the
largest forward bias of any source or drain junction to its bulk."""

import os
import re

import numpy as np

from meas import waveform
from meas.waveform import MeasureError

# "  212 : n.x1.xmn.nsg13_lv_nmos d g s b model ..." from `listing e`
DEVICE = re.compile(r"^\s*\d+\s*:\s*(n\.\S+\.nsg13_(?:lv|hv)_[np]mos)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s",
                    re.IGNORECASE)


def read_devices(path):
    """Map of device name to its (drain, gate, source, bulk) nodes."""
    devices = {}
    try:
        handle = open(path, errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    with handle:
        for line in handle:
            match = DEVICE.match(line)
            if match:
                devices[match.group(1)] = tuple(node.lower() for node in match.groups()[1:])
    if not devices:
        raise MeasureError(f"{path}: no MOS device in the listing")
    return devices


def node_voltage(columns, node):
    if node in ("0", "gnd"):
        return np.zeros_like(columns["time"])
    if node not in columns:
        raise MeasureError(f"node {node} was not written")
    return columns[node]


def worst_voltages(devices, columns):
    """Largest |Vgs|, |Vgd| and |Vds|, and the largest junction forward bias,
    over time and devices, with the device."""
    columns = {name.lower(): values for name, values in columns.items()}
    worst = {"vgs": ("", 0.0), "vgd": ("", 0.0), "vds": ("", 0.0), "forward": ("", -np.inf)}
    for name, (drain, gate, source, bulk) in devices.items():
        vd, vg, vs, vb = (node_voltage(columns, node) for node in (drain, gate, source, bulk))
        for kind, value in (("vgs", vg - vs), ("vgd", vg - vd), ("vds", vd - vs)):
            peak = float(np.max(np.abs(value)))
            if peak > worst[kind][1]:
                worst[kind] = (name, peak)

        # n+ diffusion in p bulk conducts when the bulk rises above it, p+ in
        # an n-well when it rises above the well
        sign = -1.0 if name.lower().endswith("pmos") else 1.0
        forward = float(max(np.max(sign * (vb - vd)), np.max(sign * (vb - vs))))
        if forward > worst["forward"][1]:
            worst["forward"] = (name, forward)
    return worst


def devvolt(folder, labels):
    devices = read_devices(os.path.join(folder, "devices.txt"))
    overall = {}
    forward = {}
    for label in labels:
        columns = waveform.read_wrdata(os.path.join(folder, f"{label}.wrdata"))
        for kind, (name, peak) in worst_voltages(devices, columns).items():
            waveform.emit(f"{kind}_{label}_max_v", peak)
            print(f"# worst {kind} at {label}: {name}")
            if kind == "forward":
                forward[label] = peak
            else:
                overall[f"{kind}_{label}"] = peak
    waveform.emit("v_max_v", waveform.worst(overall, "max")[1])
    waveform.emit("forward_max_v", waveform.worst(forward, "max")[1])
