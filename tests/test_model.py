"""Tests of the model's equations, its calibration and the block results it reads."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

from disquad import extract, measure, model, model_bench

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

def test_jitter_error_matches_its_closed_form():
    values = parameters(k_read=0.95)
    jitter = 1e-12
    held, instants = model.held_samples(values, channels(gains=(1.0,) * 4), TONE, AMPLITUDE, 4096,
                                        jitter=jitter, noise=False, seed=7)
    ideal = AMPLITUDE * np.sin(2 * np.pi * TONE * instants)
    error_rms = np.sqrt(np.mean((held - ideal) ** 2))
    closed_form = 0.95 * 12e-3 * AMPLITUDE * jitter / 250e-15
    assert model.jitter_rms(values, AMPLITUDE, jitter) == pytest.approx(closed_form, rel=1e-12)
    assert error_rms == pytest.approx(closed_form, rel=0.03)


def test_jitter_snr_is_equation_12():
    values = parameters()
    jitter = 200e-15
    signal = float(model.window_gain(values, TONE)) * AMPLITUDE / math.sqrt(2)
    noise = model.jitter_rms(values, AMPLITUDE, jitter)
    assert model.jitter_snr_db(values, TONE, jitter) == pytest.approx(20 * math.log10(signal / noise), abs=1e-9)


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
    error = math.hypot(model.jitter_rms(values, AMPLITUDE), model.noise_rms(values))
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


def periods(time, t0, channel=0):
    """Each channel's levels change 10 ps before its window centre, clear of the reads."""
    return np.floor((time - t0 - channel * model.SAMPLE_SPACING + 10e-12) / model.CLOCK_PERIOD)


def hold_record(path, jump, residue, read_gain, carry):
    t0, read = 562.5e-12, 48e-12
    time = np.linspace(0, 1.05e-9, 4201)
    period = periods(time, t0)
    hold = 0.01 + np.where(period == 4, jump, 0.0) + np.where(period == 5, residue * jump, 0.0)
    adc = 0.02 + np.where(period == 4, read_gain * jump, 0.0) + np.where(period == 5, carry * jump, 0.0)
    write_columns(path, time, hold, adc)
    return t0, read


def test_injection_gives_capacitance_residue_and_carry(tmp_path):
    # 10 fC into one node and out of the other, 80 mV apart on 250 fF each
    t0, read = hold_record(tmp_path / "hold.txt", 0.08, 0.02, 0.98, 0.025)
    result = extract.injection(tmp_path / "hold.txt", t0, read, 10e-15)
    assert result.hold_capacitance == pytest.approx(250e-15, rel=1e-9)
    assert result.residue == pytest.approx(0.02, rel=1e-9)
    assert result.carry == pytest.approx(0.025, rel=1e-9)


def test_injection_that_lowers_the_node_fails(tmp_path):
    t0, read = hold_record(tmp_path / "hold.txt", -0.04, 0.02, 0.98, 0.025)
    with pytest.raises(ValueError, match="did not raise the hold node"):
        extract.injection(tmp_path / "hold.txt", t0, read, 10e-15)


def step_records(folder, hold_gain, read_gain):
    t0, read = 562.5e-12, 48e-12
    time = np.linspace(0, 1.6e-9, 6401)

    def level(period):
        return np.where(period < 4, 0.0, np.where(period < 10, 0.05, -0.05))

    pins = level(periods(time, t0))
    held = [hold_gain * (1 + 0.01 * channel) * level(periods(time, t0, channel)) for channel in range(4)]
    reads = [read_gain * value for value in held]
    write_columns(folder / "step.txt", time, pins, *reads)
    write_columns(folder / "nodes.txt", time, pins, *held)
    return t0, read


def test_step_gives_hold_gain_and_read_gain(tmp_path):
    t0, read = step_records(tmp_path, 0.7, 0.98)
    result = extract.step(tmp_path / "step.txt", tmp_path / "nodes.txt", t0, read)
    assert result.hold_gain == pytest.approx(0.7 * 1.015, rel=1e-9)
    assert result.k_read == pytest.approx(0.98, rel=1e-9)

    injection = extract.Injection(hold_capacitance=250e-15, residue=0.02, carry=0.0294)
    assert extract.window(result, 12e-3, injection) == pytest.approx(0.7 * 1.015 * 0.98 * 250e-15 / 12e-3)
    assert extract.memory(result, injection) == pytest.approx(0.03)


@pytest.mark.parametrize("case", ["missing", "empty.txt", "non_numeric.txt", "nan_value.txt", "short_row.txt"])
def test_missing_or_garbled_block_results_fail(tmp_path, case):
    source = CASES / case
    for name in ("gm.txt", "hold.txt", "step.txt", "nodes.txt", "gm_ac.txt", "noise.txt"):
        if source.exists():
            (tmp_path / name).write_text(source.read_text())
    with pytest.raises(ValueError):
        extract.transfer(tmp_path / "gm.txt", 0.05, 0.2)
    with pytest.raises(ValueError):
        extract.injection(tmp_path / "hold.txt", 562.5e-12, 48e-12, 10e-15)
    with pytest.raises(ValueError):
        extract.step(tmp_path / "step.txt", tmp_path / "nodes.txt", 562.5e-12, 48e-12)
    with pytest.raises(ValueError):
        extract.gm_response(tmp_path / "gm_ac.txt")
    with pytest.raises(ValueError):
        extract.noise_spectrum(tmp_path / "noise.txt")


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
    with pytest.raises(ValueError, match="missing"):
        model_bench.figures(tmp_path, "tt", 27.0)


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
    assert model_bench.deck_parameter(model_bench.DECKS / "step.sp", "vstep") == pytest.approx(0.05)
    assert model_bench.deck_parameter(model_bench.DECKS / "hold.sp", "qinject") == pytest.approx(12.5e-15)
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
