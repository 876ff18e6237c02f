"""Share of each device group in the held channel offsets of one mismatch sample."""

import argparse
import math
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, ngspice, post

# kit devices that take mm_ok
KIT_DEVICES = {
    "npn13g2", "npn13g2l", "npn13g2v", "pnpmpa",
    "cap_cmim", "cap_rfcmim",
    "rppd", "rsil", "rhigh",
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
}

GROUPS = {
    "clock": "clock buffer",
    "bias": "bias mirror",
    "gm": "Gm stage",
    "quad": "steering quad",
    "reset": "reset followers",
    "mim": "hold MIM units",
    "follower": "output followers",
    "load": "sub-ADC loads",
}

SUBCKT_GROUPS = {
    "clock_buffer": "clock",
    "bias_mirror": "bias",
    "gm_stage": "gm",
    "steer_quad": "quad",
    "output_buffer": "follower",
    "subadc": "load",
}

# reset_hold holds two groups, told apart by device
DEVICE_GROUPS = {
    ("reset_hold", "npn13g2"): "reset",
    ("reset_hold", "cap_cmim"): "mim",
}

VARIANTS = ["all"] + list(GROUPS) + ["none"]

PLACES = {
    "hold": ["v(xdut.h{m}p)-v(xdut.h{m}n)"],
    "pin": ["v(out{m}p)-v(out{m}n)"],
    "adc": ["v(adc{m}p)-v(adc{m}n)"],
}

# The kit skips the random draw of a device whose mismatch is off, which moves every later
# device onto another draw. The patched copy keeps the draw and scales it by 1e-12 instead.
_SWITCHED_DRAW = re.compile(r"\b(a?gauss)\(([^,()]+),\s*([^,]+?),\s*\(mm_ok != 1 \? 0 : 1\)\)")


class DeckError(ValueError):
    pass


# Netlist editing

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def kit_instances(lines):
    """(line index, enclosing subckt, instance name, device) of every kit device instance."""
    subckt = ""
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise DeckError(f"line {index + 1}: .subckt without a name")
            subckt = words[1].lower()
        elif head == ".ends":
            subckt = ""
        elif head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                raise DeckError(f"line {index + 1}: instance {words[0]} names no subcircuit")
            device = nodes[-1].lower()
            if device in KIT_DEVICES:
                found.append((index, subckt, words[0], device))
    return found


def device_group(subckt, device):
    if (subckt, device) in DEVICE_GROUPS:
        return DEVICE_GROUPS[(subckt, device)]
    if subckt in SUBCKT_GROUPS:
        return SUBCKT_GROUPS[subckt]
    where = f"subcircuit {subckt}" if subckt else "the top level"
    raise DeckError(f"a {device} in {where} belongs to no group")


def switch_off(line):
    if re.search(r"\bmm_ok\s*=", line, re.IGNORECASE):
        return re.sub(r"\bmm_ok\s*=\s*\S+", "mm_ok=0", line, flags=re.IGNORECASE)
    return line.rstrip() + " mm_ok=0"


def inline_includes(text, folder):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            path = Path(folder) / words[1]
            if not path.is_file():
                raise DeckError(f"{path} is missing")
            lines.extend(path.read_text().splitlines())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def control_block(tran):
    vectors = {}
    for place, patterns in PLACES.items():
        vectors[place] = ["v(inp)-v(inn)"] + [patterns[0].format(m=m) for m in range(measure.CHANNELS)]
    nodes = ["v(inp)", "v(inn)"]
    for m in range(measure.CHANNELS):
        nodes += [f"v(xdut.h{m}p)", f"v(xdut.h{m}n)", f"v(out{m}p)", f"v(out{m}n)", f"v(adc{m}p)", f"v(adc{m}n)"]
    lines = [".control", "save " + " ".join(nodes), tran]
    lines += [f"wrdata {place}.txt " + " ".join(vectors[place]) for place in PLACES]
    lines.append(".endc")
    return lines


def edit_deck(text, keep, models):
    """Deck with the input at zero, mismatch off outside the kept groups and the patched models."""
    unknown = set(keep) - set(GROUPS)
    if unknown:
        raise DeckError(f"unknown groups {sorted(unknown)}")
    lines = logical_lines(text)

    # kit models
    libraries = [i for i, line in enumerate(lines) if line.lower().startswith(".lib ")]
    if not any("_mismatch" in lines[i] for i in libraries):
        raise DeckError("the deck loads no _mismatch kit section, so it is no mismatch sample")
    kit_folders = set()
    for i in libraries:
        words = lines[i].split()
        if len(words) != 3:
            raise DeckError(f"line {i + 1}: unexpected .lib line '{lines[i]}'")
        kit_folders.add(Path(words[1]).parent)
        lines[i] = f".lib {Path(models) / Path(words[1]).name} {words[2]}"

    # An .include from the kit's own folder makes ngspice resolve the libraries' nested
    # includes there too, so such includes are moved to the copy as well.
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and Path(words[1]).parent in kit_folders:
            lines[i] = f".include {Path(models) / Path(words[1]).name}"

    # input off
    found = 0
    for i, line in enumerate(lines):
        if line.lower().startswith(".param") and re.search(r"\bvpin\s*=", line):
            lines[i] = re.sub(r"\bvpin\s*=\s*\S+", "vpin=0", line)
            found += 1
    if found != 1:
        raise DeckError(f"expected one .param line with vpin, found {found}")

    # control block, keeping the run's own tran line
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DeckError("expected exactly one .control block")
    trans = [line for line in lines[starts[0]:ends[0]] if line.split() and line.split()[0].lower() == "tran"]
    if len(trans) != 1:
        raise DeckError("the .control block holds no single tran line")
    lines[starts[0]:ends[0] + 1] = control_block(trans[0].strip())

    # mismatch off outside the kept groups
    instances = kit_instances(lines)
    if not instances:
        raise DeckError("the deck holds no kit device")
    for index, subckt, _, device in instances:
        if device_group(subckt, device) not in keep:
            lines[index] = switch_off(lines[index])
    return "\n".join(lines) + "\n"


def patch_models(source, target):
    source, target = Path(source), Path(target)
    if not source.is_dir():
        raise DeckError(f"kit model folder {source} is missing")
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(source, target)
    patched = 0
    for path in target.glob("*_mismatch.lib"):
        text = path.read_text(encoding="latin-1")
        text, count = _SWITCHED_DRAW.subn(lambda m: f"{m[1]}({m[2]}, ({m[3]})*(mm_ok != 1 ? 1e-12 : 1), 1)", text)
        if "mm_ok != 1 ? 0" in text:
            raise DeckError(f"{path.name}: a switched draw was left unpatched")
        path.write_text(text, encoding="latin-1")
        patched += count
    if patched == 0:
        raise DeckError(f"no switched draw found under {source}")
    return patched


# Draw check

def draw_deck(deck):
    """The deck with its control block replaced by a listing of every HBT's drawn area."""
    lines = deck.splitlines()
    start = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
    end = next(i for i, line in enumerate(lines) if line.strip().lower() == ".endc")
    lines[start:end + 1] = [".control", "show q : area", "quit", ".endc"]
    return "\n".join(lines) + "\n"


def read_areas(text):
    """(device, area) pairs in the order of the tables that ngspice's show prints."""
    areas = []
    devices = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["device"]:
            devices = words[1:]
        elif words[:1] == ["area"]:
            if devices is None or len(words) - 1 != len(devices):
                raise DeckError("an area row does not match its device row")
            areas += list(zip(devices, (float(word) for word in words[1:])))
            devices = None
    if not areas:
        raise DeckError("ngspice listed no HBT area")
    return areas


def check_draws(reference, variant, name):
    """Each HBT keeps its own draw or is nominal, so no draw moved to another device."""
    # show cuts names to 21 characters, so devices are matched by position
    if [device for device, _ in reference] != [device for device, _ in variant]:
        raise DeckError(f"{name}: the HBTs differ from the all-groups run")
    moved = [device for (device, drawn), (_, area) in zip(reference, variant)
             if not (math.isclose(area, drawn, rel_tol=1e-5) or math.isclose(area, 1.0, rel_tol=1e-9))]
    if moved:
        raise DeckError(f"{name}: {len(moved)} HBTs took another draw, for example {moved[0]}")
    return sum(math.isclose(area, 1.0, rel_tol=1e-9) for _, area in variant)


# Runs

def run_variant(folder, spiceinit, deck="deck.sp", log_name="log.txt"):
    shutil.copy(spiceinit, folder / ".spiceinit")
    return ngspice.run(folder, deck, log_name)


def held_offsets(folder, t0, read, samples):
    """Mean held value of each channel in mV, per place."""
    offsets = {}
    for place in PLACES:
        record = measure.read_record(Path(folder) / f"{place}.txt")
        values, _ = measure.sample_channels(record, t0, read, samples)
        offsets[place] = values.mean(axis=1) * 1e3
    return offsets


def sample_spread(folder):
    text = (Path(folder) / "post.log").read_text() if (Path(folder) / "post.log").is_file() else ""
    match = re.search(r"^offset_spread_mv\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise DeckError(f"{folder}: post.log has no offset_spread_mv")
    return float(match[1])


def choose_samples(runs, wanted):
    folders = {int(p.name.rsplit("_", 1)[1]): p for p in Path(runs).glob("tt_sample_*")}
    if not folders:
        raise DeckError(f"no tt_sample_* run under {runs}")
    chosen = []
    for item in wanted:
        if item == "worst":
            spreads = {n: sample_spread(p) for n, p in folders.items()}
            chosen.append(max(spreads, key=spreads.get))
        elif int(item) in folders:
            chosen.append(int(item))
        else:
            raise DeckError(f"sample {item} is not under {runs}")
    return [(n, folders[n]) for n in dict.fromkeys(chosen)]


# Table

def spread(values):
    return float(np.max(values) - np.min(values))


def table(sample, spread_mv, results):
    label = {"all": "all groups", "none": "no group", **GROUPS}
    rows = [
        f"sample {sample}, offset_spread_mv {spread_mv:.2f} with input; held offsets with no input, mV",
        f"{'mismatch on':<18}" + "".join(f"{'hold ' + str(m):>8}" for m in range(4)) + f"{'spread':>8}"
        + "".join(f"{'pin ' + str(m):>8}" for m in range(4)) + f"{'spread':>8}",
    ]

    def row(name, hold, pin):
        return f"{name:<18}" + "".join(f"{v:8.2f}" for v in hold) + f"{spread(hold):8.2f}" \
            + "".join(f"{v:8.2f}" for v in pin) + f"{spread(pin):8.2f}"

    for variant in VARIANTS:
        rows.append(row(label[variant], results[variant]["hold"], results[variant]["pin"]))

    # each group's share above the no-group run, and their sum against the whole
    base = results["none"]
    shares = {place: sum(results[g][place] - base[place] for g in GROUPS) for place in ("hold", "pin")}
    whole = {place: results["all"][place] - base[place] for place in ("hold", "pin")}
    rows.append(row("sum of shares", shares["hold"], shares["pin"]))
    rows.append(row("all less none", whole["hold"], whole["pin"]))
    rows.append(row("residual", shares["hold"] - whole["hold"], shares["pin"] - whole["pin"]))
    return rows


# Command line

def parser():
    main = argparse.ArgumentParser(prog="python3 -m disquad.offsets", allow_abbrev=False)
    main.add_argument("--runs", required=True, help="signoff sim output folder of the mismatch bench")
    main.add_argument("--sample", action="append", required=True, help="sample number, or 'worst'")
    main.add_argument("--out", required=True, help="work folder")
    main.add_argument("--models", help="kit ngspice model folder (default under $PDK_ROOT)")
    main.add_argument("--kit-draws", action="store_true",
                      help="use the kit's models unpatched, where a device switched off skips its draw")
    main.add_argument("--jobs", type=int, default=2)
    return main


def main(argv=None):
    args = parser().parse_args(argv)
    runs = Path(args.runs)
    out = Path(args.out)
    try:
        models = Path(args.models or Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models")
        spiceinit = runs / "spice" / ".spiceinit"
        if not spiceinit.is_file():
            raise DeckError(f"{spiceinit} is missing")
        if args.kit_draws:
            used = models
        else:
            patched = patch_models(models, out / "models")
            used = (out / "models").resolve()
            print(f"patched {patched} switched draws in a copy of {models}")

        t0, read_delay, reads = post.bench_timing("mismatch")
        chosen = choose_samples(runs / "spec" / "mismatch", args.sample)
        folders = []
        for number, sample in chosen:
            text = inline_includes((sample / "run.sp").read_text(), sample)
            for variant in VARIANTS:
                keep = set(GROUPS) if variant == "all" else set() if variant == "none" else {variant}
                folder = out / f"sample_{number}" / variant
                folder.mkdir(parents=True, exist_ok=True)
                deck = edit_deck(text, keep, used)
                (folder / "deck.sp").write_text(deck)
                (folder / "draws.sp").write_text(draw_deck(deck))
                folders.append(folder)

        # draw check first, it only parses
        with ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
            logs = list(pool.map(lambda folder: run_variant(folder, spiceinit, "draws.sp", "draws.txt"), folders))
        areas = {folder: read_areas(log.read_text()) for folder, log in zip(folders, logs)}
        for folder in folders:
            nominal = check_draws(areas[folder.parent / "all"], areas[folder], f"{folder.parent.name}/{folder.name}")
            print(f"{folder.parent.name}/{folder.name}: {len(areas[folder])} HBTs keep their draws, {nominal} nominal")

        with ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
            list(pool.map(lambda folder: run_variant(folder, spiceinit), folders))

        lines = []
        for number, sample in chosen:
            results = {v: held_offsets(out / f"sample_{number}" / v, t0, read_delay, reads) for v in VARIANTS}
            lines += table(number, sample_spread(sample), results) + [""]
    except (DeckError, ngspice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"offsets: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    (out / "table.txt").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
