"""Tests of the electrical characteristics table on a small run folder written here."""

import shutil

import pytest

from disquad import characteristics
from disquad.characteristics import CharacteristicsError

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 2.375
temp = -20

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 2.625
temp = 85

[[spec]]
name = "demux"
figure = "demux.sndr_db"
min = 30
unit = "dB"

[[spec]]
name = "gain"
figure = "demux.gain_db"
min = -6
unit = "dB"

[[spec]]
name = "offset_spread"
figure = "mismatch.offset_spread_mv"
max = 5
unit = "mV"
samples = 4

[[spec]]
name = "stress"
figure = "stress.stress_margin_v"
min = 0
unit = "V"
at = {vdd = 2.625}

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 0.5
unit = "dB"
"""

CONFIG = """
include = "limits.toml"

[[bench]]
name = "demux"
deck = "demux.sp"
post = "python3 post.py"

[[bench]]
name = "mismatch"
deck = "mismatch.sp"
post = "python3 post.py"

[[bench]]
name = "stress"
deck = "stress.sp"
post = "python3 post.py"

[[bench]]
name = "model"
cell = ["core"]
command = "python3 model.py"
"""

EXTRACTED = "* The cells of bench demux\n* core, extracted by Magic\n.subckt core a b\n.ends core\n* bias\n"

# sndr_db is lowest at slow_cold and vicm_v at fast_hot, so both orders of the extremes appear
DEMUX = {
    "tt": {"sndr_db": [50.0], "vicm_v": [1.3], "gain_db": [-3.0, -3.2, -3.1, -3.05]},
    "slow_cold": {"sndr_db": [40.0], "vicm_v": [1.4], "gain_db": [-4.5, -4.4, -4.3, -4.2]},
    "fast_hot": {"sndr_db": [55.0], "vicm_v": [1.2], "gain_db": [-2.0, -2.2, -2.1, -2.05]},
}
OFFSETS = {1: 5.0, 2: 2.0, 3: 9.0, 4: 4.0}
MARGINS = {"tt": 0.15, "slow_cold": 0.2, "fast_hot": 0.07}
MODEL = {"tt": [0.1, 0.3, 0.2, 0.15], "slow_cold": [0.05, 0.1, 0.1, 0.1], "fast_hot": [0.4, 0.2, 0.2, 0.2]}


def write_run(folder, logs, cells=EXTRACTED):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    for name, text in logs.items():
        (folder / name).write_text(text)


def lines_of(figures):
    return "".join(f"{name} = {value}\n" for name, values in figures.items() for value in values)


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    run = tmp_path / "run"
    for corner, figures in DEMUX.items():
        meas = f"vicm_v              =  {figures['vicm_v'][0]:e} from=  5.625000e-10 to=  1.562640e-09\n"
        write_run(run / "spec" / "demux" / corner, {
            "run.log": "Circuit: * run\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + meas,
            "post.log": lines_of({"sndr_db": figures["sndr_db"], "gain_db": figures["gain_db"]})
            + "note: hold window after the read per channel (ps): 4.92, 5.06\n",
        })
    for sample, value in OFFSETS.items():
        write_run(run / "spec" / "mismatch" / f"tt_sample_{sample}",
                  {"run.log": "", "post.log": f"offset_spread_mv = {value}\n"})
    for corner, value in MARGINS.items():
        write_run(run / "spec" / "stress" / f"{corner}_vdd_2.625",
                  {"run.log": "", "post.log": f"note: 490 devices\nstress_margin_v = {value}\n"})
    for corner, values in MODEL.items():
        write_run(run / "spec" / "model" / corner,
                  {"command.log": "note: model parameters = 3\n" + lines_of({"gain_error_db": values})})
    return tmp_path


def table(project):
    return characteristics.characteristics(project / "run", project / "config.toml", project)


def row(text, figure, bench):
    found = [line.strip("|").split(" | ") for line in text.splitlines()
             if line.startswith(f"| {figure} ") and f"| {bench}" in line]
    assert len(found) == 1, text
    return [cell.strip() for cell in found[0]]


# Known answers

def test_single_figure_takes_extremes_in_either_order(project):
    text = table(project)
    assert row(text, "sndr_db", "demux")[1:5] == ["dB", "40 (slow_cold)", "50", "55 (fast_hot)"]
    assert row(text, "vicm_v", "demux")[1:5] == ["V", "1.2 (fast_hot)", "1.3", "1.4 (slow_cold)"]


def test_per_channel_figure_spans_channels_and_corners(project):
    line = row(text := table(project), "gain_db (4 per run)", "demux")
    assert line[1:5] == ["dB", "-4.5 (slow_cold)", "-3.2 to -3", "-2 (fast_hot)"]
    assert line[5:] == ["demux", "extracted core"]
    assert row(text, "gain_error_db (4 per run)", "model")[2:] == [
        "0.05 (slow_cold)", "0.1 to 0.3", "0.4 (fast_hot)", "model", "model, extracted core"]


def test_samples_give_min_median_max(project):
    line = row(table(project), "offset_spread_mv", "mismatch")
    assert line[1:] == ["mV", "2 (sample 2)", "median 4.5", "9 (sample 3)", "mismatch, 4 samples at tt",
                        "extracted core"]


def test_condition_runs_keep_their_names(project):
    line = row(table(project), "stress_margin_v", "stress")
    assert line[2:5] == ["0.07 (fast_hot_vdd_2.625)", "0.15", "0.2 (slow_cold_vdd_2.625)"]


def test_note_lines_are_not_figures(project):
    text = table(project)
    assert "note" not in text and "hold window" not in text
    assert len([line for line in text.splitlines() if line.startswith("| ") and "---" not in line]) == 7


def test_schematic_view(project):
    for corner in DEMUX:
        (project / "run" / "spec" / "demux" / corner / "cells.spice").write_text("* bias\n")
    assert row(table(project), "sndr_db", "demux")[6] == "schematic"


# Failures

def test_missing_corner_fails(project):
    shutil.rmtree(project / "run" / "spec" / "demux" / "fast_hot")
    with pytest.raises(CharacteristicsError, match="no run at fast_hot"):
        table(project)


def test_figure_missing_at_one_corner_fails(project):
    log = project / "run" / "spec" / "demux" / "slow_cold" / "run.log"
    log.write_text(log.read_text().replace("vicm_v", "vicm"))
    with pytest.raises(CharacteristicsError, match="demux.vicm_v is printed unequally or is missing"):
        table(project)


def test_channel_missing_at_one_corner_fails(project):
    log = project / "run" / "spec" / "demux" / "tt" / "post.log"
    log.write_text(log.read_text().replace("gain_db = -3.05\n", ""))
    with pytest.raises(CharacteristicsError, match="3 at tt"):
        table(project)


@pytest.mark.parametrize("garbled", ["sndr_db = 4O.0", "sndr_db = nan", "sndr_db =", "sndr_db = failed"])
def test_garbled_figure_line_fails(project, garbled):
    log = project / "run" / "spec" / "demux" / "fast_hot" / "post.log"
    log.write_text(log.read_text().replace("sndr_db = 55.0", garbled))
    with pytest.raises(CharacteristicsError, match="unparsed figure line"):
        table(project)


def test_missing_sample_fails(project):
    shutil.rmtree(project / "run" / "spec" / "mismatch" / "tt_sample_3")
    with pytest.raises(CharacteristicsError, match=r"samples \[3\] missing"):
        table(project)


def test_missing_bench_folder_fails(project):
    shutil.rmtree(project / "run" / "spec" / "model")
    with pytest.raises(CharacteristicsError, match="model is missing"):
        table(project)


def test_missing_post_log_fails(project):
    (project / "run" / "spec" / "demux" / "tt" / "post.log").unlink()
    with pytest.raises(CharacteristicsError, match="post.log is missing"):
        table(project)


def test_missing_cells_fails(project):
    (project / "run" / "spec" / "stress" / "tt_vdd_2.625" / "cells.spice").unlink()
    with pytest.raises(CharacteristicsError, match="view of the run is unknown"):
        table(project)


def test_figure_without_unit_fails(project):
    for corner in MARGINS:
        log = project / "run" / "spec" / "stress" / f"{corner}_vdd_2.625" / "post.log"
        log.write_text(log.read_text() + "strange_figure = 1\n")
    with pytest.raises(CharacteristicsError, match="stress.strange_figure: no row names this figure"):
        table(project)


def test_unknown_bench_folder_fails(project):
    write_run(project / "run" / "spec" / "other" / "tt", {"run.log": ""})
    with pytest.raises(CharacteristicsError, match="benches that the configuration lacks: other"):
        table(project)


def test_folder_without_spec_fails(tmp_path):
    with pytest.raises(CharacteristicsError, match="no sign-off run folder"):
        characteristics.characteristics(tmp_path)


def test_command_line_fails_on_a_broken_folder(project, capsys):
    shutil.rmtree(project / "run" / "spec" / "demux" / "tt")
    arguments = [str(project / "run"), "--config", str(project / "config.toml"), "--root", str(project)]
    assert characteristics.main(arguments) == 1
    assert "no run at tt" in capsys.readouterr().err


def test_command_line_prints_the_table(project, capsys):
    arguments = [str(project / "run"), "--config", str(project / "config.toml"), "--root", str(project)]
    assert characteristics.main(arguments) == 0
    assert capsys.readouterr().out == table(project)
