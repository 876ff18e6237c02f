"""Tests of disquad.measure and disquad.post on synthetic wrdata records."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from disquad import measure, post
from test_stress import write_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")

PERIOD = measure.CLOCK_PERIOD
SPACING = measure.SAMPLE_SPACING
T0 = 300e-12
READ = 35e-12
SAMPLES = 16
AMPLITUDE = 0.2
GAIN = 0.7
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# Synthetic records

def tone(frequency, amplitude=AMPLITUDE, phase=0.3):
    return lambda t: amplitude * np.cos(2 * np.pi * frequency * t + phase)


def time_grid(stop, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.05e-12, 0.6e-12, int(stop / 0.05e-12) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def held_output(time, channel, sample, ripple=None):
    """A sampler's output: integrate over the window, hold, reset 2 ps long before the next window."""
    first = T0 + channel * SPACING
    centre = first + np.floor((time - first + SPACING / 2) / PERIOD) * PERIOD
    offset = time - centre
    value = sample(centre)
    reset = PERIOD - SPACING

    output = np.where(offset < SPACING / 2, value * (offset + SPACING / 2) / SPACING, value)
    output = np.where(offset >= reset, value * np.clip(1 - (offset - reset) / 2e-12, 0, 1), output)
    if ripple is not None:
        output = output + np.where((offset >= SPACING / 2) & (offset < reset), ripple(time), 0)
    return output


def write_record(path, vin, samples, ripples=None, stop=None, header=True, seed=1):
    stop = T0 + (SAMPLES + 1) * PERIOD if stop is None else stop
    time = time_grid(stop, seed)
    ripples = ripples or [None] * measure.CHANNELS
    vectors = [vin(time)] + [
        held_output(time, channel, samples[channel], ripples[channel]) for channel in range(measure.CHANNELS)
    ]
    columns = [column for vector in vectors for column in (time, vector)]
    names = " ".join(f"{'time':<15} {name:<15}" for name in ["vin", "d0", "d1", "d2", "d3"])
    np.savetxt(path, np.column_stack(columns), fmt=" %.8e ", delimiter="", header=names if header else "", comments="")
    return path


def write_traces(path, vectors, stop=None, seed=1):
    """A wrdata file with no header, each vector a function of time."""
    stop = T0 + (SAMPLES + 1) * PERIOD if stop is None else stop
    time = time_grid(stop, seed)
    columns = [column for vector in vectors for column in (time, vector(time))]
    np.savetxt(path, np.column_stack(columns), fmt=" %.8e ", delimiter="", comments="")
    return path


def channel_samples(vin, gains=(GAIN,) * 4, skews=(0,) * 4, offsets=(0,) * 4, shape=None):
    shape = shape or (lambda value, t: value)
    return [
        lambda centre, m=m: offsets[m] + gains[m] * shape(vin(centre + skews[m]), centre + skews[m])
        for m in range(measure.CHANNELS)
    ]


def sampled(path, frequency, harmonics=1):
    record = measure.read_record(path)
    values, instants = measure.sample_channels(record, T0, READ, SAMPLES)
    return record, values, instants, measure.fit_channels(values, instants, frequency, harmonics)


def run_post(monkeypatch, capsys, folder, arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main(arguments)
    output = capsys.readouterr()
    figures = [FIGURE.match(line).groups() for line in output.out.splitlines() if FIGURE.match(line)]
    return code, [(name, float(value)) for name, value in figures], output


def timing(file_name, frequency):
    return ["--freq", str(frequency), "--file", file_name, "--t0", str(T0), "--read", str(READ), "--samples", str(SAMPLES)]


def demux_options(file_name, frequency, pins="pins.txt", adc="adc.txt", junctions="junctions.raw"):
    return ["demux"] + timing(file_name, frequency) + ["--pins", pins, "--adc", adc, "--junctions", junctions]


def mismatch_options(file_name, frequency, lines="lines.txt"):
    return ["mismatch"] + timing(file_name, frequency) + ["--lines", lines]


# Steering lines and output pins

LINE_FREQUENCY = 16e9
RESET_LEVEL = 1.3


def steering_line(mean, phase, inside_only=False):
    """A limited 16 GHz steering line: fundamental and some third harmonic on its mean."""
    start, end = measure.record_window(T0, SAMPLES)

    def line(t):
        angle = 2 * np.pi * LINE_FREQUENCY * t + phase
        value = mean + 0.3 * np.cos(angle) - 0.04 * np.cos(3 * angle)
        if inside_only:
            value = np.where((t < start - 10e-12) | (t > end + 10e-12), mean + 0.2, value)
        return value
    return line


def write_lines(path, means, stop=None, inside_only=False):
    lines = [steering_line(mean, 0.9 + index * np.pi / 2, inside_only) for index, mean in enumerate(means)]
    return write_traces(path, lines, stop=stop)


def write_pins(path, levels, vin, offset=0.02, stop=None, count=measure.PINS):
    """Pins whose common mode holds `levels` and falls back to RESET_LEVEL outside the hold.

    The held level moves from sample to sample by a 1 GHz cosine, which averages out over 16 reads.
    """
    def common_mode(channel):
        swing = lambda centre: levels[channel] - RESET_LEVEL + 0.01 * np.cos(2 * np.pi * 1e9 * centre)
        return lambda t: RESET_LEVEL + held_output(t, channel, swing)

    def differential(channel):
        return lambda t: held_output(t, channel, lambda centre: offset + GAIN * vin(centre))

    pins = []
    for channel in range(measure.CHANNELS):
        pins.append(lambda t, m=channel: common_mode(m)(t) + differential(m)(t) / 2)
        pins.append(lambda t, m=channel: common_mode(m)(t) - differential(m)(t) / 2)
    return write_traces(path, pins[:count], stop=stop)


# Sub-ADC capacitors and signal-path junctions

ADC_LEVEL = 0.9
DEPARTURE_RATE = 5e-3 / 1e-12


def departing_capacitor(channel, hold, level=ADC_LEVEL, sign=1, ripple=0.0):
    """A capacitor that holds `level` from its window until `hold` after the read, then ramps away.

    The ramp crosses HOLD_TOLERANCE 0.8 ps after it starts, so the window is hold + 0.8 ps.
    """
    first = T0 + channel * SPACING

    def capacitor(t):
        phase = np.mod(t - first, PERIOD)
        ramp = DEPARTURE_RATE * np.maximum(phase - (READ + hold), 0)
        return level + sign * ramp + ripple * np.sin(2 * np.pi * 64e9 * t)
    return capacitor


def write_adc(path, holds, stop=T0 + (SAMPLES + 2) * PERIOD, count=measure.PINS):
    """Both capacitors of every channel, one period longer than a record, so the last read sees its reset."""
    capacitors = []
    for channel, hold in enumerate(holds):
        capacitors += [departing_capacitor(channel, hold), departing_capacitor(channel, hold, level=0.8)]
    return write_traces(path, capacitors[:count], stop=stop)


JUNCTION_NETLIST = """\
.subckt macro inp inn vcc vss
XQgm xn inp e vss npn13G2 Nx=1
XQquad h0p s0 xn vss npn13G2 Nx=1
XQreset vcc r0 h0p vss npn13G2 Nx=1
XQout col h0p out0p vss npn13G2 Nx=1
XQclock ck ibuf vss vss npn13G2 Nx=1
.ends macro
Xdut inp inn vcc 0 macro
"""

JUNCTION_NETS = ["time", "inp", "xdut.xn", "xdut.s0", "xdut.h0p", "xdut.r0", "vcc", "xdut.col", "xdut.ibuf", "xdut.ck"]


def write_junctions(folder, peaks=None, times=None):
    """cells.spice, run.sp and junctions.raw whose forward Vbc peaks are known, by group.

    Each group reaches its peak at one point in the middle and sits 0.3 V reverse elsewhere.
    The clock driver holds 0.9 V of forward bias throughout, which must be ignored.
    """
    peaks = peaks or {"gm_pair": 0.2, "quad": 0.42, "reset_follower": 0.3, "output_follower": 0.05}
    times = np.linspace(0, T0 + (SAMPLES + 1) * PERIOD, 9) if times is None else times
    bump = np.zeros(times.size)
    bump[times.size // 2] = 1.0

    def level(value):
        return np.full(times.size, value)

    def forward(collector, group):
        return collector + np.where(bump > 0, peaks[group], -0.3)

    waves = {"time": times, "xdut.xn": level(1.2), "xdut.h0p": level(1.8), "vcc": level(2.5),
             "xdut.ibuf": level(2.0), "xdut.ck": level(1.1)}
    waves["inp"] = forward(waves["xdut.xn"], "gm_pair")
    waves["xdut.s0"] = forward(waves["xdut.h0p"], "quad")
    waves["xdut.r0"] = forward(waves["vcc"], "reset_follower")
    waves["xdut.col"] = waves["xdut.h0p"] - np.where(bump > 0, peaks["output_follower"], -0.3)

    cells, top = JUNCTION_NETLIST.split("Xdut")
    (Path(folder) / "cells.spice").write_text(cells)
    (Path(folder) / "run.sp").write_text("* testbench\nXdut" + top)
    write_raw(Path(folder) / "junctions.raw", JUNCTION_NETS, np.column_stack([waves[name] for name in JUNCTION_NETS]))


def write_demux_extras(folder, holds=(8e-12,) * 4):
    write_adc(Path(folder) / "adc.txt", holds)
    write_junctions(folder)


# Reader and sampling

@pytest.mark.parametrize("header", [True, False])
def test_record_reads_with_or_without_header(tmp_path, header):
    vin = tone(1e9)
    path = write_record(tmp_path / "record.txt", vin, channel_samples(vin), header=header)
    record = measure.read_record(path)

    assert record.outputs.shape == (4, record.time.size)
    assert record.time[0] == 0
    assert np.allclose(record.vin, vin(record.time), atol=1e-8)


def test_instants_and_recombination_order():
    instants = measure.nominal_instants(T0, SAMPLES)
    assert instants[2, 3] == pytest.approx(T0 + 3 * PERIOD + 2 * SPACING, abs=1e-18)

    values = np.arange(4 * SAMPLES, dtype=float).reshape(4, SAMPLES)
    stream, times = measure.recombine(values, instants)
    assert stream[4 * 5 + 3] == values[3, 5]
    assert np.allclose(np.diff(times), SPACING, rtol=0, atol=1e-18)


def test_samples_are_the_held_values(tmp_path):
    vin = tone(1e9)
    path = write_record(tmp_path / "record.txt", vin, channel_samples(vin))
    values, instants = measure.sample_channels(measure.read_record(path), T0, READ, SAMPLES)

    assert np.allclose(values, GAIN * vin(instants), atol=1e-8)


# Fits

def test_fit_recovers_known_terms():
    rng = np.random.default_rng(7)
    times = np.sort(rng.uniform(0, 1e-9, 200))
    frequency = 3.3e9
    values = (
        0.01
        + 0.2 * np.cos(2 * np.pi * frequency * times + 0.4)
        + 0.003 * np.cos(2 * np.pi * 3 * frequency * times - 1.1)
    )
    fit = measure.fit_sine(times, values, frequency, harmonics=3)

    assert fit.dc == pytest.approx(0.01, abs=1e-12)
    assert fit.amplitude == pytest.approx(0.2, rel=1e-9)
    assert fit.phase == pytest.approx(0.4, abs=1e-9)
    assert fit.harmonic(2) == pytest.approx(0, abs=1e-12)
    assert fit.harmonic(3) == pytest.approx(0.003, rel=1e-7)
    assert fit.phases[2] == pytest.approx(-1.1, abs=1e-6)
    assert fit.residual_rms < 1e-12


@pytest.mark.parametrize("frequency, harmonics", [(8e9, 1), (16.0e9, 1), (20e9, 3)])
def test_fit_refuses_aliased_terms(frequency, harmonics):
    instants = measure.nominal_instants(T0, SAMPLES)[1]
    with pytest.raises(ValueError, match="ill-conditioned"):
        measure.fit_sine(instants, np.cos(2 * np.pi * 1e9 * instants), frequency, harmonics)


# Demux

def test_clean_record(tmp_path, monkeypatch, capsys):
    vin = tone(1e9)
    write_record(tmp_path / "record.txt", vin, channel_samples(vin))
    record, values, instants, fits = sampled(tmp_path / "record.txt", 1e9)
    input_fit = measure.fit_input(record, 1e9, T0, SAMPLES)

    assert input_fit.amplitude == pytest.approx(AMPLITUDE, rel=1e-6)
    assert measure.sndr_db(values, instants, 1e9) > 60
    assert measure.channel_gains_db(fits, input_fit) == pytest.approx([-3.098] * 4, abs=0.01)
    assert np.all(np.abs(measure.instant_errors_ps(fits, input_fit)) < 0.01)

    write_pins(tmp_path / "pins.txt", (1.0,) * 4, vin)
    write_demux_extras(tmp_path)
    code, figures, output = run_post(monkeypatch, capsys, tmp_path, demux_options("record.txt", 1e9))
    assert code == 0, output.err
    assert [name for name, _ in figures] == (
        ["sndr_db"] + ["gain_db"] * 4 + ["spread_gain_db", "spread_instant_ps"] + ["output_cm_v"] * 2
        + ["hold_window_ps", "vbc_forward_v"]
    )
    assert figures[0][1] > 60
    assert [value for _, value in figures[1:5]] == pytest.approx([-3.098] * 4, abs=0.01)
    assert figures[5][1] < 0.01 and figures[6][1] < 0.01


def test_noise_sets_sndr(tmp_path):
    vin = tone(1e9)
    rng = np.random.default_rng(3)
    noise = rng.normal(0, 1e-3, (4, 64))
    samples = [
        lambda centre, m=m: GAIN * vin(centre) + noise[m][np.round((centre - T0 - m * SPACING) / PERIOD).astype(int) % 64]
        for m in range(4)
    ]
    write_record(tmp_path / "record.txt", vin, samples)
    _, values, instants, _ = sampled(tmp_path / "record.txt", 1e9)

    expected = 10 * math.log10((GAIN * AMPLITUDE) ** 2 / 2 / 1e-6)
    assert measure.sndr_db(values, instants, 1e9) == pytest.approx(expected, abs=1.5)


# Mismatch

@pytest.mark.parametrize("channel, skew", [(1, 2e-12), (3, -2e-12)])
def test_skew_of_one_channel(tmp_path, monkeypatch, capsys, channel, skew):
    frequency = 15.125e9
    vin = tone(frequency)
    skews = [0.0] * 4
    skews[channel] = skew
    write_record(tmp_path / "record.txt", vin, channel_samples(vin, skews=skews))
    record, _, _, fits = sampled(tmp_path / "record.txt", frequency)
    errors = measure.instant_errors_ps(fits, measure.fit_input(record, frequency, T0, SAMPLES))

    expected = np.full(4, -skew / 4 * 1e12)
    expected[channel] = skew * 3 / 4 * 1e12
    assert errors == pytest.approx(expected, abs=0.05)
    assert np.sign(errors[channel]) == np.sign(skew)
    assert measure.skew_ps(errors) == pytest.approx(1.5, abs=0.05)

    write_lines(tmp_path / "lines.txt", (1.85,) * 4)
    code, figures, _ = run_post(monkeypatch, capsys, tmp_path, mismatch_options("record.txt", frequency))
    assert code == 0
    assert dict(figures)["skew_ps"] == pytest.approx(1.5, abs=0.05)
    assert dict(figures)["gain_mismatch_db"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("common", [31e-12, -32e-12, 0.5 / 15.125e9])
def test_skew_with_a_common_delay_near_half_a_cycle(tmp_path, common):
    frequency = 15.125e9
    vin = tone(frequency)
    skews = [common, common + 1e-12, common - 0.6e-12, common]
    write_record(tmp_path / "record.txt", vin, channel_samples(vin, skews=skews))
    record, _, _, fits = sampled(tmp_path / "record.txt", frequency)
    errors = measure.instant_errors_ps(fits, measure.fit_input(record, frequency, T0, SAMPLES))

    assert errors == pytest.approx([-0.1, 0.9, -0.7, -0.1], abs=0.01)


@pytest.mark.parametrize("gains", [(0.75, 0.7, 0.7, 0.7), (0.7, 0.7, 0.7, 0.75)])
def test_gain_mismatch_in_either_order(tmp_path, monkeypatch, capsys, gains):
    frequency = 15.125e9
    vin = tone(frequency)
    offsets = (2e-3, 0.0, -1e-3, 0.5e-3)
    write_record(tmp_path / "record.txt", vin, channel_samples(vin, gains=gains, offsets=offsets))
    record, _, _, fits = sampled(tmp_path / "record.txt", frequency)
    channel_gains = measure.channel_gains_db(fits, measure.fit_input(record, frequency, T0, SAMPLES))

    expected = 20 * math.log10(0.75 / 0.7)
    assert measure.gain_mismatch_db(fits) == pytest.approx(expected, abs=0.01)
    assert (channel_gains[0] > channel_gains[3]) == (gains[0] > gains[3])
    assert channel_gains[3] - channel_gains[0] == pytest.approx(20 * math.log10(gains[3] / gains[0]), abs=0.01)

    write_lines(tmp_path / "lines.txt", (1.85,) * 4)
    code, figures, _ = run_post(monkeypatch, capsys, tmp_path, mismatch_options("record.txt", frequency))
    assert code == 0
    assert [name for name, _ in figures] == ["gain_mismatch_db", "skew_ps", "offset_spread_mv", "line_spread_mv"]
    assert dict(figures)["gain_mismatch_db"] == pytest.approx(expected, abs=0.01)
    assert dict(figures)["offset_spread_mv"] == pytest.approx(3.0, abs=0.01)


# HD3

def third_harmonic(value, t, frequency=7.125e9):
    return value + AMPLITUDE * 0.01 * np.cos(3 * (2 * np.pi * frequency * t + 0.3) + 0.5)


def cubic(value, t):
    return value + value ** 3


@pytest.mark.parametrize("shape, expected", [
    (third_harmonic, -40.0),
    (cubic, 20 * math.log10((AMPLITUDE ** 3 / 4) / (AMPLITUDE + 3 * AMPLITUDE ** 3 / 4))),
])
def test_hd3(tmp_path, monkeypatch, capsys, shape, expected):
    frequency = 7.125e9
    vin = tone(frequency)
    write_record(tmp_path / "record.txt", vin, channel_samples(vin, shape=shape))
    _, _, _, fits = sampled(tmp_path / "record.txt", frequency, harmonics=3)

    for fit in fits:
        assert measure.hd3_dbc(fit) == pytest.approx(expected, abs=0.5)

    code, figures, _ = run_post(monkeypatch, capsys, tmp_path, ["hd3"] + timing("record.txt", frequency))
    assert code == 0
    assert [name for name, _ in figures] == ["hd3_dbc"] * 4
    assert [value for _, value in figures] == pytest.approx([expected] * 4, abs=0.5)


# Bandwidth

GHZ = 1e9


def test_bandwidth_bracketed():
    frequencies = np.array([1, 5, 10, 15, 20, 25, 30]) * GHZ
    gains = [-3.0, -3.2, -3.8, -4.6, -5.5, -6.6, -8.0]
    value, lower_bound = measure.bandwidth(frequencies, gains)

    assert value / GHZ == pytest.approx(20 + 0.5 / 1.1 * 5, abs=1e-9)
    assert not lower_bound


def test_bandwidth_lower_bound():
    value, lower_bound = measure.bandwidth(np.array([1, 10, 20, 30]) * GHZ, [-3.0, -3.5, -4.5, -5.9])
    assert value == 30 * GHZ
    assert lower_bound


def test_bandwidth_below_at_second_tone():
    value, lower_bound = measure.bandwidth(np.array([1, 5, 10]) * GHZ, [-1.0, -5.0, -9.0])
    assert value / GHZ == pytest.approx(1 + 3 / 4 * 4, abs=1e-9)
    assert not lower_bound


def test_bandwidth_takes_first_crossing():
    value, _ = measure.bandwidth(np.array([1, 5, 10, 15]) * GHZ, [0.0, -3.5, -2.0, -5.0])
    assert value / GHZ == pytest.approx(1 + 3 / 3.5 * 4, abs=1e-9)


BENCH_TONES = np.array([1, 13.125, 21.125, 25.125, 29.125, 33.125, 37.125]) * GHZ


def test_bandwidth_between_two_bench_tones():
    gains = np.array([0.0, -0.5, -1.5, -2.2, -3.4, -5.0, -7.0]) - 2.7
    value, lower_bound = measure.bandwidth(BENCH_TONES, gains)

    assert value / GHZ == pytest.approx(25.125 + 0.8 / 1.2 * 4, abs=1e-9)
    assert not lower_bound


def test_bandwidth_dip_that_recovers():
    # slow_hot's schematic gains of the first cut, with a made-up tail that dips twice
    gains = np.array([0.0, -0.89, -2.34, -3.30, -3.05, -2.9, -4.5]) - 4.9
    value, lower_bound = measure.bandwidth(BENCH_TONES, gains)

    assert value / GHZ == pytest.approx(21.125 + 0.66 / 0.96 * 4, abs=1e-9)
    assert not lower_bound


def test_bandwidth_never_crossing_is_a_lower_bound():
    gains = np.array([0.0, -0.3, -1.0, -1.4, -2.07, -2.5, -2.99]) + 1.5
    value, lower_bound = measure.bandwidth(BENCH_TONES, gains)

    assert value == BENCH_TONES[-1]
    assert lower_bound


@pytest.mark.parametrize("frequencies, gains, message", [
    (BENCH_TONES, [0.0, -0.5, math.nan, -2.2, -3.4, -5.0, -7.0], "finite"),
    (np.where(BENCH_TONES == 25.125 * GHZ, math.nan, BENCH_TONES), [0.0, -0.5, -1.5, -2.2, -3.4, -5.0, -7.0], "finite"),
    (BENCH_TONES[[0, 1, 2, 4, 3, 5, 6]], [0.0, -0.5, -1.5, -3.4, -2.2, -5.0, -7.0], "rising order"),
    (BENCH_TONES[[3, 0, 1, 2, 4, 5, 6]], [-2.2, 0.0, -0.5, -1.5, -3.4, -5.0, -7.0], "rising order"),
    (np.array([1, 5, 5]) * GHZ, [0, -1, -2], "distinct"),
    (BENCH_TONES, [0.0, -0.5, -1.5, -2.2, -3.4, -5.0], "7 tones but 6 gains"),
    (BENCH_TONES[:1], [0.0], "two tones"),
])
def test_bandwidth_refuses_garbled_tables(frequencies, gains, message):
    with pytest.raises(ValueError, match=message):
        measure.bandwidth(frequencies, gains)


# Steering line spread

REVIEW_MEANS = (1.824, 1.841, 1.856, 1.886)


@pytest.mark.parametrize("means", [REVIEW_MEANS, REVIEW_MEANS[::-1], (1.85, 1.9, 1.8, 1.85)])
def test_line_spread_of_known_means(tmp_path, means):
    lines = measure.read_lines(write_lines(tmp_path / "lines.txt", means))

    assert measure.window_means(lines, T0, SAMPLES) == pytest.approx(means, abs=2e-6)
    assert measure.line_spread_mv(lines, T0, SAMPLES) == pytest.approx((max(means) - min(means)) * 1e3, abs=0.005)


def test_line_spread_counts_the_record_window_alone(tmp_path):
    lines = measure.read_lines(write_lines(tmp_path / "lines.txt", REVIEW_MEANS, inside_only=True))
    start, end = measure.record_window(T0, SAMPLES)

    assert start == pytest.approx(T0 - SPACING / 2, abs=1e-18)
    assert end - start == pytest.approx(SAMPLES * PERIOD, abs=1e-18)
    assert measure.line_spread_mv(lines, T0, SAMPLES) == pytest.approx(62.0, abs=0.005)


def test_line_spread_sees_one_millivolt(tmp_path):
    lines = measure.read_lines(write_lines(tmp_path / "lines.txt", (1.85, 1.85, 1.851, 1.85)))
    assert measure.line_spread_mv(lines, T0, SAMPLES) == pytest.approx(1.0, abs=0.005)


@pytest.mark.parametrize("stop", [T0 + 15 * PERIOD, T0 + 16 * PERIOD - SPACING / 2 - 1e-12])
def test_line_spread_refuses_a_short_record(tmp_path, stop):
    lines = measure.read_lines(write_lines(tmp_path / "lines.txt", REVIEW_MEANS, stop=stop))
    with pytest.raises(ValueError, match="lines.txt: record is truncated"):
        measure.line_spread_mv(lines, T0, SAMPLES)


def test_line_record_with_a_missing_column_is_refused(tmp_path):
    write_traces(tmp_path / "lines.txt", [steering_line(mean, 0.0) for mean in REVIEW_MEANS[:3]])
    with pytest.raises(ValueError, match=r"lines\.txt, line 1: 6 columns, expected 8 \(time and value for s0..s3\)"):
        measure.read_lines(tmp_path / "lines.txt")


def test_mismatch_bench_prints_the_line_spread(tmp_path, monkeypatch, capsys):
    frequency = 15.125e9
    vin = tone(frequency)
    write_record(tmp_path / "record.txt", vin, channel_samples(vin))
    write_lines(tmp_path / "lines.txt", REVIEW_MEANS[::-1])
    code, figures, output = run_post(monkeypatch, capsys, tmp_path, mismatch_options("record.txt", frequency))

    assert code == 0, output.err
    assert figures[-1] == ("line_spread_mv", pytest.approx(62.0, abs=0.005))


@pytest.mark.parametrize("lines", ["absent.txt", "three.txt"])
def test_mismatch_bench_prints_nothing_without_its_lines(tmp_path, monkeypatch, capsys, lines):
    frequency = 15.125e9
    vin = tone(frequency)
    write_record(tmp_path / "record.txt", vin, channel_samples(vin))
    write_traces(tmp_path / "three.txt", [steering_line(mean, 0.0) for mean in REVIEW_MEANS[:3]])
    code, figures, output = run_post(monkeypatch, capsys, tmp_path, mismatch_options("record.txt", frequency, lines))

    assert code != 0
    assert figures == []
    assert lines in output.err


# Output common mode

PIN_LEVELS = (0.95, 1.02, 0.91, 0.99)


@pytest.mark.parametrize("levels", [PIN_LEVELS, PIN_LEVELS[::-1], (1.1, 0.8, 0.8, 0.8)])
def test_output_common_modes_of_known_levels(tmp_path, levels):
    pins = measure.read_pins(write_pins(tmp_path / "pins.txt", levels, tone(1e9)))
    common_modes = measure.output_common_modes(pins, T0, READ, SAMPLES)

    # The held level is read, not the time average that the resets at 1.3 V would lift.
    assert common_modes == pytest.approx(levels, abs=1e-6)


def test_output_common_mode_is_the_mean_of_both_pins(tmp_path):
    pins = measure.read_pins(write_pins(tmp_path / "pins.txt", PIN_LEVELS, tone(1e9), offset=0.1))
    positive = pins.vectors[0::2]
    pins.vectors[1::2] = 0.0
    half = measure.output_common_modes(pins, T0, READ, SAMPLES)

    # With the n pins zeroed the figure must halve the p level, not take it whole.
    reads = measure.nominal_instants(T0, SAMPLES) + READ
    expected = [np.mean(np.interp(reads[m], pins.time, positive[m])) / 2 for m in range(4)]
    assert half == pytest.approx(expected, abs=1e-9)
    assert half == pytest.approx((np.array(PIN_LEVELS) + 0.05) / 2, abs=1e-5)


def test_output_common_mode_refuses_a_short_record(tmp_path):
    pins = measure.read_pins(write_pins(tmp_path / "pins.txt", PIN_LEVELS, tone(1e9), stop=T0 + 15 * PERIOD))
    with pytest.raises(ValueError, match="pins.txt: record is truncated"):
        measure.output_common_modes(pins, T0, READ, SAMPLES)


def test_pin_record_with_a_missing_column_is_refused(tmp_path):
    write_pins(tmp_path / "pins.txt", PIN_LEVELS, tone(1e9), count=7)
    with pytest.raises(ValueError, match=r"pins\.txt, line 1: 14 columns, expected 16"):
        measure.read_pins(tmp_path / "pins.txt")


@pytest.mark.parametrize("levels", [PIN_LEVELS, PIN_LEVELS[::-1]])
def test_demux_bench_prints_lowest_then_highest_common_mode(tmp_path, monkeypatch, capsys, levels):
    vin = tone(1e9)
    write_record(tmp_path / "record.txt", vin, channel_samples(vin))
    write_pins(tmp_path / "pins.txt", levels, vin)
    write_demux_extras(tmp_path)
    code, figures, output = run_post(monkeypatch, capsys, tmp_path, demux_options("record.txt", 1e9))

    assert code == 0, output.err
    assert figures[-4:-2] == [("output_cm_v", pytest.approx(0.91, abs=1e-6)), ("output_cm_v", pytest.approx(1.02, abs=1e-6))]


@pytest.mark.parametrize("pins", ["absent.txt", "seven.txt"])
def test_demux_bench_prints_nothing_without_its_pins(tmp_path, monkeypatch, capsys, pins):
    vin = tone(1e9)
    write_record(tmp_path / "record.txt", vin, channel_samples(vin))
    write_pins(tmp_path / "seven.txt", PIN_LEVELS, vin, count=7)
    code, figures, output = run_post(monkeypatch, capsys, tmp_path, demux_options("record.txt", 1e9, pins))

    assert code != 0
    assert figures == []
    assert pins in output.err


# Feedthrough

@pytest.mark.parametrize("level_db", [-35.0, -52.0])
def test_feedthrough(tmp_path, monkeypatch, capsys, level_db):
    frequency = 20e9
    vin = tone(frequency)
    levels = [level_db - 10, level_db - 6, level_db, level_db - 20]
    ripples = [tone(frequency, AMPLITUDE * 10 ** (level / 20), phase=1.0 + channel) for channel, level in enumerate(levels)]
    write_record(tmp_path / "record.txt", vin, channel_samples(vin), ripples=ripples)
    record = measure.read_record(tmp_path / "record.txt")

    assert measure.feedthrough_db(record, frequency, T0, READ, SAMPLES) == pytest.approx(level_db, abs=0.1)
    ripple = measure.feedthrough_amplitudes(record, frequency, T0, READ, SAMPLES)
    assert 20 * np.log10(ripple / AMPLITUDE) == pytest.approx(levels, abs=0.1)

    code, figures, _ = run_post(monkeypatch, capsys, tmp_path, ["feedthrough"] + timing("record.txt", frequency))
    assert code == 0
    assert figures == [("feedthrough_db", pytest.approx(level_db, abs=0.1))]


def test_feedthrough_of_clean_holds(tmp_path):
    vin = tone(20e9)
    write_record(tmp_path / "record.txt", vin, channel_samples(vin))
    record = measure.read_record(tmp_path / "record.txt")

    assert measure.feedthrough_db(record, 20e9, T0, READ, SAMPLES) < -100


# Faulty records

FAULTS = [
    ("empty.txt", "is empty"),
    ("nan_value.txt", r"line 5: value '-nan' is NaN"),
    ("non_numeric.txt", r"line 4: non-numeric field '3\.1O000000e-04'"),
    ("short_row.txt", r"line 5: 9 columns, expected 10"),
    ("time_backwards.txt", r"line 4: time .* does not increase"),
    ("time_columns_disagree.txt", r"line 4: the time columns disagree"),
    ("late_header.txt", r"line 5: non-numeric field 'time'"),
]


@pytest.mark.parametrize("file_name, message", FAULTS)
def test_garbled_record_is_refused(file_name, message):
    with pytest.raises(ValueError, match=re.escape(file_name) + ".*" + message):
        measure.read_record(CASES / file_name)


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(ValueError, match=r"absent\.txt: record file is missing"):
        measure.read_record(tmp_path / "absent.txt")


@pytest.mark.parametrize("start, stop", [(0.0, T0 + 15 * PERIOD + 3 * SPACING + READ - 1e-12), (T0 + READ + 1e-12, None)])
def test_truncated_record_is_refused(tmp_path, start, stop):
    vin = tone(1e9)
    path = write_record(tmp_path / "record.txt", vin, channel_samples(vin), stop=stop)
    if start:
        lines = path.read_text().splitlines()
        kept = [line for line in lines[1:] if float(line.split()[0]) >= start]
        path.write_text("\n".join(lines[:1] + kept) + "\n")

    record = measure.read_record(path)
    with pytest.raises(ValueError, match="record.txt: record is truncated"):
        measure.sample_channels(record, T0, READ, SAMPLES)


@pytest.mark.parametrize("file_name", [name for name, _ in FAULTS] + ["absent.txt"])
def test_post_prints_nothing_for_a_garbled_record(monkeypatch, capsys, file_name):
    code, figures, output = run_post(monkeypatch, capsys, CASES, demux_options(file_name, 1e9))

    assert code != 0
    assert figures == []
    assert file_name in output.err


def test_post_needs_every_option_and_the_run_folder(tmp_path, monkeypatch, capsys):
    vin = tone(1e9)
    write_record(tmp_path / "record.txt", vin, channel_samples(vin))
    write_pins(tmp_path / "pins.txt", (1.0,) * 4, vin)
    arguments = demux_options("record.txt", 1e9)

    write_demux_extras(tmp_path)
    for option in ("--samples", "--pins", "--adc", "--junctions"):
        place = arguments.index(option)
        with pytest.raises(SystemExit) as exit_status:
            run_post(monkeypatch, capsys, tmp_path, arguments[:place] + arguments[place + 2:])
        assert exit_status.value.code != 0

    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main(arguments) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_as_a_command(tmp_path):
    vin = tone(1e9)
    write_record(tmp_path / "record.txt", vin, channel_samples(vin))
    write_record(tmp_path / "short.txt", vin, channel_samples(vin), stop=T0 + 10 * PERIOD)
    write_pins(tmp_path / "pins.txt", (1.0,) * 4, vin)
    write_demux_extras(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))

    def command(file_name):
        return subprocess.run(
            [sys.executable, "-m", "disquad.post"] + demux_options(file_name, 1e9),
            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
        )

    good = command("record.txt")
    assert good.returncode == 0, good.stderr
    figures = [line for line in good.stdout.splitlines() if not line.startswith("note: ")]
    assert all(FIGURE.match(line) for line in figures)
    assert len(figures) == 11

    bad = command("short.txt")
    assert bad.returncode != 0
    assert not any(FIGURE.match(line) for line in bad.stdout.splitlines())
    assert "truncated" in bad.stderr
