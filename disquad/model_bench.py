"""The model bench, run by signoff once per corner as `python3 -m disquad.model_bench`."""

import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import extract, measure, model, post

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

# step and Gm sweep levels, as the decks set them
STEP_LEVEL = 0.05
INJECTED_CHARGE = 12.5e-15

SEEDS = (1, 2, 3, 4)
SYNTHESIS_PERIODS = 1024

MISMATCH_SECTIONS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")
_FAILURE = re.compile(r"error|abort|fatal|interrupted|too small", re.IGNORECASE)


class SimulationError(Exception):
    pass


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


def simulate(folder):
    """ngspice on one run folder; its bench files name $ROOT."""
    log = folder / "run.log"
    with open(log, "w") as handle:
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
            env={**os.environ, "ROOT": str(ROOT)},
        )
    failures = [line.strip() for line in log.read_text(errors="replace").splitlines() if _FAILURE.search(line)]
    if result.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit status {result.returncode}"
        raise SimulationError(f"{folder.name}: ngspice failed ({reason}), see {log}")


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
    transfer = extract.transfer(work / "gm" / "gm.txt", STEP_LEVEL, amplitude)
    injection = extract.injection(work / "hold" / "hold.txt", t0, read_delay, INJECTED_CHARGE)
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
    gains, _, _, amplitude = extract.tone(work / "tone" / "record.txt", tone.freq, tone.t0, tone.read, tone.samples)
    values = parameters(work, temperature, amplitude)
    save_parameters(values, work / "parameters.json")
    predicted = float(model.sampled_gain_db(values, tone.freq))
    measured = 20 * np.log10(gains)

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
        seed_gains, skews, offsets, seed_amplitude = extract.tone(
            work / f"seed{seed}" / "record.txt", spread.freq, spread.t0, spread.read, spread.samples
        )
        channels = model.Channels(gains=seed_gains, skews=skews, offsets=offsets)
        sndr = model.recombined_sndr_db(values, channels, spread.freq, seed_amplitude, periods, seed=seed)
        raw = model.recombined_sndr_db(values, channels, spread.freq, seed_amplitude, periods, seed=seed,
                                       calibrated=False)
        lines.append(
            f"note: mismatch seed {seed} at {corner}: gain ratio "
            f"{20 * math.log10(seed_gains.max() / seed_gains.min()):.3f} dB, skew {np.abs(skews).max() * 1e12:.3f} ps, "
            f"offset spread {np.ptp(offsets) * 1e3:.2f} mV, model SNDR {raw:.2f} dB before calibration"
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
        lines = figures(work, corner, temperature)
        for line in lines:
            if not isinstance(line, str) and not math.isfinite(line[1]):
                raise ValueError(f"{line[0]} is not finite")
    except (SimulationError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line if isinstance(line, str) else f"{line[0]} = {float(line[1]):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
