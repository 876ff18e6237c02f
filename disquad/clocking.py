"""Clock requirements: I/Q phase error, clock amplitude range and time from clock start."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure
from .crossed import CrossedError, commit_line, read_config

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/clock/clock.toml"

# time from clock start
TOLERANCE_DB = 0.05
TAIL = 2e-9
SELF_HEATING = 5e-9
RESIDUE_SHARE = 0.4
DEVIATION_DELAYS = (1e-9, 2e-9, 5e-9)
STARTS = ("mean", "frozen")
START_FILES = {start: (f"{start}_plus.txt", f"{start}_minus.txt") for start in STARTS}
START_CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold")

# clock amplitude, as the differential peak at each clock pair
NOMINAL_CLOCK = 0.3
CLOCK_LEVELS = (0.212, 0.252, 0.357, 0.424)
BANDWIDTH_LEVELS = (0.212,)
END_LEVELS = (0.212, 0.424)
NOT_BOUNDING = {"offset_spread", "hold_window"}
STRETCH = {"feedthrough"}

# I/Q phase error, in degrees
PHASE_SWEEP = (-2, -1, 0, 1, 2)
MISMATCH_LIMIT_DB = 0.3
SAMPLES = 16

# The 16-sample figures at zero phase error that the phase runs are measured from, and that place
# their phase errors. They are from the full run at 7f53925, before the clock drivers were clamped.
# The final run gives 0.190 dB and 0.094 ps, which would put the phase limits about 0.1 degree wider.
REFERENCE_MISMATCH_DB = 0.208
REFERENCE_SKEW_PS = 0.078
REFERENCE_OFFSET_MV = 11.0

RUN_MINUTES = 90
FAILED = "failed"

FIGURE_LINE = re.compile(r"^([a-z_0-9]+) += *(\S*)")
ROW_LINE = re.compile(r"^row (\w+), (met|missed|measured|not measured)( on the schematic)?: (.*)$")


# Time from clock start

def start_reads(tclock, read_delay, end):
    """Read instants of every channel, one a period from the clock start until the record ends."""
    offsets = np.arange(measure.CHANNELS)[:, None] * measure.SAMPLE_SPACING + read_delay
    periods = int(math.floor((end - tclock - offsets.max()) / measure.CLOCK_PERIOD + 1e-9)) + 1
    if periods < 1:
        raise ValueError(f"the record ends at {end * 1e9:.3f} ns, before the first read after the clock start")
    return tclock + offsets + np.arange(periods)[None, :] * measure.CLOCK_PERIOD


def start_gains(plus, minus, tclock, read_delay):
    """Each channel's held gain at every read, from two records whose DC inputs differ in sign."""
    start = max(plus.time[0], minus.time[0])
    end = min(plus.time[-1], minus.time[-1])
    if start > tclock:
        raise ValueError(f"{plus.path}: the records start at {start * 1e9:.3f} ns, after the clock start")
    reads = start_reads(tclock, read_delay, end)

    gains = np.empty_like(reads)
    for channel in range(measure.CHANNELS):
        drive = np.interp(reads[channel], plus.time, plus.vin) - np.interp(reads[channel], minus.time, minus.vin)
        if np.any(np.abs(drive) < 1e-6):
            raise ValueError(f"{plus.path} and {minus.path}: the two records carry the same input")
        held = (np.interp(reads[channel], plus.time, plus.outputs[channel])
                - np.interp(reads[channel], minus.time, minus.outputs[channel]))
        gains[channel] = held / drive
    return reads, gains


@dataclass
class Settling:
    times: np.ndarray
    settled: np.ndarray
    drift_db: np.ndarray
    residue_db: np.ndarray
    reads: np.ndarray
    deviation_db: np.ndarray

    @property
    def worst(self):
        return int(np.argmax(self.times))

    def largest_after(self, delay, tclock):
        """Largest deviation of any channel from its settled gain at the reads from `delay` after the start on."""
        later = self.reads - tclock >= delay
        if not later.any():
            raise ValueError(f"no read lies {delay * 1e9:g} ns after the clock start")
        return float(self.deviation_db[later].max())


def settled_gains(reads, gains, tail=TAIL, tau=SELF_HEATING):
    """Settled gain of every channel, from its mean over the last `tail` of the record and the
    change from the `tail` before, continued as an exponential with time constant `tau`.
    Also that change in dB, and the part of it still to come after the record."""
    end = reads.max()
    shrink = math.exp(-tail / tau)
    settled, drift, residue = [], [], []
    for channel in range(len(gains)):
        last = reads[channel] > end - tail
        before = (reads[channel] > end - 2 * tail) & (reads[channel] <= end - tail)
        if reads[channel][0] > end - 2 * tail or not last.any() or not before.any():
            raise ValueError(f"the record is shorter than the {2 * tail * 1e9:g} ns that the settled gain needs")
        level, earlier = gains[channel][last].mean(), gains[channel][before].mean()
        if level == 0 or earlier / level <= 0:
            raise ValueError(f"channel {channel} has no settled gain (the gain changes sign or is zero at the end)")
        change = 20 * math.log10(level / earlier)
        still = change * shrink / (1 - shrink)
        settled.append(level * 10 ** (still / 20))
        drift.append(change)
        residue.append(abs(still))
    return np.array(settled), np.array(drift), np.array(residue)


def settling_times(reads, gains, tclock, tolerance_db=TOLERANCE_DB, tail=TAIL, tau=SELF_HEATING):
    """Time from the clock start to the first read from which a channel's gain stays within
    `tolerance_db` of its settled value, for every channel."""
    settled, drift, residue = settled_gains(reads, gains, tail, tau)
    for channel in range(len(gains)):
        if residue[channel] > RESIDUE_SHARE * tolerance_db:
            raise ValueError(
                f"channel {channel} still drifts by {drift[channel]:+.4f} dB from one {tail * 1e9:g} ns to the next "
                f"at the end of the record, so its settled gain is not known to {RESIDUE_SHARE * tolerance_db:g} dB")

    times = []
    deviations = np.full(gains.shape, np.inf)
    for channel in range(len(gains)):
        ratio = gains[channel] / settled[channel]
        positive = ratio > 0
        deviations[channel][positive] = np.abs(20 * np.log10(ratio[positive]))
        outside = np.flatnonzero(deviations[channel] > tolerance_db)
        if outside.size and outside[-1] == ratio.size - 1:
            raise ValueError(f"channel {channel} is still more than {tolerance_db:g} dB from its settled gain at the last read")
        first = outside[-1] + 1 if outside.size else 0
        times.append(reads[channel][first] - tclock)
    return Settling(np.array(times), settled, drift, residue, reads, deviations)


def start_settling(folder, start, tclock, read_delay):
    plus_name, minus_name = START_FILES[start]
    plus = measure.read_record(Path(folder) / plus_name)
    minus = measure.read_record(Path(folder) / minus_name)
    reads, gains = start_gains(plus, minus, tclock, read_delay)
    return settling_times(reads, gains, tclock)


def start_post(args):
    """Post script of the clock-start bench. It prints what it can, then exits 1 if a start failed."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("clock_start: error: SIGNOFF_DIR is not set, so the run folder is unknown", file=sys.stderr)
        return 1
    status = 0
    for start in STARTS:
        try:
            result = start_settling(folder, start, args.tclock, args.read)
        except ValueError as error:
            print(f"clock_start: error: {start} start: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"start_{start}_ps = {result.times.max() * 1e12:.6g}")
        print(f"start_{start}_channel = {result.worst}")
        for channel in range(measure.CHANNELS):
            print(f"start_{start}_channel_ps = {result.times[channel] * 1e12:.6g}")
            print(f"start_{start}_gain_db = {20 * math.log10(abs(result.settled[channel])):.6g}")
            print(f"start_{start}_drift_db = {result.drift_db[channel]:.6g}")
            print(f"start_{start}_residue_db = {result.residue_db[channel]:.6g}")
        for delay in DEVIATION_DELAYS:
            print(f"start_{start}_after_{delay * 1e9:g}ns_db = {result.largest_after(delay, args.tclock):.6g}")
    return status


# Runs

@dataclass
class Task:
    name: str
    section: str
    bench: str
    corner: str
    at: tuple = ()
    samples: int = None
    result: dict = field(default_factory=dict)
    error: str = ""
    seconds: float = 0.0
    exit: int = None

    def command(self, signoff, config, folder):
        words = [signoff, "sim", config, self.bench, "--corner", self.corner, "-j", "1", "--out", str(folder)]
        if self.samples is not None:
            words += ["--samples", str(self.samples)]
        for name, value in self.at:
            words += ["--at", f"{name}={value}"]
        return words

    def value(self, name):
        return dict(self.at).get(name)


def read_figures(text):
    """Every 'name = number' line, by name, in the order printed. A figure line whose value is
    not a number fails the run."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures.setdefault(match[1], []).append(float(match[2]))
            except ValueError:
                raise ValueError(f"unparsed figure line '{line.strip()}'") from None
    return figures


def read_rows(text):
    """signoff's verdict on every row of the run, with the worst value it names."""
    rows = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line)
        if not match:
            continue
        name, status, detail = match[1], match[2], match[4]
        number = re.match(r"(\S+)", detail)
        try:
            worst = float(number[1]) if status != "not measured" else None
        except (TypeError, ValueError):
            raise ValueError(f"row {name}: unparsed verdict '{line.strip()}'") from None
        rows[name] = {"status": status, "worst": worst, "detail": detail}
    return rows


def simulate(task, out, signoff, config):
    folder = out / "runs" / task.name
    log_path = out / "logs" / f"{task.name}.txt"
    start = time.monotonic()
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(task.command(signoff, config, folder), cwd=ROOT, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=RUN_MINUTES * 60)
        except subprocess.TimeoutExpired:
            task.seconds = time.monotonic() - start
            raise ValueError(f"signoff sim ran past {RUN_MINUTES} minutes") from None
    task.seconds = time.monotonic() - start
    task.exit = done.returncode


def collect(task, out):
    """Figures and row verdicts of a finished run, from its folder and its signoff log."""
    folder = out / "runs" / task.name
    log_path = out / "logs" / f"{task.name}.txt"
    if not log_path.is_file():
        raise ValueError(f"{log_path.relative_to(ROOT)} is missing")
    text = log_path.read_text()

    # signoff sim exits 1 on a missed row, which is a result
    if task.exit not in (None, 0, 1) and task.bench != "clock_start":
        raise ValueError(f"signoff sim exit {task.exit}, see {log_path.relative_to(ROOT)}")
    points = sorted(path for path in (folder / "spec" / task.bench).glob("*/") if path.is_dir())
    expected = task.samples or 1
    if len(points) != expected:
        raise ValueError(f"{len(points)} run folders under {folder.relative_to(ROOT)}/spec/{task.bench}, expected {expected}")

    figures = {}
    for point in points:
        for log_name in ("run.log", "post.log"):
            if not (point / log_name).is_file():
                raise ValueError(f"{(point / log_name).relative_to(ROOT)} is missing")
        for name, values in read_figures((point / "post.log").read_text()).items():
            figures.setdefault(name, []).extend(values)
    if not figures:
        raise ValueError("no figures printed")
    rows = read_rows(text)
    task.result = {"figures": figures, "rows": rows}

    # The clock-start post script prints the start that settled before it fails on the other.
    errors = [line.strip() for point in points for line in (point / "post.log").read_text().splitlines()
              if "error" in line.lower()]
    if task.bench == "clock_start":
        if task.exit not in (None, 0) or errors:
            raise ValueError(f"signoff sim exit {task.exit}: " + ("; ".join(errors) or f"see {log_path.relative_to(ROOT)}"))
        return
    # a missed stretch row gates nothing, so signoff sim still exits 0 on it
    missed = [name for name, row in rows.items() if row["status"] == "missed" and name not in STRETCH]
    if task.exit is not None and bool(missed) != (task.exit == 1):
        raise ValueError(f"signoff sim exit {task.exit}, rows missed: {', '.join(missed) or 'none'}")


# Tasks

def phase_tasks():
    return [Task(f"phase_nominal_{value:+g}", "phase", "mismatch", "tt", (("phase_q", value),), 0)
            for value in PHASE_SWEEP]


def phase_sample_tasks(points):
    return [Task(f"phase_samples_{value:+g}", "phase16", "mismatch", "tt", (("phase_q", value),), SAMPLES)
            for value in points]


def amplitude_tasks(ends_with_samples):
    tasks = []
    for level in CLOCK_LEVELS:
        at = (("vclock", level),)
        for corner in ("slow_hot", "fast_cold"):
            tasks.append(Task(f"amplitude_demux_{corner}_{level}", "amplitude", "demux", corner, at))
        for bench in ("hd3", "feedthrough"):
            tasks.append(Task(f"amplitude_{bench}_slow_hot_{level}", "amplitude", bench, "slow_hot", at))
        tasks.append(Task(f"amplitude_stress_fast_cold_{level}", "amplitude", "stress", "fast_cold", at))
        if level in BANDWIDTH_LEVELS:
            tasks.append(Task(f"amplitude_bandwidth_slow_hot_{level}", "amplitude", "bandwidth", "slow_hot", at))
        if level in END_LEVELS and ends_with_samples:
            tasks.append(Task(f"amplitude_mismatch_tt_{level}", "amplitude", "mismatch", "tt", at, SAMPLES))
    return tasks


def start_tasks():
    return [Task(f"start_{corner}", "start", "clock_start", corner) for corner in START_CORNERS]


# simulated time against the demux bench's 1.6 ns: bandwidth 11.1 ns, stress three transients of
# 3.2 ns in all, clock start four of 12.5 ns
WEIGHTS = {"clock_start": 30, "bandwidth": 7, "stress": 2}


def weight(task):
    return WEIGHTS.get(task.bench, 1) * (task.samples or 1)


# Phase error figures

def phase_slopes(tasks):
    """Change per degree of the nominal gain mismatch and skew, for each sign of phase error,
    from the largest phase error of that sign against zero."""
    by_phase = {task.value("phase_q"): task for task in tasks if task.result}
    if 0 not in by_phase:
        return None
    zero = by_phase[0].result["figures"]
    slopes = {}
    for sign in (1, -1):
        values = [value for value in by_phase if value * sign > 0]
        if not values:
            continue
        far = max(values, key=abs)
        figures = by_phase[far].result["figures"]
        slopes[sign] = {
            "phase": far,
            "mismatch": (figures["gain_mismatch_db"][0] - zero["gain_mismatch_db"][0]) / abs(far),
            "skew": (figures["skew_ps"][0] - zero["skew_ps"][0]) / abs(far),
        }
    return slopes


def sample_points(slopes):
    """Phase errors for the 16-sample runs: twice as far as the nominal slope needs to add
    the margin to the limit, in half degrees, at least 1 and at most 10 degrees."""
    points = []
    for sign in (1, -1):
        if not slopes or sign not in slopes:
            points.append(sign * 4.0)
            continue
        slope = slopes[sign]["mismatch"]
        reach = 2 * (MISMATCH_LIMIT_DB - REFERENCE_MISMATCH_DB) / slope if slope > 0 else 10.0
        points.append(sign * min(10.0, max(1.0, round(2 * reach) / 2)))
    return points


def phase_limit(phase, worst):
    """Phase error at which the worst sample reaches the limit, interpolated linearly from zero,
    and whether it is extrapolated beyond the run."""
    added = worst - REFERENCE_MISMATCH_DB
    if added <= 0:
        return None, True
    limit = abs(phase) * (MISMATCH_LIMIT_DB - REFERENCE_MISMATCH_DB) / added
    return limit, worst < MISMATCH_LIMIT_DB


# Table

def decibels(level):
    return 20 * math.log10(level / NOMINAL_CLOCK)


def level_label(level):
    return f"{level:g} V ({2000 * level:.0f} mVppd, {decibels(level):+.1f} dB)"


def signed(value):
    return f"{value:+g}" if value else "0"


def phase_section(nominal, sampled):
    lines = ["## I/Q phase error", "",
             "Mismatch bench at tt, 15.125 GHz, with Q's phase error phase_q (positive when Q lags I by "
             "more than 90 degrees) on both Q sources. Nominal netlist first, then 16 mismatch samples "
             f"at one phase error of each sign. The 16-sample figures at zero phase error ({REFERENCE_MISMATCH_DB} dB "
             f"and {REFERENCE_SKEW_PS} ps) are from the full run at commit 7f53925, before the clock drivers were "
             f"clamped, and were not rerun; the final run gives 0.190 dB and 0.094 ps.", "",
             "| Phase error (deg) | Netlist | Gain mismatch (dB) | Skew (ps) | Offset spread (mV) | Rows missed |",
             "|---|---|---|---|---|---|"]
    for task in nominal + sampled:
        kind = "nominal" if not task.samples else f"worst of {task.samples} samples"
        if not task.result:
            lines.append(f"| {signed(task.value('phase_q'))} | {kind} | {FAILED} | {FAILED} | {FAILED} | {FAILED} |")
            continue
        figures = task.result["figures"]
        missed = [name for name, row in task.result["rows"].items() if row["status"] == "missed"]
        lines.append(f"| {signed(task.value('phase_q'))} | {kind} | {max(figures['gain_mismatch_db']):.4f} | "
                     f"{max(figures['skew_ps']):.4f} | {max(figures['offset_spread_mv']):.3f} | "
                     f"{', '.join(missed) or 'none'} |")
    lines.append(f"| 0 | worst of 16 samples, full run at 7f53925 | {REFERENCE_MISMATCH_DB} | {REFERENCE_SKEW_PS} | {REFERENCE_OFFSET_MV} | offset_spread |")

    slopes = phase_slopes(nominal)
    lines += ["", "| Figure | Q late (phase_q > 0) | Q early (phase_q < 0) |", "|---|---|---|"]
    if slopes is None:
        lines.append(f"| nominal slopes | {FAILED} | {FAILED} |")
    else:
        cells = {key: [] for key in ("mismatch", "skew")}
        for sign in (1, -1):
            entry = slopes.get(sign)
            cells["mismatch"].append(FAILED if entry is None else f"{entry['mismatch']:+.4f} dB/deg (from {entry['phase']:+g} deg)")
            cells["skew"].append(FAILED if entry is None else f"{entry['skew']:+.4f} ps/deg (from {entry['phase']:+g} deg)")
        lines.append(f"| gain mismatch added, nominal netlist | {' | '.join(cells['mismatch'])} |")
        lines.append(f"| skew added, nominal netlist | {' | '.join(cells['skew'])} |")

    limits, added_mismatch, added_skew = [], [], []
    for sign in (1, -1):
        task = next((task for task in sampled if task.value("phase_q") * sign > 0), None)
        if task is None or not task.result:
            limits.append(FAILED)
            added_mismatch.append(FAILED)
            added_skew.append(FAILED)
            continue
        phase = task.value("phase_q")
        worst = max(task.result["figures"]["gain_mismatch_db"])
        skew = max(task.result["figures"]["skew_ps"])
        added_mismatch.append(f"{(worst - REFERENCE_MISMATCH_DB) / abs(phase):+.4f} dB/deg")
        added_skew.append(f"{(skew - REFERENCE_SKEW_PS) / abs(phase):+.4f} ps/deg")
        limit, extrapolated = phase_limit(phase, worst)
        if limit is None:
            limits.append(f"beyond {abs(phase):g} deg (no gain mismatch added at {phase:+g} deg)")
        else:
            limits.append(f"{limit:.1f} deg" + (f" (extrapolated past {abs(phase):g} deg)" if extrapolated else ""))
    lines.append(f"| worst-sample gain mismatch added, 16 samples | {' | '.join(added_mismatch)} |")
    lines.append(f"| worst-sample skew added, 16 samples | {' | '.join(added_skew)} |")
    lines.append(f"| phase error for {MISMATCH_LIMIT_DB} dB worst-sample gain mismatch | {' | '.join(limits)} |")
    lines += ["", "The phase error for the limit is interpolated linearly between zero phase error (last full "
              "run) and the 16-sample run of the same sign."]
    return lines


def row_value(task, name):
    if not task.result:
        return FAILED, None
    row = task.result["rows"].get(name)
    if row is None:
        return None, None
    if row["status"] == "not measured":
        return FAILED, row["detail"]
    text = f"{row['worst']:.4g}"
    return (text + " MISSED" if row["status"] == "missed" else text), row["status"]


# worst figures at nominal amplitude in the last full run (Disquad datasheet, Performance, and the
# open items), which the target does not rerun
LAST_RUN = {("gain_1g", "slow_hot"): "-5.50", ("gain_1g", "fast_cold"): "-1.42", ("demux", "slow_hot"): "42.1",
            ("demux", "fast_cold"): "55.9", ("bandwidth", "slow_hot"): "33.1", ("hd3", "slow_hot"): "-36.3",
            ("feedthrough", "slow_hot"): "-30.0", ("stress", "fast_cold"): "0.062", ("output_peak", "fast_cold"): "1.260",
            ("vbc_forward", "fast_cold"): "0.442", ("vbc_forward", "slow_hot"): "0.382",
            ("hold_window", "slow_hot"): "2.99 MISSED", ("hold_window", "fast_cold"): "1.62 MISSED",
            ("gain_mismatch", "tt"): "0.190", ("skew", "tt"): "0.094", ("offset_spread", "tt"): "10.0 MISSED"}

ROW_ORDER = ("gain_1g", "demux", "demux_tt", "power", "bandwidth", "hd3", "feedthrough", "stress", "output_peak",
             "vbc_forward", "gain_mismatch", "skew", "offset_spread", "hold_window")
UNITS = {"gain_1g": "dB", "demux": "dB", "demux_tt": "dB", "power": "mW", "bandwidth": "GHz", "hd3": "dBc",
         "feedthrough": "dB", "stress": "V", "output_peak": "V", "vbc_forward": "V", "gain_mismatch": "dB",
         "skew": "ps", "offset_spread": "mV", "hold_window": "ps"}


def judged(rows, name, corner):
    """Whether the configuration judges the row at this corner. signoff sim --corner runs the
    tt-only rows (power, demux_tt) at the given corner too."""
    corners = rows.get(name, {}).get("corners")
    return not corners or corner in corners


def amplitude_section(tasks, ends_with_samples, rows):
    levels = sorted({task.value("vclock") for task in tasks})
    lines = ["## Clock amplitude", "",
             f"Every bench at the corner where its rows were worst in the last full run, with the clock amplitude "
             f"vclock (the differential peak at each clock pair, nominal {NOMINAL_CLOCK} V) swept. Each cell is "
             "signoff's worst value of the row in that run. The stress bench runs at 2.625 V (fast_cold). "
             f"The bandwidth bench runs only at {' and '.join(f'{level:g}' for level in BANDWIDTH_LEVELS)} V, "
             "because it takes about 8 minutes a run and a smaller clock is the side that softens the windows. "
             "The nominal column is typed in from the last full run and was not rerun. Each row ran only at its "
             "worst corner at the nominal amplitude, so a corner that becomes worse at another amplitude is not seen. "
             "signoff sim --corner also prints the tt-only rows (power, demux_tt) at the run's corner, and those "
             "cells are shown but bound nothing.", ""]
    if not ends_with_samples:
        lines += ["gain_mismatch, skew and offset_spread (tt, 16 mismatch samples) were not run at any amplitude "
                  "but the nominal one, to keep the target within its compute budget, so the range below does "
                  "not cover them.", ""]

    entries = {}
    for task in tasks:
        if task.result:
            names = task.result["rows"]
        else:
            names = {"demux": ("demux", "gain_1g", "vbc_forward", "hold_window"), "hd3": ("hd3",),
                     "feedthrough": ("feedthrough",), "stress": ("stress", "output_peak"), "bandwidth": ("bandwidth",),
                     "mismatch": ("gain_mismatch", "skew", "offset_spread")}[task.bench]
            if task.bench == "demux" and task.corner == "tt":
                names = (*names, "demux_tt", "power")
        for name in names:
            entries.setdefault((name, task.corner), {})[task.value("vclock")] = row_value(task, name)

    if not ends_with_samples:
        for name in ("gain_mismatch", "skew", "offset_spread"):
            entries.setdefault((name, "tt"), {})
    below = [level for level in levels if level < NOMINAL_CLOCK]
    above = [level for level in levels if level > NOMINAL_CLOCK]
    header = ("| Row | Corner | " + " | ".join(level_label(level) for level in below)
              + f" | {level_label(NOMINAL_CLOCK)}, last full run | " + " | ".join(level_label(level) for level in above) + " |")
    lines += [header, "|---|---|" + "---|" * (len(levels) + 1)]
    order = sorted(entries, key=lambda key: (ROW_ORDER.index(key[0]) if key[0] in ROW_ORDER else 99, key[1]))
    for name, corner in order:
        cells = [entries[(name, corner)].get(level, ("not run", None))[0] or "not run" for level in levels]
        cells.insert(len(below), LAST_RUN.get((name, corner), "not given"))
        label = (f"{name} ({UNITS.get(name, '')})" + (", stretch" if name in STRETCH else "")
                 + (", not bounding" if name in NOT_BOUNDING else "")
                 + (f", a {'/'.join(rows[name]['corners'])} row, not judged here" if not judged(rows, name, corner) else ""))
        lines.append(f"| {label} | {corner} | " + " | ".join(cells) + " |")

    # range: every bounding row met at every amplitude between the end and nominal
    lines += ["", "| Side | First amplitude with a miss | Rows missed there | Range held |", "|---|---|---|---|"]
    for side, ordered in (("low", sorted([level for level in levels if level < NOMINAL_CLOCK], reverse=True)),
                          ("high", sorted(level for level in levels if level > NOMINAL_CLOCK))):
        held = NOMINAL_CLOCK
        first = None
        for level in ordered:
            statuses = {(name, corner): values[level] for (name, corner), values in entries.items()
                        if level in values and name not in NOT_BOUNDING and judged(rows, name, corner)}
            failed = [f"{name} at {corner}" for (name, corner), value in statuses.items() if value[0] == FAILED]
            missed = [f"{name} at {corner}" + " (stretch)" * (name in STRETCH)
                      for (name, corner), value in statuses.items() if value[1] == "missed"]
            if failed:
                first = (level, "a run failed: " + ", ".join(failed))
                break
            if missed:
                first = (level, ", ".join(missed))
                break
            held = level
        closest = least_margin(entries, rows, held)
        if first is None:
            lines.append(f"| {side} | none as far as {level_label(held)} | none | at least to {level_label(held)}; "
                         f"least margin left there: {closest} |")
        else:
            lines.append(f"| {side} | {level_label(first[0])} | {first[1]} | to {level_label(held)}; "
                         f"least margin left there: {closest} |")
    return lines


def margin(row, value):
    return min([value - row[key] if key == "min" else row[key] - value for key in ("min", "max") if key in row])


def least_margin(entries, rows, level):
    """The judged row that keeps the smallest share of its margin in the last full run at this amplitude."""
    shares = []
    for (name, corner), values in entries.items():
        cell, status = values.get(level, (None, None))
        nominal = LAST_RUN.get((name, corner), "")
        if name in NOT_BOUNDING or not judged(rows, name, corner) or status not in ("met", "missed"):
            continue
        try:
            value, reference = float(cell.split()[0]), float(nominal.split()[0])
        except (AttributeError, IndexError, ValueError):
            continue
        row = rows.get(name, {})
        if not ("min" in row or "max" in row) or margin(row, reference) <= 0:
            continue
        shares.append((margin(row, value) / margin(row, reference), name, corner, value, margin(row, value)))
    if not shares:
        return "none to compare"
    share, name, corner, value, left = min(shares)
    return (f"{name} at {corner}, {value:g} {UNITS.get(name, '')} with {left:.3g} {UNITS.get(name, '')} to its limit, "
            f"{100 * share:.0f} % of its margin in the last full run")


def start_section(tasks):
    lines = ["## Time from clock start", "",
             "Clock-start bench: a DC differential input of +0.1 V and then -0.1 V at the pins, clocks started "
             "at tclock = 0.5 ns and ramped in over 0.25 ns, either from their mean or from a stop with I at its "
             "positive and Q at its negative peak. Each channel's gain is the difference of its held values over "
             "the two signs, read every period at the sub-ADC capacitor 48 ps after its window centre at the clock "
             "pins, so that the channel's offset drops out. The records run 12 ns from tclock. The settled gain is "
             "the mean over the last 2 ns, plus the change still to come if the change from the 2 ns before is the "
             "tail of an exponential with the 5 ns self-heating time constant. A start fails unless that correction "
             f"is below {RESIDUE_SHARE * TOLERANCE_DB:g} dB on every channel, so that a time constant a fifth off moves "
             "the settled gain by 0.005 dB at most. The time runs from tclock to the first "
             f"read from which the gain stays within {TOLERANCE_DB} dB of its settled value, worst channel. The last "
             "three columns give the largest deviation of any channel at the reads from 1, 2 and 5 ns after tclock on.", "",
             "| Corner | Start | Time (ps) | Worst channel | Channels (ps) | Settled gain (dB) | Correction (dB) "
             "| After 1 ns (dB) | After 2 ns (dB) | After 5 ns (dB) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for task in tasks:
        for start in STARTS:
            figures = task.result.get("figures", {}) if task.result else {}
            if f"start_{start}_ps" not in figures:
                lines.append(f"| {task.corner} | {start} | {FAILED} |" + " |" * 7)
                continue
            channels = ", ".join(f"{value:.0f}" for value in figures[f"start_{start}_channel_ps"])
            gains = ", ".join(f"{value:.3f}" for value in figures[f"start_{start}_gain_db"])
            correction = max(figures[f"start_{start}_residue_db"])
            after = " | ".join(f"{figures[f'start_{start}_after_{delay * 1e9:g}ns_db'][0]:.4f}" for delay in DEVIATION_DELAYS)
            lines.append(f"| {task.corner} | {start} | {figures[f'start_{start}_ps'][0]:.0f} | "
                         f"{figures[f'start_{start}_channel'][0]:.0f} | {channels} | {gains} | {correction:.4f} | {after} |")
    return lines


def write_table(out, sections, tasks, record, config):
    failed = [task for task in tasks if task.error]
    core_minutes = sum(task.seconds for task in tasks) / 60
    at_a_time = f", {record['jobs']} at a time" if "jobs" in record else ""
    lines = ["# Clock requirements", "",
             f"From `make clock-requirements` at {record['commit']}, configuration {config}. "
             f"{len(tasks)} signoff sim runs, one core each{at_a_time}: {record['wall'] / 60:.1f} minutes of wall time "
             f"and {core_minutes:.1f} core-minutes of simulation. The runs read the working tree, in which these "
             f"files that they use differ from the commit: {', '.join(record['changed']) or 'none'}. Every figure is "
             "from the extracted core and output followers with the schematic clock buffer and bias mirror, as in "
             "every bench." + (" " + record["note"] if record.get("note") else ""), ""]
    for section in sections:
        lines += section + [""]
    lines += ["## Runs", "", "| Run | Bench | Corner | Condition | Samples | Minutes | Result |", "|---|---|---|---|---|---|---|"]
    for task in tasks:
        condition = ", ".join(f"{name} = {value:g}" for name, value in task.at) or "nominal"
        result = FAILED + ": " + task.error if task.error else "figures printed"
        lines.append(f"| {task.name} | {task.bench} | {task.corner} | {condition} | {task.samples or 'nominal'} | "
                     f"{task.seconds / 60:.1f} | {result} |")
    if failed:
        lines += ["", f"{len(failed)} of {len(tasks)} runs failed and read '{FAILED}' above."]
    text = "\n".join(lines) + "\n"
    (out / "table.md").write_text(text)
    return text


# the parts of the tree that the runs read
USED = ("spice", "layout", "signoff", "benches/circuit.inc", "benches/fixture.inc", "benches/subadc.inc",
        "benches/clock_start.sp", "benches/clock", "benches/demux.sp", "benches/mismatch.sp", "benches/hd3.sp",
        "benches/feedthrough.sp", "benches/stress.sp", "benches/bandwidth.sp", "disquad/post.py",
        "disquad/measure.py", "disquad/stress.py", "disquad/clocking.py")


def working_changes():
    """Files that the runs use and that differ from the commit, untracked ones marked new."""
    try:
        text = subprocess.run(["git", "status", "--porcelain", "--", *USED], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return ["unknown, git status failed"]
    changed = []
    for line in text.splitlines():
        state, name = line[:2], line[3:]
        changed.append(f"{name} (new)" if state == "??" else name)
    return changed


# Command line

def parser():
    main = argparse.ArgumentParser(prog="python3 -m disquad.clocking", allow_abbrev=False)
    commands = main.add_subparsers(dest="command", required=True)
    start = commands.add_parser("start", allow_abbrev=False, help="post script of the clock-start bench")
    start.add_argument("--tclock", type=float, required=True, help="clock start in s")
    start.add_argument("--read", type=float, required=True, help="read delay after each window centre in s")
    run = commands.add_parser("run", allow_abbrev=False, help="every clock run, then the table")
    run.add_argument("--out", required=True, help="work folder")
    run.add_argument("--jobs", type=int, default=2, help="simulations at a time, each on one core")
    run.add_argument("--signoff", default="signoff")
    run.add_argument("--config", default=CONFIG)
    run.add_argument("--ends-with-samples", action="store_true",
                     help="also run the 16 mismatch samples at the two end amplitudes")
    table = commands.add_parser("table", allow_abbrev=False, help="the table again from the runs in --out")
    table.add_argument("--out", required=True, help="work folder of an earlier run")
    table.add_argument("--config", default=CONFIG)
    table.add_argument("--ends-with-samples", action="store_true")
    return main


def build_table(out, config, ends_with_samples, record):
    """The table from the run folders, with each run's time, exit status and failure from `record`."""
    known = {entry["name"]: entry for entry in record["tasks"]}

    def load(task):
        entry = known.get(task.name)
        if entry is None:
            task.error = "not run"
            return
        task.seconds, task.exit, task.error = entry["seconds"], entry["exit"], entry["error"]
        if task.error:
            return
        try:
            collect(task, out)
        except ValueError as error:
            task.error = str(error)

    nominal = phase_tasks()
    for task in nominal:
        load(task)
    sampled = phase_sample_tasks(sample_points(phase_slopes(nominal)))
    other = start_tasks() + amplitude_tasks(ends_with_samples)
    for task in sampled + other:
        load(task)

    try:
        rows = read_config(ROOT / config)["rows"]
    except CrossedError as error:
        raise ValueError(str(error)) from None
    tasks = nominal + sampled + other
    sections = [
        phase_section(nominal, sampled),
        amplitude_section([task for task in other if task.section == "amplitude"], ends_with_samples, rows),
        start_section([task for task in other if task.section == "start"]),
    ]
    text = write_table(out, sections, tasks, record, config)
    return text, [task for task in tasks if task.error]


def run_all(args):
    out = Path(args.out).resolve()
    if shutil.which(args.signoff) is None:
        print(f"clocking: error: {args.signoff} is not on PATH", file=sys.stderr)
        return 1
    # only this target's own parts of the folder are emptied
    for part in ("runs", "logs"):
        if (out / part).exists():
            shutil.rmtree(out / part)
        (out / part).mkdir(parents=True)
    for name in ("table.md", "runs.json"):
        (out / name).unlink(missing_ok=True)
    changed = working_changes()
    commit = commit_line()
    begin = time.monotonic()
    lock = threading.Lock()

    def work(task):
        try:
            simulate(task, out, args.signoff, args.config)
            collect(task, out)
        except ValueError as error:
            task.error = str(error)
        with lock:
            print(f"{task.name}: {task.seconds / 60:.1f} min" + (f", {FAILED}: {task.error}" if task.error else ""), flush=True)
        return task

    # The nominal phase sweep goes first, because it sets the phase errors of the 16-sample runs.
    nominal = phase_tasks()
    other = start_tasks() + amplitude_tasks(args.ends_with_samples)
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        list(pool.map(work, nominal))
        sampled = phase_sample_tasks(sample_points(phase_slopes(nominal)))
        queue = sorted(sampled + other, key=weight, reverse=True)
        list(pool.map(work, queue))

    record = {"wall": time.monotonic() - begin, "commit": commit, "changed": changed, "jobs": max(1, args.jobs),
              "tasks": [{"name": task.name, "seconds": task.seconds, "exit": task.exit,
                         "error": task.error if not task.result or task.bench == "clock_start" else ""}
                        for task in nominal + sampled + other]}
    (out / "runs.json").write_text(json.dumps(record, indent=1) + "\n")
    return finish(out, args, record)


def table_only(args):
    out = Path(args.out).resolve()
    try:
        record = json.loads((out / "runs.json").read_text())
    except (OSError, ValueError) as error:
        print(f"clocking: error: {out / 'runs.json'}: {error}", file=sys.stderr)
        return 1
    return finish(out, args, record)


def finish(out, args, record):
    try:
        text, failed = build_table(out, args.config, args.ends_with_samples, record)
    except ValueError as error:
        print(f"clocking: error: {error}", file=sys.stderr)
        return 1
    print(text)
    if failed:
        print(f"clocking: {len(failed)} of {len(record['tasks'])} runs failed", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    args = parser().parse_args(argv)
    if args.command == "start":
        return start_post(args)
    if args.command == "table":
        return table_only(args)
    return run_all(args)


if __name__ == "__main__":
    sys.exit(main())
