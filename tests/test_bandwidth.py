"""Tests of the stepped bandwidth measurement on synthetic records."""

import re
from pathlib import Path

import numpy as np
import pytest

from disquad import measure, post

ROOT = Path(__file__).resolve().parents[1]
PERIOD = measure.CLOCK_PERIOD
SPACING = measure.SAMPLE_SPACING
AMPLITUDE = 0.2
TIME_STEP = 1e-12
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# As in the deck, a tone hands over to the next 1.04 ns after its record starts.
HAND_OVER = 1.04e-9

# Each channel's gain at 1 GHz and its drop in dB at the nine bench tones. The drops differ from
# tone to tone and from channel to channel, so a tone fitted in the wrong segment shows.
BASE_GAINS = (0.70, 0.62, 0.55, 0.66)
DROPS_DB = np.array([
    [0.0, 0.0, 0.0, 0.0],
    [-0.4, -0.7, -0.2, -0.5],
    [-1.1, -1.6, -0.5, -1.0],
    [-1.8, -2.5, -0.9, -1.4],
    [-2.6, -3.4, -1.3, -2.1],
    [-3.5, -4.4, -1.8, -2.9],
    [-4.1, -5.3, -2.4, -3.6],
    [-3.8, -6.1, -2.7, -4.3],
    [-5.2, -7.0, -2.9, -5.0],
])


def gain_table_db():
    return 20 * np.log10(BASE_GAINS) + DROPS_DB


def stepped_input(frequencies, hand_overs):
    """Sine whose tone steps at each hand-over, its phase carried over so that it never jumps."""
    edges = np.concatenate(([0.0], hand_overs, [np.inf]))

    def vin(time):
        time = np.asarray(time, dtype=float)
        cycles = sum(frequency * np.clip(time - begin, 0, end - begin)
                     for frequency, begin, end in zip(frequencies, edges[:-1], edges[1:]))
        return AMPLITUDE * np.sin(2 * np.pi * cycles + 0.3)

    return vin


def last_read(t0, step, count, read_delay, samples):
    return measure.nominal_instants(t0 + (count - 1) * step, samples).max() + read_delay


def write_stepped_record(path, frequencies, gains_db, t0, read_delay, samples, step, stop=None):
    """Each channel holds its gain at the tone of the moment times the input at its window centre,
    for one clock period."""
    hand_overs = t0 + np.arange(len(frequencies) - 1) * step + HAND_OVER
    vin = stepped_input(frequencies, hand_overs)
    if stop is None:
        stop = last_read(t0, step, len(frequencies), read_delay, samples) + 5e-12
    time = np.arange(0, stop, TIME_STEP)

    columns = [time, vin(time)]
    for channel in range(measure.CHANNELS):
        first = t0 + channel * SPACING
        centre = first + np.floor((time - first) / PERIOD) * PERIOD
        tone = np.searchsorted(hand_overs, centre, side="right")
        gain = 10 ** (np.asarray(gains_db)[tone, channel] / 20)
        columns += [time, gain * vin(centre)]
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns), fmt=" %.10e ", delimiter="")
    return path


def bench_record(path, stop=None):
    """A record at the bench's own tones and timing, with the gains of gain_table_db()."""
    args = post.bench_arguments("bandwidth")
    return write_stepped_record(path, args.freqs, gain_table_db(), args.t0, args.read, args.samples, args.step, stop)


def bench_words():
    args = post.bench_arguments("bandwidth")
    return ["bandwidth", "--freqs", ",".join(str(value) for value in args.freqs), "--t0", str(args.t0),
            "--read", str(args.read), "--samples", str(args.samples), "--step", str(args.step), "--file", args.file]


def run_post(monkeypatch, capsys, folder, words):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main(words)
    output = capsys.readouterr()
    figures = [FIGURE.match(line).groups() for line in output.out.splitlines() if FIGURE.match(line)]
    return code, [(name, float(value)) for name, value in figures], output


# Known gains

def test_stepped_gains_match_every_tone_and_channel(tmp_path):
    args = post.bench_arguments("bandwidth")
    record = measure.read_record(bench_record(tmp_path / args.file))

    gains = post.stepped_gains(record, args.freqs, args.step, args.t0, args.read, args.samples)

    assert gains.shape == (len(args.freqs), measure.CHANNELS)
    assert gains == pytest.approx(gain_table_db(), abs=0.01)


def test_bench_prints_each_channel_bandwidth(tmp_path, monkeypatch, capsys):
    args = post.bench_arguments("bandwidth")
    bench_record(tmp_path / args.file)

    code, figures, output = run_post(monkeypatch, capsys, tmp_path, bench_words())

    # Channel 0 first reaches -3 dB between 29.125 and 33.125 GHz, channel 1 between 25.125 and
    # 29.125 GHz and channel 3 between 33.125 and 37.125 GHz. Channel 2 never does.
    expected = [
        29.125 + 0.4 / 0.9 * 4,
        25.125 + 0.5 / 0.9 * 4,
        45.125,
        33.125 + 0.1 / 0.7 * 4,
    ]
    assert code == 0, output.err
    assert [name for name, _ in figures] == ["bw_ghz"] * 4
    assert [value for _, value in figures] == pytest.approx(expected, abs=0.02)
    notes = [line for line in output.out.splitlines() if not FIGURE.match(line)]
    assert len(notes) == 1 and "channel 2" in notes[0] and "lower bound" in notes[0]


def test_tones_are_read_a_whole_step_apart(tmp_path):
    frequencies = [1e9, 21.125e9, 37.125e9]
    gains_db = gain_table_db()[[0, 2, 6]]
    step = 24 * PERIOD
    path = write_stepped_record(tmp_path / "record.txt", frequencies, gains_db, 300e-12, 35e-12, 12, step)

    gains = post.stepped_gains(measure.read_record(path), frequencies, step, 300e-12, 35e-12, 12)

    assert gains == pytest.approx(gains_db, abs=0.01)


# Refused records and timing

def test_record_truncated_before_the_last_read_fails(tmp_path, monkeypatch, capsys):
    args = post.bench_arguments("bandwidth")
    end = last_read(args.t0, args.step, len(args.freqs), args.read, args.samples)
    bench_record(tmp_path / args.file, stop=end - 2e-12)

    code, figures, output = run_post(monkeypatch, capsys, tmp_path, bench_words())

    assert code == 1
    assert figures == []
    assert "record is truncated" in output.err
    assert f"{end * 1e12:.3f} ps" in output.err


def test_record_that_ends_just_after_the_last_read_passes(tmp_path, monkeypatch, capsys):
    args = post.bench_arguments("bandwidth")
    end = last_read(args.t0, args.step, len(args.freqs), args.read, args.samples)
    bench_record(tmp_path / args.file, stop=end + 1.5e-12)

    code, figures, output = run_post(monkeypatch, capsys, tmp_path, bench_words())

    assert code == 0, output.err
    assert len(figures) == measure.CHANNELS


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    code, figures, output = run_post(monkeypatch, capsys, tmp_path, bench_words())

    assert code == 1
    assert figures == []
    assert "record.txt: record file is missing" in output.err


def test_garbled_line_fails(tmp_path, monkeypatch, capsys):
    args = post.bench_arguments("bandwidth")
    path = bench_record(tmp_path / args.file)
    lines = path.read_text().splitlines()
    fields = lines[5000].split()
    fields[3] = "1.2e-0x"
    lines[5000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")

    code, figures, output = run_post(monkeypatch, capsys, tmp_path, bench_words())

    assert code == 1
    assert figures == []
    assert "line 5001: non-numeric field '1.2e-0x'" in output.err


@pytest.mark.parametrize("step, message", [
    (1.19e-9, "not a whole number"),
    (16 * PERIOD, "shorter than a record"),
])
def test_step_that_misplaces_the_records_fails(tmp_path, step, message):
    args = post.bench_arguments("bandwidth")
    record = measure.read_record(bench_record(tmp_path / args.file))
    with pytest.raises(ValueError, match=message):
        post.stepped_gains(record, args.freqs, step, args.t0, args.read, args.samples)


@pytest.mark.parametrize("layout", [["--file", "record.txt"], ["--step", "1.1875e-9"]])
def test_step_and_record_both_needed(layout):
    words = ["bandwidth", "--freqs", "1e9,13.125e9", "--t0", "562.5e-12", "--read", "48e-12", "--samples", "16"]
    with pytest.raises(SystemExit):
        post.parser().parse_args(words + layout)


# Deck and post line

def deck_parameters():
    values = {}
    suffixes = {"p": 1e-12, "n": 1e-9}
    for line in (ROOT / "benches" / "bandwidth.sp").read_text().splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                scale = suffixes.get(value[-1], 1)
                values[name] = float(value[:-1] if value[-1] in suffixes else value) * scale
    return values


def test_deck_steps_where_the_post_line_reads():
    args = post.bench_arguments("bandwidth")
    deck = deck_parameters()

    tones = [deck[f"f{index}"] for index in range(len(args.freqs))]
    assert tones == args.freqs
    assert f"f{len(args.freqs)}" not in deck
    assert deck["tstart"] == pytest.approx(args.t0, abs=1e-16)
    assert deck["tstep"] == pytest.approx(args.step, abs=1e-16)

    # The tone must hold until the record's last read, and then settle for two clock periods
    # before the next record's first window opens.
    read = measure.nominal_instants(0, args.samples).max() + args.read
    assert read < deck["thand"]
    assert args.step - SPACING / 2 - deck["thand"] >= 2 * PERIOD


@pytest.mark.parametrize("slow_channel", [0, 3])
def test_slow_channel_keeps_its_place(tmp_path, monkeypatch, capsys, slow_channel):
    # the slow channel falls 1 dB a tone from 13.125 GHz on, the others 0.5 dB
    args = post.bench_arguments("bandwidth")
    drops = np.outer(np.arange(len(args.freqs)) - 1.0, [-0.5] * measure.CHANNELS).clip(max=0)
    drops[:, slow_channel] *= 2
    bench_gains = 20 * np.log10(BASE_GAINS) + drops
    write_stepped_record(tmp_path / args.file, args.freqs, bench_gains, args.t0, args.read, args.samples, args.step)

    code, figures, output = run_post(monkeypatch, capsys, tmp_path, bench_words())

    # -3 dB after six drops of 0.5 dB (at 41.125 GHz) or three of 1 dB (at 29.125 GHz)
    expected = [41.125] * 4
    expected[slow_channel] = 29.125
    assert code == 0, output.err
    assert [value for _, value in figures] == pytest.approx(expected, abs=0.02)
