"""Tests of the output follower bench's post script on synthetic wrdata records."""

import numpy as np
import pytest

from test_measure import CASES, run_post

CENTRE = 300e-12
READ = 28e-12
OPENING = CENTRE - 15.625e-12 / 2
CLOSING = CENTRE + 15.625e-12 / 2
STEP = 0.2
LAG = 4e-12


def write_steps(path, shares, steps=(STEP, -STEP), stop=345e-12, seed=1):
    """Hold nodes that ramp through the window, and sub-ADC capacitors that follow them with a lag
    and settle at the given shares of each step. Returns the shares reached at the read."""
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.05e-12, 0.6e-12, 2000))))
    time = np.unique(np.concatenate((time, [OPENING, CENTRE + READ])))
    time = time[time <= stop]
    ramp = np.clip((time - OPENING) / (CLOSING - OPENING), 0, 1)
    settling = np.where(time > CLOSING, 1 - np.exp(-(time - CLOSING) / LAG), 0)
    follow = 0.5 * ramp + 0.5 * ramp * settling

    holds = [1.66 - step / 2 + step * ramp for step in steps]
    adcs = [0.84 - step / 2 + share * step * follow for step, share in zip(steps, shares)]
    columns = [column for vector in holds + adcs for column in (time, vector)]
    np.savetxt(path, np.column_stack(columns), fmt=" %.10e ", delimiter="", comments="")

    reached = 0.5 + 0.5 * (1 - np.exp(-(READ - (CLOSING - CENTRE)) / LAG))
    return [share * reached for share in shares]


def options(file_name):
    return ["output_buffer", "--file", file_name, "--t0", str(CENTRE), "--read", str(READ)]


@pytest.mark.parametrize("shares", [(0.99, 0.96), (0.96, 0.99), (0.98, 0.49), (0.98, -0.98)])
def test_k_read_is_the_worse_step(tmp_path, monkeypatch, capsys, shares):
    reached = write_steps(tmp_path / "record.txt", shares)

    code, figures, output = run_post(monkeypatch, capsys, tmp_path, options("record.txt"))

    assert code == 0
    assert [name for name, _ in figures] == ["k_read"]
    assert figures[0][1] == pytest.approx(min(reached), abs=1e-4)
    assert f"rising step {reached[0]:.4f}, falling step {reached[1]:.4f}" in output.out


def test_k_read_is_the_same_for_steps_in_either_direction(tmp_path, monkeypatch, capsys):
    reached = write_steps(tmp_path / "record.txt", (0.97, 0.95), steps=(-STEP, STEP))

    code, figures, _ = run_post(monkeypatch, capsys, tmp_path, options("record.txt"))

    assert code == 0
    assert figures == [("k_read", pytest.approx(reached[1], abs=1e-4))]


def test_hold_nodes_that_do_not_step_fail(tmp_path, monkeypatch, capsys):
    write_steps(tmp_path / "record.txt", (0.98, 0.98), steps=(STEP, 0.001))

    code, figures, output = run_post(monkeypatch, capsys, tmp_path, options("record.txt"))

    assert code != 0
    assert figures == []
    assert "too little to be a held step" in output.err


def test_a_record_that_ends_before_the_read_fails(tmp_path, monkeypatch, capsys):
    write_steps(tmp_path / "record.txt", (0.98, 0.98), stop=320e-12)

    code, figures, output = run_post(monkeypatch, capsys, tmp_path, options("record.txt"))

    assert code != 0
    assert figures == []
    assert "truncated" in output.err


@pytest.mark.parametrize("file_name", ["output_buffer_nan.txt", "output_buffer_short_row.txt", "empty.txt", "absent.txt"])
def test_a_garbled_or_missing_record_prints_nothing(monkeypatch, capsys, file_name):
    code, figures, output = run_post(monkeypatch, capsys, CASES, options(file_name))

    assert code != 0
    assert figures == []
    assert file_name in output.err
