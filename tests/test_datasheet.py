"""Tests of the datasheet plots on synthetic run folders."""

import math
import shutil
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

from disquad import datasheet, measure, model, model_bench, post
from test_bandwidth import write_stepped_record

CASES = Path(__file__).with_name("cases")
PLOTS = ["gain_frequency.png", "held_streams.png", "mismatch_spread.png"]
STEP = 1e-12
AMPLITUDE = 0.2
GAIN = 0.7
LOWER_DB = 0.5


# Synthetic records at the benches' own timing

def write_held_record(path, frequency, gains=(GAIN,) * 4, skews=(0,) * 4):
    """Each channel holds its gain times the input at its window centre (plus skew) for one clock period."""
    t0, _, samples = post.bench_timing("demux")
    time = np.arange(0, t0 + (samples + 1) * measure.CLOCK_PERIOD, STEP)
    vin = lambda t: AMPLITUDE * np.cos(2 * np.pi * frequency * t + 0.3)
    columns = [time, vin(time)]
    for channel in range(measure.CHANNELS):
        first = t0 + channel * measure.SAMPLE_SPACING
        centre = first + np.floor((time - first) / measure.CLOCK_PERIOD) * measure.CLOCK_PERIOD
        columns += [time, gains[channel] * vin(centre + skews[channel])]
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns), fmt=" %.10e ", delimiter="")
    return path


def write_bandwidth_record(path, frequencies, gains=(GAIN,) * 4):
    """One stepped record at the bandwidth bench's timing, the same gains at every tone."""
    bandwidth = post.bench_arguments("bandwidth")
    gains_db = np.tile(20 * np.log10(gains), (len(frequencies), 1))
    return write_stepped_record(path, frequencies, gains_db, bandwidth.t0, bandwidth.read, bandwidth.samples,
                                bandwidth.step)


def write_run(folder):
    spec = folder / "spec"
    bandwidth = post.bench_arguments("bandwidth")
    for corner in datasheet.corners(datasheet.limits()):
        write_bandwidth_record(spec / "bandwidth" / corner / bandwidth.file, bandwidth.freqs)

    demux = post.bench_arguments("demux")
    write_held_record(spec / "demux" / datasheet.TYPICAL / demux.file, demux.freq)

    mismatch = post.bench_arguments("mismatch")
    samples = datasheet.spec_row(datasheet.limits(), "gain_mismatch")["samples"]
    for sample in range(1, samples + 1):
        path = spec / "mismatch" / f"{datasheet.TYPICAL}_sample_{sample}" / mismatch.file
        write_held_record(path, mismatch.freq, skews=(0, 0, 0.4e-12, 0))

    for corner in datasheet.corners(datasheet.limits()):
        (spec / "model" / corner).mkdir(parents=True)
        values = model.Parameters(gm=12e-3, gm_signal=12e-3, hold_capacitance=250e-15, window=15e-12,
                                  k_read=0.98, memory=0.02, temperature=27.0,
                                  gm_noise=np.array([[1e6, 3e-11], [1e12, 3e-11]]))
        model_bench.save_parameters(values, spec / "model" / corner / "parameters.json")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
    return folder


@pytest.fixture(scope="module")
def synthetic_run(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("run"))


def run_generator(capsys, run_folder, out_folder):
    code = datasheet.main([str(run_folder), str(out_folder)])
    return code, capsys.readouterr()


# Failures

@pytest.mark.parametrize("layout", ["absent", "empty"])
def test_missing_run_folder_fails_with_one_line(tmp_path, capsys, layout):
    run_folder = tmp_path / "run"
    if layout == "empty":
        run_folder.mkdir()

    code, output = run_generator(capsys, run_folder, tmp_path / "out")

    assert code != 0
    assert len(output.err.strip().splitlines()) == 1
    assert str(run_folder) in output.err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("target, case", [
    ("bandwidth/slow_hot/record.txt", "short_row.txt"),
    ("bandwidth/tt/record.txt", None),
    ("demux/tt/record.txt", None),
    ("mismatch/tt_sample_16/record.txt", "nan_value.txt"),
])
def test_garbled_record_fails_and_writes_no_plot(tmp_path, capsys, synthetic_run, target, case):
    run_folder = tmp_path / "run"
    shutil.copytree(synthetic_run, run_folder)
    record = run_folder / "spec" / target
    if case is None:
        record.unlink()
    else:
        shutil.copy(CASES / case, record)

    code, output = run_generator(capsys, run_folder, tmp_path / "out")

    assert code != 0
    assert len(output.err.strip().splitlines()) == 1
    assert str(record) in output.err
    assert list((tmp_path / "out").glob("*")) == []


# Plotted figures

def test_plotted_gains_put_a_lower_channel_in_its_place(tmp_path):
    frequencies = [1e9, 13.125e9]
    gains = (GAIN, GAIN * 10 ** (-LOWER_DB / 20), GAIN, GAIN)
    bandwidth = post.bench_arguments("bandwidth")
    bandwidth.freqs = frequencies
    write_bandwidth_record(tmp_path / bandwidth.file, frequencies, gains)

    table = datasheet.gain_table(tmp_path, bandwidth)
    figure = datasheet.gain_frequency_figure([datasheet.Curve("tt", np.array(frequencies), table)], 20)
    plotted = {line.get_gid(): line.get_ydata() for line in figure.axes[0].lines if line.get_gid()}

    expected = 20 * math.log10(GAIN)
    for channel in range(measure.CHANNELS):
        shift = LOWER_DB if channel == 1 else 0
        assert plotted[f"tt channel {channel}"] == pytest.approx([expected - shift] * 2, abs=0.01)
    assert np.argmin(table.mean(axis=0)) == 1


def test_overlay_is_drawn_for_every_corner(synthetic_run):
    run = datasheet.load_run(synthetic_run)
    seen = []

    def overlay(corner, frequencies, gains_db):
        seen.append(corner)
        return frequencies, gains_db.mean(axis=1) - 1

    figure = datasheet.gain_frequency_figure(run.curves, 20, overlay, "model")
    drawn = [line.get_gid() for line in figure.axes[0].lines if line.get_gid() and line.get_gid().endswith("model")]

    assert seen == datasheet.corners(datasheet.limits())
    assert drawn == [f"{corner} model" for corner in seen]


def test_full_run_writes_every_plot(tmp_path, capsys, synthetic_run):
    code, output = run_generator(capsys, synthetic_run, tmp_path / "out")

    assert code == 0, output.err
    for name in PLOTS:
        image = matplotlib.image.imread(tmp_path / "out" / name)
        assert image.shape[:2] == (datasheet.SIZE[1] * datasheet.DPI, datasheet.SIZE[0] * datasheet.DPI)
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == PLOTS


def test_model_curve_follows_the_saved_parameters(synthetic_run):
    run = datasheet.load_run(synthetic_run)
    frequencies, gains_db = datasheet.model_curves(run)("slow_hot", np.array([1e9, 45e9]), None)
    angle = 2 * math.pi * 1e9 * measure.CLOCK_PERIOD
    memory = abs(1 - 0.02 * complex(math.cos(angle), -math.sin(angle)))
    sinc = math.sin(math.pi * 1e9 * 15e-12) / (math.pi * 1e9 * 15e-12)
    expected = 20 * math.log10(0.98 * 12e-3 * 15e-12 / 250e-15 * sinc / memory)
    assert gains_db[0] == pytest.approx(expected, abs=0.001)
    assert frequencies[-1] == 45e9


def test_model_figures_give_gain_and_the_sinc_bandwidth(synthetic_run):
    run = datasheet.load_run(synthetic_run)
    run.models = {"tt": model.Parameters(gm=12e-3, gm_signal=12e-3, hold_capacitance=250e-15, window=15e-12,
                                         k_read=1.0, memory=0.0, temperature=27.0)}
    run.curves = [curve for curve in run.curves if curve.corner == "tt"]
    line, = datasheet.model_figures(run, top=60e9)
    # 20 log10(12 mS * 15 ps / 250 fF), and the -3 dB point of sinc(pi f dt) at 0.443 / dt
    assert "gain at 1 GHz -2.86 dB" in line
    assert "bandwidth 29.5 GHz" in line

    # The bench holds 0.7 (-3.10 dB) at every tone, and the sinc is 0.32 dB under it at 13.125 GHz
    # and 1.25 dB under it at 21.125 GHz.
    assert "within 0.5 dB of the bench up to 13.125 GHz" in line
    x = math.pi * 25.125e9 * 15e-12
    error = 20 * math.log10(12e-3 * 15e-12 / 250e-15 * math.sin(x) / x / 0.7)
    assert f"above 25 GHz: {error:+.2f} dB at 25.125 GHz," in line


def test_a_model_that_misses_at_the_lowest_tone_fails(synthetic_run):
    run = datasheet.load_run(synthetic_run)
    run.models = {"tt": model.Parameters(gm=24e-3, gm_signal=24e-3, hold_capacitance=250e-15, window=15e-12,
                                         k_read=1.0, memory=0.0, temperature=27.0)}
    run.curves = [curve for curve in run.curves if curve.corner == "tt"]
    with pytest.raises(ValueError, match="misses the bench at its lowest tone"):
        datasheet.model_figures(run, top=60e9)


def test_missing_model_parameters_fail(tmp_path, capsys, synthetic_run):
    run_folder = tmp_path / "run"
    shutil.copytree(synthetic_run, run_folder)
    (run_folder / "spec" / "model" / "fast_cold" / "parameters.json").unlink()
    code, output = run_generator(capsys, run_folder, tmp_path / "out")
    assert code == 1
    assert "parameters.json: model parameters are missing" in output.err
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())


def test_mismatch_spread_shows_the_skewed_channel(synthetic_run):
    spreads = datasheet.load_run(synthetic_run).spreads

    for spread in spreads:
        assert spread.gains_db == pytest.approx([0] * 4, abs=0.01)
        assert spread.errors_ps == pytest.approx([-0.1, -0.1, 0.3, -0.1], abs=0.01)


def test_characteristics_go_between_the_markers_only(tmp_path, monkeypatch):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"# Sheet\n\nbefore\n{datasheet.TABLE_START}\nold table\n{datasheet.TABLE_END}\nafter\n")
    monkeypatch.setattr(datasheet.characteristics, "characteristics", lambda folder: "| new |\n")
    datasheet.write_characteristics(tmp_path, sheet)
    assert sheet.read_text() == f"# Sheet\n\nbefore\n{datasheet.TABLE_START}\n| new |\n{datasheet.TABLE_END}\nafter\n"

    sheet.write_text(f"# Sheet\n{datasheet.TABLE_END}\n{datasheet.TABLE_START}\n")
    with pytest.raises(ValueError, match="needs one"):
        datasheet.write_characteristics(tmp_path, sheet)
    sheet.write_text("# Sheet\n")
    with pytest.raises(ValueError, match="needs one"):
        datasheet.write_characteristics(tmp_path, sheet)
