import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from disquad import ramp

ROOT = Path(__file__).resolve().parent.parent

CELLS = """\
* a follower with its sink
.subckt follower in out vcc vss
XQ vcc in out vss npn13G2 Nx=1
XM in in vss vss sg13_lv_nmos w=1u l=0.13u
.ends follower
"""

DECK = """\
* two followers on one supply
VCC vcc 0 2.625
X1 a p vcc 0 follower
X2 b n vcc 0 follower
.control
write ramp.raw
.endc
"""

TIME = np.arange(9) * 0.5e-9
SUPPLY = np.minimum(TIME / 2e-9, 1) * 2.625


def write_raw(path, names, values):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {values.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.astype("<f8").tobytes())


def emitter(dip_at, low):
    """An emitter that rises with the supply to 1.2 V, with one dip."""
    level = np.minimum(TIME / 2e-9, 1) * 1.2
    level[int(round(dip_at / 0.5e-9))] = low
    return level


def pin(peak_at, high):
    level = np.full(TIME.size, 0.5)
    level[int(round(peak_at / 0.5e-9))] = high
    return level


def make_run(folder, p, n, pins=None, supply=SUPPLY, drop=()):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(DECK)
    pins = pins or {}
    columns = {"time": TIME, "v(vcc)": supply, "v(a)": np.full(TIME.size, 1.0), "v(b)": np.full(TIME.size, 1.0),
               "v(p)": p, "v(n)": n}
    columns |= {f"v({name})": pins.get(name, np.full(TIME.size, 0.5)) for name in ramp.PINS}
    names = [name for name in columns if name not in drop]
    write_raw(folder / ramp.RAW, names, np.column_stack([columns[name] for name in names]))
    return folder


# Worst device and pin, in both orders

@pytest.mark.parametrize("case", [
    # X1 dips at 2 ns to Vce = 2.625 - 1.0 over its rating, X2 at 2.5 ns to 1.575 V, out1n peaks later
    {"p": emitter(2e-9, 1.0), "n": emitter(2.5e-9, 1.05), "pins": {"out1n": pin(3e-9, 1.30), "out2p": pin(1.5e-9, 1.25)},
     "device": "x1.xq", "margin": 1.6 - 1.625, "margin_time": 2e-9, "pin": "out1n", "peak": 1.30, "peak_time": 3e-9},
    # the same dips swapped between the followers, and out2p now the higher pin
    {"p": emitter(2.5e-9, 1.05), "n": emitter(2e-9, 1.0), "pins": {"out1n": pin(3e-9, 1.25), "out2p": pin(1.5e-9, 1.35)},
     "device": "x2.xq", "margin": 1.6 - 1.625, "margin_time": 2e-9, "pin": "out2p", "peak": 1.35, "peak_time": 1.5e-9},
    # X2's dip comes first and is the worst, within its rating
    {"p": emitter(3e-9, 1.18), "n": emitter(1.5e-9, 0.5), "pins": {"out3p": pin(4e-9, 1.1)},
     "device": "x2.xq", "margin": 1.6 - (2.625 * 0.75 - 0.5), "margin_time": 1.5e-9, "pin": "out3p", "peak": 1.1,
     "peak_time": 4e-9},
])
def test_worst_device_and_pin(tmp_path, case):
    folder = make_run(tmp_path / "run", case["p"], case["n"], case["pins"])
    lines = ramp.post(folder, 2.625, 2e-9, "fast_cold")
    summary = json.loads((folder / ramp.SUMMARY).read_text())
    assert summary["device"] == case["device"] and summary["check"] == "Vce"
    assert summary["margin"] == pytest.approx(case["margin"])
    assert summary["margin_time"] == pytest.approx(case["margin_time"])
    assert summary["pin"] == case["pin"]
    assert summary["peak"] == pytest.approx(case["peak"])
    assert summary["peak_time"] == pytest.approx(case["peak_time"])
    assert summary["ramp"] == pytest.approx(2e-9)
    assert summary["over"] == (1 if case["margin"] < 0 else 0)
    assert f"stress_margin_v = {case['margin']:.4f}" in lines
    assert f"output_peak_ns = {case['peak_time'] * 1e9:.4f}" in lines


# Missing and garbled input

def test_missing_raw_fails(tmp_path):
    folder = make_run(tmp_path / "run", emitter(2e-9, 1.0), emitter(2.5e-9, 1.05))
    (folder / ramp.RAW).unlink()
    with pytest.raises(ValueError, match="no raw file"):
        ramp.post(folder, 2.625, 2e-9)


def test_truncated_raw_fails(tmp_path):
    folder = make_run(tmp_path / "run", emitter(2e-9, 1.0), emitter(2.5e-9, 1.05))
    blob = (folder / ramp.RAW).read_bytes()
    (folder / ramp.RAW).write_bytes(blob[:-20])
    with pytest.raises(ValueError, match="truncated"):
        ramp.post(folder, 2.625, 2e-9)
    assert not (folder / ramp.SUMMARY).exists()


def test_net_left_out_of_the_raw_file_fails(tmp_path):
    folder = make_run(tmp_path / "run", emitter(2e-9, 1.0), emitter(2.5e-9, 1.05), drop=("v(n)",))
    with pytest.raises(ValueError, match="net n is not in the raw file"):
        ramp.post(folder, 2.625, 2e-9)


def test_missing_pin_fails(tmp_path):
    folder = make_run(tmp_path / "run", emitter(2e-9, 1.0), emitter(2.5e-9, 1.05), drop=("v(out3n)",))
    with pytest.raises(ValueError, match="out3n"):
        ramp.post(folder, 2.625, 2e-9)


def test_supply_that_does_not_ramp_as_asked_fails(tmp_path):
    p, n = emitter(2e-9, 1.0), emitter(2.5e-9, 1.05)
    folder = make_run(tmp_path / "run", p, n)
    with pytest.raises(ValueError, match="asked for 3 ns"):
        ramp.post(folder, 2.625, 3e-9)
    make_run(folder, p, n, supply=np.full(TIME.size, 2.625))
    with pytest.raises(ValueError, match="not 0"):
        ramp.post(folder, 2.625, 2e-9)
    make_run(folder, p, n, supply=SUPPLY * 0.9)
    with pytest.raises(ValueError, match="never reaches"):
        ramp.post(folder, 2.625, 2e-9)


def test_post_script_exits_non_zero_without_a_raw_file(tmp_path):
    folder = make_run(tmp_path / "run", emitter(2e-9, 1.0), emitter(2.5e-9, 1.05))
    (folder / ramp.RAW).unlink()
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "2.625", "SIGNOFF_TSUPPLY": "2e-9"}
    done = subprocess.run([sys.executable, "-m", "disquad.ramp"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no raw file" in done.stderr
    assert " = " not in done.stdout


# Table over corners and ramp times

def summary(corner, ramp_time, margin, peak):
    return {"corner": corner, "vdd": 2.625, "ramp": ramp_time, "end": ramp_time + 10e-9, "devices": 4, "margin": margin,
            "device": "x1.xq", "check": "Vce", "volts": 1.6 - margin, "margin_time": ramp_time, "over": int(margin < 0),
            "pin": "out0p", "peak": peak, "peak_time": ramp_time + 1e-9}


def write_summaries(folder, entries):
    for index, entry in enumerate(entries):
        (folder / f"run{index}").mkdir(parents=True)
        (folder / f"run{index}" / ramp.SUMMARY).write_text(json.dumps(entry))


RAMPS = [1e-9, 3e-9, 10e-9]


def test_table_finds_the_fastest_passing_ramp(tmp_path):
    write_summaries(tmp_path, [
        summary("fast_cold", 1e-9, -0.1, 1.30), summary("fast_hot", 1e-9, 0.05, 1.35),
        summary("fast_cold", 3e-9, 0.02, 1.31), summary("fast_hot", 3e-9, 0.04, 1.33),
        summary("fast_cold", 10e-9, 0.1, 1.2), summary("fast_hot", 10e-9, 0.12, 1.21),
    ])
    table = ramp.collect(tmp_path, ["fast_cold", "fast_hot"], RAMPS)
    text = "\n".join(ramp.format_table(table, RAMPS))
    assert "| fast_cold | 1 | -0.1000 | x1.xq Vce 1.700 V |" in text
    assert "| fast_cold | 3 | 1 |" in text
    assert "| fast_hot | 1 | 10 |" in text
    assert "| every corner | 3 | 10 |" in text


def test_table_judges_from_the_slowest_ramp_down(tmp_path):
    # the fast ramps pass and the slowest does not, so no ramp time can be quoted
    write_summaries(tmp_path, [
        summary("fast_cold", 1e-9, 0.1, 1.2), summary("fast_hot", 1e-9, 0.1, 1.2),
        summary("fast_cold", 3e-9, 0.1, 1.2), summary("fast_hot", 3e-9, 0.1, 1.2),
        summary("fast_cold", 10e-9, 0.1, 1.2), summary("fast_hot", 10e-9, -0.01, 1.4),
    ])
    text = "\n".join(ramp.format_table(ramp.collect(tmp_path, ["fast_cold", "fast_hot"], RAMPS), RAMPS))
    assert "| fast_cold | 1 | 1 |" in text
    assert "| fast_hot | none | none |" in text
    assert "| every corner | none | none |" in text


def test_table_with_a_missing_run_fails(tmp_path, capsys):
    write_summaries(tmp_path, [summary("fast_cold", 1e-9, 0.1, 1.2), summary("fast_hot", 1e-9, 0.1, 1.2),
                               summary("fast_cold", 3e-9, 0.1, 1.2)])
    with pytest.raises(ValueError, match="fast_hot 3 ns"):
        ramp.main(["table", str(tmp_path), "--corners", "fast_cold,fast_hot", "--ramps", "1e-9,3e-9"])
    assert "| fast_hot | 3 | failed |" in capsys.readouterr().out


def test_table_with_a_garbled_summary_fails(tmp_path):
    write_summaries(tmp_path, [summary("fast_cold", 1e-9, 0.1, 1.2)])
    (tmp_path / "run0" / ramp.SUMMARY).write_text('{"corner": "fast_cold", "ramp": 1e-9')
    with pytest.raises(ValueError):
        ramp.collect(tmp_path, ["fast_cold"], [1e-9])
    entry = summary("fast_cold", 1e-9, 0.1, 1.2) | {"margin": None}
    (tmp_path / "run0" / ramp.SUMMARY).write_text(json.dumps(entry))
    with pytest.raises(ValueError, match="margin"):
        ramp.collect(tmp_path, ["fast_cold"], [1e-9])
