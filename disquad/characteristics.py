"""Electrical characteristics table from a sign-off run folder."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

from . import crossed
from .crossed import CrossedError

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "disquad.toml"

# ngspice prints meas, print and echo results as "name = value" from the first column
FIGURE_LINE = re.compile(r"^([a-z_0-9]+) *=(.*)$")
EXTRACTED_CELL = re.compile(r"^\* (\S+), extracted by ", re.MULTILINE)
SAMPLE_RUN = re.compile(r"^_sample_([0-9]+)$")

# figures that no row of the configuration names
UNITS = {
    "demux.supply_w": "W",
    "demux.vicm_v": "V",
    "demux.vs_v": "V",
    "demux.vrb_v": "V",
    "demux.output_cm_v": "V",
    "demux.spread_gain_db": "dB",
    "demux.spread_instant_ps": "ps",
    "mismatch.line_spread_mv": "mV",
    "stress.vbc_forward_v": "V",
    "model.gain_1g_db": "dB",
}


class CharacteristicsError(Exception):
    pass


# Configuration

def read_config(path, root=ROOT):
    """Corner names, benches and rows of a configuration and of the files it includes."""
    try:
        config = crossed.read_config(path, root=root)
    except CrossedError as error:
        raise CharacteristicsError(str(error)) from None
    return {"corners": [corner["name"] for corner in config["corners"]], "benches": config["benches"],
            "rows": list(config["rows"].values())}


def row_units(rows):
    """Unit of each figure that a row names, as bench.figure."""
    units = {}
    for row in rows:
        unit = row.get("unit")
        if unit is None:
            continue
        if units.get(row["figure"], unit) != unit:
            raise CharacteristicsError(f"rows give {row['figure']} two units, {units[row['figure']]} and {unit}")
        units[row["figure"]] = unit
    return units


def unit_of(key, units):
    if key in units and key in UNITS and units[key] != UNITS[key]:
        raise CharacteristicsError(f"{key}: the rows say {units[key]} and the module's table {UNITS[key]}")
    unit = units.get(key, UNITS.get(key))
    if unit is None:
        raise CharacteristicsError(f"{key}: no row names this figure and it has no unit in the module's table")
    return unit


# Logs

def figure_lines(text, source):
    """Every printed figure as (name, value), in the order printed."""
    figures = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        fields = match[2].split()
        try:
            value = float(fields[0]) if fields else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CharacteristicsError(f"{source}: unparsed figure line '{line.strip()}'")
        figures.append((match[1], value))
    return figures


def log_names(bench):
    if "command" in bench:
        return ["command.log"]
    return ["run.log"] + (["post.log"] if "post" in bench else [])


def run_figures(folder, bench):
    """Figures of one run folder, by name, each with its values in the order printed."""
    figures = {}
    for name in log_names(bench):
        path = folder / name
        if not path.is_file():
            raise CharacteristicsError(f"{path} is missing")
        for figure, value in figure_lines(path.read_text(errors="replace"), path):
            figures.setdefault(figure, []).append(value)
    return figures


def run_view(folder, bench):
    path = folder / "cells.spice"
    if not path.is_file():
        raise CharacteristicsError(f"{path} is missing, so the view of the run is unknown")
    extracted = EXTRACTED_CELL.findall(path.read_text(errors="replace"))
    cells = f"extracted {', '.join(extracted)}" if extracted else "schematic"
    # a command bench computes its figures itself, which in this project is the model
    return f"model, {cells}" if "command" in bench else cells


# Runs

def classify(name, corners):
    """(corner, sample number or None) of a run folder such as tt, tt_sample_3 or tt_vdd_2.625."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner:
            return corner, None
        if name.startswith(corner + "_"):
            sample = SAMPLE_RUN.match(name[len(corner):])
            return corner, int(sample[1]) if sample else None
    raise CharacteristicsError(f"run folder {name} names no corner of the configuration")


def bench_runs(folder, bench_name, config):
    """The bench's runs as (label, corner, sample, path), corners in the configuration's order."""
    bench_folder = folder / "spec" / bench_name
    if not bench_folder.is_dir():
        raise CharacteristicsError(f"{bench_folder} is missing")
    runs = [(path.name, *classify(path.name, config["corners"]), path)
            for path in sorted(bench_folder.iterdir()) if path.is_dir()]
    samples = [run for run in runs if run[2] is not None]

    if samples:
        if len(samples) != len(runs):
            raise CharacteristicsError(f"{bench_folder} mixes mismatch samples with corner runs")
        counts = {row.get("samples") for row in config["rows"] if row["figure"].split(".")[0] == bench_name}
        counts.discard(None)
        if len(counts) > 1:
            raise CharacteristicsError(f"rows of {bench_name} ask for {sorted(counts)} samples")
        expected = counts.pop() if counts else max(run[2] for run in samples)
        numbers = sorted(run[2] for run in samples)
        if numbers != list(range(1, expected + 1)):
            missing = sorted(set(range(1, expected + 1)) - set(numbers))
            raise CharacteristicsError(f"{bench_folder}: samples {missing or numbers} missing or unexpected, "
                                       f"{expected} expected")
        return sorted(samples, key=lambda run: run[2])

    found = {}
    for run in runs:
        if run[1] in found:
            raise CharacteristicsError(f"{bench_folder}: two runs at {run[1]} ({found[run[1]][0]}, {run[0]})")
        found[run[1]] = run
    missing = [corner for corner in config["corners"] if corner not in found]
    if missing:
        raise CharacteristicsError(f"{bench_folder}: no run at {', '.join(missing)}")
    return [found[corner] for corner in config["corners"]]


def bench_figures(folder, bench_name, config):
    """Each figure's values per run, with every run printing every figure equally often."""
    bench = config["benches"][bench_name]
    runs = bench_runs(folder, bench_name, config)
    printed = [(run, run_figures(run[3], bench)) for run in runs]
    views = {run_view(run[3], bench) for run in runs}
    if len(views) != 1:
        raise CharacteristicsError(f"runs of {bench_name} differ in view: {sorted(views)}")

    names = []
    for _, figures in printed:
        names += [name for name in figures if name not in names]
    if not names:
        raise CharacteristicsError(f"no figures printed by {bench_name}")
    table = {}
    for name in names:
        counts = {run[0]: len(figures.get(name, [])) for run, figures in printed}
        if len(set(counts.values())) != 1:
            detail = ", ".join(f"{count} at {label}" for label, count in counts.items())
            raise CharacteristicsError(f"{bench_name}.{name} is printed unequally or is missing: {detail}")
        table[name] = [(run, figures[name]) for run, figures in printed]
    return table, views.pop()


# Table

def number(value):
    return f"{value:.5g}"


def extreme(pairs, pick):
    """The value that pick chooses, with the first run's label among equal ones."""
    best = pick(value for _, value in pairs)
    return next((value, label) for label, value in pairs if value == best)


def figure_row(bench_name, name, per_run, unit, view):
    count = len(per_run[0][1])
    label = name if count == 1 else f"{name} ({count} per run)"
    pairs = [(run[0], value) for run, values in per_run for value in values]
    low, low_at = extreme(pairs, min)
    high, high_at = extreme(pairs, max)
    samples = per_run[0][0][2] is not None

    if samples:
        typical = f"median {number(statistics.median(value for _, value in pairs))}"
        where = f"{bench_name}, {len(per_run)} samples at {per_run[0][0][1]}"
        low_at = f"sample {low_at.rsplit('_', 1)[1]}"
        high_at = f"sample {high_at.rsplit('_', 1)[1]}"
    else:
        typical_values = next(values for run, values in per_run if run[1] == "tt")
        if count == 1:
            typical = number(typical_values[0])
        else:
            typical = f"{number(min(typical_values))} to {number(max(typical_values))}"
        where = bench_name
    return [label, unit, f"{number(low)} ({low_at})", typical, f"{number(high)} ({high_at})", where, view]


def characteristics(folder, config_path=CONFIGURATION, root=ROOT):
    """Markdown table of every figure in a sign-off run folder, one line per figure."""
    folder = Path(folder)
    if not (folder / "spec").is_dir():
        raise CharacteristicsError(f"{folder / 'spec'} is missing, so {folder} is no sign-off run folder")
    config = read_config(config_path, root)
    if "tt" not in config["corners"]:
        raise CharacteristicsError("the configuration has no tt corner")
    units = row_units(config["rows"])

    unknown = sorted(path.name for path in (folder / "spec").iterdir()
                     if path.is_dir() and path.name not in config["benches"])
    if unknown:
        raise CharacteristicsError(f"run folders of benches that the configuration lacks: {', '.join(unknown)}")

    rows, sample_rows = [], []
    for bench_name in config["benches"]:
        table, view = bench_figures(folder, bench_name, config)
        for name, per_run in table.items():
            row = figure_row(bench_name, name, per_run, unit_of(f"{bench_name}.{name}", units), view)
            (sample_rows if per_run[0][0][2] is not None else rows).append(row)

    header = ["Figure", "Unit", "Minimum", "Typical (tt)", "Maximum", "Bench", "View"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows + sample_rows]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m disquad.characteristics", allow_abbrev=False)
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/disquad")
    parser.add_argument("--config", default=str(CONFIGURATION))
    parser.add_argument("--root", default=str(ROOT), help="folder that the configuration's includes start from")
    args = parser.parse_args(argv)
    try:
        table = characteristics(args.run, args.config, args.root)
    except CharacteristicsError as error:
        print(f"characteristics: error: {error}", file=sys.stderr)
        return 1
    print(table, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
