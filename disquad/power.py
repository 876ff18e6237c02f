"""Supply power of each block in the whole circuit, checked against the demux bench's power_mw."""

import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .characteristics import CharacteristicsError, figure_lines, run_view
from .crossed import commit_line

ROOT = Path(__file__).resolve().parent.parent
MACRO = ROOT / "spice" / "disquad.sp"
DECK = ROOT / "benches" / "power" / "power.sp"
CIRCUIT = ROOT / "benches" / "circuit.inc"
FIXTURE = ROOT / "benches" / "fixture.inc"
DEMUX = ROOT / "benches" / "demux.sp"

# block, figure printed by the deck, its supply net there and the instances on that net
BLOCKS = [
    ("bias mirror", "power_bias_mirror_mw", "vcc_bias", r"xbias"),
    ("clock buffer", "power_clock_buffer_mw", "vcc_clock", r"xclock"),
    ("core", "power_core_mw", "vcc_core", r"xcore"),
    ("output followers (8)", "power_output_followers_mw", "vcc_out", r"xout[0-3][pn]"),
]
MACRO_SUBCKT = "disquad"
DECK_SUBCKT = "disquad_blocks"
MACRO_SUPPLY = "vcc"
SUPPLY = "<supply>"
TOLERANCE = 1e-3
MINUTES = 30


class PowerError(Exception):
    pass


# Netlists

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise PowerError(f"continuation with no line before it: '{stripped}'")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckt(text, name):
    """Ports and element lines of one subcircuit."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if ports is not None:
                raise PowerError(f"subcircuit {name} is defined twice")
            ports, inside = [word.lower() for word in words[2:]], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise PowerError(f"no subcircuit {name}")
    if inside:
        raise PowerError(f"subcircuit {name} has no .ends")
    return ports, body


def instances(text, name, supplies):
    """Every element of a subcircuit as name -> (cell or kind, nets with the supplies merged, parameters)."""
    _, body = subckt(text, name)
    found = {}
    for line in body:
        words = line.lower().split()
        element = words[0]
        if element[0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise PowerError(f"instance with no nets or cell: '{line}'")
            nets, cell = positional[:-1], positional[-1]
            parameters = [word for word in words[1:] if "=" in word]
        elif element[0] in "crl":
            if len(words) < 4:
                raise PowerError(f"element with fewer than two nets and a value: '{line}'")
            nets, cell, parameters = words[1:3], element[0], words[3:]
        else:
            raise PowerError(f"element '{line}' is neither an instance nor a wire load")
        if element in found:
            raise PowerError(f"{element} appears twice in {name}")
        found[element] = (cell, tuple(SUPPLY if net in supplies else net for net in nets), tuple(parameters))
    return found


def instance_differences(macro_text, deck_text):
    """Every way in which the deck's instances differ from the macro's, apart from the split supply."""
    supplies = {net for _, _, net, _ in BLOCKS}
    macro = instances(macro_text, MACRO_SUBCKT, {MACRO_SUPPLY})
    deck = instances(deck_text, DECK_SUBCKT, supplies)
    differences = [f"{name} is only in {MACRO.name}" for name in sorted(set(macro) - set(deck))]
    differences += [f"{name} is only in {DECK.name}" for name in sorted(set(deck) - set(macro))]
    for name in sorted(set(macro) & set(deck)):
        if macro[name] != deck[name]:
            differences.append(f"{name}: {' '.join(macro[name][1])} {macro[name][0]} in {MACRO.name}, "
                               f"{' '.join(deck[name][1])} {deck[name][0]} in {DECK.name}")

    # each block on its own supply
    deck_raw = instances(deck_text, DECK_SUBCKT, set())
    for _, _, net, pattern in BLOCKS:
        users = sorted(name for name, (_, nets, _) in deck_raw.items() if net in nets)
        expected = sorted(name for name in deck_raw if re.fullmatch(pattern, name))
        if not expected or users != expected:
            differences.append(f"{net} reaches {', '.join(users) or 'nothing'}, expected {', '.join(expected)}")

    macro_ports, _ = subckt(macro_text, MACRO_SUBCKT)
    deck_ports, _ = subckt(deck_text, DECK_SUBCKT)
    if [port for port in macro_ports if port != MACRO_SUPPLY] != [port for port in deck_ports if port not in supplies] \
            or sorted(set(deck_ports) & supplies) != sorted(supplies):
        differences.append(f"ports differ: {' '.join(macro_ports)} against {' '.join(deck_ports)}")
    return differences


def words_of(line):
    return " ".join(line.split())


def bench_differences(deck_text, circuit_text, fixture_text, demux_text):
    """Lines of the demux bench's circuit, fixture and analysis that the power deck lacks."""
    deck = {words_of(line) for line in logical_lines(deck_text)}
    split = re.compile(r"^(\.include \$ROOT/(spice/disquad\.sp|benches/circuit\.inc)|VCC |Xdut )", re.IGNORECASE)
    wanted = [line for text in (circuit_text, fixture_text) for line in logical_lines(text) if not split.match(line)]
    analysis = re.compile(r"^(\.param fin=|tran |meas tran supply_w )")
    demux_lines = [line for line in logical_lines(demux_text) if analysis.match(line)]
    if len(demux_lines) != 3:
        raise PowerError(f"{DEMUX.name}: expected its fin, tran and supply_w lines, found {len(demux_lines)}")
    window = re.search(r"from=\S+ to=\S+", demux_lines[2])
    missing = [line for line in wanted + demux_lines[:2] if words_of(line) not in deck]
    if not window or not all(window[0] in line for line in deck if re.match(r"meas tran \w+_w avg", line)):
        missing.append(f"the power window of {DEMUX.name}")
    return missing


# Runs

def read_run(folder, bench, corner, names):
    path = folder / "spec" / bench / corner / "run.log"
    if not path.is_file():
        raise PowerError(f"{path} is missing")
    try:
        printed = figure_lines(path.read_text(errors="replace"), path)
    except CharacteristicsError as error:
        raise PowerError(str(error)) from None
    figures = {}
    for name, value in printed:
        figures.setdefault(name, []).append(value)
    for name in names:
        if len(figures.get(name, [])) != 1:
            raise PowerError(f"{path}: {name} printed {len(figures.get(name, []))} times, expected once")
    return {name: figures[name][0] for name in names}


def check(blocks, reference):
    """Sum of the blocks and its relative difference from the demux bench's power_mw."""
    if reference <= 0:
        raise PowerError(f"demux power_mw is {reference}, not a power")
    total = sum(blocks.values())
    return total, (total - reference) / reference


def table(results, corners, view):
    lines = [f"Supply power per block in the whole circuit, demux bench conditions, 0.5625 to 1.5625 ns, "
             f"{view}, {commit_line()}, from python3 -m disquad.power", ""]
    lines.append("| Block | " + " | ".join(f"{corner} (mW)" for corner in corners) + " | share at "
                 f"{corners[0]} |")
    lines.append("|---|" + "---|" * (len(corners) + 1))
    first = results[corners[0]]
    for label, name, _, _ in BLOCKS:
        cells = [f"{results[corner]['blocks'][name]:.3f}" for corner in corners]
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {100 * first['blocks'][name] / first['total']:.1f} % |")
    lines.append("| sum | " + " | ".join(f"{results[corner]['total']:.3f}" for corner in corners) + " | |")
    lines.append("| demux power_mw | " + " | ".join(f"{results[corner]['reference']:.3f}" for corner in corners)
                 + " | |")
    lines.append("| sum less power_mw | " + " | ".join(
        f"{results[corner]['total'] - results[corner]['reference']:+.5f} ({100 * results[corner]['difference']:+.5f} %)"
        for corner in corners) + " | |")
    return "\n".join(lines) + "\n"


def parser():
    main = argparse.ArgumentParser(prog="python3 -m disquad.power", allow_abbrev=False)
    main.add_argument("--config", required=True, help="configuration that includes signoff/disquad.toml")
    main.add_argument("--out", required=True, help="work folder, emptied first")
    main.add_argument("--corners", default="tt", help="corners, with spaces or commas between them")
    main.add_argument("--schematic", action="store_true", help="the core and followers from their schematics")
    main.add_argument("--signoff", default="signoff")
    return main


def main(argv=None):
    args = parser().parse_args(argv)
    out = Path(args.out).resolve()
    corners = [corner for corner in re.split(r"[ ,]+", args.corners) if corner]
    try:
        if not corners:
            raise PowerError("no corner given")
        differences = instance_differences(MACRO.read_text(), DECK.read_text())
        differences += bench_differences(DECK.read_text(), CIRCUIT.read_text(), FIXTURE.read_text(), DEMUX.read_text())
        if differences:
            raise PowerError(f"{DECK.relative_to(ROOT)} no longer follows the macro or the demux bench: "
                             + "; ".join(differences))
        if shutil.which(args.signoff) is None:
            raise PowerError(f"{args.signoff} is not on PATH")

        # signoff sim exits 1 while the pending hold_window row is missed at tt, which is no failure here
        out.mkdir(parents=True, exist_ok=True)
        log_path = out.parent / f"{out.name}.log"
        command = [args.signoff, "sim", args.config, "power", "demux", "--corner", ",".join(corners),
                   "-j", "1", "--samples", "0", "--out", str(out)] + (["--schematic"] if args.schematic else [])
        start = time.monotonic()
        with open(log_path, "w") as log:
            try:
                result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                        timeout=MINUTES * 60 * len(corners))
            except subprocess.TimeoutExpired:
                raise PowerError(f"signoff sim ran past {MINUTES * len(corners)} minutes, see {log_path}") from None
        if result.returncode not in (0, 1):
            raise PowerError(f"signoff sim exit {result.returncode}, see {log_path}")

        results = {}
        for corner in corners:
            blocks = read_run(out, "power", corner, [name for _, name, _, _ in BLOCKS])
            reference = read_run(out, "demux", corner, ["power_mw"])["power_mw"]
            total, difference = check(blocks, reference)
            results[corner] = {"blocks": blocks, "total": total, "reference": reference, "difference": difference}
        try:
            view = run_view(out / "spec" / "power" / corners[0], {})
        except CharacteristicsError as error:
            raise PowerError(str(error)) from None
    except (PowerError, OSError) as error:
        print(f"power: error: {error}", file=sys.stderr)
        return 1

    text = table(results, corners, view)
    text += f"\nsignoff sim of the power and demux benches took {time.monotonic() - start:.0f} s.\n"
    (out.parent / "table.md").write_text(text)
    print(text, end="")
    missed = [corner for corner in corners if abs(results[corner]["difference"]) > TOLERANCE]
    if missed:
        print(f"power: error: the blocks' sum differs from the demux bench's power_mw by more than "
              f"{100 * TOLERANCE:.1f} % at {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
