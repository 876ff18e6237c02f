"""Rated-voltage margins and output-pin peaks over a supply ramp, and their table over ramp times."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import stress

RAW = "ramp.raw"
SUMMARY = "ramp.json"
PINS = tuple(f"out{channel}{side}" for channel in range(4) for side in "pn")

# the pins feed a 1.2 V CMOS sub-ADC switch, held to the lv MOS rating
PIN_MAX = stress.MOS_MAX

# VCC counts as at 0 or at vdd within 1 mV
SUPPLY_TOLERANCE = 1e-3

SUMMARY_KEYS = {"corner": str, "vdd": float, "ramp": float, "end": float, "devices": int, "margin": float,
                "device": str, "check": str, "volts": float, "margin_time": float, "over": int,
                "pin": str, "peak": float, "peak_time": float}


# Waveforms

def wave(names, values, net):
    if net == "0":
        return np.zeros(values.shape[0])
    index = stress.columns(names)
    if net not in index:
        raise ValueError(f"net {net} is not in the raw file")
    return values[:, index[net]]


def time_of(names, values):
    time = wave(names, values, "time")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards in the raw file")
    return time


def ramp_time(names, values, vdd):
    """Time at which VCC, starting from 0, first comes within 1 mV of vdd."""
    supply = wave(names, values, "vcc")
    time = time_of(names, values)
    if abs(supply[0]) > SUPPLY_TOLERANCE:
        raise ValueError(f"VCC starts at {supply[0]:.4f} V, not 0")
    if np.max(supply) > vdd + SUPPLY_TOLERANCE:
        raise ValueError(f"VCC reaches {np.max(supply):.4f} V, above vdd = {vdd} V")
    reached = np.flatnonzero(supply >= vdd - SUPPLY_TOLERANCE)
    if not reached.size:
        raise ValueError(f"VCC never reaches vdd = {vdd} V")
    if np.min(supply[reached[0]:]) < vdd - SUPPLY_TOLERANCE:
        raise ValueError("VCC falls again after its ramp")
    return float(time[reached[0]])


def rated_voltage(device, check, names, values):
    """The voltage that stress.margins holds to the rating, for one device and check, over time."""
    voltage, _ = stress.rated_voltages(device, lambda net: wave(names, values, net))[check]
    return voltage


# Worst device and pin

def worst_stress(devices, names, values):
    """Least margin over the run, its device, check and voltage, when it comes, and how many checks are over."""
    time = time_of(names, values)
    results = stress.margins(devices, names, values)
    margin, name, check, volts = results[0]
    device = next(device for device in devices if device.name == name)
    trace = rated_voltage(device, check, names, values)
    at = int(np.argmax(trace))

    # a changed definition in stress.margins must not leave a time that belongs to another voltage
    if not math.isclose(float(trace[at]), volts, abs_tol=1e-9):
        raise ValueError(f"{name} {check}: peak {trace[at]:.6f} V here, {volts:.6f} V in stress.margins")
    return {"margin": margin, "device": name, "check": check, "volts": volts, "margin_time": float(time[at]),
            "over": sum(result[0] < 0 for result in results)}


def output_peak(names, values, pins=PINS):
    """Highest voltage on any pin, which pin and when. The first pin in order wins a tie."""
    time = time_of(names, values)
    peak = stress.pin_peak(names, values, pins)
    pin = max(pins, key=lambda name: float(np.max(wave(names, values, name))))
    trace = wave(names, values, pin)
    at = int(np.argmax(trace))
    if not math.isclose(float(trace[at]), peak, abs_tol=1e-9):
        raise ValueError(f"pin {pin}: peak {trace[at]:.6f} V here, {peak:.6f} V in stress.pin_peak")
    return {"pin": pin, "peak": peak, "peak_time": float(time[at])}


# Post script of one run

def post(folder, vdd, tsupply=None, corner="", pins=PINS):
    """Judge ramp.raw in a run folder, write ramp.json there, and return the lines to print."""
    folder = Path(folder)
    devices = stress.run_devices(folder)
    names, values = stress.read_raw(folder / RAW)
    ramp = ramp_time(names, values, vdd)
    if tsupply is not None and not math.isclose(ramp, tsupply, rel_tol=0.01):
        raise ValueError(f"VCC ramps in {ramp * 1e9:.4g} ns, but the run was asked for {tsupply * 1e9:.4g} ns")
    end = float(time_of(names, values)[-1])
    if end <= ramp:
        raise ValueError(f"the run ends at {end * 1e9:.4g} ns, before VCC has ramped")

    summary = {"corner": corner, "vdd": vdd, "ramp": ramp, "end": end, "devices": len(devices),
               **worst_stress(devices, names, values), **output_peak(names, values, pins)}
    (folder / SUMMARY).write_text(json.dumps(summary, indent=1) + "\n")

    return [
        f"note: {corner or 'run'}: VCC from 0 to {vdd:g} V in {ramp * 1e9:.4g} ns, run to {end * 1e9:.4g} ns, "
        f"{len(devices)} devices",
        f"note: worst {summary['device']} {summary['check']} = {summary['volts']:.3f} V at "
        f"{summary['margin_time'] * 1e9:.3f} ns, {summary['over']} device checks over their ratings",
        f"note: highest pin {summary['pin']} = {summary['peak']:.3f} V at {summary['peak_time'] * 1e9:.3f} ns",
        f"supply_ramp_ns = {ramp * 1e9:.4f}",
        f"stress_margin_v = {summary['margin']:.4f}",
        f"stress_margin_ns = {summary['margin_time'] * 1e9:.4f}",
        f"output_peak_v = {summary['peak']:.4f}",
        f"output_peak_ns = {summary['peak_time'] * 1e9:.4f}",
    ]


def environment_number(name, required):
    text = os.environ.get(name)
    if text is None:
        if required:
            raise ValueError(f"{name} is not set")
        return None
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{name} = {text!r} is not a number") from None


# Table over corners and ramp times

def read_summary(path):
    try:
        summary = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    if not isinstance(summary, dict):
        raise ValueError(f"{path}: not a summary")
    for key, kind in SUMMARY_KEYS.items():
        value = summary.get(key)
        good = isinstance(value, str) if kind is str else (
            isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value))
        if not good:
            raise ValueError(f"{path}: {key} is missing or not a {kind.__name__}")
    return summary


def collect(runs, corners, ramps):
    """The summary of each (corner, ramp), or None where the run left none."""
    found = []
    for path in sorted(Path(runs).rglob(SUMMARY)):
        found.append(read_summary(path))
    table = {}
    for corner in corners:
        for ramp in sorted(ramps):
            matches = [summary for summary in found
                       if summary["corner"] == corner and math.isclose(summary["ramp"], ramp, rel_tol=0.01)]
            if len(matches) > 1:
                raise ValueError(f"{len(matches)} runs at {corner} with a {ramp * 1e9:g} ns ramp under {runs}")
            table[corner, ramp] = matches[0] if matches else None
    return table


def passing_from(table, ramps, holds, corners=None):
    """The fastest ramp from which every slower ramp run holds at the given corners (all by default), or None."""
    fastest = None
    for ramp in sorted(ramps, reverse=True):
        runs = [summary for (corner, time), summary in table.items()
                if time == ramp and (corners is None or corner in corners)]
        if not all(summary is not None and holds(summary) for summary in runs):
            break
        fastest = ramp
    return fastest


def format_table(table, ramps):
    lines = ["| Corner | Ramp (ns) | Worst margin (V) | Device and rating | At (ns) | Pin peak (V) | Pin | At (ns) |",
             "|---|---|---|---|---|---|---|---|"]
    for (corner, ramp), summary in table.items():
        if summary is None:
            lines.append(f"| {corner} | {ramp * 1e9:g} | failed | | | | | |")
            continue
        lines.append(f"| {corner} | {ramp * 1e9:g} | {summary['margin']:.4f} | {summary['device']} {summary['check']} "
                     f"{summary['volts']:.3f} V | {summary['margin_time'] * 1e9:.3f} | {summary['peak']:.4f} | "
                     f"{summary['pin']} | {summary['peak_time'] * 1e9:.3f} |")

    # fastest ramp from which every slower one holds
    def fastest(holds, corners):
        ramp = passing_from(table, ramps, holds, corners)
        return "none" if ramp is None else f"{ramp * 1e9:g}"

    def devices(summary):
        return summary["margin"] >= 0

    def pins(summary):
        return summary["peak"] <= PIN_MAX

    lines += ["", f"| Corner | Devices within rating from (ns) | Pins at or below {PIN_MAX} V from (ns) |", "|---|---|---|"]
    for corner in dict.fromkeys(corner for corner, _ in table):
        lines.append(f"| {corner} | {fastest(devices, [corner])} | {fastest(pins, [corner])} |")
    lines.append(f"| every corner | {fastest(devices, None)} | {fastest(pins, None)} |")
    return lines


def parse_list(text, kind):
    try:
        items = [kind(word) for word in text.split(",") if word.strip()]
    except ValueError:
        raise ValueError(f"can't read the list {text!r}") from None
    if not items:
        raise ValueError("an empty list")
    return items


def table_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m disquad.ramp table", allow_abbrev=False)
    parser.add_argument("runs", help="signoff sim's --out folder")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--ramps", required=True, help="ramp times in seconds, with commas between them")
    parser.add_argument("--out", help="also write the table here")
    args = parser.parse_args(argv)
    ramps = parse_list(args.ramps, float)
    table = collect(args.runs, parse_list(args.corners, str), ramps)
    text = "\n".join(format_table(table, ramps)) + "\n"
    print(text, end="")
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
    failed = [f"{corner} {ramp * 1e9:g} ns" for (corner, ramp), summary in table.items() if summary is None]
    if failed:
        raise ValueError(f"no result from {', '.join(failed)}")


def main(argv):
    if argv[:1] == ["table"]:
        table_main(argv[1:])
    elif argv:
        raise ValueError(f"unknown arguments {' '.join(argv)}; give none or 'table'")
    else:
        lines = post(os.environ.get("SIGNOFF_DIR", "."), environment_number("SIGNOFF_VDD", True),
                     environment_number("SIGNOFF_TSUPPLY", False), os.environ.get("SIGNOFF_CORNER", ""))
        print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ValueError as error:
        print(f"ramp: {error}", file=sys.stderr)
        sys.exit(1)
