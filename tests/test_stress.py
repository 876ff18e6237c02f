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
