import numpy as np
import pytest

from disquad import stress

NETLIST = """\
* two-level deck like the ones signoff writes
.subckt pair in out bias vcc vss
XQa vcc in out vss npn13G2 Nx=1
XM1 out bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2
XR1 out vss vss rppd w=1u l=0.5u
.ends pair
.subckt top a b vcc vss
X1 a mid nb vcc vss pair
X2 mid b nb vcc vss pair
.ends top
VCC vcc 0 2.5
Xdut a b vcc 0 top
.control
* control lines are not instances
xyz
.endc
"""


def write_raw(path, names, values, points=None):
    points = values.shape[0] if points is None else points
    header = [
        "Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.astype("<f8").tobytes())


def test_flatten_names_nets_as_ngspice_does():
    subcircuits, top = stress.parse_netlist(NETLIST)
    devices = {device.name: device for device in stress.flatten(subcircuits, top)}
    assert set(devices) == {"xdut.x1.xqa", "xdut.x1.xm1", "xdut.x2.xqa", "xdut.x2.xm1"}
    assert devices["xdut.x1.xqa"].nets == ("vcc", "a", "xdut.mid", "0")
    assert devices["xdut.x2.xm1"].nets == ("b", "xdut.nb", "0", "0")


def make_run(tmp_path, vmid, vb):
    names = ["time", "vcc", "a", "b", "xdut.mid", "xdut.nb"]
    time = np.linspace(0, 1e-9, 5)
    values = np.column_stack([time, np.full(5, 2.3), np.full(5, 1.9), vb, vmid, np.full(5, 0.6)])
    write_raw(tmp_path / "stress.raw", names, values)
    subcircuits, top = stress.parse_netlist(NETLIST)
    return stress.flatten(subcircuits, top), *stress.read_raw(tmp_path / "stress.raw")


def test_worst_is_largest_vce_in_time(tmp_path):
    # X1's HBT sees Vce = 2.3 - vmid, which peaks at 1.45 V in the middle of the run
    vmid = np.array([1.1, 1.0, 0.85, 1.0, 1.1])
    devices, names, values = make_run(tmp_path, vmid, np.full(5, 1.0))
    worst = stress.margins(devices, names, values)[0]
    assert worst[1:3] == ("xdut.x1.xqa", "Vce")
    assert worst[0] == pytest.approx(1.6 - 1.45)


def test_worst_picks_either_device(tmp_path):
    # a larger Vce now on X2's HBT (collector vcc, emitter b) and a mild one on X1
    vmid = np.full(5, 1.1)
    vb = np.array([1.1, 1.0, 0.8, 1.0, 1.1])
    devices, names, values = make_run(tmp_path, vmid, vb)
    worst = stress.margins(devices, names, values)[0]
    assert worst[1:3] == ("xdut.x2.xqa", "Vce")
    assert worst[0] == pytest.approx(1.6 - 1.5)


def test_reverse_vbe_and_mos_ratings(tmp_path):
    # X2's HBT: emitter b at 2.45 V over its base mid at 1.1 V gives Veb = 1.35 V, over 1.0 V;
    # X2's MOS sees |Vds| = 2.45 V on b, far over 1.32 V, so it is the worst
    devices, names, values = make_run(tmp_path, np.full(5, 1.1), np.full(5, 2.45))
    results = stress.margins(devices, names, values)
    assert results[0][1:3] == ("xdut.x2.xm1", "Vds")
    assert results[0][0] == pytest.approx(1.32 - 2.45)
    veb = [result for result in results if result[1:3] == ("xdut.x2.xqa", "Veb")][0]
    assert veb[0] == pytest.approx(1.0 - 1.35)
    assert veb[0] < 0


def test_raw_faults_fail(tmp_path):
    names = ["time", "a"]
    values = np.array([[0.0, 1.0], [1e-9, 1.1]])
    with pytest.raises(ValueError, match="no raw file"):
        stress.read_raw(tmp_path / "missing.raw")
    write_raw(tmp_path / "short.raw", names, values, points=3)
    with pytest.raises(ValueError, match="truncated"):
        stress.read_raw(tmp_path / "short.raw")
    write_raw(tmp_path / "nan.raw", names, np.array([[0.0, 1.0], [1e-9, np.nan]]))
    with pytest.raises(ValueError, match="NaN"):
        stress.read_raw(tmp_path / "nan.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 0 1\n")
    with pytest.raises(ValueError, match="Binary"):
        stress.read_raw(tmp_path / "text.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(ValueError):
        stress.read_raw(tmp_path / "empty.raw")


def test_missing_net_fails(tmp_path):
    devices, names, values = make_run(tmp_path, np.full(5, 1.1), np.full(5, 1.0))
    keep = [index for index, name in enumerate(names) if name != "xdut.nb"]
    with pytest.raises(ValueError, match="xdut.nb"):
        stress.margins(devices, [names[index] for index in keep], values[:, keep])


def bench_runs(vb_mean, vb_frozen, vcc_mean=2.3, vcc_frozen=2.3, va_mean=1.9, va_frozen=1.9,
               vb_stopped=1.0, vcc_stopped=2.3, va_stopped=1.9):
    """The bench's three runs (mean, frozen, stopped while running), in the order of stress.RUNS."""
    # X2's HBT sees Vce = vcc - b; a is only X1's HBT base, so it can peak without stress
    names = ["time", "vcc", "a", "b", "xdut.mid", "xdut.nb"]
    runs = []
    for label, vb, vcc, va in (("mean", vb_mean, vcc_mean, va_mean), ("frozen", vb_frozen, vcc_frozen, va_frozen),
                               ("stopped", vb_stopped, vcc_stopped, va_stopped)):
        values = np.column_stack([np.linspace(0, 1e-9, 5), np.full(5, vcc), np.broadcast_to(va, 5), np.broadcast_to(vb, 5),
                                  np.full(5, 1.1), np.full(5, 0.6)])
        runs.append((label, names, values))
    subcircuits, top = stress.parse_netlist(NETLIST)
    return stress.flatten(subcircuits, top), runs


@pytest.mark.parametrize("worse", ["mean", "frozen"])
def test_worst_margin_from_either_run(worse):
    # the worse run has b down to 0.6 V (Vce 1.7 V), the other down to 0.9 V (Vce 1.4 V)
    low, mild = np.array([1.0, 0.6, 1.0, 1.0, 1.0]), np.array([1.0, 0.9, 1.0, 1.0, 1.0])
    devices, runs = bench_runs(*((low, mild) if worse == "mean" else (mild, low)))
    results, worst, highest = stress.judge_runs(devices, runs, ["a", "b"])
    assert worst[0] == worse
    assert worst[1][1:3] == ("xdut.x2.xqa", "Vce")
    assert worst[1][0] == pytest.approx(1.6 - 1.7)
    # the stopped run keeps b at 1.0 V (Vce 1.3 V), so its worst is X1's nmos at 1.1 V of Vds
    assert [result[1][0] for result in results] == pytest.approx(
        [-0.1, 0.2, 0.22] if worse == "mean" else [0.2, -0.1, 0.22])


@pytest.mark.parametrize("higher", ["mean", "frozen"])
def test_highest_pin_from_either_run(higher):
    # pin b peaks at 2.05 V in one run and 1.95 V in the other; pin a stays at 1.9 V
    high, low = np.array([1.0, 2.05, 1.0, 1.0, 1.0]), np.array([1.0, 1.95, 1.0, 1.0, 1.0])
    devices, runs = bench_runs(*((high, low) if higher == "mean" else (low, high)))
    results, worst, highest = stress.judge_runs(devices, runs, ["a", "b"])
    assert highest[0] == higher
    assert highest[2] == pytest.approx(2.05)
    assert sorted(result[2] for result in results) == pytest.approx([1.9, 1.95, 2.05])


def test_margin_and_pin_from_different_runs():
    # the frozen run holds the worst margin (vcc higher), the mean run the highest pin (a)
    devices, runs = bench_runs(np.full(5, 1.2), np.full(5, 1.0), vcc_mean=2.3, vcc_frozen=2.7, va_mean=2.0)
    results, worst, highest = stress.judge_runs(devices, runs, ["a", "b"])
    assert (worst[0], highest[0]) == ("frozen", "mean")
    assert worst[1][0] == pytest.approx(1.6 - 1.7)
    assert highest[2] == pytest.approx(2.0)


def test_missing_pin_fails():
    devices, runs = bench_runs(np.full(5, 1.0), np.full(5, 1.0))
    with pytest.raises(ValueError, match="out0p"):
        stress.judge_runs(devices, runs, ["b", "out0p"])
    with pytest.raises(ValueError, match="no runs"):
        stress.judge_runs(devices, [], ["b"])


# One HBT of each signal-path group, for the forward Vbc that main prints
SIGNAL_PATH = """\
XQgm xn inp e vss npn13G2 Nx=1
XQquad h0p s0 xn vss npn13G2 Nx=1
XQreset vcc r0 h0p vss npn13G2 Nx=1
XQout col h0p o vss npn13G2 Nx=1
"""
SIGNAL_NETS = {"inp": 1.3, "xdut.xn": 1.2, "xdut.e": 0.5, "xdut.h0p": 1.6, "xdut.r0": 2.5, "xdut.col": 1.9, "xdut.o": 0.8}


def run_folder(tmp_path, vb_mean, vb_frozen, quad_vbc=(0.3, 0.3, 0.3), **levels):
    """The three runs of the stress bench; the quad's base sits quad_vbc over its collector in each."""
    netlist = NETLIST.replace(".subckt top a b vcc vss\n", ".subckt top a b inp vcc vss\n" + SIGNAL_PATH)
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "run.sp").write_text(netlist.replace("Xdut a b vcc 0 top", "Xdut a b inp vcc 0 top"))
    devices, runs = bench_runs(vb_mean, vb_frozen, **levels)
    for (label, names, values), (_, raw), vbc in zip(runs, stress.RUNS, quad_vbc):
        path_levels = dict(SIGNAL_NETS, **{"xdut.s0": SIGNAL_NETS["xdut.h0p"] + vbc})
        columns = [np.full(values.shape[0], level) for level in path_levels.values()]
        write_raw(tmp_path / raw, names + list(path_levels), np.column_stack([values] + columns))
    return tmp_path


def test_main_prints_worst_over_every_run(tmp_path, capsys):
    # frozen: b dips to 0.8 V (Vce 1.5 V); mean: pin a rises to 1.95 V
    folder = run_folder(tmp_path, np.full(5, 1.0), np.array([1.0, 0.8, 1.0, 1.0, 1.0]),
                        va_mean=np.array([1.9, 1.9, 1.95, 1.9, 1.9]))
    stress.main(folder, ["a", "b"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[-4:-2] == ["stress_margin_v = 0.1000", "output_peak_v = 1.9500"]
    assert "worst xdut.x2.xqa Vce = 1.500 V with the clocks frozen" in lines[0]


@pytest.mark.parametrize("quad_vbc", [(0.45, 0.35, 0.3), (0.35, 0.45, 0.3), (0.3, 0.35, 0.45)])
def test_main_prints_forward_vbc_over_every_run(tmp_path, capsys, quad_vbc):
    # the reset follower sits 0.2 V forward (r0 2.5 V, vcc 2.3 V) in every run, under the quad
    folder = run_folder(tmp_path, np.full(5, 1.0), np.full(5, 1.0), quad_vbc=quad_vbc)
    stress.main(folder, ["a", "b"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "vbc_forward_v = 0.4500"
    assert "highest in the quad (xdut.xqquad)" in lines[-2]
    assert "reset_follower 0.200" in lines[-2]


def test_main_takes_the_stop_while_running(tmp_path, capsys):
    # stopped: b dips to 0.75 V (Vce 1.55 V) and pin a rises to 1.97 V; frozen: b at 0.8 V (Vce 1.5 V)
    folder = run_folder(tmp_path, np.full(5, 1.0), np.array([1.0, 0.8, 1.0, 1.0, 1.0]),
                        vb_stopped=np.array([1.0, 1.0, 0.75, 1.0, 1.0]),
                        va_stopped=np.array([1.9, 1.97, 1.9, 1.9, 1.9]))
    stress.main(folder, ["a", "b"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[-4:-2] == ["stress_margin_v = 0.0500", "output_peak_v = 1.9700"]
    assert "worst xdut.x2.xqa Vce = 1.550 V with the clocks stopped while running" in lines[0]


@pytest.mark.parametrize("raw", [raw for _, raw in stress.RUNS])
def test_main_fails_on_a_missing_or_garbled_run(tmp_path, raw):
    folder = run_folder(tmp_path, np.full(5, 1.0), np.full(5, 1.0))
    (folder / raw).unlink()
    with pytest.raises(ValueError, match="no raw file"):
        stress.main(folder, ["a", "b"])
    other = [name for _, name in stress.RUNS if name != raw][0]
    blob = (folder / other).read_bytes()
    for cut in (8, 12):
        (folder / raw).write_bytes(blob[:-cut])
        with pytest.raises(ValueError, match="truncated"):
            stress.main(folder, ["a", "b"])


# Restart deck and the four stopped states

PINS = [f"out{channel}{side}" for channel in range(4) for side in "pn"]
LINES = [f"xdut.r{channel}" for channel in range(4)]


def restart_raw(path, peaks):
    """A restart record whose pins rest at 1.0 V and each peak once at the given level."""
    names = ["time"] + PINS + LINES
    time = np.linspace(0, 1e-9, 6)
    columns = [time]
    for index, name in enumerate(PINS + LINES):
        wave = np.full(6, 1.0 if name in PINS else 2.5)
        wave[1 + index % 5] = peaks.get(name, wave[0])
        columns.append(wave)
    write_raw(path, names, np.column_stack(columns))


@pytest.mark.parametrize("high, low", [("out3n", "out0p"), ("out0p", "out3n")])
def test_restart_prints_the_highest_pin(tmp_path, capsys, high, low):
    restart_raw(tmp_path / "restart.raw", {high: 1.31, low: 1.27, "xdut.r2": 2.95})
    stress.restart_main(tmp_path, PINS, LINES)
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "output_peak_v = 1.3100"
    assert "xdut.r2 2.950" in lines[0] and "xdut.r0 2.500" in lines[0]


def test_restart_fails_on_a_missing_pin_or_record(tmp_path):
    with pytest.raises(ValueError, match="no raw file"):
        stress.restart_main(tmp_path, PINS, LINES)
    restart_raw(tmp_path / "restart.raw", {})
    with pytest.raises(ValueError, match="out9p"):
        stress.restart_main(tmp_path, PINS + ["out9p"], LINES)
    blob = (tmp_path / "restart.raw").read_bytes()
    (tmp_path / "restart.raw").write_bytes(blob[:-12])
    with pytest.raises(ValueError, match="truncated"):
        stress.restart_main(tmp_path, PINS, LINES)


@pytest.mark.parametrize("worst", range(4))
def test_states_take_the_worst_stopped_state(tmp_path, capsys, worst):
    # each state dips b to its own level; the worst state dips it to 0.75 V (Vce 1.55 V)
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "run.sp").write_text(NETLIST.replace(".subckt top a b vcc vss\n", ".subckt top a b inp vcc vss\n"
                                                     + SIGNAL_PATH).replace("Xdut a b vcc 0 top", "Xdut a b inp vcc 0 top"))
    names, _ = bench_runs(np.full(5, 1.0), np.full(5, 1.0))[1][0][1:]
    for index, (_, raw) in enumerate(stress.STOP_STATES):
        dip = 0.75 if index == worst else 0.9 - 0.02 * index
        values = np.column_stack([np.linspace(0, 1e-9, 5), np.full(5, 2.3), np.full(5, 1.9),
                                  np.array([1.0, dip, 1.0, 1.0, 1.0]), np.full(5, 1.1), np.full(5, 0.6)]
                                 + [np.full(5, level) for level in SIGNAL_NETS.values()] + [np.full(5, 1.9)])
        write_raw(tmp_path / raw, names + list(SIGNAL_NETS) + ["xdut.s0"], values)
    stress.main(tmp_path, ["a", "b"], stress.STOP_STATES)
    lines = capsys.readouterr().out.splitlines()
    assert "stress_margin_v = 0.0500" in lines
    assert f"with the {stress.STOP_STATES[worst][0]}" in lines[0]


def test_supply_sweep_has_no_time_vector(tmp_path, capsys):
    # a DC sweep's raw file starts with the swept source, not time; b dips to 0.7 V (Vce 1.6 V) at one point
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "run.sp").write_text(NETLIST.replace(".subckt top a b vcc vss\n", ".subckt top a b inp vcc vss\n"
                                                     + SIGNAL_PATH).replace("Xdut a b vcc 0 top", "Xdut a b inp vcc 0 top"))
    names = ["v(v-sweep)", "vcc", "a", "b", "xdut.mid", "xdut.nb"] + list(SIGNAL_NETS) + ["xdut.s0"]
    values = np.column_stack([np.linspace(0.5, 2.3, 5), np.full(5, 2.3), np.full(5, 1.9),
                              np.array([1.0, 1.0, 0.7, 1.0, 1.0]), np.full(5, 1.1), np.full(5, 0.6)]
                             + [np.full(5, level) for level in SIGNAL_NETS.values()] + [np.full(5, 1.9)])
    write_raw(tmp_path / "sweep.raw", names, values)
    stress.main(tmp_path, ["a", "b"], stress.SUPPLY_SWEEP)
    lines = capsys.readouterr().out.splitlines()
    assert "stress_margin_v = 0.0000" in lines
    assert "with the supply swept from 0.5 V" in lines[0]
    (tmp_path / "sweep.raw").unlink()
    with pytest.raises(ValueError, match="no raw file"):
        stress.main(tmp_path, ["a", "b"], stress.SUPPLY_SWEEP)
