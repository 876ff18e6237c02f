import math
from pathlib import Path

import numpy as np
import pytest

from disquad import clocking, measure

CASES = Path(__file__).parent / "cases"
TCLOCK = 0.5e-9
READ = 48e-12
STEP = 5e-12
END = 12.5e-9
LEVEL = 0.1
GAIN = 0.67


def gain_curve(amount, tau):
    """Gain that starts `amount` away from GAIN (as a share) and decays with `tau` from the clock start."""
    return lambda time: GAIN * (1 + amount * np.exp(-np.clip(time - TCLOCK, 0, None) / tau))


def write_record(path, level, curves, end=END, offset=0.0):
    time = np.arange(0, end + STEP / 2, STEP)
    columns = []
    vin = np.full(time.shape, level)
    for vector in [vin] + [level * curve(time) + offset for curve in curves]:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def write_pair(folder, start, curves, end=END):
    plus, minus = clocking.START_FILES[start]
    # A common offset on both signs must drop out of the gain.
    write_record(folder / plus, LEVEL, curves, end, offset=0.004)
    write_record(folder / minus, -LEVEL, curves, end, offset=0.004)


def crossing(amount, tau):
    """Time from the clock start at which |20 log10(1 + amount exp(-t/tau))| falls to the tolerance."""
    share = 10 ** (math.copysign(clocking.TOLERANCE_DB, amount) / 20) - 1
    return tau * math.log(amount / share)


def first_read_after(channel, delay):
    reads = clocking.start_reads(TCLOCK, READ, END)[channel] - TCLOCK
    return reads[reads >= delay][0]


def settle(folder, start="mean"):
    return clocking.start_settling(folder, start, TCLOCK, READ)


@pytest.mark.parametrize("amount", [0.2, -0.2])
def test_known_settling_both_signs(tmp_path, amount):
    tau = 0.4e-9
    write_pair(tmp_path, "mean", [gain_curve(amount, tau)] * 4)
    result = settle(tmp_path)
    expected = crossing(amount, tau)
    assert 1.3e-9 < expected < 1.5e-9
    for channel in range(4):
        assert result.times[channel] == pytest.approx(first_read_after(channel, expected), abs=1e-15)
    assert result.settled == pytest.approx(GAIN, rel=1e-6)
    assert np.all(np.abs(result.drift_db) < 1e-6)


def test_settled_from_the_start(tmp_path):
    write_pair(tmp_path, "mean", [gain_curve(0.0, 1e-9)] * 4)
    result = settle(tmp_path)
    assert result.times == pytest.approx([READ + channel * measure.SAMPLE_SPACING for channel in range(4)])


@pytest.mark.parametrize("slow", [1, 2])
def test_worst_channel_in_either_order(tmp_path, slow):
    curves = [gain_curve(0.2, 0.3e-9)] * 4
    curves[slow] = gain_curve(-0.3, 0.6e-9)
    write_pair(tmp_path, "frozen", curves)
    result = settle(tmp_path, "frozen")
    assert result.worst == slow
    assert result.times.max() == pytest.approx(first_read_after(slow, crossing(-0.3, 0.6e-9)), abs=1e-15)
    fast = 3 - slow
    assert result.times[fast] == pytest.approx(first_read_after(fast, crossing(0.2, 0.3e-9)), abs=1e-15)


def test_drift_at_the_end_raises(tmp_path):
    # 0.01 dB a ns, still moving when the record ends
    drift = lambda time: GAIN * 10 ** (0.01 * time / 1e-9 / 20)
    write_pair(tmp_path, "mean", [gain_curve(0.0, 1e-9)] * 3 + [drift])
    with pytest.raises(ValueError, match="channel 3 still drifts"):
        settle(tmp_path)


def test_slow_self_heating_raises(tmp_path):
    # a 5 ns tail that the 12 ns record cannot show settled
    write_pair(tmp_path, "mean", [gain_curve(0.05, 5e-9)] * 4)
    with pytest.raises(ValueError, match="still drifts"):
        settle(tmp_path)


def test_last_read_outside_raises(tmp_path):
    reads = clocking.start_reads(TCLOCK, READ, END)
    last = reads[0][-1]
    jump = lambda time: GAIN * np.where(np.abs(time - last) < 2 * STEP, 10 ** (0.1 / 20), 1.0)
    write_pair(tmp_path, "mean", [jump] + [gain_curve(0.0, 1e-9)] * 3)
    with pytest.raises(ValueError, match="channel 0 is still more than"):
        settle(tmp_path)


def test_short_record_raises(tmp_path):
    write_pair(tmp_path, "mean", [gain_curve(0.2, 0.3e-9)] * 4, end=3e-9)
    with pytest.raises(ValueError, match="shorter than"):
        settle(tmp_path)


def test_same_input_raises(tmp_path):
    plus, minus = clocking.START_FILES["mean"]
    write_record(tmp_path / plus, LEVEL, [gain_curve(0.0, 1e-9)] * 4)
    write_record(tmp_path / minus, LEVEL, [gain_curve(0.0, 1e-9)] * 4)
    with pytest.raises(ValueError, match="same input"):
        settle(tmp_path)


def test_missing_record_raises(tmp_path):
    plus, _ = clocking.START_FILES["mean"]
    write_record(tmp_path / plus, LEVEL, [gain_curve(0.0, 1e-9)] * 4)
    with pytest.raises(ValueError, match="missing"):
        settle(tmp_path)


def test_truncated_record_raises(tmp_path):
    plus, minus = clocking.START_FILES["mean"]
    write_record(tmp_path / plus, LEVEL, [gain_curve(0.0, 1e-9)] * 4)
    (tmp_path / minus).write_text((CASES / "clock_start_truncated.txt").read_text())
    with pytest.raises(ValueError, match="columns"):
        settle(tmp_path)


def test_post_prints_the_good_start_and_fails(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, "mean", [gain_curve(0.2, 0.4e-9)] * 4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clocking.main(["start", "--tclock", str(TCLOCK), "--read", str(READ)]) == 1
    captured = capsys.readouterr()
    figures = clocking.read_figures(captured.out)
    assert figures["start_mean_ps"][0] == pytest.approx(first_read_after(3, crossing(0.2, 0.4e-9)) * 1e12, abs=0.01)
    assert "start_frozen_ps" not in figures
    assert "frozen start" in captured.err and "missing" in captured.err


def test_phase_limit_interpolates():
    limit, extrapolated = clocking.phase_limit(2.0, clocking.REFERENCE_MISMATCH_DB + 0.184)
    assert limit == pytest.approx(1.0)
    assert not extrapolated
    limit, extrapolated = clocking.phase_limit(-1.0, clocking.REFERENCE_MISMATCH_DB + 0.046)
    assert limit == pytest.approx(2.0)
    assert extrapolated
    assert clocking.phase_limit(1.0, clocking.REFERENCE_MISMATCH_DB - 0.01) == (None, True)


def test_row_verdicts_and_figures():
    log = ("row gain_1g, met on the schematic: -5.61 dB (at least -6, at most 0) at slow_hot; 4 values from -5.61 to -5.5\n"
           "row feedthrough, missed on the schematic: -29.5 dB (at most -30) at slow_hot\n"
           "row bandwidth, not measured: no line 'bw_ghz = number' was printed\n")
    rows = clocking.read_rows(log)
    assert rows["gain_1g"]["status"] == "met" and rows["gain_1g"]["worst"] == -5.61
    assert rows["feedthrough"]["status"] == "missed" and rows["feedthrough"]["worst"] == -29.5
    assert rows["bandwidth"]["worst"] is None
    with pytest.raises(ValueError, match="unparsed"):
        clocking.read_figures("skew_ps = 0.1O\n")


def test_settled_gain_extrapolates_the_self_heating_tail(tmp_path):
    # 0.1 dB low at the start with a 4 ns tail, which the record's last 2 ns still show 0.006 dB low
    write_pair(tmp_path, "mean", [gain_curve(-0.0115, 4e-9)] * 4)
    result = settle(tmp_path)
    assert 20 * np.log10(result.settled / GAIN) == pytest.approx(np.zeros(4), abs=0.003)
    expected = crossing(-0.0115, 4e-9)
    assert 2.7e-9 < expected < 2.9e-9
    # The extrapolation takes 5 ns for the 4 ns tail, which puts the settled gain 0.002 dB high
    # and the crossing about 0.2 ns late.
    assert result.times.max() == pytest.approx(expected, abs=0.3e-9)

    # the first read at least 1 ns after the start is channel 1's, 1001.125 ps after it
    first = 1001.125e-12
    assert result.largest_after(1e-9, TCLOCK) == pytest.approx(
        -20 * math.log10(1 - 0.0115 * math.exp(-first / 4e-9)), abs=0.004)


def test_rows_of_one_corner_are_judged_only_there():
    rows = {"power": {"corners": ["tt"]}, "gain_1g": {}}
    assert clocking.judged(rows, "power", "tt")
    assert not clocking.judged(rows, "power", "fast_cold")
    assert clocking.judged(rows, "gain_1g", "fast_cold")


def amplitude_run(out, bench, row_line, exit_status):
    """One finished amplitude run at slow_hot, its log and its run folder."""
    task = clocking.Task("amplitude_run", "amplitude", bench, "slow_hot", (("vclock", 0.424),))
    point = out / "runs" / task.name / "spec" / bench / "slow_hot_vclock_0.424"
    point.mkdir(parents=True)
    (point / "run.log").write_text("")
    (point / "post.log").write_text("feedthrough_db = -29.4\n")
    (out / "logs").mkdir()
    (out / "logs" / f"{task.name}.txt").write_text(row_line + "\n")
    task.exit = exit_status
    return task


def test_missed_stretch_row_with_exit_zero_is_a_result(tmp_path):
    task = amplitude_run(tmp_path, "feedthrough",
                         "row feedthrough, missed on the schematic: -29.4 dB (at most -30) at slow_hot vclock=0.424", 0)
    clocking.collect(task, tmp_path)
    assert task.result["rows"]["feedthrough"]["status"] == "missed"


@pytest.mark.parametrize("exit_status", [0, 1])
def test_exit_that_disagrees_with_the_rows_fails(tmp_path, exit_status):
    # a missed binding row must come with exit 1, a met one with exit 0
    line = ("row hd3, missed on the schematic: -29.4 dBc (at most -30) at slow_hot vclock=0.424" if exit_status == 0
            else "row hd3, met on the schematic: -35.0 dBc (at most -30) at slow_hot vclock=0.424")
    task = amplitude_run(tmp_path, "hd3", line, exit_status)
    with pytest.raises(ValueError, match="rows missed"):
        clocking.collect(task, tmp_path)
