"""Datasheet plots from a sign-off run folder, run as `python3 -m disquad.datasheet RUN_FOLDER OUT_FOLDER`."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image  # noqa: E402

from . import characteristics, measure, model, model_bench, plots, post  # noqa: E402

TYPICAL = "tt"
SIZE = (8, 4)
DPI = 90
CHANNEL_MARKERS = ["o", "s", "^", "v"]


@dataclass
class Curve:
    corner: str
    frequencies: np.ndarray
    gains_db: np.ndarray


@dataclass
class Spread:
    sample: int
    gains_db: np.ndarray
    errors_ps: np.ndarray


@dataclass
class Run:
    curves: list
    demux: measure.Record
    spreads: list
    models: dict


# Limits and corners

limits = post.limits
spec_row = post.spec_row


def corners(table):
    return [corner["name"] for corner in table["corner"]]


# Run folder

def spec_folder(run_folder):
    run_folder = Path(run_folder)
    if not run_folder.is_dir():
        raise ValueError(f"{run_folder}: run folder is missing")
    if not (run_folder / "spec" / "values.csv").is_file():
        raise ValueError(f"{run_folder}: not a finished sign-off run, spec/values.csv is missing")
    return run_folder / "spec"


def bench_folder(spec, bench, where):
    folder = spec / bench / where
    if not folder.is_dir():
        raise ValueError(f"{folder}: bench folder is missing")
    return folder


def sample_folder(spec, sample):
    return bench_folder(spec, "mismatch", f"{TYPICAL}_sample_{sample}")


def finite(values, what):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{what} is not finite")
    return values


# Figures from records

def tone_fits(record, frequency, timing):
    _, _, channel_fits, input_fit = measure.tone_fits(record, frequency, *timing)
    return channel_fits, input_fit


def gain_table(folder, bandwidth):
    """Sampled gain in dB, one row per tone and one column per channel, from the records that the
    bandwidth bench's post line `bandwidth` names."""
    return finite(post.bandwidth_gains(folder, bandwidth), f"{folder}: gain table")


def channel_spread(record, frequency, timing):
    """Each channel's gain against the mean of the four in dB, and its sampling-instant error in ps."""
    channel_fits, input_fit = tone_fits(record, frequency, timing)
    gains = measure.channel_gains_db(channel_fits, input_fit)
    errors = measure.instant_errors_ps(channel_fits, input_fit)
    return finite(gains - gains.mean(), f"{record.path}: gain spread"), finite(errors, f"{record.path}: instant errors")


def load_run(run_folder):
    """Every record that the plots need, read and fitted before anything is drawn."""
    spec = spec_folder(run_folder)
    table = limits()

    bandwidth = post.bench_arguments("bandwidth")
    frequencies = np.array(bandwidth.freqs)
    curves = [
        Curve(corner, frequencies, gain_table(bench_folder(spec, "bandwidth", corner), bandwidth))
        for corner in corners(table)
    ]

    # The demux record is sampled here as well, so that a truncated record fails before anything is drawn.
    demux = post.bench_arguments("demux")
    record = measure.read_record(bench_folder(spec, "demux", TYPICAL) / demux.file)
    measure.sample_channels(record, *post.bench_timing("demux"))

    mismatch = post.bench_arguments("mismatch")
    timing = post.bench_timing("mismatch")
    spreads = []
    for sample in range(1, spec_row(table, "gain_mismatch")["samples"] + 1):
        sample_record = measure.read_record(sample_folder(spec, sample) / mismatch.file)
        spreads.append(Spread(sample, *channel_spread(sample_record, mismatch.freq, timing)))

    models = {
        corner: model_bench.load_parameters(bench_folder(spec, "model", corner) / "parameters.json")
        for corner in corners(table)
    }
    return Run(curves, record, spreads, models)


def model_figures(run, reference=1e9, top=None, agreement_db=0.5):
    """Each corner's model gain at the reference tone, its first -3 dB point on a 0.05 GHz grid, and how
    far up the bench's tones it stays within agreement_db of the mean of the four channels."""
    top = top or max(post.bench_arguments("bandwidth").freqs)
    grid = np.arange(reference, top + 1, 0.05e9)
    lines = []
    for curve in run.curves:
        values = run.models[curve.corner]
        gains = model.sampled_gain_db(values, grid)
        frequency, lower_bound = measure.bandwidth(grid, gains)
        bound = " or more" if lower_bound else ""
        errors = model.sampled_gain_db(values, curve.frequencies) - curve.gains_db.mean(axis=1)
        outside = np.flatnonzero(np.abs(errors) > agreement_db)
        agrees = curve.frequencies[outside[0] - 1] if outside.size else curve.frequencies[-1]
        if outside.size and outside[0] == 0:
            raise ValueError(f"the model at {curve.corner} misses the bench at its lowest tone by {errors[0]:.2f} dB")
        above = ", ".join(f"{error:+.2f} dB at {tone / 1e9:g} GHz"
                          for tone, error in zip(curve.frequencies, errors) if tone > 25e9)
        lines.append(f"model at {curve.corner}: gain at {reference / 1e9:g} GHz {gains[0]:.2f} dB, "
                     f"bandwidth {frequency / 1e9:.1f} GHz{bound}, within {agreement_db:g} dB of the bench "
                     f"up to {agrees / 1e9:g} GHz; model less bench above 25 GHz: {above}")
    return lines


def parameter_table(run):
    """The model's block-run parameters at each corner, as markdown rows for the datasheet."""
    lines = ["| Corner | Gm (mS) | C_H (fF) | Δt (ps) | k_read | μ | kT/C (mV rms) | Gm noise (mV rms) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, values in run.models.items():
        widths = values.window_widths * 1e12
        lines.append(f"| {corner} | {values.gm * 1e3:.2f} | {values.hold_capacitance * 1e15:.1f} | "
                     f"{widths.min():.2f} to {widths.max():.2f} | {values.k_read:.3f} | {values.memory * 100:.2f} % | "
                     f"{model.reset_noise_rms(values) * 1e3:.2f} | {model.gm_noise_rms(values) * 1e3:.2f} |")
    return lines


def model_curves(run):
    """The model's sampled gain at each corner, on a fine grid over the bench's tones."""
    def overlay(corner, frequencies, gains_db):
        grid = np.linspace(frequencies.min(), frequencies.max(), 200)
        return grid, model.sampled_gain_db(run.models[corner], grid)
    return overlay


# Plots

def gain_frequency_figure(curves, bandwidth_limit_ghz, overlay=None, overlay_label="model"):
    """Gain against tone per corner and channel.

    `overlay(corner, frequencies, gains_db)` may return (frequencies, gains_db) of another curve
    for that corner, drawn dashed in the corner's colour, or None to draw nothing.
    """
    figure, axes = plt.subplots(figsize=SIZE)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    reference_ghz = curves[0].frequencies[0] / 1e9

    for index, curve in enumerate(curves):
        colour = colours[index % len(colours)]
        frequency_ghz = curve.frequencies / 1e9
        for channel in range(measure.CHANNELS):
            axes.plot(frequency_ghz, curve.gains_db[:, channel], color=colour, linewidth=0.9,
                      marker=CHANNEL_MARKERS[channel], markersize=3.5, markerfacecolor="none",
                      gid=f"{curve.corner} channel {channel}")
        level = curve.gains_db[0].mean() + measure.BANDWIDTH_DROP_DB
        axes.axhline(level, color=colour, linestyle=":", linewidth=0.9)

        if overlay is not None:
            extra = overlay(curve.corner, curve.frequencies, curve.gains_db)
            if extra is not None:
                axes.plot(np.asarray(extra[0]) / 1e9, extra[1], color=colour, linestyle="--", linewidth=1.2,
                          gid=f"{curve.corner} {overlay_label}")

    axes.axvline(bandwidth_limit_ghz, color="black", linewidth=1.2)

    # legend by corner, then by channel, then the marks
    handles = [Line2D([], [], color=colours[index % len(colours)], label=curve.corner)
               for index, curve in enumerate(curves)]
    handles += [Line2D([], [], color="grey", linestyle="none", marker=marker, markerfacecolor="none",
                       label=f"channel {channel}") for channel, marker in enumerate(CHANNEL_MARKERS)]
    handles.append(Line2D([], [], color="grey", linestyle=":",
                          label=f"{measure.BANDWIDTH_DROP_DB:g} dB from the {reference_ghz:g} GHz gain"))
    handles.append(Line2D([], [], color="black", label=f"bandwidth limit ({bandwidth_limit_ghz:g} GHz)"))
    if overlay is not None:
        handles.append(Line2D([], [], color="grey", linestyle="--", label=overlay_label))

    axes.set_xlim(0, curves[0].frequencies[-1] / 1e9 * 1.03)
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("sampled gain (dB)")
    axes.set_title("Sampled gain of each channel against input frequency, 400 mVppd")
    axes.grid(alpha=0.3)
    axes.legend(handles=handles, loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=7)
    figure.tight_layout()
    return figure


def mismatch_figure(spreads, gain_limit_db, skew_limit_ps, frequency):
    figure, (gain_axes, error_axes) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    samples = np.array([spread.sample for spread in spreads])
    gains = np.array([spread.gains_db for spread in spreads])
    errors = np.array([spread.errors_ps for spread in spreads])

    # channels side by side within each sample
    for channel in range(measure.CHANNELS):
        position = samples + (channel - (measure.CHANNELS - 1) / 2) * 0.12
        gain_axes.plot(position, gains[:, channel], CHANNEL_MARKERS[channel], markersize=3.5, label=f"channel {channel}",
                       gid=f"gain channel {channel}")
        error_axes.plot(position, errors[:, channel], CHANNEL_MARKERS[channel], markersize=3.5, gid=f"error channel {channel}")

    # The limit bounds the largest ratio between two channels, not a channel against the mean,
    # so the ratio is drawn per sample and the limit line applies to it alone.
    ratios = gains.max(axis=1) - gains.min(axis=1)
    gain_axes.plot(samples, ratios, "_", color="black", markersize=12, markeredgewidth=1.5,
                   label="largest ratio", gid="largest ratio")
    gain_axes.axhline(gain_limit_db, color="black", linestyle="--", linewidth=1, label=f"limit ({gain_limit_db:g} dB)")
    for level in (-skew_limit_ps, skew_limit_ps):
        error_axes.axhline(level, color="black", linestyle="--", linewidth=1)

    gain_axes.set_ylabel("gain to mean (dB)")
    gain_axes.set_title(f"Channel spread over mismatch samples at {TYPICAL}, {frequency / 1e9:g} GHz, before calibration")
    gain_axes.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=7)
    error_axes.set_ylim(-1.25 * skew_limit_ps, 1.25 * skew_limit_ps)
    error_axes.set_ylabel("instant error (ps)")
    error_axes.set_xlabel("mismatch sample")
    error_axes.set_xticks(samples)
    error_axes.text(1.01, 0.5, f"limit \u00b1{skew_limit_ps:g} ps", transform=error_axes.transAxes,
                    fontsize=7, va="center")
    for axes in (gain_axes, error_axes):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    return figure


def figures(run, overlay=None):
    table = limits()
    if overlay is None:
        overlay = model_curves(run)
    return {
        "gain_frequency.png": gain_frequency_figure(run.curves, spec_row(table, "bandwidth")["min"], overlay),
        "held_streams.png": plots.demux_figure(run.demux, SIZE),
        "mismatch_spread.png": mismatch_figure(run.spreads, spec_row(table, "gain_mismatch")["max"],
                                               spec_row(table, "skew")["max"], post.bench_arguments("mismatch").freq),
    }


def save(drawn, out_folder):
    """Write every plot under a temporary name first, so a failure leaves no half-written PNG."""
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        for name, figure in drawn.items():
            temporary = out_folder / f".{name}.partial"
            staged.append(temporary)
            figure.savefig(temporary, dpi=DPI, format="png")

            # A 256-colour palette makes the PNG a third of the size and looks the same at this resolution.
            with Image.open(temporary) as image:
                palette = image.convert("RGB").quantize(colors=256)
            palette.save(temporary, format="png", optimize=True)
        for temporary, name in zip(staged, drawn):
            os.replace(temporary, out_folder / name)
    finally:
        for temporary in staged:
            temporary.unlink(missing_ok=True)
        for figure in drawn.values():
            plt.close(figure)
    return [out_folder / name for name in drawn]


# Characteristics table

TABLE_START = "<!-- electrical characteristics: written by `make datasheet` from the final run's folder -->"
TABLE_END = "<!-- end of electrical characteristics -->"


def write_characteristics(run_folder, sheet):
    """Put the run's characteristics table between the sheet's two marker lines."""
    text = Path(sheet).read_text()
    if text.count(TABLE_START) != 1 or text.count(TABLE_END) != 1 or text.index(TABLE_START) > text.index(TABLE_END):
        raise ValueError(f"{sheet}: needs one '{TABLE_START}' line followed by one '{TABLE_END}' line")
    table = characteristics.characteristics(run_folder)
    head, rest = text.split(TABLE_START)
    _, tail = rest.split(TABLE_END)
    Path(sheet).write_text(f"{head}{TABLE_START}\n{table}{TABLE_END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m disquad.datasheet", allow_abbrev=False)
    parser.add_argument("run_folder", help="folder left by `signoff run signoff/disquad.toml`")
    parser.add_argument("out_folder", help="folder for the PNGs")
    parser.add_argument("--sheet", help="datasheet whose characteristics table is written from the run")
    args = parser.parse_args(argv)

    try:
        run = load_run(args.run_folder)
        summary = model_figures(run) + parameter_table(run)
        written = save(figures(run), args.out_folder)
        if args.sheet:
            write_characteristics(args.run_folder, args.sheet)
            written.append(Path(args.sheet))
    except (ValueError, np.linalg.LinAlgError, OSError, characteristics.CharacteristicsError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1

    for line in summary:
        print(line)
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
