"""The model bench, run by signoff once per corner as `python3 -m disquad.model_bench`."""

import dataclasses
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import extract, measure, model, ngspice, post
from .ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

SEEDS = (1, 2, 3, 4)
SYNTHESIS_PERIODS = 1024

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


# Bench

def block_runs(work, header, netlist):
    runs = {
        "gm": DECKS / "gm.sp",
        "hold": DECKS / "hold.sp",
        "step": DECKS / "step.sp",
        "tone": ROOT / "benches" / "hd3.sp",
    }
    for name, deck in runs.items():
        write_deck(work / name, deck, header, netlist)
        simulate(work / name)

    header_text = Path(header).read_text()
    for seed in SEEDS:
        folder = work / f"seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(mismatch_header(header_text, seed))
        write_deck(folder, ROOT / "benches" / "mismatch.sp", folder / "header.spice", netlist)
        simulate(folder)


def parameters(work, temperature, amplitude):
    t0, read_delay, _ = post.bench_timing("hd3")
    step_level = deck_parameter(DECKS / "step.sp", "vstep")
    charge = deck_parameter(DECKS / "hold.sp", "qinject")
    transfer = extract.transfer(work / "gm" / "gm.txt", step_level, amplitude)
    injection = extract.injection(work / "hold" / "hold.txt", t0, read_delay, charge)
    step = extract.step(work / "step" / "step.txt", work / "step" / "nodes.txt", t0, read_delay)

    # The DC sweep lets each device heat up, which a GHz signal never does, so Gm is the AC one
    # at its lowest frequency and the sweep gives only the compression of a full-scale sine.
    gm, response = extract.gm_response(work / "gm" / "gm_ac.txt")
    return model.Parameters(
        gm=gm,
        gm_signal=gm * transfer.compression,
        hold_capacitance=injection.hold_capacitance,
        window=extract.window(step, gm, injection),
        k_read=step.k_read,
        memory=extract.memory(step, injection),
        temperature=temperature,
        gm_response=response,
        gm_noise=extract.noise_spectrum(work / "gm" / "noise.txt"),
    )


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


def figures(work, corner, temperature):
    tone = post.bench_arguments("hd3")
    spread = post.bench_arguments("mismatch")
    fits, pins = extract.tone(work / "tone" / "record.txt", tone.freq, tone.t0, tone.read, tone.samples)
    amplitude = pins.amplitude
    values = parameters(work, temperature, amplitude)
    save_parameters(values, work / "parameters.json")
    predicted = float(model.sampled_gain_db(values, tone.freq))
    measured = measure.channel_gains_db(fits, pins)

    lines = [
        f"note: model parameters at {corner} from its block runs: Gm {values.gm * 1e3:.2f} mS "
        f"({values.gm_signal * 1e3:.2f} mS for the full-scale sine, "
        f"{20 * math.log10(values.gm_at(tone.freq) / values.gm):+.2f} dB at {tone.freq / 1e9:g} GHz), "
        f"C_H {values.hold_capacitance * 1e15:.1f} fF, window {values.window * 1e12:.2f} ps, "
        f"k_read {values.k_read:.4f}, memory {values.memory * 100:.2f} %",
        f"note: model gain at {tone.freq / 1e9:g} GHz {predicted:.3f} dB, whole-circuit transient "
        f"{measured.min():.3f} to {measured.max():.3f} dB",
    ]
    lines += [("gain_error_db", abs(predicted - gain)) for gain in measured]
    lines.append(
        f"note: noise estimate from the model at the sub-ADC, differential rms: kT/C "
        f"{model.reset_noise_rms(values) * 1e3:.3f} mV, Gm stage over one window (.noise) "
        f"{model.gm_noise_rms(values) * 1e3:.3f} mV, jitter of {model.JITTER_RMS * 1e15:.0f} fs at each edge "
        f"{model.jitter_rms(values, amplitude) * 1e3:.3f} mV"
    )

    periods = model.coherent_periods(spread.freq, SYNTHESIS_PERIODS)
    for seed in SEEDS:
        seed_fits, seed_pins = extract.tone(
            work / f"seed{seed}" / "record.txt", spread.freq, spread.t0, spread.read, spread.samples
        )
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
    lines.append("note: gain_error_db and sndr_db come from the model, disquad/model.py, fed by this corner's runs")
    return lines


def main():
    try:
        corner = environment("SIGNOFF_CORNER")
        temperature = float(environment("SIGNOFF_TEMP"))
        work = Path(environment("SIGNOFF_DIR"))
        block_runs(work, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
        lines = post.require_finite(figures(work, corner, temperature))
    except (SimulationError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    post.print_figures(lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
