"""The model bench, run by signoff once per corner as `python3 -m disquad.model_bench`."""

import dataclasses
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import extract, measure, model, ngspice, post, stress
from .ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

SEEDS = (1, 2, 3, 4)
SYNTHESIS_PERIODS = 1024

# the whole-circuit benches' full scale at the pins (400 mVppd)
FULL_SCALE = 0.2

# the read deck's window centre at the clock pins
READ_CENTRE = 300e-12

# the model's own gain row is at 1 GHz, as gain_1g is
GAIN_REFERENCE = 1e9

# input return loss is printed at these tones
RETURN_LOSS_TONES = (1e9, 10e9, 20e9, 30e9, 40e9)

MISMATCH_SECTIONS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)


# Decks

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; the model bench runs under signoff")
    return value


def mismatch_header(text, seed):
    """The run header with every kit section that has one switched to its mismatch variant."""
    lines = []
    switched = set()
    seeded = False
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and Path(words[1]).name in MISMATCH_SECTIONS:
            if not words[2].endswith("_mismatch"):
                words[2] += "_mismatch"
            switched.add(Path(words[1]).name)
            line = " ".join(words)
        if line.lower().startswith(".option") and re.search(r"\bseed=\d+", line):
            line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
            seeded = True
        lines.append(line)
    missing = sorted(set(MISMATCH_SECTIONS) - switched)
    if missing or not seeded:
        raise SimulationError(f"run header lacks {', '.join(missing) or 'an .option seed line'}")
    return "\n".join(lines) + "\n"


def write_deck(folder, deck, header, netlist):
    title, body = Path(deck).read_text().split("\n", 1)
    text = f"{title}\n.include {header}\n.include {netlist}\n{body}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)


def spice_number(text):
    match = _SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SPICE_SCALE.get((match[2] or "").lower(), 1.0)


def deck_parameter(deck, name):
    """A plain number that the deck sets on one of its .param lines, so it is given only there."""
    found = []
    for line in Path(deck).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            found += [word.split("=", 1)[1] for word in words[1:] if word.lower().startswith(f"{name.lower()}=")]
    if len(found) != 1:
        raise ValueError(f"{deck}: .param {name} is set {len(found)} times, expected once")
    return spice_number(found[0])


def simulate(folder):
    """ngspice on one run folder; its bench files name $ROOT."""
    ngspice.run(folder, "run.sp", environment={"ROOT": str(ROOT)})


# Quad devices

def quad_devices(netlist):
    """Each steering-quad HBT of the whole circuit, as its ngspice name and the (channel, side) of its collector.

    The devices are found by their nets, a steering line on the base and a hold node on the collector,
    because the extracted core renumbers them.
    """
    text = "\n".join(Path(path).read_text() for path in (netlist, ROOT / "spice" / "disquad.sp",
                                                          ROOT / "benches" / "circuit.inc"))
    subcircuits, top = stress.parse_netlist(text)
    found = {}
    for device in stress.flatten(subcircuits, top):
        if stress.group_of(device) != "quad":
            continue
        match = re.fullmatch(r"xdut\.h([0-3])([pn])", device.nets[0])
        if not match:
            raise ValueError(f"quad device {device.name} has its collector on {device.nets[0]}, not a hold node")
        found[device.name] = (int(match[1]), match[2])
    if len(found) < 2 * measure.CHANNELS:
        raise ValueError(f"{netlist}: {len(found)} quad devices found, expected at least one per hold node")
    return found


def write_collectors(folder, devices):
    lines = ["* quad collector currents, written by the model bench"]
    lines += [f".save @q.{name}.qnpn13g2[ic]" for name in sorted(devices)]
    (folder / "collectors.spice").write_text("\n".join(lines) + "\n")


def write_window_drive(folder, currents, shares, level, capacitance, opening, centre):
    """window.spice for the read deck: channel 0's window currents on a time base with its pins' centre at `centre`."""
    times = centre + shares[:, 0]

    def source(name, node, values):
        points = " ".join(f"{time:.6e} {value:.6e}" for time, value in zip(times, values))
        return f"{name} {node} 0 pwl(0 {values[0]:.6e} {points})"

    lines = [
        "* channel 0's quad collector currents from the lines run, written by the model bench",
        f".param vreset={level:.6f} chold={capacitance:.6e} topen={centre + opening:.6e}",
        source("Iwinp", "hp", currents["p"]),
        source("Iwinn", "hn", currents["n"]),
    ]
    (folder / "window.spice").write_text("\n".join(lines) + "\n")


# Bench

def block_runs(work, header, netlist, amplitude, whole_circuit=True):
    """The block runs in order, each from the results of the one before, then the whole-circuit runs
    unless whole_circuit is false."""
    t0, read_delay, _ = post.bench_timing("hd3")
    devices = quad_devices(netlist)
    for name in ("gm", "lines"):
        write_deck(work / name, DECKS / f"{name}.sp", header, netlist)
    write_collectors(work / "lines", devices)
    simulate(work / "gm")
    simulate(work / "lines")

    # the follower's drive: the quad's common-mode current with a full-scale signal share
    gm, _ = extract.gm_response(work / "gm" / "gm_ac.txt")
    compression = gm_transfer(work, amplitude).compression
    run = extract.lines_run(work / "lines" / "lines.raw", devices)
    window = extract.window(run, t0)
    injection = extract.injection(run, t0, read_delay, deck_parameter(DECKS / "lines.sp", "qinject"))
    opening = extract.opening(window.shape)
    currents, level = extract.read_drive(run, window.shape, t0, opening)
    common = (currents["p"] + currents["n"]) / 2
    signal = gm * compression * amplitude * window.shape[:, 1]
    drive = {"p": common - signal / 2, "n": common + signal / 2}
    write_deck(work / "read", DECKS / "read.sp", header, netlist)
    write_window_drive(work / "read", drive, window.shape, level, injection.hold_capacitance, opening, READ_CENTRE)
    simulate(work / "read")
    if not whole_circuit:
        return

    write_deck(work / "tone", ROOT / "benches" / "hd3.sp", header, netlist)
    simulate(work / "tone")
    header_text = Path(header).read_text()
    for seed in SEEDS:
        folder = work / f"seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(mismatch_header(header_text, seed))
        write_deck(folder, ROOT / "benches" / "mismatch.sp", folder / "header.spice", netlist)
        simulate(folder)


def gm_transfer(work, amplitude):
    return extract.transfer(work / "gm" / "gm.txt", deck_parameter(DECKS / "lines.sp", "vdc"), amplitude)


def held_compression(run, t0, read_delay):
    levels = (deck_parameter(DECKS / "lines.sp", name) for name in ("vdc", "vfull"))
    return extract.compression(run, t0, read_delay, *levels)


def parameters(work, temperature, netlist):
    t0, read_delay, _ = post.bench_timing("hd3")
    run = extract.lines_run(work / "lines" / "lines.raw", quad_devices(netlist))
    window = extract.window(run, t0)
    injection = extract.injection(run, t0, read_delay, deck_parameter(DECKS / "lines.sp", "qinject"))
    k_read = extract.read_share(work / "read" / "read.txt", READ_CENTRE + read_delay)

    # Gm is the AC one at its lowest frequency, because the DC sweep lets each device heat up,
    # which a GHz signal never does, and the sweep gives only the compression of a full-scale sine.
    gm, response = extract.gm_response(work / "gm" / "gm_ac.txt")
    values = model.Parameters(
        gm=gm,
        gm_signal=gm * gm_transfer(work, FULL_SCALE).compression,
        hold_capacitance=injection.hold_capacitance,
        window_shape=window.shape,
        k_read=k_read,
        memory=injection.residue,
        temperature=temperature,
        gm_response=response,
        gm_noise=extract.noise_spectrum(work / "gm" / "noise.txt"),
    )
    return values, window, held_compression(run, t0, read_delay)


def save_parameters(values, path):
    """The corner's parameters as JSON, for the datasheet's model curves."""
    table = {key: (value.tolist() if isinstance(value, np.ndarray) else float(value))
             for key, value in dataclasses.asdict(values).items() if value is not None}
    path.write_text(json.dumps(table, indent=1) + "\n")


def load_parameters(path):
    try:
        return model.Parameters(**json.loads(Path(path).read_text()))
    except FileNotFoundError:
        raise ValueError(f"{path}: model parameters are missing") from None
    except (json.JSONDecodeError, TypeError) as error:
        raise ValueError(f"{path}: model parameters are garbled ({error})") from None


def parameter_lines(values, window, compression, corner, tone):
    """Note lines on the parameters of the block runs."""
    widths = values.window_widths
    gm_block = values.gm * 2 * deck_parameter(DECKS / "lines.sp", "vdc")
    return [
        f"note: model parameters at {corner} from its block runs: Gm {values.gm * 1e3:.2f} mS "
        f"({values.gm_signal * 1e3:.2f} mS for the full-scale sine, "
        f"{20 * math.log10(values.gm_at(tone.freq) / values.gm):+.2f} dB at {tone.freq / 1e9:g} GHz), "
        f"C_H {values.hold_capacitance * 1e15:.1f} fF, window {widths.min() * 1e12:.3f} to {widths.max() * 1e12:.3f} ps "
        f"centred {window.centres.min() * 1e12:.2f} to {window.centres.max() * 1e12:.2f} ps after the clock pins, "
        f"k_read {values.k_read:.4f}, memory {values.memory * 100:.2f} %",
        f"note: the quad passed {window.current / gm_block * 100:.1f} % of the Gm stage's AC current at DC in the lines run, "
        f"and a full-scale sine held from its DC levels would be compressed {20 * math.log10(compression):+.3f} dB "
        f"(not used; the Gm stage's own {20 * math.log10(values.gm_signal / values.gm):+.3f} dB is)",
    ]


def reference_gains(values):
    """The model's own gain of each channel at 1 GHz, from its block runs alone."""
    return [float(model.sampled_gain_db(values, GAIN_REFERENCE, channel)) for channel in range(measure.CHANNELS)]


def block_figures(work, corner, temperature, netlist):
    """The model's gain at 1 GHz from the block runs alone (bench model_blocks)."""
    tone = post.bench_arguments("hd3")
    values, window, compression = parameters(work, temperature, netlist)
    lines = parameter_lines(values, window, compression, corner, tone)
    lines += [("gain_1g_db", gain) for gain in reference_gains(values)]
    lines.append("note: gain_1g_db comes from the model, disquad/model.py, fed by this corner's block runs alone")
    return lines


def figures(work, corner, temperature, netlist):
    tone = post.bench_arguments("hd3")
    spread = post.bench_arguments("mismatch")
    values, window, compression = parameters(work, temperature, netlist)
    save_parameters(values, work / "parameters.json")
    fits, pins = extract.tone(work / "tone" / "record.txt", tone.freq, tone.t0, tone.read, tone.samples)
    measured = measure.channel_gains_db(fits, pins)
    predicted = np.array([float(model.sampled_gain_db(values, tone.freq, channel)) for channel in range(measure.CHANNELS)])
    reference = reference_gains(values)
    loss = return_loss(work / "gm" / "input.txt")

    lines = parameter_lines(values, window, compression, corner, tone)
    lines.append(f"note: model gain at {tone.freq / 1e9:g} GHz {predicted.min():.3f} to {predicted.max():.3f} dB, "
                 f"whole-circuit transient {measured.min():.3f} to {measured.max():.3f} dB")
    lines += [("gain_error_db", abs(model_gain - gain)) for model_gain, gain in zip(predicted, measured)]
    lines += [("gain_1g_db", gain) for gain in reference]
    lines.append(
        f"note: noise estimate from the model at the sub-ADC, differential rms at {spread.freq / 1e9:g} GHz: kT/C "
        f"{model.reset_noise_rms(values) * 1e3:.3f} mV, Gm stage over one window (.noise) "
        f"{model.gm_noise_rms(values) * 1e3:.3f} mV, jitter of {model.JITTER_RMS * 1e15:.0f} fs at each edge "
        f"{model.jitter_rms(values, FULL_SCALE, spread.freq) * 1e3:.3f} mV, noise-only SNDR "
        f"{model.noise_only_sndr_db(values, spread.freq, FULL_SCALE):.2f} dB"
    )
    lines.append(
        "note: input return loss at the pins, terminations and Gm stage, 100 ohm differential: "
        + ", ".join(f"{value:.1f} dB at {frequency / 1e9:g} GHz" for frequency, value in loss)
        + " (schematic Gm stage, no pad or ESD)"
    )

    periods = model.coherent_periods(spread.freq, SYNTHESIS_PERIODS)
    for seed, seed_fits, seed_pins in seed_fits_of(work):
        channels = extract.channels(seed_fits, seed_pins)
        sndr = model.recombined_sndr_db(values, channels, spread.freq, seed_pins.amplitude, periods, seed=seed)
        raw = model.recombined_sndr_db(values, channels, spread.freq, seed_pins.amplitude, periods, seed=seed,
                                       calibrated=False)
        lines.append(
            f"note: mismatch seed {seed} at {corner}: gain ratio {measure.gain_mismatch_db(seed_fits):.3f} dB, "
            f"skew {measure.skew_ps(measure.instant_errors_ps(seed_fits, seed_pins)):.3f} ps, "
            f"offset spread {measure.offset_spread_mv(seed_fits):.2f} mV, model SNDR {raw:.2f} dB before calibration"
        )
        lines.append(("sndr_db", sndr))
    lines.append("note: gain_error_db, gain_1g_db and sndr_db come from the model, disquad/model.py, "
                 "fed by this corner's block runs")
    return lines


def seed_fits_of(work):
    """Each mismatch seed's channel fits and input fit at the mismatch bench's tone."""
    spread = post.bench_arguments("mismatch")
    for seed in SEEDS:
        fits, pins = extract.tone(Path(work) / f"seed{seed}" / "record.txt", spread.freq, spread.t0, spread.read,
                                  spread.samples)
        yield seed, fits, pins


def jitter_budget(run_folder, corners, target):
    """The clock jitter at each window edge that keeps the model's SNDR at the target, per corner and seed."""
    spread = post.bench_arguments("mismatch")
    periods = model.coherent_periods(spread.freq, SYNTHESIS_PERIODS)
    lines = [f"| Corner | Seed | SNDR with no jitter (dB) | SNDR at {model.JITTER_RMS * 1e15:.0f} fs (dB) | "
             f"Jitter for {target:g} dB (fs rms) |", "|---|---|---|---|---|"]
    for corner in corners:
        work = Path(run_folder) / "spec" / "model" / corner
        values = load_parameters(work / "parameters.json")
        for seed, fits, pins in seed_fits_of(work):
            channels = extract.channels(fits, pins)

            def sndr(jitter):
                return model.recombined_sndr_db(values, channels, spread.freq, pins.amplitude, periods, seed=seed,
                                                jitter=jitter)

            quiet, nominal = sndr(0.0), sndr(model.JITTER_RMS)
            if quiet < target:
                found = "not reached with no jitter"
            else:
                low, high = 0.0, 2e-12
                if sndr(high) >= target:
                    raise ValueError(f"{corner} seed {seed}: {target} dB holds beyond 2 ps of jitter")
                for _ in range(40):
                    middle = (low + high) / 2
                    low, high = (middle, high) if sndr(middle) >= target else (low, middle)
                found = f"{low * 1e15:.0f}"
            lines.append(f"| {corner} | {seed} | {quiet:.2f} | {nominal:.2f} | {found} |")
    return lines


def return_loss(path):
    """`wrdata FILE zdiff_re zdiff_im` of the Gm deck's AC sweep: return loss against 100 ohm at a few tones."""
    traces = measure.read_traces(path, 2, "differential input impedance, real and imaginary")
    impedance = traces.vectors[0] + 1j * traces.vectors[1]
    reflection = np.abs((impedance - 100) / (impedance + 100))
    if not np.all(reflection < 1):
        raise ValueError(f"{traces.path}: input impedance with a negative real part")
    tones = [tone for tone in RETURN_LOSS_TONES if tone <= traces.time[-1]]
    if len(tones) < len(RETURN_LOSS_TONES):
        raise ValueError(f"{traces.path}: the AC sweep ends at {traces.time[-1] / 1e9:g} GHz")
    return [(tone, float(-20 * np.log10(np.interp(tone, traces.time, reflection)))) for tone in tones]


def write_case(folder, corner, commit, path):
    """A test case of one corner's block figures with the transistors' gains at the model's tone."""
    tone = post.bench_arguments("hd3")
    fits, pins = extract.tone(Path(folder) / "tone" / "record.txt", tone.freq, tone.t0, tone.read, tone.samples)
    table = {
        "about": f"written by `python3 -m disquad.model_bench case` from the model bench's run folder at {corner}, "
                 f"commit {commit}: its parameters.json and the gains of its whole-circuit transient",
        "tone_hz": tone.freq,
        "transistor_gain_db": measure.channel_gains_db(fits, pins).tolist(),
        "parameters": json.loads((Path(folder) / "parameters.json").read_text()),
    }
    Path(path).write_text(json.dumps(table, indent=1) + "\n")


def main():
    if sys.argv[1:2] == ["jitter"]:
        if len(sys.argv) != 3:
            print("usage: python3 -m disquad.model_bench jitter RUN_FOLDER", file=sys.stderr)
            return 2
        try:
            table = post.limits()
            corners = [corner["name"] for corner in table["corner"]]
            lines = jitter_budget(sys.argv[2], corners, post.spec_row(table, "model_sndr")["min"])
        except ValueError as error:
            print(f"model: error: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0
    if sys.argv[1:2] == ["case"]:
        if len(sys.argv) != 6:
            print("usage: python3 -m disquad.model_bench case RUN_FOLDER CORNER COMMIT OUT.json", file=sys.stderr)
            return 2
        write_case(*sys.argv[2:])
        return 0
    # "blocks" runs the block runs alone and prints the model's gain at 1 GHz (bench model_blocks),
    # so that a fault judged on that row does not wait for the whole-circuit runs
    whole_circuit = sys.argv[1:] != ["blocks"]
    if sys.argv[1:] and whole_circuit:
        print(f"model: unknown arguments {' '.join(sys.argv[1:])}; give none, 'blocks', 'jitter' or 'case'",
              file=sys.stderr)
        return 2
    try:
        corner = environment("SIGNOFF_CORNER")
        temperature = float(environment("SIGNOFF_TEMP"))
        work = Path(environment("SIGNOFF_DIR"))
        netlist = environment("SIGNOFF_NETLIST")
        block_runs(work, environment("SIGNOFF_HEADER"), netlist, FULL_SCALE, whole_circuit)
        produce = figures if whole_circuit else block_figures
        lines = post.require_finite(produce(work, corner, temperature, netlist))
    except (SimulationError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    post.print_figures(lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
