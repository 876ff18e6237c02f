"""Tests of the hold window after the read, on synthetic sub-ADC capacitor records."""

import numpy as np
import pytest

from disquad import measure
from test_measure import (
    CASES, PERIOD, READ, SAMPLES, SPACING, T0, channel_samples, demux_options, departing_capacitor,
    run_post, tone, write_adc, write_junctions, write_pins, write_record, write_traces,
)

# each departing ramp crosses the tolerance 0.8 ps after it starts
CROSSING = 0.8e-12
HOLDS = (8e-12, 12e-12, 10e-12, 14e-12)


def windows(path):
    return measure.hold_windows(measure.read_adc(path), T0, READ, SAMPLES)


@pytest.mark.parametrize("holds", [HOLDS, HOLDS[::-1]])
def test_each_channel_in_order(tmp_path, holds):
    result = windows(write_adc(tmp_path / "adc.txt", holds))
    assert result == pytest.approx(np.array(holds) + CROSSING, abs=0.1e-12)


@pytest.mark.parametrize("holds", [HOLDS, HOLDS[::-1]])
def test_demux_bench_prints_the_lowest_channel(tmp_path, monkeypatch, capsys, holds):
    vin = tone(1e9)
    write_record(tmp_path / "record.txt", vin, channel_samples(vin))
    write_pins(tmp_path / "pins.txt", (1.0,) * 4, vin)
    write_adc(tmp_path / "adc.txt", holds)
    write_junctions(tmp_path)
    code, figures, output = run_post(monkeypatch, capsys, tmp_path, demux_options("record.txt", 1e9))

    assert code == 0, output.err
    assert dict(figures)["hold_window_ps"] == pytest.approx((min(holds) + CROSSING) * 1e12, abs=0.1)


def test_either_capacitor_and_either_sign(tmp_path):
    # channel 2's N capacitor falls 5 ps after the read while its P capacitor holds for 12 ps
    capacitors = []
    for channel in range(measure.CHANNELS):
        capacitors.append(departing_capacitor(channel, 12e-12))
        capacitors.append(departing_capacitor(channel, 5e-12 if channel == 2 else 12e-12, level=0.8, sign=-1))
    path = write_traces(tmp_path / "adc.txt", capacitors, stop=T0 + (SAMPLES + 2) * PERIOD)
    assert windows(path) == pytest.approx([12.8e-12, 12.8e-12, 5.8e-12, 12.8e-12], abs=0.1e-12)


def test_ripple_under_the_tolerance_is_held(tmp_path):
    # 3 mV of 64 GHz ripple stays within 4 mV of any read and must not end the window
    capacitors = []
    for channel in range(measure.CHANNELS):
        capacitors += [departing_capacitor(channel, 10e-12, ripple=1.5e-3)] * 2
    path = write_traces(tmp_path / "adc.txt", capacitors, stop=T0 + (SAMPLES + 2) * PERIOD)
    assert windows(path).min() > 10e-12


def test_settling_at_the_read_shortens_the_window(tmp_path):
    # 10 mV still to settle with tau = 5 ps leaves the read value after 5 ln(10/6) = 2.55 ps
    tau = 5e-12

    def settling(channel):
        first = T0 + channel * SPACING
        return lambda t: 0.9 - 10e-3 * np.exp(-(np.mod(t - first, PERIOD) - READ) / tau)
    capacitors = [settling(channel) for channel in range(measure.CHANNELS) for _ in range(2)]
    path = write_traces(tmp_path / "adc.txt", capacitors, stop=T0 + (SAMPLES + 2) * PERIOD)
    assert windows(path) == pytest.approx([tau * np.log(10 / 6)] * 4, abs=0.1e-12)


def test_a_record_with_no_reset_fails(tmp_path):
    capacitors = [lambda t: np.full(t.shape, 0.9)] * measure.PINS
    path = write_traces(tmp_path / "adc.txt", capacitors, stop=T0 + (SAMPLES + 2) * PERIOD)
    with pytest.raises(ValueError, match="no reset"):
        windows(path)


def test_a_record_that_ends_before_the_last_reset_fails(tmp_path):
    path = write_adc(tmp_path / "adc.txt", HOLDS, stop=T0 + (SAMPLES + 0.5) * PERIOD)
    with pytest.raises(ValueError, match="truncated"):
        windows(path)


def test_a_capacitor_record_with_a_missing_column_fails(tmp_path):
    path = write_adc(tmp_path / "adc.txt", HOLDS, count=7)
    with pytest.raises(ValueError, match="14 columns, expected 16"):
        measure.read_adc(path)


@pytest.mark.parametrize("adc", ["absent.txt", "nan_value.txt", "empty.txt"])
def test_demux_bench_prints_nothing_without_its_capacitors(tmp_path, monkeypatch, capsys, adc):
    vin = tone(1e9)
    write_record(tmp_path / "record.txt", vin, channel_samples(vin))
    write_pins(tmp_path / "pins.txt", (1.0,) * 4, vin)
    write_junctions(tmp_path)
    for name in ("nan_value.txt", "empty.txt"):
        (tmp_path / name).write_text((CASES / name).read_text())
    code, figures, output = run_post(monkeypatch, capsys, tmp_path, demux_options("record.txt", 1e9, adc=adc))

    assert code != 0
    assert figures == []
    assert adc in output.err
