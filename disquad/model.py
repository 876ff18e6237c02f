"""Model of Disquad's gain, mismatch, jitter and noise, after the current-mode sampler equations (4) to (12)."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate

from . import measure

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
CLOCK_PERIOD = measure.CLOCK_PERIOD
SAMPLE_SPACING = measure.SAMPLE_SPACING
CHANNELS = measure.CHANNELS

# No clock jitter is simulated, so the model assumes this much at each window edge.
JITTER_RMS = 100e-15

CALIBRATION_PASSES = 6


@dataclass
class Parameters:
    gm: float                  # differential Gm at the pins, small signal (S)
    gm_signal: float           # fundamental Gm of a full-scale sine at the pins (S)
    hold_capacitance: float    # C_H, one hold node (F)
    k_read: float              # sub-ADC read over the held value
    memory: float              # share of the previous held value left in the next read
    temperature: float         # degrees C
    window: float = None       # effective integration time, delta t (s), the mean over channels with a shape
    window_shape: np.ndarray = None  # rows of (s, w0, w1, w2, w3), each channel's share of the Gm current
    gm_response: np.ndarray = None   # |Gm(f)| over its low-frequency value, rows of (Hz, ratio)
    gm_noise: np.ndarray = None      # differential output current noise, one-sided, rows of (Hz, A/sqrt(Hz))

    def __post_init__(self):
        if self.window_shape is not None:
            shape = np.asarray(self.window_shape, dtype=float)
            if shape.ndim != 2 or shape.shape[1] != CHANNELS + 1 or shape.shape[0] < 8 or not np.all(np.isfinite(shape)):
                raise ValueError(f"model parameter window_shape must be rows of (time, {CHANNELS} shares)")
            if np.any(np.diff(shape[:, 0]) <= 0):
                raise ValueError("model parameter window_shape needs rising times")
            self.window_shape = shape
            widths = self.window_widths
            if not np.all(widths > 0):
                raise ValueError(f"model window widths {widths} must be positive")
            if self.window is None:
                self.window = float(widths.mean())
            elif not math.isclose(self.window, widths.mean(), rel_tol=1e-6):
                raise ValueError(f"model window {self.window!r} is not the mean of its shape's widths {widths.mean()!r}")
        if self.window is None:
            raise ValueError("model parameter window or window_shape is needed")
        for name in ("gm", "gm_signal", "hold_capacitance", "window", "k_read"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"model parameter {name} = {value!r} must be positive and finite")
        if not (math.isfinite(self.memory) and abs(self.memory) < 1):
            raise ValueError(f"model parameter memory = {self.memory!r} must lie between -1 and 1")
        for name in ("gm_response", "gm_noise"):
            table = getattr(self, name)
            if table is None:
                continue
            table = np.asarray(table, dtype=float)
            if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
                raise ValueError(f"model parameter {name} must be rows of (frequency, value)")
            if np.any(np.diff(table[:, 0]) <= 0) or np.any(table[:, 1] < 0):
                raise ValueError(f"model parameter {name} needs rising frequencies and no negative value")
            setattr(self, name, table)

    @property
    def window_widths(self):
        """Each channel's delta t, the integral of its share."""
        if self.window_shape is None:
            return np.full(CHANNELS, self.window)
        time = self.window_shape[:, 0]
        return np.array([integrate.trapezoid(self.window_shape[:, 1 + channel], time) for channel in range(CHANNELS)])

    def window_transform(self, frequency, channel):
        """|W_m(f)|, the transform of channel m's share, or dt sinc(pi f dt) without a shape."""
        frequency = np.asarray(frequency, dtype=float)
        if self.window_shape is None:
            return self.window * np.abs(sinc(np.pi * frequency * self.window))
        time = self.window_shape[:, 0]
        share = self.window_shape[:, 1 + channel]
        phase = np.exp(-2j * np.pi * np.multiply.outer(frequency, time))
        return np.abs(integrate.trapezoid(phase * share, time, axis=-1))

    def gm_at(self, frequency, gm=None):
        """Gm at the tone, flat where no AC sweep was given and refused outside the one that was."""
        gm = self.gm if gm is None else gm
        frequency = np.asarray(frequency, dtype=float)
        if self.gm_response is None:
            return gm * np.ones_like(frequency)
        sweep = self.gm_response[:, 0]
        if np.any(frequency > sweep[-1]):
            raise ValueError(f"{frequency.max() / 1e9:g} GHz lies above the Gm stage's AC sweep")
        return gm * np.interp(frequency, sweep, self.gm_response[:, 1])


# Gain

def sinc(x):
    """sin(x)/x, the paper's normalisation rather than numpy's."""
    return np.sinc(np.asarray(x) / np.pi)


def window_gain(parameters, frequency, gm=None, channel=None):
    """Equation (5) with the Gm stage in front, Gm(f) |W_m(f)| / C_H, the mean of the channels without one.

    With a rectangular window |W(f)| is dt sinc(pi f dt). A measured share replaces it by its transform.
    """
    frequency = np.asarray(frequency, dtype=float)
    if channel is None:
        transform = np.mean([parameters.window_transform(frequency, m) for m in range(CHANNELS)], axis=0)
    else:
        transform = parameters.window_transform(frequency, channel)
    return parameters.gm_at(frequency, gm) * transform / parameters.hold_capacitance


def memory_response(parameters, frequency):
    """y[n] = s[n] + mu y[n-1] seen at one channel's rate, 1 / (1 - mu exp(-j 2 pi f T))."""
    return 1 / (1 - parameters.memory * np.exp(-2j * np.pi * np.asarray(frequency) * CLOCK_PERIOD))


def sampled_gain(parameters, frequency, channel=None):
    """Held output at the sub-ADC over the input at the pins, for a full-scale sine."""
    held = window_gain(parameters, frequency, gm=parameters.gm_signal, channel=channel)
    return parameters.k_read * held * np.abs(memory_response(parameters, frequency))


def sampled_gain_db(parameters, frequency, channel=None):
    return 20 * np.log10(sampled_gain(parameters, frequency, channel))


# Jitter, equations (7) to (10)

def edge_current(parameters, amplitude, frequency):
    """Peak signal current at a window edge, with Gm(f) at the tone."""
    return parameters.gm_at(frequency, parameters.gm_signal) * amplitude


def jitter_rms(parameters, amplitude, frequency, jitter=JITTER_RMS):
    """Both window edges jittered alike and independently: I0 * t_j / C_H, read at the sub-ADC."""
    current = edge_current(parameters, amplitude, frequency)
    return float(parameters.k_read * current * jitter / parameters.hold_capacitance)


def jitter_snr_db(parameters, frequency, jitter=JITTER_RMS):
    """Equation (12), dt^2 / (2 t_j^2) * sinc^2(pi f dt), with |W(f)| in place of dt sinc."""
    transform = window_gain(parameters, frequency) * parameters.hold_capacitance / parameters.gm_at(frequency)
    return float(10 * np.log10(transform ** 2 / (2 * jitter ** 2)))


# Noise (estimate)

def reset_noise_rms(parameters):
    """kT/C on each of the two hold nodes, differential, read at the sub-ADC."""
    kelvin = parameters.temperature + KELVIN
    return parameters.k_read * math.sqrt(2 * BOLTZMANN * kelvin / parameters.hold_capacitance)


def gm_noise_rms(parameters):
    """Gm stage current noise integrated over one window, |W(f)|^2 / C_H^2, at the sub-ADC."""
    if parameters.gm_noise is None:
        raise ValueError("the Gm stage's noise spectrum is missing")
    frequency, density = parameters.gm_noise[:, 0], parameters.gm_noise[:, 1]
    weight = np.mean([parameters.window_transform(frequency, m) ** 2 for m in range(CHANNELS)], axis=0)
    variance = integrate.trapezoid(density ** 2 * weight, frequency)
    return parameters.k_read * math.sqrt(variance) / parameters.hold_capacitance


def noise_rms(parameters):
    return math.hypot(reset_noise_rms(parameters), gm_noise_rms(parameters))


def noise_only_sndr_db(parameters, frequency, amplitude, jitter=JITTER_RMS):
    """Held full-scale sine over jitter, kT/C and the Gm stage's noise, with no mismatch."""
    signal = float(sampled_gain(parameters, frequency)) * amplitude / math.sqrt(2)
    error = math.hypot(jitter_rms(parameters, amplitude, frequency, jitter), noise_rms(parameters))
    return 20 * math.log10(signal / error)


# Held samples, equation (4) with mismatch

@dataclass
class Channels:
    gains: np.ndarray      # held amplitude over input amplitude at the tone
    skews: np.ndarray      # sampling instant less the nominal one (s)
    offsets: np.ndarray    # held value with no input (V)

    def __post_init__(self):
        for name in ("gains", "skews", "offsets"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != (CHANNELS,) or not np.all(np.isfinite(value)):
                raise ValueError(f"channel {name} must be {CHANNELS} finite values, got {getattr(self, name)!r}")
            setattr(self, name, value)
        if not np.all(self.gains > 0):
            raise ValueError(f"channel gains must be positive, got {self.gains}")


def held_samples(parameters, channels, frequency, amplitude, periods, jitter=JITTER_RMS, noise=True, seed=1):
    """Sample k of channel m at t = k T + m Ts, as values[m][k] with the nominal instants."""
    random = np.random.default_rng(seed)
    instants = measure.nominal_instants(0.0, periods)
    true_instants = instants + channels.skews[:, None]
    phase = 2 * np.pi * frequency
    values = channels.gains[:, None] * amplitude * np.sin(phase * true_instants) + channels.offsets[:, None]

    # signal current at each window edge times that edge's own jitter, over C_H
    scale = parameters.k_read * float(parameters.gm_at(frequency, parameters.gm_signal)) / parameters.hold_capacitance
    half = parameters.window / 2
    opening = amplitude * np.sin(phase * (true_instants - half))
    closing = amplitude * np.sin(phase * (true_instants + half))
    values += scale * jitter * (closing * random.standard_normal(values.shape)
                                - opening * random.standard_normal(values.shape))

    if noise:
        values += noise_rms(parameters) * random.standard_normal(values.shape)
    return values, instants


# Calibration

def stream_derivative(stream, spacing):
    """d/dt of a record that repeats exactly, through its spectrum; the Nyquist bin carries no slope."""
    spectrum = np.fft.rfft(stream)
    frequency = np.fft.rfftfreq(stream.size, spacing)
    slope = 2j * np.pi * frequency
    if stream.size % 2 == 0:
        slope[-1] = 0
    return np.fft.irfft(spectrum * slope, stream.size)


def estimate_channels(values, instants, frequency):
    """Least-squares gain and instant of each channel against the mean of the four."""
    fits = measure.fit_channels(values, instants, frequency)
    amplitudes = np.array([fit.amplitude for fit in fits])
    delays = measure.relative_delays([fit.phase for fit in fits], frequency)
    return amplitudes / amplitudes.mean(), delays


def calibrate(values, instants, frequency):
    """Divide out each gain, then move each channel to its nominal instant by a Taylor step.

    The skew x(t + tau) = y is undone by z = y - tau z' - tau^2/2 z'', with the slopes taken from the
    corrected stream itself, so a few passes converge. Offsets are left as they are.
    """
    gains, skews = estimate_channels(values, instants, frequency)
    corrected = values / gains[:, None]
    measured, _ = measure.recombine(corrected, instants)
    taus = np.tile(skews, values.shape[1])
    stream = measured.copy()
    for _ in range(CALIBRATION_PASSES):
        first = stream_derivative(stream, SAMPLE_SPACING)
        second = stream_derivative(first, SAMPLE_SPACING)
        stream = measured - taus * first - taus ** 2 / 2 * second
    return stream.reshape(-1, CHANNELS).T


def recombined_sndr_db(parameters, channels, frequency, amplitude, periods, seed=1, calibrated=True,
                       jitter=JITTER_RMS, noise=True):
    values, instants = held_samples(parameters, channels, frequency, amplitude, periods, jitter, noise, seed)
    if calibrated:
        values = calibrate(values, instants, frequency)
    return measure.sndr_db(values, instants, frequency)


def coherent_periods(frequency, least):
    """Fewest clock periods, at least `least`, that hold whole cycles of the tone."""
    cycles = frequency * CLOCK_PERIOD
    for periods in range(least, 64 * least):
        if abs(cycles * periods - round(cycles * periods)) < 1e-6:
            return periods
    raise ValueError(f"no coherent record for {frequency / 1e9:g} GHz within {64 * least} periods")
