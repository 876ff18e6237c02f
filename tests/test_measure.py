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

    code, figures, _ = run_post(monkeypatch, capsys, tmp_path, ["demux"] + timing("record.txt", 1e9))
    assert code == 0
    assert [name for name, _ in figures] == ["sndr_db"] + ["gain_db"] * 4 + ["spread_gain_db", "spread_instant_ps"]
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

    code, figures, _ = run_post(monkeypatch, capsys, tmp_path, ["mismatch"] + timing("record.txt", frequency))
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

    code, figures, _ = run_post(monkeypatch, capsys, tmp_path, ["mismatch"] + timing("record.txt", frequency))
    assert code == 0
    assert [name for name, _ in figures] == ["gain_mismatch_db", "skew_ps", "offset_spread_mv"]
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


def test_bandwidth_tone_order():
    frequencies = np.array([1, 5, 10, 15, 20, 25, 30]) * GHZ
    gains = np.array([-3.0, -3.2, -3.8, -4.6, -5.5, -6.6, -8.0])
    order = [3, 0, 6, 1, 5, 2, 4]

    assert measure.bandwidth(frequencies[order], gains[order]) == measure.bandwidth(frequencies, gains)
    with pytest.raises(ValueError, match="distinct"):
        measure.bandwidth(np.array([1, 5, 5]) * GHZ, [0, -1, -2])
    with pytest.raises(ValueError, match="tones"):
        measure.bandwidth(np.array([1, 5, 10]) * GHZ, [0, -1])


def test_bandwidth_bench(tmp_path, monkeypatch, capsys):
    frequencies = [1e9, 11.3e9, 23.1e9]
    tables = [(0.7, 0.6, 0.45), (0.7, 0.68, 0.6), (0.7, 0.5, 0.3), (0.7, 0.6, 0.45)]
    for index, frequency in enumerate(frequencies):
        vin = tone(frequency)
        gains = [table[index] for table in tables]
        write_record(tmp_path / f"record{index}.txt", vin, channel_samples(vin, gains=gains), seed=index)

    arguments = [
        "bandwidth", "--freqs", ",".join(str(value) for value in frequencies),
        "--files", "record0.txt,record1.txt,record2.txt",
        "--t0", str(T0), "--read", str(READ), "--samples", str(SAMPLES),
    ]
    code, figures, output = run_post(monkeypatch, capsys, tmp_path, arguments)

    def crossing(table):
        relative = [20 * math.log10(value / table[0]) for value in table]
        upper = next(index for index, value in enumerate(relative) if value <= -3)
        lower = upper - 1
        share = (-3 - relative[lower]) / (relative[upper] - relative[lower])
        return (frequencies[lower] + share * (frequencies[upper] - frequencies[lower])) / GHZ

    assert code == 0
    assert [name for name, _ in figures] == ["bw_ghz"] * 4
    expected = [crossing(tables[0]), 23.1, crossing(tables[2]), crossing(tables[3])]
    assert [value for _, value in figures] == pytest.approx(expected, abs=0.01)
    notes = [line for line in output.out.splitlines() if not FIGURE.match(line)]
    assert len(notes) == 1 and "channel 1" in notes[0] and "lower bound" in notes[0]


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
    code, figures, output = run_post(monkeypatch, capsys, CASES, ["demux"] + timing(file_name, 1e9))

    assert code != 0
    assert figures == []
    assert file_name in output.err


def test_post_needs_every_option_and_the_run_folder(tmp_path, monkeypatch, capsys):
    vin = tone(1e9)
    write_record(tmp_path / "record.txt", vin, channel_samples(vin))
    arguments = timing("record.txt", 1e9)

    with pytest.raises(SystemExit) as exit_status:
        run_post(monkeypatch, capsys, tmp_path, ["demux"] + arguments[:-2])
    assert exit_status.value.code != 0

    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main(["demux"] + arguments) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_as_a_command(tmp_path):
    vin = tone(1e9)
    write_record(tmp_path / "record.txt", vin, channel_samples(vin))
    write_record(tmp_path / "short.txt", vin, channel_samples(vin), stop=T0 + 10 * PERIOD)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))

    def command(file_name):
        return subprocess.run(
            [sys.executable, "-m", "disquad.post", "demux"] + timing(file_name, 1e9),
            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
        )

    good = command("record.txt")
    assert good.returncode == 0, good.stderr
    assert all(FIGURE.match(line) for line in good.stdout.splitlines())
    assert len(good.stdout.splitlines()) == 7

    bad = command("short.txt")
    assert bad.returncode != 0
    assert not any(FIGURE.match(line) for line in bad.stdout.splitlines())
    assert "truncated" in bad.stderr
