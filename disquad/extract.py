"""Model parameters from the block runs of the model bench."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import integrate

from . import measure, model, stress

# The hold node is read on its plateau, a little ahead of the sub-ADC read, because the
# next reset starts to lift it near the sub-ADC read instant at tt.
HOLD_READ_LEAD = 8e-12

# lines deck: +vdc in period 0, -vdc from period 3 on, the charge lands in period 6 of channel 0,
# +vfull holds every channel in period 9 and -vfull in period 12
POSITIVE_PERIOD = 0
NEGATIVE_PERIOD = 3
INJECTED_PERIOD = 6
SMALL_PERIODS = (0, 4)
FULL_PERIODS = (9, 12)

# Each channel's share is taken over one clock period from this far ahead of its window centre at
# the clock pins. The clock buffer delays the window by 14 to 22 ps, and its edges reach about
# 12 ps further, so the current at both ends of the span is under 0.1 % of its peak.
SHARE_LEAD = 12.5e-12
SHARE_STEP = 0.1e-12

# The window current that the read run's hold nodes get starts where the share first passes
# this fraction of its peak.
WINDOW_OPENING = 0.01


@dataclass
class Transfer:
    gm: float           # DC chord over the step levels (S)
    gm_signal: float    # DC fundamental of a full-scale sine (S)

    @property
    def compression(self):
        return self.gm_signal / self.gm


@dataclass
class LinesRun:
    time: np.ndarray
    collectors: dict    # (channel, "p" or "n"): summed quad collector current, out of that hold node (A)
    nodes: dict         # (channel, "p" or "n"): hold node voltage (V)
    path: Path


@dataclass
class Window:
    shape: np.ndarray   # rows of (s after the window centre at the clock pins, w0, w1, w2, w3)
    current: float      # mean differential current through the quad over a period (A)
    centres: np.ndarray  # each share's centroid after the window centre at the clock pins (s)


@dataclass
class Injection:
    hold_capacitance: float
    residue: float      # hold node's share of the previous held value after the reset


def read_sweep(path):
    """`wrdata FILE v(inp)-v(inn) v(iout)` of a DC sweep: pin voltage and differential current."""
    traces = measure.read_traces(path, 2, "pin voltage, output current")
    pins, current = traces.vectors
    order = np.argsort(pins)
    pins, current = pins[order], current[order]
    if np.any(np.diff(pins) <= 0):
        raise ValueError(f"{traces.path}: pin voltage repeats in the sweep")
    return pins, current


def transfer(path, step, amplitude):
    pins, current = read_sweep(path)
    if pins[0] > -amplitude or pins[-1] < amplitude:
        raise ValueError(
            f"{path}: sweep covers {pins[0]:.3f} to {pins[-1]:.3f} V, the model needs +-{amplitude:.3f} V at the pins"
        )
    levels = np.interp([-step, step], pins, current)
    chord = (levels[1] - levels[0]) / (2 * step)

    # describing function, the fundamental of the current for a sine of the given amplitude
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    response = np.interp(amplitude * np.sin(phase), pins, current)
    fundamental = 2 * np.mean(response * np.sin(phase)) / amplitude
    if not (chord > 0 and fundamental > 0):
        raise ValueError(f"{path}: Gm stage gives no positive transconductance (chord {chord:.3g} S)")
    return Transfer(gm=chord, gm_signal=fundamental)


def gm_response(path):
    """`wrdata FILE gm_ac` of the AC sweep: |Gm| at the lowest frequency, and |Gm(f)| over it."""
    traces = measure.read_traces(path, 1, "gm_ac")
    gm = traces.vectors[0]
    if not np.all(gm > 0):
        raise ValueError(f"{traces.path}: AC transconductance is not positive at every frequency")
    return gm[0], np.column_stack([traces.time, gm / gm[0]])


def noise_spectrum(path):
    """`wrdata FILE onoise_spectrum` of the .noise run: frequency and A/sqrt(Hz)."""
    traces = measure.read_traces(path, 1, "onoise_spectrum")
    density = traces.vectors[0]
    if np.any(density < 0) or traces.time[0] <= 0:
        raise ValueError(f"{traces.path}: noise spectrum has negative frequency or density")
    return np.column_stack([traces.time, density])


def lines_run(raw_path, devices):
    """The lines deck's raw file, with the quad collectors summed per hold node.

    devices maps each quad HBT's ngspice name to its (channel, side).
    """
    names, values = stress.read_raw(raw_path)
    index = stress.columns(names)
    if "time" not in index:
        raise ValueError(f"{raw_path}: no time vector")
    time = values[:, index["time"]]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{raw_path}: time does not rise")

    collectors = {(channel, side): np.zeros_like(time) for channel in range(measure.CHANNELS) for side in "pn"}
    for name, key in devices.items():
        vector = f"i(@q.{name}.qnpn13g2[ic])"
        if vector not in index:
            raise ValueError(f"{raw_path}: no collector current {vector}")
        collectors[key] = collectors[key] + values[:, index[vector]]
    missing = [key for key in collectors if not any(found == key for found in devices.values())]
    if missing:
        raise ValueError(f"{raw_path}: no quad device on hold node {missing[0]}")

    nodes = {}
    for channel in range(measure.CHANNELS):
        for side in "pn":
            net = f"xdut.h{channel}{side}"
            if net not in index:
                raise ValueError(f"{raw_path}: hold node {net} is missing")
            nodes[channel, side] = values[:, index[net]]
    return LinesRun(time, collectors, nodes, Path(raw_path))


def window(run, t0):
    """Each channel's share of the quad's differential current over one period, from the two DC levels.

    A rising pin difference steers into the N nodes, so the held difference follows N less P.
    """
    offsets = np.arange(-SHARE_LEAD, measure.CLOCK_PERIOD - SHARE_LEAD + SHARE_STEP / 2, SHARE_STEP)
    last = t0 + NEGATIVE_PERIOD * measure.CLOCK_PERIOD + 3 * measure.SAMPLE_SPACING + offsets[-1]
    measure.require_span(run, t0 - SHARE_LEAD, last)

    differences = []
    for channel in range(measure.CHANNELS):
        signal = run.collectors[channel, "n"] - run.collectors[channel, "p"]

        def level(period):
            start = t0 + period * measure.CLOCK_PERIOD + channel * measure.SAMPLE_SPACING
            return np.interp(start + offsets, run.time, signal)

        differences.append(level(POSITIVE_PERIOD) - level(NEGATIVE_PERIOD))
    differences = np.array(differences)

    # every channel's charge over its own period adds up to one period of the total
    charges = integrate.trapezoid(differences, offsets, axis=1)
    current = charges.sum() / measure.CLOCK_PERIOD
    if not (np.all(charges > 0) and current > 0):
        raise ValueError(f"{run.path}: a channel took no share of the signal current ({charges})")
    shares = differences / current
    edges = np.abs(shares[:, [0, -1]]).max()
    if edges > 1e-2 * shares.max():
        raise ValueError(f"{run.path}: a share is still {edges:.3g} at the ends of its period")
    centres = integrate.trapezoid(shares * offsets, offsets, axis=1) / integrate.trapezoid(shares, offsets, axis=1)
    return Window(shape=np.column_stack([offsets, shares.T]), current=current, centres=centres)


def differential(run, channel):
    return run.nodes[channel, "p"] - run.nodes[channel, "n"]


def injection(run, t0, read_delay, charge):
    """+charge into h0p and -charge into h0n in the injected period: C_H from the jump, mu from the next period."""
    hold = differential(run, 0)
    periods = INJECTED_PERIOD + np.arange(-1, 2)
    instants = t0 + periods * measure.CLOCK_PERIOD + read_delay - HOLD_READ_LEAD
    measure.require_span(run, instants[0], instants[-1])
    before, held, after = np.interp(instants, run.time, hold)
    jump = held - before
    if not jump > 0:
        raise ValueError(f"{run.path}: the injected charge did not raise the hold node ({jump * 1e3:.3g} mV)")
    return Injection(hold_capacitance=2 * charge / jump, residue=(after - before) / jump)


def compression(run, t0, read_delay, small, full):
    """The held signal's compression at a full-scale sine, from the held values at two DC levels.

    With a cubic transfer y = a1 x - a3 x^3, a DC level A is held at a1 A (1 - c) with c = a3 A^2 / a1, and a
    sine of amplitude A is held at a1 A (1 - 3c/4), so the DC ratio is turned into the sine's.
    """
    instants = {period: t0 + period * measure.CLOCK_PERIOD + read_delay - HOLD_READ_LEAD
                for period in SMALL_PERIODS + FULL_PERIODS}
    measure.require_span(run, min(instants.values()), max(instants.values()) + 3 * measure.SAMPLE_SPACING)

    def gain(periods, level):
        gains = []
        for channel in range(measure.CHANNELS):
            hold = differential(run, channel)
            high, low = (np.interp(instants[period] + channel * measure.SAMPLE_SPACING, run.time, hold)
                         for period in periods)
            gains.append((high - low) / (2 * level))
        return np.array(gains)

    small_gain = gain(SMALL_PERIODS, small)
    if not np.all(small_gain > 0):
        raise ValueError(f"{run.path}: a channel did not hold the small DC levels ({small_gain})")
    ratio = float(np.mean(gain(FULL_PERIODS, full) / small_gain))
    if not 0.5 < ratio < 1.5:
        raise ValueError(f"{run.path}: the full-scale levels were held at {ratio:.3f} of the small ones")
    return 1 - 0.75 * (1 - ratio)


def read_drive(run, shares, t0, opening):
    """Channel 0's collector currents in the positive period, and the hold nodes' reset level at the opening."""
    times = t0 + POSITIVE_PERIOD * measure.CLOCK_PERIOD + shares[:, 0]
    currents = {side: np.interp(times, run.time, run.collectors[0, side]) for side in "pn"}
    common = (run.nodes[0, "p"] + run.nodes[0, "n"]) / 2
    level = float(np.interp(t0 + POSITIVE_PERIOD * measure.CLOCK_PERIOD + opening, run.time, common))
    return currents, level


def opening(shares):
    """Time after the pins' window centre at which channel 0's share first passes WINDOW_OPENING of its peak."""
    share = shares[:, 1]
    above = np.flatnonzero(share > WINDOW_OPENING * share.max())
    return float(shares[above[0], 0])


def read_share(path, read_instant):
    """`wrdata FILE v(hp) v(hn) v(ap) v(an)` of the read deck: sub-ADC difference over hold difference."""
    traces = measure.read_traces(path, 4, "hp, hn, ap, an")
    hold_p, hold_n, adc_p, adc_n = traces.vectors
    measure.require_span(traces, read_instant, read_instant)
    held = np.interp(read_instant, traces.time, hold_p - hold_n)
    read = np.interp(read_instant, traces.time, adc_p - adc_n)
    if not held > 0:
        raise ValueError(f"{traces.path}: the window current left no held difference ({held * 1e3:.3g} mV)")
    return float(read / held)


def tone(path, frequency, t0, read_delay, samples):
    """Each channel's sine fit and the input's, from a whole-circuit record."""
    _, _, channel_fits, input_fit = measure.tone_fits(measure.read_record(path), frequency, t0, read_delay, samples)
    return channel_fits, input_fit


def channels(channel_fits, input_fit):
    """Gain over the input, instant less the mean of the four, and offset of each channel."""
    return model.Channels(
        gains=np.array([fit.amplitude for fit in channel_fits]) / input_fit.amplitude,
        skews=measure.instant_errors_ps(channel_fits, input_fit) * 1e-12,
        offsets=np.array([fit.dc for fit in channel_fits]),
    )
