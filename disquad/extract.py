"""Model parameters from the block runs of the model bench."""

from dataclasses import dataclass

import numpy as np

from . import measure, model

# The hold node is read on its plateau, a little ahead of the sub-ADC read, because the
# next reset starts to lift it near the sub-ADC read instant at tt.
HOLD_READ_LEAD = 8e-12

# step deck: zero for periods 0-3, +v for 4-9, -v for 10-15; the last three of each are settled
LEVEL_PERIODS = {"up": (7, 10), "down": (13, 16)}
STEP_PERIODS = 16

# hold deck: the charge lands in period 4 of channel 0
INJECTED_PERIOD = 4


@dataclass
class Transfer:
    gm: float           # DC chord over the step levels (S)
    gm_signal: float    # DC fundamental of a full-scale sine (S)

    @property
    def compression(self):
        return self.gm_signal / self.gm


@dataclass
class Injection:
    hold_capacitance: float
    residue: float      # hold node's share of the previous held value after the reset
    carry: float        # change of the next sub-ADC read over the held jump, residue and read-out together


@dataclass
class Step:
    hold_gain: float    # settled held value over the pin step, at the hold nodes
    k_read: float       # sub-ADC read over the hold node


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


def injection(path, t0, read_delay, charge):
    """`wrdata FILE d0 adc0` of the hold deck, +charge into h0p and -charge into h0n."""
    traces = measure.read_traces(path, 2, "hold node, sub-ADC")
    hold, adc = traces.vectors
    centres = t0 + np.arange(INJECTED_PERIOD - 1, INJECTED_PERIOD + 2) * measure.CLOCK_PERIOD
    measure.require_span(traces, centres[0], centres[-1] + read_delay)
    held = np.interp(centres + read_delay - HOLD_READ_LEAD, traces.time, hold)
    read = np.interp(centres + read_delay, traces.time, adc)

    # changes against the period before the charge
    jump, after = held[1] - held[0], held[2] - held[0]
    if not jump > 0:
        raise ValueError(f"{traces.path}: the injected charge did not raise the hold node ({jump * 1e3:.3g} mV)")
    return Injection(
        hold_capacitance=2 * charge / jump,
        residue=after / jump,
        carry=(read[2] - read[0]) / jump,
    )


def step(adc_path, hold_path, t0, read_delay):
    adc = measure.read_record(adc_path)
    hold = measure.read_record(hold_path)
    reads, instants = measure.sample_channels(adc, t0, read_delay, STEP_PERIODS)
    held, _ = measure.sample_channels(hold, t0, read_delay - HOLD_READ_LEAD, STEP_PERIODS)

    def level(values, name):
        first, last = LEVEL_PERIODS[name]
        return values[:, first:last].mean(axis=1)

    def pins(name):
        first, last = LEVEL_PERIODS[name]
        times = instants[:, first:last].ravel()
        return np.interp(times, adc.time, adc.vin).mean()

    swing = pins("up") - pins("down")
    if not swing > 0:
        raise ValueError(f"{adc.path}: the pins did not step up and down ({swing * 1e3:.3g} mV)")
    hold_swing = level(held, "up") - level(held, "down")
    read_swing = level(reads, "up") - level(reads, "down")
    if not np.all(hold_swing > 0):
        raise ValueError(f"{hold.path}: a hold node did not follow the step ({hold_swing * 1e3} mV)")
    return Step(hold_gain=float(np.mean(hold_swing)) / swing, k_read=float(np.mean(read_swing / hold_swing)))


def window(step_result, gm, injection_result):
    """Effective integration time: the settled held step, less the residue's build-up, times C_H over Gm."""
    single = step_result.hold_gain * (1 - injection_result.residue)
    return single * injection_result.hold_capacitance / gm


def memory(step_result, injection_result):
    """One-sample memory at the sub-ADC read, the reset residue and the read's own carry-over together."""
    return injection_result.carry / step_result.k_read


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
