"""Sine fits and figures for the Disquad testbench records."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CLOCK_PERIOD = 62.5e-12
CHANNELS = 4
SAMPLE_SPACING = CLOCK_PERIOD / CHANNELS
VECTORS = 1 + CHANNELS
LINES = 4
PINS = 2 * CHANNELS
FULL_SCALE = 0.4
HOLD_TOLERANCE = 0.01 * FULL_SCALE
HOLD_SPAN = 12e-12
HOLD_STEP = SAMPLE_SPACING / 64
CONDITION_LIMIT = 1e3
BANDWIDTH_DROP_DB = -3.0

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


@dataclass
class Record:
    path: str
    time: np.ndarray
    vin: np.ndarray
    outputs: np.ndarray


@dataclass
class Traces:
    path: str
    time: np.ndarray
    vectors: np.ndarray


@dataclass
class SineFit:
    frequency: float
    dc: float
    amplitudes: np.ndarray
    phases: np.ndarray
    residual_rms: float

    @property
    def amplitude(self):
        return self.amplitudes[0]

    @property
    def phase(self):
        return self.phases[0]

    def harmonic(self, order):
        return self.amplitudes[order - 1]


# Record file

def _not_finite(field):
    word = field.lower().lstrip("+-")
    return word.startswith("nan") or word.startswith("inf")


def _is_header(fields):
    return bool(fields) and not any(_NUMBER.fullmatch(field) or _not_finite(field) for field in fields)


def _parse_field(field, where):
    if _not_finite(field):
        raise ValueError(f"{where}: value '{field}' is NaN or infinite")
    if not _NUMBER.fullmatch(field):
        raise ValueError(f"{where}: non-numeric field '{field}'")
    value = float(field)
    if not math.isfinite(value):
        raise ValueError(f"{where}: value '{field}' overflows")
    return value


def read_traces(path, count, names):
    """Read a wrdata file of `count` vectors on one time base, named `names` in messages."""
    path = Path(path)
    name = str(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{name}: record file is missing") from None
    except UnicodeDecodeError:
        raise ValueError(f"{name}: record file is not text") from None
    except OSError as error:
        raise ValueError(f"{name}: cannot read record file ({error.strerror})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{name}: record file is empty")

    rows = []
    line_numbers = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if number == 1 and _is_header(fields):
            continue
        where = f"{name}, line {number}"
        if len(fields) != 2 * count:
            raise ValueError(f"{where}: {len(fields)} columns, expected {2 * count} (time and value for {names})")
        rows.append([_parse_field(field, where) for field in fields])
        line_numbers.append(number)
    if len(rows) < 2:
        raise ValueError(f"{name}: record holds {len(rows)} data rows, too few to interpolate")

    data = np.array(rows)
    times = data[:, 0::2]
    time = times[:, 0]

    disagree = np.flatnonzero(np.any(times != time[:, None], axis=1))
    if disagree.size:
        raise ValueError(f"{name}, line {line_numbers[disagree[0]]}: the time columns disagree")

    stalled = np.flatnonzero(np.diff(time) <= 0)
    if stalled.size:
        row = stalled[0] + 1
        raise ValueError(
            f"{name}, line {line_numbers[row]}: time {time[row]:.9e} s does not increase "
            f"(previous row {time[row - 1]:.9e} s)"
        )

    return Traces(path=name, time=time, vectors=data[:, 1::2].T.copy())


def read_record(path):
    """Read a `wrdata FILE vin d0 d1 d2 d3` record."""
    traces = read_traces(path, VECTORS, "vin, d0..d3")
    return Record(path=traces.path, time=traces.time, vin=traces.vectors[0], outputs=traces.vectors[1:].copy())


def read_lines(path):
    """Read a `wrdata FILE v(xdut.s0) .. v(xdut.s3)` record of the steering lines."""
    return read_traces(path, LINES, "s0..s3")


def read_pins(path):
    """Read a `wrdata FILE v(out0p) v(out0n) .. v(out3p) v(out3n)` record of the output pins."""
    return read_traces(path, PINS, "out0p, out0n .. out3p, out3n")


def read_adc(path):
    """Read a `wrdata FILE v(adc0p) v(adc0n) .. v(adc3p) v(adc3n)` record of the sub-ADC capacitors."""
    return read_traces(path, PINS, "adc0p, adc0n .. adc3p, adc3n")


def require_span(record, start, end):
    if record.time[0] > start or record.time[-1] < end:
        raise ValueError(
            f"{record.path}: record is truncated, it covers {record.time[0] * 1e12:.3f} to "
            f"{record.time[-1] * 1e12:.3f} ps but the measurement needs {start * 1e12:.3f} to {end * 1e12:.3f} ps"
        )


def record_window(t0, samples):
    """Whole clock periods from the opening of channel 0's first window."""
    start = t0 - SAMPLE_SPACING / 2
    return start, start + samples * CLOCK_PERIOD


def window_means(traces, t0, samples):
    """Time average of every vector over the record window, on the record's own linear interpolation."""
    if samples < 1:
        raise ValueError(f"{samples} samples per channel, need at least one")
    start, end = record_window(t0, samples)
    require_span(traces, start, end)
    inside = (traces.time > start) & (traces.time < end)
    times = np.concatenate(([start], traces.time[inside], [end]))
    return np.array([
        np.trapezoid(np.interp(times, traces.time, vector), times) / (end - start) for vector in traces.vectors
    ])


# Sampling

def nominal_instants(t0, samples):
    """Window centres t_c[m][k] = t0 + k*T + m*Ts."""
    period = np.arange(samples)[None, :] * CLOCK_PERIOD
    channel = np.arange(CHANNELS)[:, None] * SAMPLE_SPACING
    return t0 + period + channel


def _check_timing(read_delay, samples):
    if samples < 1:
        raise ValueError(f"{samples} samples per channel, need at least one")
    if not SAMPLE_SPACING / 2 < read_delay < CLOCK_PERIOD:
        raise ValueError(
            f"read delay {read_delay * 1e12:.3f} ps must lie in the hold, between "
            f"{SAMPLE_SPACING / 2 * 1e12:.3f} and {CLOCK_PERIOD * 1e12:.1f} ps after the window centre"
        )


def sample_channels(record, t0, read_delay, samples):
    """Held values read at t_c + read_delay, and the instants t_c they belong to."""
    _check_timing(read_delay, samples)
    instants = nominal_instants(t0, samples)
    reads = instants + read_delay
    require_span(record, t0 - SAMPLE_SPACING / 2, reads.max())
    values = np.array([np.interp(reads[channel], record.time, record.outputs[channel]) for channel in range(CHANNELS)])
    return values, instants


def recombine(values, instants):
    """Interleave in channel order, x[4k+m] = values[m][k]."""
    return values.T.reshape(-1), instants.T.reshape(-1)


# Least-squares fits

def _solve(columns, values, weights=None, what="fit"):
    matrix = np.column_stack(columns)
    values = np.asarray(values, dtype=float)
    if weights is not None:
        root = np.sqrt(weights)
        matrix = matrix * root[:, None]
        values = values * root
    if matrix.shape[0] < matrix.shape[1]:
        raise ValueError(f"{what}: {matrix.shape[0]} points for {matrix.shape[1]} unknowns")

    norms = np.linalg.norm(matrix, axis=0)
    if np.any(norms == 0):
        raise ValueError(f"{what}: a term is zero at every point")
    scaled = matrix / norms
    singular = np.linalg.svd(scaled, compute_uv=False)
    condition = singular[0] / singular[-1] if singular[-1] > 0 else math.inf
    if condition > CONDITION_LIMIT:
        raise ValueError(
            f"{what}: ill-conditioned (condition number {condition:.3g}), "
            "a term aliases onto another at these instants"
        )

    solution = np.linalg.lstsq(scaled, values, rcond=None)[0] / norms
    residual = values - matrix @ solution
    if weights is None:
        mean_square = np.mean(residual ** 2)
    else:
        mean_square = np.sum(residual ** 2) / np.sum(weights)
    return solution, math.sqrt(mean_square)


def _harmonic_columns(times, frequency, harmonics):
    columns = []
    for order in range(1, harmonics + 1):
        angle = 2 * np.pi * order * frequency * times
        columns += [np.cos(angle), np.sin(angle)]
    return columns


def fit_sine(times, values, frequency, harmonics=1, weights=None):
    """Fit dc + sum of A_h cos(2 pi h f t + phase_h) for h = 1..harmonics."""
    times = np.asarray(times, dtype=float).ravel()
    values = np.asarray(values, dtype=float).ravel()
    columns = [np.ones_like(times)] + _harmonic_columns(times, frequency, harmonics)
    what = f"sine fit at {frequency / 1e9:g} GHz with {harmonics} harmonic(s)"
    solution, residual_rms = _solve(columns, values, weights, what)

    cosine = solution[1::2]
    sine = solution[2::2]
    return SineFit(
        frequency=frequency,
        dc=solution[0],
        amplitudes=np.hypot(cosine, sine),
        phases=np.arctan2(-sine, cosine),
        residual_rms=residual_rms,
    )


def fit_input(record, frequency, t0, samples):
    """Fit vin at the pins over the windows of the record, t0 - Ts/2 to t0 + samples*T - Ts/2."""
    start, end = record_window(t0, samples)
    require_span(record, start, end)

    # Simulator steps are uneven, so each point is weighted by its share of the span.
    inside = (record.time > start) & (record.time < end)
    times = np.concatenate(([start], record.time[inside], [end]))
    values = np.interp(times, record.time, record.vin)
    steps = np.diff(times)
    weights = np.concatenate(([steps[0]], steps[:-1] + steps[1:], [steps[-1]])) / 2
    return fit_sine(times, values, frequency, weights=weights)


def fit_channels(values, instants, frequency, harmonics=1):
    return [fit_sine(instants[channel], values[channel], frequency, harmonics) for channel in range(CHANNELS)]


def tone_fits(record, frequency, t0, read_delay, samples, harmonics=1):
    """Held values and their instants, each channel's sine fit, and the input's fit at the pins."""
    values, instants = sample_channels(record, t0, read_delay, samples)
    channel_fits = fit_channels(values, instants, frequency, harmonics)
    input_fit = fit_input(record, frequency, t0, samples)
    return values, instants, channel_fits, input_fit


# Figures

def ratio_db(numerator, denominator, what):
    if not numerator > 0 or not denominator > 0:
        raise ValueError(f"{what}: amplitude {numerator:.3g} over {denominator:.3g} has no value in dB")
    return 20 * math.log10(numerator / denominator)


def channel_gains_db(channel_fits, input_fit):
    return np.array([
        ratio_db(fit.amplitude, input_fit.amplitude, f"gain of channel {channel}")
        for channel, fit in enumerate(channel_fits)
    ])


def gain_mismatch_db(channel_fits):
    amplitudes = [fit.amplitude for fit in channel_fits]
    return ratio_db(max(amplitudes), min(amplitudes), "gain mismatch")


def relative_delays(phases, frequency):
    """Delays of the given phase lags at one tone, less their mean, in s."""

    # The common delay can sit anywhere in the cycle, so the channels are unwrapped
    # around their circular mean before the plain mean is taken.
    lag = np.asarray(phases, dtype=float)
    centre = np.angle(np.sum(np.exp(1j * lag)))
    lag = np.angle(np.exp(1j * (lag - centre)))
    delays = lag / (2 * np.pi * frequency)
    return delays - delays.mean()


def instant_errors_ps(channel_fits, input_fit):
    """Each channel's delay against the input, less the mean delay of the four."""
    lag = np.array([fit.phase for fit in channel_fits]) - input_fit.phase
    return relative_delays(lag, input_fit.frequency) * 1e12


def skew_ps(errors_ps):
    return float(np.max(np.abs(errors_ps)))


def offset_spread_mv(channel_fits):
    offsets = [fit.dc for fit in channel_fits]
    return (max(offsets) - min(offsets)) * 1e3


def line_spread_mv(lines, t0, samples):
    """Largest difference between the steering lines' means over the record window."""
    means = window_means(lines, t0, samples)
    return (means.max() - means.min()) * 1e3


def output_common_modes(pins, t0, read_delay, samples):
    """Each channel's pin common mode (p + n)/2, averaged over its read instants."""
    _check_timing(read_delay, samples)
    reads = nominal_instants(t0, samples) + read_delay
    require_span(pins, t0 - SAMPLE_SPACING / 2, reads.max())
    levels = []
    for channel in range(CHANNELS):
        positive = np.interp(reads[channel], pins.time, pins.vectors[2 * channel])
        negative = np.interp(reads[channel], pins.time, pins.vectors[2 * channel + 1])
        levels.append(np.mean((positive + negative) / 2))
    return np.array(levels)


def sndr_db(values, instants, frequency):
    """SNDR of the recombined stream, fitted at the nominal instants."""
    stream, times = recombine(values, instants)
    fit = fit_sine(times, stream, frequency)
    signal_power = fit.amplitude ** 2 / 2
    if not signal_power > 0:
        raise ValueError("recombined stream carries no tone, SNDR has no value")
    noise_power = max(fit.residual_rms ** 2, signal_power * np.finfo(float).eps ** 2)
    return 10 * math.log10(signal_power / noise_power)


def hd3_dbc(channel_fit):
    return ratio_db(channel_fit.harmonic(3), channel_fit.amplitude, "HD3")


def bandwidth(frequencies, gains_db):
    """First -3 dB crossing of one channel's gain table, and whether it is only a lower bound.

    The lowest tone is the reference. The gain can dip below -3 dB and rise again (a one-sample
    memory ripples it with a 16 GHz period), so the first tone at or below -3 dB ends the search.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if frequencies.shape != gains_db.shape or frequencies.ndim != 1:
        raise ValueError(f"{frequencies.size} tones but {gains_db.size} gains")
    if frequencies.size < 2:
        raise ValueError("bandwidth needs at least two tones")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gains_db))):
        raise ValueError("bandwidth tones and gains must be finite")

    # Tones must rise in the order given because that order pairs them with their records.
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("bandwidth tones must be distinct and in rising order")
    relative = gains_db - gains_db[0]

    for upper in range(1, frequencies.size):
        if relative[upper] <= BANDWIDTH_DROP_DB:
            lower = upper - 1
            share = (BANDWIDTH_DROP_DB - relative[lower]) / (relative[upper] - relative[lower])
            return frequencies[lower] + share * (frequencies[upper] - frequencies[lower]), False
    return frequencies[-1], True


def hold_segments(t0, read_delay, samples):
    """Hold intervals of every channel, the last HOLD_SPAN before each read instant.

    The span ends at the read instant rather than starting at the window edge because the
    clock buffer delays the real window by some 16 ps from the clock pins, and a span that
    reached back into the soft window edge would count the sampled step as feedthrough.
    """
    _check_timing(read_delay, samples)
    if read_delay - HOLD_SPAN < SAMPLE_SPACING / 2:
        raise ValueError(f"read delay {read_delay * 1e12:.3f} ps leaves no {HOLD_SPAN * 1e12:g} ps hold interval after the window")
    end = nominal_instants(t0, samples) + read_delay
    return end - HOLD_SPAN, end


def feedthrough_amplitudes(record, frequency, t0, read_delay, samples):
    """Amplitude of the tone on each channel's hold intervals, with one dc per interval."""
    start, end = hold_segments(t0, read_delay, samples)
    require_span(record, start.min(), end.max())

    amplitudes = []
    for channel in range(CHANNELS):
        pieces = [np.linspace(begin, finish, int(math.ceil((finish - begin) / HOLD_STEP)) + 1)
                  for begin, finish in zip(start[channel], end[channel])]
        times = np.concatenate(pieces)
        membership = np.repeat(np.arange(len(pieces)), [piece.size for piece in pieces])
        levels = [(membership == index).astype(float) for index in range(len(pieces))]
        values = np.interp(times, record.time, record.outputs[channel])
        what = f"hold-phase fit of channel {channel} at {frequency / 1e9:g} GHz"
        solution, _ = _solve(levels + _harmonic_columns(times, frequency, 1), values, what=what)
        amplitudes.append(math.hypot(solution[-2], solution[-1]))
    return np.array(amplitudes)


def feedthrough_db(record, frequency, t0, read_delay, samples):
    """Worst channel's hold-phase tone over the input amplitude at the pins."""
    input_fit = fit_input(record, frequency, t0, samples)
    ripple = feedthrough_amplitudes(record, frequency, t0, read_delay, samples)
    floor = input_fit.amplitude * np.finfo(float).eps
    return ratio_db(max(ripple.max(), floor), input_fit.amplitude, "feedthrough")


def hold_windows(adc, t0, read_delay, samples):
    """Each channel's shortest time from a read until either capacitor leaves its read value.

    A capacitor leaves its read value once it differs by more than HOLD_TOLERANCE, and the
    crossing is interpolated between simulator points. Every read must see that happen within a
    clock period, or the record holds no reset after it and the window has no value.
    """
    _check_timing(read_delay, samples)
    reads = nominal_instants(t0, samples) + read_delay
    require_span(adc, t0 - SAMPLE_SPACING / 2, reads.max() + CLOCK_PERIOD)

    windows = []
    for channel in range(CHANNELS):
        shortest = math.inf
        for vector in adc.vectors[2 * channel:2 * channel + 2]:
            for read in reads[channel]:
                held = np.interp(read, adc.time, vector)
                after = np.flatnonzero((adc.time > read) & (adc.time <= read + CLOCK_PERIOD))
                departed = after[np.abs(vector[after] - held) > HOLD_TOLERANCE]
                if departed.size == 0:
                    raise ValueError(
                        f"{adc.path}: channel {channel} stays within {HOLD_TOLERANCE * 1e3:g} mV of its read "
                        f"at {read * 1e12:.3f} ps for a whole period, so the record shows no reset"
                    )
                point = departed[0]
                if adc.time[point - 1] <= read:
                    before_time, before = read, held
                else:
                    before_time, before = adc.time[point - 1], vector[point - 1]
                share = (HOLD_TOLERANCE - abs(before - held)) / (abs(vector[point] - held) - abs(before - held))
                crossing = before_time + share * (adc.time[point] - before_time)
                shortest = min(shortest, crossing - read)
        windows.append(shortest)
    return np.array(windows)
