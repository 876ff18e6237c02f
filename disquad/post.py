"""Post scripts of the Disquad benches, run as `python3 -m disquad.post BENCH ...` with $SIGNOFF_DIR set."""

import argparse
import math
import os
import shlex
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import measure, stress

CONFIGURATION = Path(__file__).resolve().parent.parent / "signoff" / "disquad.toml"


def record_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return Path(folder) / name


def number_list(text):
    try:
        values = [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma-separated list of numbers") from None
    return values


def positive_number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not value > 0 or not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def positive_integer(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive integer")
    return value


# Benches

def sampled(args, file_name, frequency, harmonics=1):
    record = measure.read_record(record_path(file_name))
    return measure.tone_fits(record, frequency, args.t0, args.read, args.samples, harmonics)


def demux(args):
    values, instants, channel_fits, input_fit = sampled(args, args.file, args.freq)
    gains = measure.channel_gains_db(channel_fits, input_fit)
    errors = measure.instant_errors_ps(channel_fits, input_fit)

    pins = measure.read_pins(record_path(args.pins))
    levels = measure.output_common_modes(pins, args.t0, args.read, args.samples)

    lines = [("sndr_db", measure.sndr_db(values, instants, args.freq))]
    lines += [("gain_db", gain) for gain in gains]
    lines += [("spread_gain_db", gains.max() - gains.min()), ("spread_instant_ps", measure.skew_ps(errors))]
    lines += [("output_cm_v", levels.min()), ("output_cm_v", levels.max())]

    adc = measure.read_adc(record_path(args.adc))
    windows = measure.hold_windows(adc, args.t0, args.read, args.samples)
    lines.append(("hold_window_ps", windows.min() * 1e12))
    lines.append("note: hold window after the read per channel (ps): " + ", ".join(f"{value * 1e12:.2f}" for value in windows))

    # forward Vbc over the record, with the clocks running
    devices = stress.run_devices(record_path("."))
    names, values = stress.read_raw(record_path(args.junctions))
    start, end = measure.record_window(args.t0, args.samples)
    lines += stress.vbc_figure_lines(stress.forward_vbc(devices, names, values, start, end))
    return lines


def tone_gains(record, frequency, t0, read_delay, samples):
    _, _, channel_fits, input_fit = measure.tone_fits(record, frequency, t0, read_delay, samples)
    return measure.channel_gains_db(channel_fits, input_fit)


def stepped_gains(record, frequencies, step, t0, read_delay, samples):
    """Sampled gain in dB of a record whose tone steps every `step`, one row per tone and one
    column per channel. Tone k is fitted from t0 + k*step."""
    periods = step / measure.CLOCK_PERIOD
    if not step > 0 or abs(periods - round(periods)) > 1e-6:
        raise ValueError(f"tone step {step * 1e12:.4f} ps is not a whole number of {measure.CLOCK_PERIOD * 1e12:g} ps clock periods")

    # A tone's last read must come before the next tone's first window opens, or the records overlap.
    last_read = measure.nominal_instants(t0, samples).max() + read_delay
    if last_read >= t0 + step - measure.SAMPLE_SPACING / 2:
        raise ValueError(
            f"tone step {step * 1e12:.4f} ps is shorter than a record of {samples} samples read "
            f"{read_delay * 1e12:g} ps after the window centre"
        )
    measure.require_span(record, t0 - measure.SAMPLE_SPACING / 2, last_read + (len(frequencies) - 1) * step)

    return np.array([
        tone_gains(record, frequency, t0 + index * step, read_delay, samples)
        for index, frequency in enumerate(frequencies)
    ])


def bandwidth_gains(folder, args):
    """Gain table of the bandwidth bench's stepped record in `folder`."""
    record = measure.read_record(Path(folder) / args.file)
    return stepped_gains(record, args.freqs, args.step, args.t0, args.read, args.samples)


def bandwidth(args):
    gains = bandwidth_gains(record_path("."), args)

    lines = []
    for channel in range(measure.CHANNELS):
        frequency, lower_bound = measure.bandwidth(args.freqs, gains[:, channel])
        lines.append(("bw_ghz", frequency / 1e9))
        if lower_bound:
            lines.append(f"note: channel {channel} above -3 dB at the top tone, bandwidth is a lower bound")
    return lines


def hd3(args):
    _, _, channel_fits, _ = sampled(args, args.file, args.freq, harmonics=3)
    return [("hd3_dbc", measure.hd3_dbc(fit)) for fit in channel_fits]


def mismatch(args):
    _, _, channel_fits, input_fit = sampled(args, args.file, args.freq)
    errors = measure.instant_errors_ps(channel_fits, input_fit)
    steering = measure.read_lines(record_path(args.lines))
    return [
        ("gain_mismatch_db", measure.gain_mismatch_db(channel_fits)),
        ("skew_ps", measure.skew_ps(errors)),
        ("offset_spread_mv", measure.offset_spread_mv(channel_fits)),
        ("line_spread_mv", measure.line_spread_mv(steering, args.t0, args.samples)),
    ]


def feedthrough(args):
    record = measure.read_record(record_path(args.file))
    return [("feedthrough_db", measure.feedthrough_db(record, args.freq, args.t0, args.read, args.samples))]


def core(args):
    _, _, channel_fits, input_fit = sampled(args, args.file, args.freq)
    return [("core_gain_db", gain) for gain in measure.channel_gains_db(channel_fits, input_fit)]


def step_shares(traces, t0, read_delay):
    """Share of each hold node's step, from the window's opening to the read, that its sub-ADC
    capacitor has reached by then. The hold nodes come first, their capacitors after them."""
    opening, read = t0 - measure.SAMPLE_SPACING / 2, t0 + read_delay
    measure.require_span(traces, opening, read)
    count = len(traces.vectors) // 2
    shares = []
    for hold, adc in zip(traces.vectors[:count], traces.vectors[count:]):
        held = np.interp(read, traces.time, hold) - np.interp(opening, traces.time, hold)
        if abs(held) < 0.01 * measure.FULL_SCALE:
            raise ValueError(f"{traces.path}: the hold node moves by {held * 1e3:.2f} mV, too little to be a held step")
        shares.append((np.interp(read, traces.time, adc) - np.interp(opening, traces.time, adc)) / held)
    return shares


def output_buffer(args):
    traces = measure.read_traces(record_path(args.file), 4, "hp, hn, ap, an")
    rising, falling = step_shares(traces, args.t0, args.read)
    return [("k_read", min(rising, falling)), f"note: share at the read, rising step {rising:.4f}, falling step {falling:.4f}"]


BENCHES = {
    "demux": demux,
    "bandwidth": bandwidth,
    "hd3": hd3,
    "mismatch": mismatch,
    "feedthrough": feedthrough,
    "core": core,
    "output_buffer": output_buffer,
}


# Command line

def parser():
    main = argparse.ArgumentParser(prog="python3 -m disquad.post", allow_abbrev=False)
    benches = main.add_subparsers(dest="bench", required=True)
    for name in BENCHES:
        bench = benches.add_parser(name, allow_abbrev=False)
        if name == "bandwidth":
            bench.add_argument("--freqs", type=number_list, required=True, help="tones in Hz, the lowest is the gain reference")
            bench.add_argument("--file", required=True, help="one record whose tone steps every --step, in $SIGNOFF_DIR")
            bench.add_argument("--step", type=positive_number, required=True, help="time from one tone's record start to the next in s")
        elif name == "output_buffer":
            bench.add_argument("--file", required=True, help="record of the hold nodes and sub-ADC capacitors in $SIGNOFF_DIR")
        else:
            bench.add_argument("--freq", type=float, required=True, help="input tone in Hz")
            bench.add_argument("--file", required=True, help="record in $SIGNOFF_DIR")
        if name == "demux":
            bench.add_argument("--pins", required=True, help="output pin record in $SIGNOFF_DIR")
            bench.add_argument("--adc", required=True, help="sub-ADC capacitor record in $SIGNOFF_DIR")
            bench.add_argument("--junctions", required=True, help="raw file of the signal-path HBT nets in $SIGNOFF_DIR")
        if name == "mismatch":
            bench.add_argument("--lines", required=True, help="steering line record in $SIGNOFF_DIR")
        bench.add_argument("--t0", type=float, required=True, help="centre of channel 0's first window in s")
        bench.add_argument("--read", type=float, required=True, help="read delay after each window centre in s")
        if name != "output_buffer":
            bench.add_argument("--samples", type=positive_integer, required=True, help="samples per channel")
    return main


def main(argv=None):
    args = parser().parse_args(argv)

    # Every figure is computed before any is printed, so a garbled record prints none.
    try:
        lines = require_finite(BENCHES[args.bench](args))
    except (ValueError, np.linalg.LinAlgError) as error:
        print(f"{args.bench}: error: {error}", file=sys.stderr)
        return 1

    print_figures(lines)
    return 0


def require_finite(lines):
    """Figure lines are (name, value) pairs and notes are plain strings."""
    for line in lines:
        if not isinstance(line, str) and not math.isfinite(line[1]):
            raise ValueError(f"{line[0]} is not finite")
    return lines


def print_figures(lines):
    for line in lines:
        print(line if isinstance(line, str) else f"{line[0]} = {float(line[1]):.6g}")


def bench_arguments(bench):
    """The bench's own post line from the configuration, parsed as the post script parses it."""
    with open(CONFIGURATION, "rb") as handle:
        benches = {entry["name"]: entry for entry in tomllib.load(handle)["bench"]}
    words = shlex.split(benches[bench]["post"])
    return parser().parse_args(words[words.index("disquad.post") + 1:])


def limits():
    """The locked limits file that the configuration includes."""
    with open(CONFIGURATION, "rb") as handle:
        include = tomllib.load(handle)["include"]
    with open(CONFIGURATION.parent.parent / include, "rb") as handle:
        return tomllib.load(handle)


def spec_row(table, name):
    return next(row for row in table["spec"] if row["name"] == name)


def bench_timing(bench):
    """Record start, read delay and samples from the bench's own post line, so they are set once."""
    args = bench_arguments(bench)
    return args.t0, args.read, args.samples


if __name__ == "__main__":
    sys.exit(main())
