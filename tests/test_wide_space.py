"""Tests of the space check beside wide metal lines on small drawn cells with known answers."""

from pathlib import Path

import pytest

from disquad import wide_space
from test_em import draw

ROOT = Path(__file__).resolve().parent.parent


def two_lines(tmp_path, layer, width_a, width_b, space, run=5.0, name="cell"):
    """Line A along x from y=0 up, line B above it `space` away, both `run` long."""
    return draw(tmp_path, [(layer, 0, 0, run, width_a), (layer, 0, width_a + space, run, width_a + space + width_b)],
                name=name)


def test_two_wide_lines_too_close(tmp_path):
    gds = two_lines(tmp_path, "Metal3", 0.88, 0.88, 0.22)
    misses = wide_space.check(gds, "cell")
    assert [(m.rule, round(m.space_um, 3)) for m in misses] == [("M3.e", 0.22)]
    assert misses[0].x == pytest.approx(2.5) and misses[0].y == pytest.approx(0.99)


def test_two_wide_lines_at_the_rule(tmp_path):
    assert wide_space.check(two_lines(tmp_path, "Metal3", 0.88, 0.88, 0.24), "cell") == []


@pytest.mark.parametrize("below, above", [(0.88, 0.30), (0.30, 0.88)])
def test_narrow_line_beside_a_wide_one_in_either_order(tmp_path, below, above):
    misses = wide_space.check(two_lines(tmp_path, "Metal2", below, above, 0.23), "cell")
    assert [(m.rule, round(m.space_um, 3)) for m in misses] == [("M2.e", 0.23)]


@pytest.mark.parametrize("width, caught", [(0.39, False), (0.40, True)])
def test_a_line_of_the_rule_width_is_not_wide(tmp_path, width, caught):
    misses = wide_space.check(two_lines(tmp_path, "Metal4", width, width, 0.22), "cell")
    assert bool(misses) == caught


@pytest.mark.parametrize("run, caught", [(1.0, False), (1.2, True)])
def test_parallel_run_over_one_micron(tmp_path, run, caught):
    misses = wide_space.check(two_lines(tmp_path, "Metal5", 0.88, 0.88, 0.22, run=run), "cell")
    assert bool(misses) == caught


@pytest.mark.parametrize("space, caught", [(0.21, True), (0.22, False)])
def test_metal1_has_its_own_width_and_space(tmp_path, space, caught):
    # 0.35 um is wide on Metal1 (over 0.30) but not on Metal2 (0.39), and Metal1 needs 0.22 um, not 0.24
    misses = wide_space.check(two_lines(tmp_path, "Metal1", 0.35, 0.35, space), "cell")
    assert [m.rule for m in misses] == (["M1.e"] if caught else [])
    assert wide_space.check(two_lines(tmp_path, "Metal2", 0.35, 0.35, 0.21, name="m2"), "m2") == []


def test_subcell_lines_count_where_placed(tmp_path):
    gds = draw(tmp_path, [("Metal3", 0, 0, 5, 0.88)], child_shapes=[("Metal3", 0, 0, 5, 0.88)], child_at=(0, 1.1))
    misses = wide_space.check(gds, "cell")
    assert [(m.rule, round(m.space_um, 3), round(m.y, 3)) for m in misses] == [("M3.e", 0.22, 0.99)]


def test_command_fails_on_a_miss_and_passes_without(tmp_path, capsys):
    assert wide_space.main([str(two_lines(tmp_path, "Metal3", 0.88, 0.88, 0.22)), "cell"]) == 1
    assert "M3.e space 0.220 um at (2.500, 0.990)" in capsys.readouterr().out
    assert wide_space.main([str(two_lines(tmp_path, "Metal3", 0.88, 0.88, 0.30, name="ok")), "ok"]) == 0


# Input that cannot be judged

def test_missing_gds_fails(tmp_path, capsys):
    with pytest.raises(ValueError, match="missing"):
        wide_space.check(tmp_path / "cell.gds", "cell")
    assert wide_space.main([str(tmp_path / "cell.gds"), "cell"]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_unreadable_gds_fails(tmp_path):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"not a stream file")
    with pytest.raises(ValueError, match="unreadable"):
        wide_space.check(gds, "cell")


def test_other_cell_name_fails(tmp_path):
    with pytest.raises(ValueError, match="has no cell"):
        wide_space.check(two_lines(tmp_path, "Metal3", 0.88, 0.88, 0.30), "core")


def test_rules_are_the_kits():
    table = wide_space.rules()
    assert (table["Metal1"].wide, table["Metal1"].space, table["Metal1"].run) == (0.30, 0.22, 1.0)
    assert [(table[f"Metal{n}"].name, table[f"Metal{n}"].space) for n in range(2, 6)] == \
        [("M2.e", 0.24), ("M3.e", 0.24), ("M4.e", 0.24), ("M5.e", 0.24)]


@pytest.mark.parametrize("content", [None, "{not json", '{"drc_rules": {"Mn_e": 0.24}}', '{"drc_rules": {"M1_e": "x"}}'])
def test_missing_or_garbled_kit_rules_fail(tmp_path, content):
    if content is not None:
        path = tmp_path / wide_space.KIT_RULES
        path.parent.mkdir(parents=True)
        path.write_text(content)
    gds = two_lines(tmp_path, "Metal3", 0.88, 0.88, 0.30)
    with pytest.raises(ValueError, match="no wide-line rules"):
        wide_space.check(gds, "cell", pdk_root=tmp_path)


def test_cell_without_metal_fails(tmp_path):
    with pytest.raises(ValueError, match="no Metal1 to Metal5"):
        wide_space.check(draw(tmp_path, [("TopMetal1", 0, 0, 5, 2)]), "cell")


# Built cells

@pytest.mark.parametrize("cell", ["core", "output_buffer"])
def test_built_cell_passes(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing, run make layout first")
    misses = wide_space.check(gds, cell)
    assert not misses, "\n".join(f"{m.rule} space {m.space_um:.3f} um at ({m.x:.3f}, {m.y:.3f})" for m in misses)
