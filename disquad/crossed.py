"""Block testbenches and the whole-circuit demux and stress benches at crossed corners."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ngspice

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "blocks"
KIT = "ihp-sg13g2"
TYPICAL_INCLUDE = "kit_tt.inc"
PROCESSES = {"tt", "ss", "ff", "sf", "fs"}
PASSIVE_CORNERS = {"typ", "bcs", "wcs"}
WHOLE_BENCHES = ("demux", "stress")

# ngspice prints meas, print and echo results as "name = value" from the first column
FIGURE_LINE = re.compile(r"^([a-z_0-9]+) += *(\S*)")
WORST_DEVICE = re.compile(r"worst (\S+) (.+?) = (\S+) V")

BLOCK_MINUTES = 20
WHOLE_MINUTES = 30


class CrossedError(Exception):
    pass


# Configuration

def read_config(path, seen=None, root=ROOT):
    """Corners, rows, benches and kit of a configuration and the files it includes, each corner marked by its file.

    Includes are found from root, the project's folder.
    """
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise CrossedError(f"{path} includes itself")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossedError(f"{path}: {error}") from None

    config = {"kit": None, "corners": [], "rows": {}, "benches": {}}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = read_config(Path(root) / include, seen, root)
        config["kit"] = config["kit"] or inner["kit"]
        config["corners"] += inner["corners"]
        config["rows"].update(inner["rows"])
        config["benches"].update(inner["benches"])

    config["kit"] = data.get("kit", config["kit"])
    for corner in data.get("corner", []):
        config["corners"].append({**corner, "file": path})
    for row in data.get("spec", []):
        config["rows"][row["name"]] = row
    for bench in data.get("bench", []):
        config["benches"][bench["name"]] = bench

    names = [corner["name"] for corner in config["corners"]]
    if len(set(names)) != len(names):
        raise CrossedError(f"{path}: a corner name appears twice")
    return config


def check_corner(corner):
    name = corner.get("name", "?")
    if corner.get("process") not in PROCESSES:
        raise CrossedError(f"corner {name}: process '{corner.get('process')}' is not one of {sorted(PROCESSES)}")
    for key in ("res", "cap", "hbt"):
        if corner.get(key, "typ") not in PASSIVE_CORNERS:
            raise CrossedError(f"corner {name}: {key} '{corner[key]}' is not one of {sorted(PASSIVE_CORNERS)}")
    for key in ("vdd", "temp"):
        if not isinstance(corner.get(key), (int, float)):
            raise CrossedError(f"corner {name}: {key} is missing or not a number")
    if corner.get("params") or corner.get("lib"):
        raise CrossedError(f"corner {name}: params and lib are not carried into the block testbenches")


def check_config(config):
    if config["kit"] != KIT:
        raise CrossedError(f"kit '{config['kit']}', where the block testbenches need {KIT}")
    for corner in config["corners"]:
        check_corner(corner)
    if "tt" not in [corner["name"] for corner in config["corners"]]:
        raise CrossedError("no tt corner to compare against")


def describe(corner):
    return (f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C, res {corner.get('res', 'typ')}, "
            f"cap {corner.get('cap', 'typ')}, hbt {corner.get('hbt', 'typ')}")


# Block testbench decks

def kit_include(template, corner):
    """The typical kit include with this corner's sections, temperature and supply."""
    edits = [
        (r"\bmos_tt\b", f"mos_{corner['process']}"),
        (r"\bres_typ\b", f"res_{corner.get('res', 'typ')}"),
        (r"\bcap_typ\b", f"cap_{corner.get('cap', 'typ')}"),
        (r"\bhbt_typ\b", f"hbt_{corner.get('hbt', 'typ')}"),
        (r"^\.temp +\S+$", f".temp {corner['temp']}"),
        (r"^\.param vdd=\S+$", f".param vdd={corner['vdd']}"),
    ]
    lines = template.splitlines()
    text = "\n".join([f"* IHP SG13G2 models at {corner['name']}: {describe(corner)}"] + lines[1:]) + "\n"
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise CrossedError(f"{TYPICAL_INCLUDE}: '{pattern}' matches {count} times, expected once")
    return text


def block_deck(text, include, source_folder):
    """A block testbench that takes its models from include, with every other include made absolute."""
    text, count = re.subn(rf"^\.include +{re.escape(TYPICAL_INCLUDE)} *$", f".include {include}", text,
                          flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise CrossedError(f"the deck includes {TYPICAL_INCLUDE} {count} times, expected once")

    def absolute(match):
        target = Path(match[2])
        if not target.is_absolute():
            target = (source_folder / target).resolve()
        if not target.is_file():
            raise CrossedError(f"included file {target} is missing")
        return f"{match[1]}{target}"

    return re.sub(r"^(\.include +)(\S+)", absolute, text, flags=re.MULTILINE | re.IGNORECASE)


# Logs

def read_figures(text, source):
    """Every printed figure, by name, in the order printed."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise CrossedError(f"{source}: unparsed figure line '{line.strip()}'") from None
        figures.setdefault(match[1], []).append(value)
    if not figures:
        raise CrossedError(f"{source}: no figures printed")
    return figures


def check_printed(figures, names, source):
    missing = sorted(set(names) - set(figures))
    if missing:
        raise CrossedError(f"{source}: {', '.join(missing)} not printed")


# Runs

def run_block(name, corner, out, spiceinit):
    folder = out / corner["name"] / "blocks" / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    include = folder / "kit.inc"
    include.write_text(kit_include((BLOCKS / TYPICAL_INCLUDE).read_text(), corner))
    deck = folder / f"{name}.sp"
    deck.write_text(block_deck((BLOCKS / f"{name}.sp").read_text(), include, BLOCKS))

    # one thread a run, since other work shares the cores
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "set num_threads=1\n")
    start = time.monotonic()
    try:
        log = ngspice.run(folder, deck.name, "log.txt", environment={"PDK": KIT}, minutes=BLOCK_MINUTES)
    except ngspice.SimulationError as error:
        raise CrossedError(f"{name} at {corner['name']}: {error}") from None
    figures = read_figures(log.read_text(), log)
    check_printed(figures, [item for bench, _, entries in BLOCK_ROWS if bench == name
                            for _, entry in entries for item in entry["names"]], f"{name} at {corner['name']}")
    return {"figures": figures, "seconds": time.monotonic() - start}


MISSED_ROW = re.compile(r"^row (\w+), missed\b", re.MULTILINE)


def run_whole(bench, corner, out, config_path, signoff):
    folder = out / f"{corner['name']}_{bench}"
    log_path = out / "logs" / f"{corner['name']}_{bench}.txt"
    command = [signoff, "sim", str(config_path), bench, "--corner", corner["name"], "--out", str(folder), "-j", "1"]
    start = time.monotonic()
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=WHOLE_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise CrossedError(f"{bench} at {corner['name']}: signoff sim ran past {WHOLE_MINUTES} minutes") from None

    # signoff sim exits 1 on a missed row, which is a result, and any other failure is a failed run
    if result.returncode not in (0, 1):
        raise CrossedError(f"{bench} at {corner['name']}: signoff sim exit {result.returncode}, see {log_path}")
    runs = sorted((folder / "spec" / bench).glob("*/"))
    if len(runs) != 1:
        raise CrossedError(f"{bench} at {corner['name']}: {len(runs)} run folders under {folder}/spec/{bench}")
    run = runs[0]

    # the stress deck prints nothing itself and leaves its figures to the post script
    logs = {}
    for log_name in ("run.log", "post.log"):
        if not (run / log_name).is_file():
            raise CrossedError(f"{bench} at {corner['name']}: {run / log_name} is missing")
        logs[log_name] = (run / log_name).read_text()
    figures = {}
    for log_name in ("post.log",) if bench == "stress" else ("run.log", "post.log"):
        for name, values in read_figures(logs[log_name], run / log_name).items():
            figures.setdefault(name, []).extend(values)
    check_printed(figures, [name for _, row_bench, name, _ in WHOLE_ROWS if row_bench == bench],
                  f"{bench} at {corner['name']}")
    worst = WORST_DEVICE.search(logs["post.log"]) if bench == "stress" else None

    return {"figures": figures, "log": log_path.read_text(), "exit": result.returncode,
            "seconds": time.monotonic() - start,
            "worst": f"{worst[1]} {worst[2]} = {worst[3]} V" if worst else ""}


def judge(log_text, limits, corner):
    """Rows that signoff sim reported as missed, and those of them that bind at this corner."""
    missed = set(MISSED_ROW.findall(log_text))
    for name in missed:
        if name not in limits:
            raise CrossedError(f"row {name} is not in the configuration")
    binding = [name for name in sorted(missed) if corner in limits[name].get("corners", [corner])]
    other = [f"{name} (a {'/'.join(limits[name]['corners'])} row)" for name in sorted(missed) if name not in binding]
    return sorted(missed), binding + other


# Table

FAILED = "failed"


def figure(*names, scale=1.0, places=3, index=-1, decibels_over=None, below_vdd=False):
    return {"names": names, "scale": scale, "places": places, "index": index,
            "decibels_over": decibels_over, "below_vdd": below_vdd}


# The core bench holds a 100 mV differential DC input.
BLOCK_ROWS = [
    ("bias_mirror_tb", "bias mirror", [
        ("VICM (V)", figure("vicm")),
        ("VS (V)", figure("vs")),
        ("VRB (V)", figure("vrb")),
        ("VCC - VRB (V)", figure("vrb", below_vdd=True)),
        ("VBN (V)", figure("vbn")),
        ("VBT (V)", figure("vbt")),
        ("VCKCM (V)", figure("vckcm")),
        ("HBT unit sink (mA)", figure("iunit_hbt", scale=1e3)),
        ("NMOS unit sink (mA)", figure("iunit_nmos", scale=1e3)),
        ("bias current (mA)", figure("ibias", scale=1e3, places=2)),
    ]),
    ("gm_stage_tb", "Gm stage", [
        ("output current slope (mA/V)", figure("gm_ms", places=2)),
        ("sink current each (mA)", figure("sink_ma_each")),
        ("full-scale current (mA)", figure("peak_ma")),
        ("compression (%)", figure("compression_pct", places=2)),
        ("sink Vds at full scale (V)", figure("sink_vds_trough")),
        ("pair Vbc at full scale (V)", figure("gm_vbc_max")),
    ]),
    ("clock_buffer_tb", "clock buffer", [
        ("steering amplitude (V)", figure("s0_amp", "s1_amp", "s2_amp", "s3_amp")),
        ("steering mean (V)", figure("s0_cm", "s1_cm", "s2_cm", "s3_cm")),
        ("reset amplitude (V)", figure("r0_amp", "r1_amp", "r2_amp", "r3_amp")),
        ("reset mean (V)", figure("r0_cm", "r1_cm", "r2_cm", "r3_cm")),
        ("crossing slope (mV/ps)", figure("cross01_slope_mv_per_ps", places=1)),
        ("steering delay (ps)", figure("delay_steer_i_ps", "delay_steer_q_ps", places=1)),
        ("reset delay (ps)", figure("delay_reset_i_ps", "delay_reset_q_ps", places=1)),
        ("hold swing (V)", figure("h0p_swing", "h1p_swing", "h2p_swing", "h3p_swing")),
        ("steering Vbc, forward (V)", figure("vbc_steer")),
        ("reset Vbc, forward (V)", figure("vbc_reset")),
        ("steering Vce, largest (V)", figure("vce_steer")),
        ("supply (mA)", figure("supply_ma", places=1)),
    ]),
    ("core_tb", "core", [
        ("hold gain (dB)", figure("held0", "held1", "held2", "held3", places=2, decibels_over=0.1)),
        ("reset top h0p (V)", figure("reset_top")),
        ("held level h0p (V)", figure("held_level")),
        ("XP mean (V)", figure("xp_mean")),
        ("supply (mA)", figure("core_ma", scale=-1e3, places=2)),
    ]),
    ("output_buffer_tb", "output buffer", [
        ("supply (mA)", figure("icc", scale=1e3)),
        ("level shift (V)", figure("dc_shift")),
        ("settling tau (ps)", figure("tau_ps", places=2)),
        ("step settled at the read", figure("k_step", places=4)),
        ("read gain", figure("k_read", "k_read2", places=4)),
        ("pin high (V)", figure("pin_max")),
        ("pin low (V)", figure("pin_min")),
        ("follower Vce, largest (V)", figure("vce_max")),
        ("follower Vce, clocks stopped (V)", figure("vce_stop")),
        ("input capacitance (fF)", figure("cin_ff", places=1)),
    ]),
]


def block_cells(results, corners):
    """Table rows of the block figures, one value or range per corner."""
    rows = []
    for bench, title, entries in BLOCK_ROWS:
        rows.append((title, None))
        for label, entry in entries:
            values = {}
            for corner in corners:
                result = results.get((bench, corner["name"]))
                values[corner["name"]] = block_value(entry, result["figures"], corner) if result else FAILED
            rows.append((label, values))
    return rows


def pick(figures, name, index=-1):
    if name not in figures:
        raise CrossedError(f"figure {name} was not printed")
    return figures[name][index]


def block_value(entry, figures, corner):
    values = [pick(figures, name, entry["index"]) * entry["scale"] for name in entry["names"]]
    if entry["decibels_over"]:
        if min(values) <= 0:
            raise CrossedError(f"{entry['names']} not positive, so no gain in dB")
        values = [20 * math.log10(value / entry["decibels_over"]) for value in values]
    if entry["below_vdd"]:
        values = [corner["vdd"] - value for value in values]
    return (min(values), max(values), entry["places"])


WHOLE_ROWS = [
    ("SNDR (dB), at least 30", "demux", "sndr_db", 1),
    ("gain (dB), -6 to 0", "demux", "gain_db", 2),
    ("power (mW), tt at most 240", "demux", "power_mw", 1),
    ("output common mode (V)", "demux", "output_cm_v", 3),
    ("VICM (V)", "demux", "vicm_v", 3),
    ("VS (V)", "demux", "vs_v", 3),
    ("VRB (V)", "demux", "vrb_v", 3),
    ("gain spread (dB)", "demux", "spread_gain_db", 4),
    ("instant spread (ps)", "demux", "spread_instant_ps", 4),
    ("stress margin at 2.625 V (V), at least 0", "stress", "stress_margin_v", 3),
    ("output peak at 2.625 V (V), at most 1.32", "stress", "output_peak_v", 3),
]


def whole_cells(results, corners):
    rows = [("whole circuit, extracted core", None)]
    for label, bench, name, places in WHOLE_ROWS:
        values = {}
        for corner in corners:
            result = results.get((bench, corner["name"]))
            items = result["figures"][name] if result else None
            values[corner["name"]] = (min(items), max(items), places) if items else FAILED
        rows.append((label, values))
    missed = {}
    for corner in corners:
        runs = [results.get((bench, corner["name"])) for bench in WHOLE_BENCHES]
        names = [name for result in runs if result for name in result["missed_rows"]]
        missed[corner["name"]] = ", ".join(names + [FAILED] * (None in runs)) or "none"
    rows.append(("rows missed", missed))
    return rows


def cell_text(value):
    if isinstance(value, str):
        return value
    low, high, places = value
    if round(low, places) == round(high, places):
        return f"{low:.{places}f}"
    return f"{low:.{places}f}..{high:.{places}f}"


def outside(value, reference):
    """A crossing value beyond the range that the locked corners span."""
    if isinstance(value, str) or not reference:
        return False
    low = min(item[0] for item in reference)
    high = max(item[1] for item in reference)
    places = value[2]
    return round(value[0], places) < round(low, places) or round(value[1], places) > round(high, places)


def format_table(rows, corners, codes, locked):
    label_width = max(len(label) for label, _ in rows) + 2
    texts = {}
    for number, (label, values) in enumerate(rows):
        if values is None:
            continue
        reference = [values[other["name"]] for other in locked]
        for corner in corners:
            text = cell_text(values[corner["name"]])
            if corner not in locked and outside(values[corner["name"]], reference):
                text += "*"
            texts[(number, corner["name"])] = text
    widths = {corner["name"]: max([len(codes[corner["name"]])]
                                  + [len(text) for (_, name), text in texts.items() if name == corner["name"]])
              for corner in corners}
    lines = [" " * label_width + "  ".join(f"{codes[c['name']]:>{widths[c['name']]}}" for c in corners)]
    for number, (label, values) in enumerate(rows):
        if values is None:
            lines.append(label)
            continue
        lines.append(f"  {label:<{label_width - 2}}"
                     + "  ".join(f"{texts[(number, c['name'])]:>{widths[c['name']]}}" for c in corners))
    return lines


def commit_line():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "commit unknown"
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def write_table(out, config_path, config, results, failures=None):
    corners = config["corners"]
    locked = [corner for corner in corners if corner["file"].resolve() != config_path]
    crossed = [corner for corner in corners if corner not in locked]
    typical = [corner for corner in locked if corner["name"] == "tt"]
    if not typical or not crossed:
        raise CrossedError("the configuration needs a tt corner and at least one crossed corner")
    codes = {corner["name"]: corner["name"] for corner in locked}
    codes.update({corner["name"]: f"X{number}" for number, corner in enumerate(crossed, 1)})

    rows = block_cells(results, corners) + [("", None)] + whole_cells(results, corners)
    shown = config_path.relative_to(ROOT) if config_path.is_relative_to(ROOT) else config_path
    lines = [f"Crossed corners, {commit_line()}, from make crossed ({shown})", ""]
    for corner in crossed:
        lines.append(f"  X{crossed.index(corner) + 1:<3} {corner['name']:<26} {describe(corner)}")
    for corner in locked:
        lines.append(f"  {'':4} {corner['name']:<26} {describe(corner)} (locked)")
    lines += ["", "Crossed corners against tt. * marks a value outside the range of the five locked corners.",
              "Ranges are lowest..highest over channels or lines. The clock buffer and core testbenches",
              "take VICM, VS and VRB from ideal sources at their tt values, and the output buffer testbench",
              "resets its hold node to VCC - 0.45 V, so in those three only the devices follow the corner.",
              "The stress bench always runs at 2.625 V.", ""]
    lines += format_table(rows, typical + crossed, codes, locked)
    lines += ["", "Locked corners, the same figures", ""]
    lines += format_table(rows, locked, codes, locked)

    worst = []
    for corner in crossed + locked:
        result = results.get(("stress", corner["name"]))
        device = (result["worst"] or "not named") if result else FAILED
        label = codes[corner["name"]] if corner in locked else f"{codes[corner['name']]:<4} {corner['name']}"
        worst.append(f"  {label:<31} {device}")
    lines += ["", "Device with the smallest rated-voltage margin (stress bench, 2.625 V)", ""] + worst
    if failures:
        lines += ["", "Runs that failed, whose cells read 'failed'", ""]
        lines += [f"  {message.replace(str(ROOT) + '/', '')}" for message in failures.values()]
    text = "\n".join(lines) + "\n"
    (out / "table.txt").write_text(text)

    with open(out / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "bench", "figure", "index", "value"])
        for (bench, name), result in sorted(results.items(), key=lambda item: (item[0][1], item[0][0])):
            for figure_name, values in result["figures"].items():
                for index, value in enumerate(values):
                    writer.writerow([name, bench, figure_name, index, f"{value:.6g}"])
    return text


# Command line

def parser():
    main = argparse.ArgumentParser(prog="python3 -m disquad.crossed", allow_abbrev=False)
    main.add_argument("--config", required=True, help="configuration that includes signoff/disquad.toml")
    main.add_argument("--out", required=True, help="work folder")
    main.add_argument("--jobs", type=int, default=3, help="simulations at a time")
    main.add_argument("--signoff", default="signoff")
    return main


def main(argv=None):
    args = parser().parse_args(argv)
    out = Path(args.out).resolve()
    config_path = Path(args.config).resolve()
    try:
        config = read_config(config_path)
        check_config(config)
        spiceinit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT / "libs.tech/ngspice/.spiceinit"
        if not spiceinit.is_file():
            raise CrossedError(f"{spiceinit} is missing, so PDK_ROOT does not hold the kit")
        for tool in ("ngspice", args.signoff):
            if shutil.which(tool) is None:
                raise CrossedError(f"{tool} is not on PATH")
        benches = sorted(path.stem for path in BLOCKS.glob("*_tb.sp"))
        missing = [bench for bench, _, _ in BLOCK_ROWS if bench not in benches]
        if missing:
            raise CrossedError(f"block testbenches missing: {', '.join(missing)}")

        if out.exists():
            shutil.rmtree(out)
        (out / "logs").mkdir(parents=True)

        # whole-circuit runs first, as they are the longest
        tasks = [(bench, corner) for corner in config["corners"] for bench in WHOLE_BENCHES]
        tasks += [(bench, corner) for corner in config["corners"] for bench in benches]

        def run(task):
            bench, corner = task
            try:
                if bench in WHOLE_BENCHES:
                    result = run_whole(bench, corner, out, config_path, args.signoff)
                else:
                    result = run_block(bench, corner, out, spiceinit)
            except CrossedError as error:
                return task, None, str(error)
            print(f"{bench} at {corner['name']}: {result['seconds']:.0f} s", flush=True)
            return task, result, None

        with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 3))) as pool:
            outcomes = list(pool.map(run, tasks))
    except CrossedError as error:
        print(f"crossed: error: {error}", file=sys.stderr)
        return 1

    failures = {}
    results = {}
    for (bench, corner), result, message in outcomes:
        key = (bench, corner["name"])
        if message:
            failures[key] = message
            continue
        if bench in WHOLE_BENCHES:
            missed, shown = judge(result["log"], config["rows"], corner["name"])
            if bool(missed) != (result["exit"] == 1):
                failures[key] = (f"{bench} at {corner['name']}: signoff sim exit {result['exit']}, "
                                 f"rows missed here: {', '.join(missed) or 'none'}")
                continue
            result["missed_rows"] = shown
        results[key] = result

    try:
        print(write_table(out, config_path, config, results, failures))
    except CrossedError as error:
        print(f"crossed: error: {error}", file=sys.stderr)
        return 1
    if failures:
        for message in failures.values():
            print(f"crossed: error: {message}", file=sys.stderr)
        print(f"crossed: {len(failures)} of {len(tasks)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
