"""Tests of the core bench's post script on synthetic wrdata records."""

import math

import pytest

from test_measure import CASES, channel_samples, run_post, timing, tone, write_record

GAINS = (0.45, 0.6, 0.75, 0.9)


@pytest.mark.parametrize("gains", [GAINS, GAINS[::-1]])
def test_core_gain_of_each_channel_in_order(tmp_path, monkeypatch, capsys, gains):
    vin = tone(1e9)
    write_record(tmp_path / "record.txt", vin, channel_samples(vin, gains=gains))

    code, figures, _ = run_post(monkeypatch, capsys, tmp_path, ["core"] + timing("record.txt", 1e9))

    assert code == 0
    assert [name for name, _ in figures] == ["core_gain_db"] * 4
    for (_, value), gain in zip(figures, gains):
        assert value == pytest.approx(20 * math.log10(gain), abs=0.01)


@pytest.mark.parametrize("file_name", ["short_row.txt", "nan_value.txt", "empty.txt", "absent.txt"])
def test_core_prints_nothing_for_a_garbled_record(monkeypatch, capsys, file_name):
    code, figures, output = run_post(monkeypatch, capsys, CASES, ["core"] + timing(file_name, 1e9))

    assert code != 0
    assert figures == []
    assert file_name in output.err
