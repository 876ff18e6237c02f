"""Tests of the model's equations, its calibration and the block results it reads."""

import dataclasses
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

from disquad import extract, measure, model, model_bench
from test_stress import write_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")

TONE = 15.125e9
AMPLITUDE = 0.2
PERIODS = model.coherent_periods(TONE, 256)


def parameters(**changes):
    values = dict(gm=12e-3, gm_signal=12e-3, hold_capacitance=250e-15, window=15e-12, k_read=1.0, memory=0.0,
                  temperature=27.0)
    values.update(changes)
    return model.Parameters(**values)


def channels(gains=(0.7,) * 4, skews=(0.0,) * 4, offsets=(0.0,) * 4):
    return model.Channels(gains=np.array(gains), skews=np.array(skews), offsets=np.array(offsets))


def quiet_sndr(channel_set, calibrated=True):
    return model.recombined_sndr_db(parameters(), channel_set, TONE, AMPLITUDE, PERIODS, calibrated=calibrated,
                                    jitter=0.0, noise=False)


# Gain, equation (5)

@pytest.mark.parametrize("frequency", [1e9, 7.125e9, 21.125e9])
def test_window_gain_is_the_integral_over_a_rectangular_window(frequency):
    values = parameters()
    dt = values.window
    held, _ = integrate.quad(lambda t: math.cos(2 * math.pi * frequency * t), -dt / 2, dt / 2)
    expected = values.gm / values.hold_capacitance * held
    assert float(model.window_gain(values, frequency)) == pytest.approx(expected, rel=1e-9)


def test_window_gain_vanishes_at_the_window_rate_and_is_gm_dt_over_c_at_dc():
    values = parameters()
    assert float(model.window_gain(values, 1 / values.window)) == pytest.approx(0, abs=1e-9)
    assert float(model.window_gain(values, 0.0)) == pytest.approx(12e-3 * 15e-12 / 250e-15, rel=1e-12)


def test_gm_response_scales_the_gain_and_is_refused_beyond_its_sweep():
    response = np.array([[1e8, 1.0], [10e9, 1.1], [20e9, 1.2]])
    values = parameters(gm_response=response)
    flat = parameters()
    assert float(model.window_gain(values, 10e9) / model.window_gain(flat, 10e9)) == pytest.approx(1.1)
    with pytest.raises(ValueError, match="above the Gm stage's AC sweep"):
        model.window_gain(values, 30e9)


@pytest.mark.parametrize("memory", [0.07, -0.07])
def test_memory_response_matches_a_recursive_channel(memory):
    frequency = 7.125e9
    periods = np.arange(4000)
    drive = np.cos(2 * np.pi * frequency * periods * model.CLOCK_PERIOD)
    held = np.zeros_like(drive)
    for n in range(1, drive.size):
        held[n] = drive[n] + memory * held[n - 1]
    settled = slice(200, None)
    fit = measure.fit_sine(periods[settled] * model.CLOCK_PERIOD, held[settled], frequency)
    expected = abs(model.memory_response(parameters(memory=memory), frequency))
    assert fit.amplitude == pytest.approx(expected, rel=1e-6)
    assert (expected < 1) == (memory > 0)


def test_sampled_gain_combines_read_gain_memory_and_the_signal_gm():
    values = parameters(gm_signal=11e-3, k_read=0.9, memory=0.05)
    frequency = 7.125e9
    expected = 0.9 * 11e-3 * 15e-12 / 250e-15 * model.sinc(math.pi * frequency * 15e-12)
    expected *= abs(1 / (1 - 0.05 * np.exp(-2j * math.pi * frequency * model.CLOCK_PERIOD)))
    assert float(model.sampled_gain(values, frequency)) == pytest.approx(expected, rel=1e-12)


# Jitter and noise, equations (7) to (12)

@pytest.mark.parametrize("response", [None, np.array([[1e8, 1.0], [TONE, 1.2], [40e9, 1.2]])])
def test_jitter_error_matches_its_closed_form_with_gm_at_the_tone(response):
    values = parameters(k_read=0.95, gm_response=response)
    jitter = 1e-12
    held, instants = model.held_samples(values, channels(gains=(1.0,) * 4), TONE, AMPLITUDE, 4096,
                                        jitter=jitter, noise=False, seed=7)
    ideal = AMPLITUDE * np.sin(2 * np.pi * TONE * instants)
    error_rms = np.sqrt(np.mean((held - ideal) ** 2))
    rise = 1.0 if response is None else 1.2
    closed_form = 0.95 * 12e-3 * rise * AMPLITUDE * jitter / 250e-15
    assert model.jitter_rms(values, AMPLITUDE, TONE, jitter) == pytest.approx(closed_form, rel=1e-12)
    assert error_rms == pytest.approx(closed_form, rel=0.03)


def test_jitter_snr_is_equation_12():
    values = parameters()
    jitter = 200e-15
    signal = float(model.window_gain(values, TONE)) * AMPLITUDE / math.sqrt(2)
    noise = model.jitter_rms(values, AMPLITUDE, TONE, jitter)
    assert model.jitter_snr_db(values, TONE, jitter) == pytest.approx(20 * math.log10(signal / noise), abs=1e-9)


def test_noise_only_sndr_adds_jitter_and_noise_in_power():
    values = parameters(k_read=0.9, gm_noise=np.array([[1e6, 3e-11], [1e12, 3e-11]]))
    signal = float(model.sampled_gain(values, TONE)) * AMPLITUDE / math.sqrt(2)
    jitter = model.jitter_rms(values, AMPLITUDE, TONE)
    noise = model.noise_rms(values)
    expected = 10 * math.log10(signal ** 2 / (jitter ** 2 + noise ** 2))
    assert model.noise_only_sndr_db(values, TONE, AMPLITUDE) == pytest.approx(expected, abs=1e-9)
    quiet = 10 * math.log10(signal ** 2 / noise ** 2)
    assert model.noise_only_sndr_db(values, TONE, AMPLITUDE, jitter=0.0) == pytest.approx(quiet, abs=1e-9)


def test_reset_noise_is_kt_over_c_on_both_nodes():
    values = parameters(hold_capacitance=250e-15, temperature=27.0, k_read=0.5)
    expected = 0.5 * math.sqrt(2 * 1.380649e-23 * 300.15 / 250e-15)
    assert model.reset_noise_rms(values) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(0.5 * 0.182e-3, rel=0.01)


def test_white_gm_noise_over_one_window():
    density = 3e-11
    frequency = np.linspace(0, 100 / 15e-12, 200001)
    values = parameters(gm_noise=np.column_stack([frequency[1:], np.full(frequency.size - 1, density)]))
    expected = density * math.sqrt(15e-12 / 2) / 250e-15
    assert model.gm_noise_rms(values) == pytest.approx(expected, rel=0.01)


def test_gm_noise_without_a_spectrum_fails():
    with pytest.raises(ValueError, match="noise spectrum is missing"):
        model.gm_noise_rms(parameters())


# Calibration and recombined SNDR

@pytest.mark.parametrize("skew", [2e-12, -2e-12])
def test_calibration_removes_a_skew_of_either_sign(skew):
    skewed = channels(skews=(0.0, skew, 0.0, 0.0))
    held, instants = model.held_samples(parameters(), skewed, TONE, AMPLITUDE, PERIODS, jitter=0.0, noise=False)
    _, estimated = model.estimate_channels(held, instants, TONE)
    assert estimated[1] - estimated[[0, 2, 3]].mean() == pytest.approx(skew, rel=1e-3)

    # The fit takes up the mean delay tau/4, so channel 1 is off by 3 tau/4 and the others by -tau/4.
    before = quiet_sndr(skewed, calibrated=False)
    expected = -10 * math.log10((2 * math.pi * TONE * skew) ** 2 * 3 / 16)
    assert before == pytest.approx(expected, abs=0.05)
    assert quiet_sndr(skewed) > 70


@pytest.mark.parametrize("gains", [(1.0, 0.9, 1.0, 1.0), (0.9, 1.0, 1.0, 1.0)])
def test_unequal_gains_in_either_order(gains):
    unequal = channels(gains=gains)
    held, instants = model.held_samples(parameters(), unequal, TONE, AMPLITUDE, PERIODS, jitter=0.0, noise=False)
    estimated, _ = model.estimate_channels(held, instants, TONE)
    assert np.argmin(estimated) == gains.index(0.9)
    assert estimated.min() / estimated.max() == pytest.approx(0.9, rel=1e-9)

    # mean gain 0.975, errors -0.075 and +0.025 three times
    expected = 10 * math.log10(0.975 ** 2 / ((0.075 ** 2 + 3 * 0.025 ** 2) / 4))
    assert quiet_sndr(unequal, calibrated=False) == pytest.approx(expected, abs=0.01)
    assert quiet_sndr(unequal) > 70


def test_offset_spread_sets_the_sndr_after_calibration():
    spread = 2e-3
    offset = channels(gains=(1.0,) * 4, offsets=(spread, -spread, spread, -spread))
    expected = 10 * math.log10(AMPLITUDE ** 2 / 2 / spread ** 2)
    assert quiet_sndr(offset) == pytest.approx(expected, abs=0.01)

    shifted = channels(gains=(1.0,) * 4, offsets=(spread + 0.1, -spread + 0.1, spread + 0.1, -spread + 0.1))
    assert quiet_sndr(shifted) == pytest.approx(expected, abs=0.01)


def test_sndr_with_jitter_and_noise_meets_their_sum():
    values = parameters(gm_noise=np.array([[1e6, 3e-11], [1e12, 3e-11]]))
    ideal = channels(gains=(float(model.window_gain(values, TONE)),) * 4)
    signal = float(model.window_gain(values, TONE)) * AMPLITUDE / math.sqrt(2)
    error = math.hypot(model.jitter_rms(values, AMPLITUDE, TONE), model.noise_rms(values))
    sndr = model.recombined_sndr_db(values, ideal, TONE, AMPLITUDE, PERIODS, seed=3)
    assert sndr == pytest.approx(20 * math.log10(signal / error), abs=0.3)


def test_channel_values_are_checked():
    with pytest.raises(ValueError, match="4 finite values"):
        channels(gains=(0.7, 0.7, 0.7))
    with pytest.raises(ValueError, match="positive"):
        channels(gains=(0.7, -0.7, 0.7, 0.7))
    with pytest.raises(ValueError, match="window"):
        parameters(window=float("nan"))
    with pytest.raises(ValueError, match="memory"):
        parameters(memory=1.2)


# Block results

def write_columns(path, time, *vectors):
    rows = [" ".join(f"{value:.12e}" for pair in zip([t] * len(vectors), row) for value in pair)
            for t, row in zip(time, zip(*vectors))]
    path.write_text("\n".join(rows) + "\n")


def test_transfer_of_a_tanh_pair(tmp_path):
    pins = np.linspace(-0.3, 0.3, 241)
    current = 2.8e-3 * np.tanh(pins / 0.25)
    write_columns(tmp_path / "gm.txt", pins, pins, current)
    result = extract.transfer(tmp_path / "gm.txt", 0.05, 0.2)
    assert result.gm == pytest.approx(2.8e-3 * math.tanh(0.2) / 0.05, rel=1e-9)

    phase = np.linspace(0, 2 * np.pi, 100000, endpoint=False)
    fundamental = 2 * np.mean(2.8e-3 * np.tanh(0.2 * np.sin(phase) / 0.25) * np.sin(phase)) / 0.2
    assert result.gm_signal == pytest.approx(fundamental, rel=1e-4)
    assert result.gm_signal < result.gm


def test_gm_response_is_relative_to_the_lowest_frequency(tmp_path):
    frequency = np.array([1e8, 1e9, 1e10])
    write_columns(tmp_path / "gm_ac.txt", frequency, np.array([0.012, 0.0121, 0.0132]))
    gm, response = extract.gm_response(tmp_path / "gm_ac.txt")
    assert gm == pytest.approx(0.012)
    assert response[:, 1] == pytest.approx([1.0, 0.0121 / 0.012, 1.1])
    assert extract.Transfer(gm=0.012, gm_signal=0.0114).compression == pytest.approx(0.95)


def test_transfer_with_the_wrong_sign_fails(tmp_path):
    pins = np.linspace(-0.3, 0.3, 241)
    write_columns(tmp_path / "gm.txt", pins, pins, -0.01 * pins)
    with pytest.raises(ValueError, match="no positive transconductance"):
        extract.transfer(tmp_path / "gm.txt", 0.05, 0.2)


def test_transfer_of_a_short_sweep_fails(tmp_path):
    pins = np.linspace(-0.1, 0.1, 81)
    write_columns(tmp_path / "gm.txt", pins, pins, 0.01 * pins)
    with pytest.raises(ValueError, match="sweep covers"):
        extract.transfer(tmp_path / "gm.txt", 0.05, 0.2)


# Lines run: a trapezoid share per channel that sums to one, and a charge on channel 0

T0 = 562.5e-12
READ = 48e-12
CENTRE = 17e-12      # window centre after the clock pins
EDGE = 4e-12         # each ramp of the trapezoid
SIGNAL = 0.25e-3     # signal current at +vdc
BIAS = 2.8e-3


def trapezoid(time):
    """Share of a channel centred at zero: flat over Ts - EDGE, ramps of EDGE, so shifted copies add to one."""
    half = model.SAMPLE_SPACING / 2
    return np.clip((half + EDGE / 2 - np.abs(time)) / EDGE, 0, 1)


def shares(time, widths=(1.0,) * 4):
    """Each channel's share, periodic over the clock, scaled in time by its width factor."""
    result = []
    for channel, width in enumerate(widths):
        centre = T0 + channel * model.SAMPLE_SPACING + CENTRE
        offset = (time - centre + model.CLOCK_PERIOD / 2) % model.CLOCK_PERIOD - model.CLOCK_PERIOD / 2
        result.append(trapezoid(offset / width))
    return result


def held_levels(time, channel, jump, residue, slope, cubic):
    """A channel's held difference: the deck's DC levels through y = slope x - cubic x^3, and on channel 0
    the jump from the charge and then its residue."""
    period = np.floor((time - T0 - channel * model.SAMPLE_SPACING - CENTRE - 10e-12) / model.CLOCK_PERIOD)
    level = np.select([period < 3, period < 9, period < 12], [0.02, -0.02, 0.2], -0.2)
    held = slope * level - cubic * level ** 3
    if channel == 0:
        held += np.where(period == extract.INJECTED_PERIOD, jump, 0.0)
        held += np.where(period == extract.INJECTED_PERIOD + 1, residue * jump, 0.0)
    return held


def write_lines(path, widths=(1.0,) * 4, jump=0.08, residue=0.02, offset=3e-6, drop=None, slope=0.6, cubic=0.6):
    """The lines deck's raw file, two quad devices on every hold node."""
    time = np.arange(0, 1.41e-9, 0.25e-12)
    level = np.where(time < 687.5e-12, 1.0, -1.0)
    names, columns = ["time"], [time]
    devices = {}
    for channel, share in enumerate(shares(time, widths)):
        signal = SIGNAL * level * share + offset * share
        for side, sign in (("p", -1), ("n", 1)):
            for unit in (1, 2):
                name = f"xdut.xcore.xq{channel}{side}{unit}"
                devices[name] = (channel, side)
                if name == drop:
                    continue
                names.append(f"i(@q.{name}.qnpn13g2[ic])")
                columns.append((BIAS * share + sign * signal / 2) / 2)
    for channel in range(measure.CHANNELS):
        difference = held_levels(time, channel, jump, residue, slope, cubic)
        names += [f"v(xdut.h{channel}p)", f"v(xdut.h{channel}n)"]
        columns += [1.7 + difference / 2, 1.7 - difference / 2]
    write_raw(path, names, np.column_stack(columns))
    return devices


def test_window_shares_are_the_trapezoids(tmp_path):
    devices = write_lines(tmp_path / "lines.raw")
    run = extract.lines_run(tmp_path / "lines.raw", devices)
    window = extract.window(run, T0)
    assert window.current == pytest.approx(2 * SIGNAL, rel=1e-3)
    assert window.centres == pytest.approx([CENTRE] * 4, abs=0.01e-12)
    values = parameters(window=None, window_shape=window.shape)
    assert values.window_widths == pytest.approx([model.SAMPLE_SPACING] * 4, rel=1e-3)

    # a trapezoid's transform is Ts sinc(pi f Ts) sinc(pi f EDGE)
    for frequency in (7.125e9, 25e9):
        expected = model.SAMPLE_SPACING * model.sinc(math.pi * frequency * model.SAMPLE_SPACING) \
            * model.sinc(math.pi * frequency * EDGE)
        assert float(values.window_transform(frequency, 2)) == pytest.approx(abs(expected), rel=2e-3)


@pytest.mark.parametrize("widths", [(1.0, 1.04, 1.0, 1.0), (1.04, 1.0, 1.0, 1.0)])
def test_a_wider_window_gets_its_own_share_in_either_order(tmp_path, widths):
    devices = write_lines(tmp_path / "lines.raw", widths=widths)
    window = extract.window(extract.lines_run(tmp_path / "lines.raw", devices), T0)
    values = parameters(window=None, window_shape=window.shape)
    wide = widths.index(1.04)
    gains = [float(model.window_gain(values, 1e9, channel=channel)) for channel in range(4)]
    assert int(np.argmax(gains)) == wide
    assert values.window_widths[wide] / values.window_widths[(wide + 1) % 4] == pytest.approx(1.04, rel=2e-3)


def test_injection_gives_capacitance_and_residue(tmp_path):
    # 10 fC into one node and out of the other, 80 mV apart on 250 fF each
    devices = write_lines(tmp_path / "lines.raw", jump=0.08, residue=0.02)
    result = extract.injection(extract.lines_run(tmp_path / "lines.raw", devices), T0, READ, 10e-15)
    assert result.hold_capacitance == pytest.approx(250e-15, rel=1e-9)
    assert result.residue == pytest.approx(0.02, rel=1e-9)


@pytest.mark.parametrize("cubic", [0.6, 0.0, -0.3])
def test_compression_of_a_cubic_hold(tmp_path, cubic):
    devices = write_lines(tmp_path / "lines.raw", slope=0.6, cubic=cubic)
    run = extract.lines_run(tmp_path / "lines.raw", devices)

    # describing function of y = a1 x - a3 x^3 at 0.2 V over its gain at 20 mV
    expected = (0.6 - 0.75 * cubic * 0.2 ** 2) / (0.6 - cubic * 0.02 ** 2)
    assert extract.compression(run, T0, READ, 0.02, 0.2) == pytest.approx(expected, abs=2e-4)


def test_compression_without_a_held_level_fails(tmp_path):
    devices = write_lines(tmp_path / "lines.raw", slope=0.0, cubic=0.0)
    with pytest.raises(ValueError, match="did not hold the small DC levels"):
        extract.compression(extract.lines_run(tmp_path / "lines.raw", devices), T0, READ, 0.02, 0.2)


def test_injection_that_lowers_the_node_fails(tmp_path):
    devices = write_lines(tmp_path / "lines.raw", jump=-0.04)
    with pytest.raises(ValueError, match="did not raise the hold node"):
        extract.injection(extract.lines_run(tmp_path / "lines.raw", devices), T0, READ, 10e-15)


def test_a_missing_collector_or_hold_node_fails(tmp_path):
    devices = write_lines(tmp_path / "lines.raw", drop="xdut.xcore.xq2n1")
    with pytest.raises(ValueError, match="no collector current"):
        extract.lines_run(tmp_path / "lines.raw", devices)
    devices = write_lines(tmp_path / "lines.raw")
    partial = {name: key for name, key in devices.items() if key != (3, "p")}
    with pytest.raises(ValueError, match="no quad device on hold node"):
        extract.lines_run(tmp_path / "lines.raw", partial)
    with pytest.raises(ValueError, match="no raw file"):
        extract.lines_run(tmp_path / "absent.raw", devices)
    (tmp_path / "garbled.raw").write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(ValueError, match="Binary"):
        extract.lines_run(tmp_path / "garbled.raw", devices)


def test_a_share_cut_by_its_period_fails(tmp_path):
    devices = write_lines(tmp_path / "lines.raw", widths=(1.0, 1.0, 3.5, 1.0))
    with pytest.raises(ValueError, match="at the ends of its period"):
        extract.window(extract.lines_run(tmp_path / "lines.raw", devices), T0)


def test_read_share_and_drive(tmp_path):
    time = np.linspace(0, 360e-12, 3601)
    held = np.clip((time - 305e-12) / 15e-12, 0, 1) * 0.13
    read = 0.97 * np.clip((time - 310e-12) / 15e-12, 0, 1) * 0.13
    write_columns(tmp_path / "read.txt", time, 1.7 + held / 2, 1.7 - held / 2, 0.9 + read / 2, 0.9 - read / 2)
    assert extract.read_share(tmp_path / "read.txt", 348e-12) == pytest.approx(0.97, rel=1e-9)
    write_columns(tmp_path / "flat.txt", time, *(np.full_like(time, 1.0),) * 4)
    with pytest.raises(ValueError, match="no held difference"):
        extract.read_share(tmp_path / "flat.txt", 348e-12)
    with pytest.raises(ValueError, match="truncated"):
        extract.read_share(tmp_path / "read.txt", 400e-12)

    devices = write_lines(tmp_path / "lines.raw")
    run = extract.lines_run(tmp_path / "lines.raw", devices)
    window = extract.window(run, T0)
    opening = extract.opening(window.shape)
    assert opening == pytest.approx(CENTRE - model.SAMPLE_SPACING / 2 - EDGE / 2 + 0.01 * EDGE, abs=0.15e-12)
    currents, level = extract.read_drive(run, window.shape, T0, opening)
    assert level == pytest.approx(1.7, abs=1e-9)
    peak = np.argmax(window.shape[:, 1])
    assert currents["n"][peak] - currents["p"][peak] == pytest.approx(SIGNAL + 3e-6, rel=1e-6)
    assert currents["n"][peak] + currents["p"][peak] == pytest.approx(2 * BIAS, rel=1e-6)


@pytest.mark.parametrize("case", ["missing", "empty.txt", "non_numeric.txt", "nan_value.txt", "short_row.txt"])
def test_missing_or_garbled_block_results_fail(tmp_path, case):
    source = CASES / case
    for name in ("gm.txt", "read.txt", "gm_ac.txt", "noise.txt", "input.txt"):
        if source.exists():
            (tmp_path / name).write_text(source.read_text())
    with pytest.raises(ValueError):
        extract.transfer(tmp_path / "gm.txt", 0.02, 0.2)
    with pytest.raises(ValueError):
        extract.read_share(tmp_path / "read.txt", 348e-12)
    with pytest.raises(ValueError):
        extract.gm_response(tmp_path / "gm_ac.txt")
    with pytest.raises(ValueError):
        extract.noise_spectrum(tmp_path / "noise.txt")
    with pytest.raises(ValueError):
        model_bench.return_loss(tmp_path / "input.txt")


# Quad devices from the netlist

QUAD_NETLIST = """\
* a core whose quad and reset followers are flat, as extracted
.subckt core inp inn vicm vbn s0 s1 s2 s3 r0 r1 r2 r3 h0p h0n h1p h1n h2p h2n h3p h3n vcc vss
""" + "".join(f"X{channel}{side} h{channel}{side} s{channel} x{side} vss npn13g2 nx=1\n"
              f"X{channel}{side}r vcc r{channel} h{channel}{side} vss npn13g2 nx=1\n"
              for channel in range(4) for side in "pn") + ".ends core\n"


def test_quad_devices_are_found_by_their_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(QUAD_NETLIST)
    devices = model_bench.quad_devices(netlist)
    assert devices == {f"xdut.xcore.x{channel}{side}": (channel, side) for channel in range(4) for side in "pn"}

    netlist.write_text(QUAD_NETLIST.replace("X2n h2n s2 xn", "X2n xn s2 xn"))
    with pytest.raises(ValueError, match="not a hold node"):
        model_bench.quad_devices(netlist)
    netlist.write_text(QUAD_NETLIST.replace(" s1 ", " r1 "))
    with pytest.raises(ValueError, match="quad devices found"):
        model_bench.quad_devices(netlist)


def test_saved_parameters_read_back(tmp_path):
    values = parameters(memory=0.05, gm_response=np.array([[1e8, 1.0], [1e11, 2.0]]))
    model_bench.save_parameters(values, tmp_path / "parameters.json")
    again = model_bench.load_parameters(tmp_path / "parameters.json")
    assert again.memory == 0.05
    assert float(model.sampled_gain(again, 7.125e9)) == pytest.approx(float(model.sampled_gain(values, 7.125e9)))
    (tmp_path / "garbled.json").write_text('{"gm": 0.012, "window"')
    with pytest.raises(ValueError, match="garbled"):
        model_bench.load_parameters(tmp_path / "garbled.json")
    with pytest.raises(ValueError, match="missing"):
        model_bench.load_parameters(tmp_path / "absent.json")


def test_model_bench_without_its_runs_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(QUAD_NETLIST)
    with pytest.raises(ValueError, match="no raw file"):
        model_bench.figures(tmp_path, "tt", 27.0, netlist)


# Model bench

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
"""


def test_mismatch_header_switches_kit_sections_and_seed():
    text = model_bench.mismatch_header(HEADER, 3)
    assert ".lib /kit/models/cornerHBT.lib hbt_typ_mismatch" in text
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /kit/models/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=3 method=gear" in text
    assert model_bench.mismatch_header(text, 3) == text


def test_mismatch_header_without_a_section_or_seed_fails():
    with pytest.raises(model_bench.SimulationError, match="cornerHBT.lib"):
        model_bench.mismatch_header(HEADER.replace(".lib /kit/models/cornerHBT.lib hbt_typ\n", ""), 2)
    with pytest.raises(model_bench.SimulationError, match="seed"):
        model_bench.mismatch_header(HEADER.replace("seed=1 ", ""), 2)


@pytest.mark.parametrize("text, value", [("12.5f", 12.5e-15), ("0.05", 0.05), ("829p", 829e-12), ("1meg", 1e6),
                                         ("2M", 2e-3), ("1.5e-3", 1.5e-3), ("-3k", -3e3)])
def test_spice_numbers(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_garbled_spice_number_fails():
    with pytest.raises(ValueError, match="not a SPICE number"):
        model_bench.spice_number("{qinject/2}")


def test_deck_parameters_come_from_the_committed_decks(tmp_path):
    assert model_bench.deck_parameter(model_bench.DECKS / "lines.sp", "vdc") == pytest.approx(0.02)
    assert model_bench.deck_parameter(model_bench.DECKS / "lines.sp", "qinject") == pytest.approx(12.5e-15)
    (tmp_path / "twice.sp").write_text("title\n.param vstep=0.05\n.param vstep=0.1 tedge=2p\n")
    with pytest.raises(ValueError, match="set 2 times"):
        model_bench.deck_parameter(tmp_path / "twice.sp", "vstep")
    with pytest.raises(ValueError, match="set 0 times"):
        model_bench.deck_parameter(tmp_path / "twice.sp", "qinject")


def test_seed_channels_from_fits():
    fits = [measure.SineFit(frequency=TONE, dc=offset, amplitudes=np.array([amplitude]), phases=np.array([phase]),
                            residual_rms=0.0)
            for offset, amplitude, phase in [(0.001, 0.14, 0.0), (-0.002, 0.15, 0.1), (0.0, 0.14, 0.0), (0.0, 0.14, 0.0)]]
    pins = measure.SineFit(frequency=TONE, dc=0.0, amplitudes=np.array([0.2]), phases=np.array([0.3]), residual_rms=0.0)
    result = extract.channels(fits, pins)
    assert result.gains == pytest.approx([0.7, 0.75, 0.7, 0.7])
    assert result.offsets == pytest.approx([0.001, -0.002, 0.0, 0.0])
    delay = 0.1 / (2 * math.pi * TONE)
    assert result.skews == pytest.approx([-delay / 4, 3 * delay / 4, -delay / 4, -delay / 4], rel=1e-9)


def test_failed_simulation_is_an_error(tmp_path):
    (tmp_path / "run.sp").write_text("broken deck\nR1 a 0 nothing_like_a_value\n.control\ntran 1p 10p\n.endc\n.end\n")
    with pytest.raises(model_bench.SimulationError, match="ngspice failed"):
        model_bench.simulate(tmp_path)


def test_bench_outside_signoff_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "disquad.model_bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_CORNER is not set" in result.stderr
    assert "gain_error_db" not in result.stdout


# Jitter budget from a run folder

def write_model_run(folder, gains):
    from test_datasheet import write_held_record

    work = folder / "spec" / "model" / "tt"
    work.mkdir(parents=True)
    values = parameters(gm_noise=np.array([[1e6, 3e-11], [1e12, 3e-11]]))
    model_bench.save_parameters(values, work / "parameters.json")
    spread = model_bench.post.bench_arguments("mismatch")
    for seed in model_bench.SEEDS:
        write_held_record(work / f"seed{seed}" / "record.txt", spread.freq, gains=gains)
    return values


def test_jitter_budget_meets_the_closed_form(tmp_path):
    gain = 0.7
    values = write_model_run(tmp_path, (gain,) * 4)
    lines = model_bench.jitter_budget(tmp_path, ["tt"], 28.0)
    assert len(lines) == 2 + len(model_bench.SEEDS)

    # signal over jitter and noise at 28 dB, with the jitter current from the model's own Gm and C_H
    signal = gain * AMPLITUDE / math.sqrt(2)
    error = signal / 10 ** (28 / 20)
    per_second = model.jitter_rms(values, AMPLITUDE, TONE, 1.0)
    expected = math.sqrt(error ** 2 - model.noise_rms(values) ** 2) / per_second
    found = [float(line.split("|")[5]) for line in lines[2:]]
    assert found == pytest.approx([expected * 1e15] * len(found), rel=0.05)


def test_jitter_budget_says_when_the_target_is_out_of_reach(tmp_path):
    write_model_run(tmp_path, (0.7, 0.6, 0.7, 0.7))
    lines = model_bench.jitter_budget(tmp_path, ["tt"], 60.0)
    assert all("not reached with no jitter" in line for line in lines[2:])
    with pytest.raises(ValueError, match="missing"):
        model_bench.jitter_budget(tmp_path, ["slow_hot"], 28.0)


# One corner's block figures against its transistors

def case_error_db(values, case):
    predicted = [float(model.sampled_gain_db(values, case["tone_hz"], channel)) for channel in range(4)]
    return max(abs(model_gain - gain) for model_gain, gain in zip(predicted, case["transistor_gain_db"]))


@pytest.fixture(scope="module")
def block_case():
    case = json.loads((CASES / "model_tt.json").read_text())
    return model.Parameters(**case["parameters"]), case


def test_block_figures_hold_the_transistors_within_the_limit(block_case):
    values, case = block_case
    assert case_error_db(values, case) < 0.5


@pytest.mark.parametrize("change", [dict(factor=2.0, name="gm"), dict(factor=0.5, name="hold_capacitance")])
def test_a_doubled_gm_or_a_halved_hold_capacitance_fails_model_gain(block_case, change):
    values, case = block_case
    if change["name"] == "gm":
        wrong = dataclasses.replace(values, gm=2 * values.gm, gm_signal=2 * values.gm_signal)
    else:
        wrong = dataclasses.replace(values, hold_capacitance=values.hold_capacitance / 2)
    assert case_error_db(wrong, case) > 0.5
    assert case_error_db(wrong, case) == pytest.approx(case_error_db(values, case) + 6.02, abs=0.3)
