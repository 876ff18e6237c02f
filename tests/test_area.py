"""Tests of the device outlines, the device area of a netlist and the area estimate."""

from pathlib import Path

import pytest

from disquad import area
from disquad.area import AreaError

CASES = Path(__file__).parent / "cases"

# two Nx=1 HBTs, a 10 x 5 um MIM, a 1 x 2 um rppd, three sinks and two Nx=2 HBTs in subcircuits
KNOWN_AREA = 2 * 6.7 * 7.11 + 11.2 * 6.2 + 1.4 * 3.22 + 3 * 2.06 * 5.36 + 2 * 8.55 * 7.11

# netlist name and outline parameters of each kit PCell in the drawn cells
PCELLS = {"npn13G2": "npn13g2", "cmim": "cap_cmim", "rppd": "rppd", "nmos": "sg13_lv_nmos"}


def known():
    return area.read_subckts(CASES / "area_block.sp")


# Outlines against the drawn PCells

def drawn_pcells():
    import klayout.db as db

    found = []
    for path in area.LAYOUTS.values():
        assert path.is_file(), f"{path} is missing, run make layout first"
        layout = db.Layout()
        layout.read(str(path))
        for cell in layout.each_cell():
            name = cell.name.split("$")[0]
            if cell.is_proxy() and name in PCELLS:
                parameters = {key.lower(): str(value) for key, value in cell.pcell_parameters_by_name().items()}
                box = cell.dbbox()
                found.append((PCELLS[name], parameters, (box.width(), box.height())))
    return found


def test_outlines_match_every_drawn_pcell():
    pcells = drawn_pcells()
    assert {cell for cell, _, _ in pcells} == set(PCELLS.values())
    assert len(pcells) >= 9
    for cell, parameters, drawn in pcells:
        outline = area.device_outline(cell, parameters, cell)
        assert outline == pytest.approx(drawn, abs=0.005), (cell, parameters)


# Device area of a netlist

def test_known_netlist_gives_known_area():
    assert area.device_area(known(), "block") == pytest.approx(KNOWN_AREA, rel=1e-9)


def test_counts_follow_multipliers_and_subcircuits():
    kinds = area.device_areas(known(), "block")
    assert {cell: count for cell, (_, count) in kinds.items()} == {
        "npn13g2": 4, "cap_cmim": 1, "rppd": 1, "sg13_lv_nmos": 3}
    assert kinds["cap_cmim"][0] == pytest.approx(11.2 * 6.2)


@pytest.mark.parametrize("line, message", [
    ("XQ3 a b c vss npn13G2 Nx=3", "no outline for npn13G2 Nx=3"),
    ("XM2 a b vss vss sg13_lv_nmos w=5u l=0.5u ng=1", "no outline for sg13_lv_nmos"),
    ("XC2 a vss cap_cmim w=4x l=4u", "is not a length"),
    ("XR2 a b vss rppd w=1u", "l is not given"),
    ("XD1 a b dantenna", "neither a kit device"),
    ("C1 a vss 10f", "only kit devices and subcircuits"),
])
def test_unknown_or_garbled_device_fails(tmp_path, line, message):
    text = (CASES / "area_block.sp").read_text().replace(".ends block", f"{line}\n.ends block")
    (tmp_path / "block.sp").write_text(text)
    with pytest.raises(AreaError, match=message):
        area.device_area(area.read_subckts(tmp_path / "block.sp"), "block")


def test_missing_subcircuit_fails():
    with pytest.raises(AreaError, match="subcircuit other is not defined"):
        area.device_area(known(), "other")


def test_missing_include_fails(tmp_path):
    (tmp_path / "top.sp").write_text(".include missing.sp\n")
    with pytest.raises(AreaError, match="missing.sp is missing"):
        area.read_subckts(tmp_path / "top.sp")


# Estimate

SIZES = {"core": (160.0, 80.0), "output_buffer": (40.0, 30.0)}


def test_estimate_divides_by_the_core_packing():
    result = area.estimate(SIZES)
    areas = result["device_area"]
    assert result["packing"] == pytest.approx(areas["core"] / (160.0 * 80.0))
    rows = {block: (width, height) for block, _, _, width, height in result["rows"]}
    assert rows["clock buffer"][0] * rows["clock buffer"][1] == pytest.approx(areas["clock_buffer"] / result["packing"])
    assert rows["bias mirror"] == pytest.approx((160.0, areas["bias_mirror"] / result["packing"] / 160.0))
    assert result["width"] == pytest.approx(160.0 + 2 * (80.0 + area.CHANNEL))
    assert result["height"] == pytest.approx(rows["clock buffer"][1] + 80.0 + rows["bias mirror"][1]
                                              + 2 * area.CHANNEL)


def test_doubling_the_core_doubles_the_estimates():
    small = area.estimate(SIZES)
    large = area.estimate({**SIZES, "core": (320.0, 80.0)})
    assert large["packing"] == pytest.approx(small["packing"] / 2)
    assert large["arrays"]["bias_mirror"] > small["arrays"]["bias_mirror"]
    estimated = {row[0]: row[3] * row[4] for row in small["rows"]}
    doubled = {row[0]: row[3] * row[4] for row in large["rows"]}
    assert doubled["clock buffer"] == pytest.approx(2 * estimated["clock buffer"])
    assert doubled["core"] == pytest.approx(2 * estimated["core"])


def test_drawn_and_estimated_are_marked():
    kinds = {row[0]: row[1] for row in area.estimate(SIZES)["rows"]}
    assert kinds == {"core": "drawn", "output follower": "drawn", "clock buffer": "estimated",
                     "bias mirror": "estimated"}


def test_missing_layout_fails(tmp_path):
    with pytest.raises(AreaError, match="run make layout first"):
        area.drawn_size("core", tmp_path / "core.gds")
