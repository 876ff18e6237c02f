"""Tests of the crossed-corner kit includes, deck edits and log reading."""

from pathlib import Path

import pytest

from disquad import crossed, ngspice

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = (ROOT / "benches" / "blocks" / "kit_tt.inc").read_text()
CONFIG = ROOT / "benches" / "crossed" / "crossed.toml"

SLOW_COLD_HIGH = {"name": "slow_cold_high", "process": "ss", "vdd": 2.625, "temp": -20,
                  "res": "wcs", "cap": "wcs", "hbt": "wcs"}


# Kit includes

def test_include_takes_every_section_and_condition():
    text = crossed.kit_include(TYPICAL, SLOW_COLD_HIGH)
    for line in (".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs",
                 ".lib cornerHBT.lib hbt_wcs", ".temp -20", ".param vdd=2.625"):
        assert line in text.splitlines()
    assert "_typ" not in text and "mos_tt" not in text
    assert ".option method=gear reltol=1e-4" in text


def test_passives_default_to_typical():
    corner = {"name": "fast_mos_slow_hbt", "process": "ff", "vdd": 2.5, "temp": 27, "hbt": "wcs"}
    lines = crossed.kit_include(TYPICAL, corner).splitlines()
    assert ".lib cornerRES.lib res_typ" in lines and ".lib cornerHBT.lib hbt_wcs" in lines


def test_include_without_temperature_line_fails():
    with pytest.raises(crossed.CrossedError, match="matches 0 times"):
        crossed.kit_include(TYPICAL.replace(".temp 27\n", ""), SLOW_COLD_HIGH)


def test_unknown_section_fails():
    with pytest.raises(crossed.CrossedError, match="hbt 'nominal'"):
        crossed.check_corner({**SLOW_COLD_HIGH, "hbt": "nominal"})


def test_wrong_kit_fails():
    config = crossed.read_config(CONFIG)
    with pytest.raises(crossed.CrossedError, match="kit 'nokit'"):
        crossed.check_config({**config, "kit": "nokit"})


# Decks

def test_deck_takes_the_corner_include(tmp_path):
    source = (ROOT / "benches" / "blocks" / "gm_stage_tb.sp").read_text()
    (tmp_path / "kit.inc").write_text(TYPICAL)
    deck = crossed.block_deck(source, tmp_path / "kit.inc", ROOT / "benches" / "blocks")
    includes = [line.split()[1] for line in deck.splitlines() if line.lower().startswith(".include")]
    assert includes[0] == str(tmp_path / "kit.inc")
    assert all(Path(item).is_absolute() for item in includes)
    assert "kit_tt.inc" not in deck


def test_deck_without_typical_include_fails(tmp_path):
    with pytest.raises(crossed.CrossedError, match="0 times"):
        crossed.block_deck("* deck\n.include other.inc\n.end\n", tmp_path / "kit.inc", tmp_path)


def test_missing_include_fails(tmp_path):
    (tmp_path / "kit.inc").write_text(TYPICAL)
    with pytest.raises(crossed.CrossedError, match="gone.sp is missing"):
        crossed.block_deck("* deck\n.include kit_tt.inc\n.include gone.sp\n", tmp_path / "kit.inc", tmp_path)


# Logs

def test_figures_in_every_print_form():
    text = ("vbt = 1.08038\n"
            "vbt_dip             =  1.071612e+00 at=  2.555000e-09\n"
            "gm_ms = 1.215731e+01\n"
            "Node                                   Voltage\n"
            "gm_ms = 2.0\n")
    assert crossed.read_figures(text, "log") == {"vbt": [1.08038], "vbt_dip": [1.071612], "gm_ms": [12.15731, 2.0]}


@pytest.mark.parametrize("line", ["Error: measure  x01  (WHEN) : out of interval",
                                  "doAnalyses: TRAN:  Timestep too small"])
def test_failed_line_is_found(line):
    assert ngspice.failures(f"vbt = 1.0\n{line}\n") == [line]


def test_unparsed_line_fails():
    with pytest.raises(crossed.CrossedError, match="unparsed"):
        crossed.read_figures("vbt = 1.0\nx01_ps = nan-ish\n", "log")


def test_empty_log_fails():
    with pytest.raises(crossed.CrossedError, match="no figures"):
        crossed.read_figures("Circuit: * bench\n", "log")


# Configuration and rows

def test_configuration_adds_crossed_corners_to_locked_ones():
    config = crossed.read_config(CONFIG)
    crossed.check_config(config)
    files = [corner["file"].resolve() for corner in config["corners"]]
    assert files.count(CONFIG.resolve()) >= 10
    assert [corner["name"] for corner in config["corners"]][:5] == ["tt", "slow_cold", "fast_hot", "slow_hot",
                                                                     "fast_cold"]
    assert config["rows"]["output_peak"]["max"] == 1.32


def test_typical_rows_are_shown_apart_at_other_corners():
    limits = crossed.read_config(CONFIG)["rows"]
    log = ("row power, missed on the schematic: 246.9 mW (at most 240) at fast_cold\n"
           "row gain_1g, met on the schematic: -1.0 dB (at least -6, at most 0) at fast_cold\n"
           "row stress, missed on the schematic: -0.01 V (at least 0) at fast_cold\n")
    missed, shown = crossed.judge(log, limits, "fast_cold")
    assert missed == ["power", "stress"]
    assert shown == ["stress", "power (a tt row)"]


# Table

def fake_results(corners, value):
    results = {}
    for bench, _, entries in crossed.BLOCK_ROWS:
        for corner in corners:
            figures = {name: [value] for _, entry in entries for name in entry["names"]}
            results[(bench, corner["name"])] = {"figures": figures}
    for corner in corners:
        for bench in crossed.WHOLE_BENCHES:
            figures = {name: [value, value + 0.5] for _, row_bench, name, _ in crossed.WHOLE_ROWS if row_bench == bench}
            results[(bench, corner["name"])] = {"figures": figures, "missed_rows": [], "worst": ""}
    return results


def test_table_marks_values_beyond_the_locked_corners(tmp_path):
    config_path = tmp_path / "crossed.toml"
    typical = {"name": "tt", "process": "tt", "vdd": 2.5, "temp": 27, "file": ROOT / "signoff" / "x.toml"}
    corner = {**SLOW_COLD_HIGH, "file": config_path}
    results = fake_results([typical], 1.0)
    results.update(fake_results([corner], 2.0))
    results[("stress", "slow_cold_high")]["missed_rows"] = ["stress"]
    text = crossed.write_table(tmp_path, config_path, {"corners": [typical, corner]}, results)
    lines = text.splitlines()
    assert "  X1   slow_cold_high             ss, 2.625 V, -20 C, res wcs, cap wcs, hbt wcs" in lines
    assert any(line.split() == ["VICM", "(V)", "1.000", "2.000*"] for line in lines)
    assert any(line.split() == ["gain", "(dB),", "-6", "to", "0", "1.00..1.50", "2.00..2.50*"] for line in lines)
    assert any(line.split() == ["rows", "missed", "none", "stress"] for line in lines)
    assert (tmp_path / "table.txt").read_text() == text


def test_failed_run_leaves_failed_cells_and_its_message(tmp_path):
    config_path = tmp_path / "crossed.toml"
    typical = {"name": "tt", "process": "tt", "vdd": 2.5, "temp": 27, "file": ROOT / "signoff" / "x.toml"}
    corner = {**SLOW_COLD_HIGH, "file": config_path}
    results = fake_results([typical, corner], 1.0)
    del results[("core_tb", "slow_cold_high")]
    del results[("stress", "slow_cold_high")]
    failures = {("core_tb", "slow_cold_high"): "core_tb at slow_cold_high: ngspice exit 1",
                ("stress", "slow_cold_high"): "stress at slow_cold_high: signoff sim exit 2"}
    lines = crossed.write_table(tmp_path, config_path, {"corners": [typical, corner]}, results, failures).splitlines()
    assert any(line.split() == ["XP", "mean", "(V)", "1.000", "failed"] for line in lines)
    assert any(line.split() == ["SNDR", "(dB),", "at", "least", "30", "1.0..1.5", "1.0..1.5"] for line in lines)
    assert any(line.split() == ["rows", "missed", "none", "failed"] for line in lines)
    assert "  core_tb at slow_cold_high: ngspice exit 1" in lines
