"""Plots of testbench records, run as `python3 -m disquad.plots demux RECORD PNG`."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure, post  # noqa: E402


def demux_figure(record, size=(9, 4.5)):
    t0, read_delay, samples = post.bench_timing("demux")
    values, instants = measure.sample_channels(record, t0, read_delay, samples)
    start, end = t0 - measure.CLOCK_PERIOD, t0 + samples * measure.CLOCK_PERIOD + read_delay
    shown = (record.time >= start) & (record.time <= end)
    time_ns = record.time[shown] * 1e9

    figure, axes = plt.subplots(figsize=size)
    axes.plot(time_ns, record.vin[shown] * 1e3, color="black", linewidth=1.5, label="input at the pins")
    for channel in range(measure.CHANNELS):
        line, = axes.plot(time_ns, record.outputs[channel][shown] * 1e3, linewidth=0.9, label=f"channel {channel}")
        axes.plot((instants[channel] + read_delay) * 1e9, values[channel] * 1e3, "o", markersize=3,
                  color=line.get_color())
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title("Held outputs at the sub-ADC capacitors, 1 GHz at 400 mVppd, tt (dots: read instants)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    return figure


def demux(record_path, png_path):
    figure = demux_figure(measure.read_record(record_path))
    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_path, dpi=90)


PLOTS = {"demux": demux}

if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in PLOTS:
        sys.exit(f"usage: python3 -m disquad.plots {{{','.join(PLOTS)}}} RECORD PNG")
    try:
        PLOTS[sys.argv[1]](sys.argv[2], sys.argv[3])
    except ValueError as error:
        sys.exit(f"plots: {error}")
