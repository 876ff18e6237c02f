"""Forward base-collector bias of the signal-path HBTs in a transient run."""

import re
from pathlib import Path

import numpy as np

from . import stress

# Signal-path groups by the net on their bases, named as the flattened testbench names them.
# Base nets are used rather than device names because the extracted core renumbers its devices.
GROUPS = {
    "gm_pair": re.compile(r"inp|inn"),
    "quad": re.compile(r"xdut\.s[0-3]"),
    "reset_follower": re.compile(r"xdut\.r[0-3]"),
    "output_follower": re.compile(r"xdut\.h[0-3][pn]"),
}


def group_of(device):
    if device.model not in stress.HBT_MODELS:
        return None
    for group, pattern in GROUPS.items():
        if pattern.fullmatch(device.nets[1]):
            return group
    return None


def run_devices(folder):
    """Kit devices of a signoff run folder, from its cell netlists and its deck."""
    folder = Path(folder)
    text = ""
    for name in ("cells.spice", "run.sp"):
        if not (folder / name).is_file():
            raise ValueError(f"{folder / name}: missing")
        text += (folder / name).read_text() + "\n"
    subcircuits, top = stress.parse_netlist(text)
    return stress.flatten(subcircuits, top)


def forward_vbc(devices, names, values, start=None, end=None):
    """Largest Vb - Vc of each signal-path group between start and end, as {group: (volts, device)}.

    Every group must be found, so a renamed net cannot drop a group unseen.
    """
    index = stress.columns(names)
    time = values[:, index["time"]] if "time" in index else None
    if (start is not None or end is not None) and time is None:
        raise ValueError("the raw file has no time vector to limit the span")
    inside = np.ones(values.shape[0], dtype=bool)
    if start is not None:
        inside &= time >= start
    if end is not None:
        inside &= time <= end
    if not inside.any():
        raise ValueError("no point of the raw file lies in the span")

    def wave(net):
        if net == "0":
            return np.zeros(int(inside.sum()))
        if net not in index:
            raise ValueError(f"net {net} is not in the raw file")
        return values[inside, index[net]]

    worst = {}
    for device in devices:
        group = group_of(device)
        if group is None:
            continue
        collector, base = device.nets[:2]
        peak = float(np.max(wave(base) - wave(collector)))
        if group not in worst or peak > worst[group][0]:
            worst[group] = (peak, device.name)
    missing = [group for group in GROUPS if group not in worst]
    if missing:
        raise ValueError(f"no device of group {', '.join(missing)} in the netlist")
    return worst


def figure_lines(worst):
    """The figure line and a note naming the group and device that reach it."""
    group = max(worst, key=lambda name: worst[name][0])
    peak, device = worst[group]
    groups = ", ".join(f"{name} {value:.3f}" for name, (value, _) in worst.items())
    return [("vbc_forward_v", peak), f"note: forward Vbc highest in the {group} ({device}); by group (V): {groups}"]
