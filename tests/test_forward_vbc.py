"""Tests of the forward base-collector bias of the signal-path HBTs."""

import numpy as np
import pytest

from disquad import stress
from test_measure import JUNCTION_NETS, write_junctions
from test_stress import write_raw

PEAKS = {"gm_pair": 0.2, "quad": 0.42, "reset_follower": 0.3, "output_follower": 0.05}


def worst_of(folder, peaks=PEAKS, **span):
    write_junctions(folder, peaks)
    names, values = stress.read_raw(folder / "junctions.raw")
    return stress.forward_vbc(stress.run_devices(folder), names, values, **span)


def test_every_group_at_its_known_peak(tmp_path):
    worst = worst_of(tmp_path)
    assert {group: value for group, (value, _) in worst.items()} == pytest.approx(PEAKS, abs=1e-9)
    assert worst["quad"][1] == "xdut.xqquad"
    assert worst["output_follower"][1] == "xdut.xqout"


@pytest.mark.parametrize("high", ["quad", "reset_follower"])
def test_figure_names_the_highest_group(tmp_path, high):
    peaks = dict(PEAKS, quad=0.42 if high == "quad" else 0.31, reset_follower=0.45 if high == "reset_follower" else 0.3)
    lines = stress.vbc_figure_lines(worst_of(tmp_path, peaks))
    assert lines[0] == ("vbc_forward_v", pytest.approx(peaks[high]))
    assert f"highest in the {high}" in lines[1]


def test_reverse_bias_is_not_forward(tmp_path):
    # collector 0.6 V over the base at the middle point and 0.3 V elsewhere, so the least reverse is -0.3 V
    worst = worst_of(tmp_path, dict(PEAKS, quad=-0.6))
    assert worst["quad"][0] == pytest.approx(-0.3)
    assert stress.vbc_figure_lines(worst)[0][1] == pytest.approx(0.3)


def test_clock_drivers_are_not_signal_path(tmp_path):
    # the clock pair in the netlist holds 0.9 V of forward bias throughout
    worst = worst_of(tmp_path)
    assert max(value for value, _ in worst.values()) == pytest.approx(0.42)


def test_span_leaves_out_the_peak(tmp_path):
    # every peak sits at the middle point of nine, at 4/8 of the run
    write_junctions(tmp_path, PEAKS)
    names, values = stress.read_raw(tmp_path / "junctions.raw")
    end = values[-1, 0]
    devices = stress.run_devices(tmp_path)
    inside = stress.forward_vbc(devices, names, values, start=0.3 * end, end=0.6 * end)
    outside = stress.forward_vbc(devices, names, values, start=0.6 * end)
    assert inside["quad"][0] == pytest.approx(0.42)
    assert outside["quad"][0] == pytest.approx(-0.3)
    with pytest.raises(ValueError, match="no point"):
        stress.forward_vbc(devices, names, values, start=2 * end)


def test_a_missing_net_fails(tmp_path):
    write_junctions(tmp_path, PEAKS)
    names, values = stress.read_raw(tmp_path / "junctions.raw")
    keep = [index for index, name in enumerate(names) if name != "xdut.r0"]
    with pytest.raises(ValueError, match=r"xdut\.r0"):
        stress.forward_vbc(stress.run_devices(tmp_path), [names[k] for k in keep], values[:, keep])


def test_a_missing_group_fails(tmp_path):
    write_junctions(tmp_path, PEAKS)
    (tmp_path / "cells.spice").write_text((tmp_path / "cells.spice").read_text().replace("XQreset vcc r0 h0p vss npn13G2 Nx=1\n", ""))
    names, values = stress.read_raw(tmp_path / "junctions.raw")
    with pytest.raises(ValueError, match="reset_follower"):
        stress.forward_vbc(stress.run_devices(tmp_path), names, values)


def test_a_missing_netlist_or_garbled_raw_fails(tmp_path):
    write_junctions(tmp_path, PEAKS)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(ValueError, match="cells.spice"):
        stress.run_devices(tmp_path)
    write_raw(tmp_path / "short.raw", JUNCTION_NETS, np.zeros((3, len(JUNCTION_NETS))), points=4)
    with pytest.raises(ValueError, match="truncated"):
        stress.read_raw(tmp_path / "short.raw")
