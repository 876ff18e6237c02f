"""Rated-voltage margins of every kit device, and forward Vbc of the signal-path HBTs, in a transient run."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# npn13G2 from the process specification (BVCEO target, BVEBO minimum), sg13_lv MOS at 1.2 V + 10 %
HBT_VCE_MAX = 1.6
HBT_VEB_MAX = 1.0
MOS_MAX = 1.32

HBT_MODELS = {"npn13g2"}
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}

# the deck's transients and their raw files
RUNS = (("clocks at their mean", "mean.raw"), ("clocks frozen", "frozen.raw"),
        ("clocks stopped while running", "stopped.raw"))

# the operating points of benches/supply_sweep.sp
SUPPLY_SWEEP = (("supply swept from 0.5 V", "sweep.raw"),)

# the four stopped states of benches/stop_states.sp
STOP_STATES = (("I and Q stopped at their positive peaks", "stop_pp.raw"),
               ("I stopped at its positive, Q at its negative peak", "stop_pm.raw"),
               ("I stopped at its negative, Q at its positive peak", "stop_mp.raw"),
               ("I and Q stopped at their negative peaks", "stop_mm.raw"))


@dataclass
class Device:
    name: str
    model: str
    nets: tuple


def read_raw(path):
    """Names and values (points x variables) of an ngspice binary raw file with real data."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no raw file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no 'Binary:' section, not an ngspice binary raw file")
    header = blob[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", ""):
        raise ValueError(f"{path}: complex data, expected a transient")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: header lacks the variable or point count") from None
    if count != len(names) or count == 0 or points == 0:
        raise ValueError(f"{path}: header lists {len(names)} of {count} variables and {points} points")
    body = blob[marker + 8:]
    data = np.frombuffer(body[:len(body) - len(body) % 8], dtype="<f8")
    if len(body) % 8 or data.size != count * points:
        raise ValueError(f"{path}: {data.size} values where the header promises {count * points} (truncated)")
    values = data.reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: NaN or inf in the data")
    return names, values


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[;$]", raw, maxsplit=1)[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())
    return lines


def parse_netlist(text):
    """Subcircuit definitions and top-level instance lines of a SPICE deck, lower case, control blocks left out."""
    subcircuits = {}
    top = []
    current = None
    in_control = False
    for line in _logical_lines(text.lower()):
        word = line.split()[0]
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word == ".subckt":
            parts = line.split()
            ports = [token for token in parts[2:] if "=" not in token]
            current = (parts[1], ports, [])
        elif word == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif word.startswith("x"):
            (current[2] if current else top).append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def flatten(subcircuits, lines, prefix="", nets=None):
    """Kit HBTs and MOS below the given instance lines, with nets named as ngspice names them."""
    nets = nets or {}
    devices = []
    for line in lines:
        tokens = [token for token in line.split() if "=" not in token]
        name, model, nodes = tokens[0], tokens[-1], tokens[1:-1]
        path = prefix + name
        mapped = tuple(_net(node, prefix, nets) for node in nodes)
        if model in subcircuits:
            ports, body = subcircuits[model]
            if len(ports) != len(nodes):
                raise ValueError(f"{path}: {len(nodes)} nodes for {model}, which has {len(ports)} ports")
            devices += flatten(subcircuits, body, path + ".", dict(zip(ports, mapped)))
        elif model in HBT_MODELS or model in MOS_MODELS:
            devices.append(Device(path, model, mapped))
    return devices


def _net(node, prefix, nets):
    if node in nets:
        return nets[node]
    if node in ("0", "gnd"):
        return "0"
    return prefix + node


def columns(names):
    """Column of each vector, voltages also under their bare net name."""
    index = {}
    for column, name in enumerate(names):
        index[name] = column
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            index[match.group(1)] = column
    return index


def rated_voltages(device, wave):
    """Each rated voltage of a kit device over the run, with its rating; wave(net) gives a net's voltage."""
    if device.model in HBT_MODELS:
        collector, base, emitter = (wave(net) for net in device.nets[:3])
        return {"Vce": (collector - emitter, HBT_VCE_MAX), "Veb": (emitter - base, HBT_VEB_MAX)}
    drain, gate, source = (wave(net) for net in device.nets[:3])
    return {"Vgs": (np.abs(gate - source), MOS_MAX), "Vgd": (np.abs(gate - drain), MOS_MAX),
            "Vds": (np.abs(drain - source), MOS_MAX)}


def margins(devices, names, values):
    """Smallest margin to each rating per device over the whole run, worst first."""
    index = columns(names)

    def wave(net):
        if net == "0":
            return np.zeros(values.shape[0])
        if net not in index:
            raise ValueError(f"net {net} is not in the raw file")
        return values[:, index[net]]

    results = []
    for device in devices:
        for label, (voltage, limit) in rated_voltages(device, wave).items():
            results.append((limit - float(np.max(voltage)), device.name, label, float(np.max(voltage))))
    if not results:
        raise ValueError("no kit HBT or MOS found in the netlist")
    return sorted(results)


def pin_peak(names, values, pins):
    """Highest voltage on any of the given pins over the run."""
    index = columns(names)
    missing = [pin for pin in pins if pin not in index]
    if missing:
        raise ValueError(f"output pins {' '.join(missing)} are missing from the raw file")
    return max(float(np.max(values[:, index[pin]])) for pin in pins)


def judge_runs(devices, runs, pins):
    """Worst margin and pin peak of each (label, names, values) run, then the runs that hold the overall worst."""
    if not runs:
        raise ValueError("no runs to judge")
    results = [(label, margins(devices, names, values)[0], pin_peak(names, values, pins))
               for label, names, values in runs]
    worst = min(results, key=lambda result: result[1][0])
    highest = max(results, key=lambda result: result[2])
    return results, worst, highest


# Forward base-collector bias

# Signal-path groups by the net on their bases, named as the flattened testbench names them.
# Base nets are used rather than device names because the extracted core renumbers its devices.
GROUPS = {
    "gm_pair": re.compile(r"inp|inn"),
    "quad": re.compile(r"xdut\.s[0-3]"),
    "reset_follower": re.compile(r"xdut\.r[0-3]"),
    "output_follower": re.compile(r"xdut\.h[0-3][pn]"),
}


def group_of(device):
    if device.model not in HBT_MODELS:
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
    subcircuits, top = parse_netlist(text)
    return flatten(subcircuits, top)


def forward_vbc(devices, names, values, start=None, end=None):
    """Largest Vb - Vc of each signal-path group between start and end, as {group: (volts, device)}.

    Every group must be found, so a renamed net cannot drop a group unseen.
    """
    index = columns(names)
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


def vbc_figure_lines(worst):
    """The figure line and a note naming the group and device that reach it."""
    group = max(worst, key=lambda name: worst[name][0])
    peak, device = worst[group]
    groups = ", ".join(f"{name} {value:.3f}" for name, (value, _) in worst.items())
    return [("vbc_forward_v", peak), f"note: forward Vbc highest in the {group} ({device}); by group (V): {groups}"]


def main(folder, pins, raws=RUNS):
    devices = run_devices(folder)
    runs = [(label, *read_raw(Path(folder) / raw)) for label, raw in raws]
    results, worst, highest = judge_runs(devices, runs, pins)

    # forward Vbc over every whole run, stopped clocks included
    vbc = {}
    for _, names, values in runs:
        for group, found in forward_vbc(devices, names, values).items():
            if group not in vbc or found[0] > vbc[group][0]:
                vbc[group] = found

    label, (_, device, check, voltage), _ = worst
    print(f"note: {len(devices)} devices, worst {device} {check} = {voltage:.3f} V with the {label}")
    for label, (margin, device, check, voltage), peak in results:
        print(f"note: {label}: margin {margin:.4f} V ({device} {check} at {voltage:.3f} V), output peak {peak:.4f} V")
    print(f"stress_margin_v = {worst[1][0]:.4f}")
    print(f"output_peak_v = {highest[2]:.4f}")
    figure, note = vbc_figure_lines(vbc)
    print(note)
    print(f"{figure[0]} = {figure[1]:.4f}")


def restart_main(folder, pins, lines):
    """Pin peak of the frozen restart, with the reset lines' peaks as a note."""
    names, values = read_raw(Path(folder) / "restart.raw")
    peaks = ", ".join(f"{line} {pin_peak(names, values, [line]):.3f}" for line in lines)
    print(f"note: reset line peaks (V): {peaks}")
    print(f"output_peak_v = {pin_peak(names, values, pins):.4f}")


if __name__ == "__main__":
    import os
    output_pins = [f"out{channel}{side}" for channel in range(4) for side in "pn"]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if sys.argv[1:] == ["restart"]:
            restart_main(folder, output_pins, [f"xdut.r{channel}" for channel in range(4)])
        elif sys.argv[1:] == ["states"]:
            main(folder, output_pins, STOP_STATES)
        elif sys.argv[1:] == ["sweep"]:
            main(folder, output_pins, SUPPLY_SWEEP)
        elif sys.argv[1:]:
            raise ValueError(f"unknown arguments {' '.join(sys.argv[1:])}; give none, 'restart', 'states' or 'sweep'")
        else:
            main(folder, output_pins)
    except ValueError as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
