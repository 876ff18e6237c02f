import json
from pathlib import Path

import klayout.db as db
import pytest

from disquad import em

ROOT = Path(__file__).resolve().parent.parent


def draw(folder, shapes, child_shapes=(), child_at=(0, 0), name="cell"):
    """GDS with boxes (layer, x1, y1, x2, y2) in um in the top cell and in one placed subcell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, *box in shapes:
        top.shapes(layout.layer(*em.GDS_LAYERS[layer])).insert(db.DBox(*box))
    if child_shapes:
        child = layout.create_cell(name + "_part")
        for layer, *box in child_shapes:
            child.shapes(layout.layer(*em.GDS_LAYERS[layer])).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*child_at))))
    gds = folder / f"{name}.gds"
    layout.write(str(gds))
    return gds


def record(layer, kind, box, current, path="feed", net="vcc", along=None):
    entry = {"path": path, "net": net, "current_ma": current, "layer": layer, "kind": kind, "box": list(box)}
    if along:
        entry["along"] = along
    return entry


def write_table(gds, records, paths=None, cell="cell"):
    if paths is None:
        paths = {entry["path"]: {"net": entry["net"], "current_ma": entry["current_ma"]} for entry in records}
    table = {"cell": cell, "gds": gds.name, "paths": paths, "records": records}
    gds.with_suffix(".em.json").write_text(json.dumps(table))


def one_row(tmp_path, shapes, entry, **draw_options):
    gds = draw(tmp_path, shapes, **draw_options)
    write_table(gds, [entry])
    rows = em.check(gds)
    assert len(rows) == 1
    return rows[0]


def cut_array(layer, size, count, pitch, pad):
    """count cuts in a row from (0, 0), and the pad box that holds them."""
    cuts = [(layer, i * pitch, 0, i * pitch + size, size) for i in range(count)]
    return cuts, (-pad, -pad, (count - 1) * pitch + size + pad, size + pad)


# Metal lines

@pytest.mark.parametrize("current, ok", [(0.5, True), (0.51, False)])
def test_half_micron_metal1(tmp_path, current, ok):
    row = one_row(tmp_path, [("Metal1", 0, 0, 10, 0.5)], record("Metal1", "line", (0, 0, 10, 0.5), current, along="x"))
    assert row.width_um == pytest.approx(0.5)
    assert row.allowed_ma == pytest.approx(0.5)
    assert row.margin == pytest.approx(0.5 / current)
    assert row.ok is ok


@pytest.mark.parametrize("current, ok", [(2.0, True), (2.1, False)])
def test_one_micron_metal2_along_y(tmp_path, current, ok):
    row = one_row(tmp_path, [("Metal2", 0, 0, 1, 20)], record("Metal2", "line", (0, 0, 1, 20), current, along="y"))
    assert row.width_um == pytest.approx(1.0)
    assert row.allowed_ma == pytest.approx(2.0)
    assert row.ok is ok


@pytest.mark.parametrize("current, ok", [(0.36, True), (0.37, False)])
def test_narrow_metal1_takes_its_fixed_figure(tmp_path, current, ok):
    row = one_row(tmp_path, [("Metal1", 0, 0, 0.2, 5)], record("Metal1", "line", (0, 0, 0.2, 5), current, along="y"))
    assert row.width_um == pytest.approx(0.2)
    assert row.allowed_ma == pytest.approx(0.36)
    assert row.ok is ok


def test_metal1_under_minimum_width_has_no_rating(tmp_path):
    row = one_row(tmp_path, [("Metal1", 0, 0, 0.12, 5)], record("Metal1", "line", (0, 0, 0.12, 5), 0.1, along="y"))
    assert not row.ok
    assert "no rating" in row.failure


def test_strap_narrower_than_its_box_fails(tmp_path):
    row = one_row(tmp_path, [("Metal1", 0, 0, 10, 0.4)], record("Metal1", "line", (0, 0, 10, 0.5), 0.1, along="x"))
    assert not row.ok
    assert "1.0000 um2" in row.failure
    assert "not drawn" in row.failure


def test_strap_on_another_layer_fails(tmp_path):
    row = one_row(tmp_path, [("Metal2", 0, 0, 10, 0.5)], record("Metal1", "line", (0, 0, 10, 0.5), 0.1, along="x"))
    assert not row.ok
    assert "5.0000 um2" in row.failure


def test_strap_of_two_abutting_boxes_is_covered(tmp_path):
    shapes = [("Metal3", 0, 0, 4, 1), ("Metal3", 4, 0, 10, 1)]
    row = one_row(tmp_path, shapes, record("Metal3", "line", (0, 0, 10, 1), 2.0, along="x"))
    assert row.ok
    assert row.width_um == pytest.approx(1.0)


def test_subcell_shapes_count_where_placed(tmp_path):
    placed = dict(child_shapes=[("Metal2", 0, 0, 10, 1)], child_at=(5, 7))
    row = one_row(tmp_path, [], record("Metal2", "line", (5, 7, 15, 8), 2.0, along="x"), **placed)
    assert row.ok
    assert row.allowed_ma == pytest.approx(2.0)

    # the same record at the subcell's own origin is not drawn
    row = one_row(tmp_path, [], record("Metal2", "line", (0, 0, 10, 1), 2.0, along="x"), **placed)
    assert not row.ok
    assert "not drawn" in row.failure


def test_subcell_cuts_count(tmp_path):
    cuts, pad = cut_array("Via1", 0.19, 3, 0.41, 0.1)
    row = one_row(tmp_path, [], record("Via1", "cut", pad, 1.2), child_shapes=cuts)
    assert row.cuts == 3
    assert row.ok


# Cuts

@pytest.mark.parametrize("current, ok", [(0.8, True), (0.81, False)])
def test_two_via1_cuts(tmp_path, current, ok):
    # a third cut straddles the pad's top edge and a fourth lies outside, neither counts
    cuts, pad = cut_array("Via1", 0.19, 2, 0.41, 0.1)
    cuts += [("Via1", 0, 0.25, 0.19, 0.44), ("Via1", 3, 0, 3.19, 0.19)]
    row = one_row(tmp_path, cuts, record("Via1", "cut", pad, current))
    assert row.cuts == 2
    assert row.allowed_ma == pytest.approx(0.8)
    assert row.ok is ok


def test_cut_drawn_twice_counts_once(tmp_path):
    cuts, pad = cut_array("Via2", 0.19, 2, 0.41, 0.1)
    row = one_row(tmp_path, cuts + cuts[:1], record("Via2", "cut", pad, 0.8))
    assert row.cuts == 2


@pytest.mark.parametrize("current, ok", [(0.9, True), (0.95, False)])
def test_contacts(tmp_path, current, ok):
    cuts, pad = cut_array("Cont", 0.16, 3, 0.34, 0.07)
    row = one_row(tmp_path, cuts, record("Cont", "cut", pad, current))
    assert row.cuts == 3
    assert row.allowed_ma == pytest.approx(0.9)
    assert row.ok is ok


@pytest.mark.parametrize("current, ok", [(1.4, True), (1.5, False)])
def test_top_via1(tmp_path, current, ok):
    cuts, pad = cut_array("TopVia1", 0.42, 1, 0.84, 0.1)
    row = one_row(tmp_path, cuts, record("TopVia1", "cut", pad, current))
    assert row.cuts == 1
    assert row.allowed_ma == pytest.approx(1.4)
    assert row.ok is ok


def test_pad_with_no_cuts_fails(tmp_path):
    row = one_row(tmp_path, [("Metal1", 0, 0, 1, 1)], record("Via1", "cut", (0, 0, 1, 1), 0.1))
    assert not row.ok
    assert "no Via1 cut" in row.failure


# Worst margin

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_margin_in_either_order(tmp_path, order, capsys):
    # margin 1.25 on the Metal1 strap, 2.0 on the Metal2 one
    shapes = [("Metal1", 0, 0, 10, 0.5), ("Metal2", 0, 5, 10, 6)]
    entries = [record("Metal1", "line", (0, 0, 10, 0.5), 0.4, path="bias", along="x"),
               record("Metal2", "line", (0, 5, 10, 6), 1.0, path="feed", along="x")]
    gds = draw(tmp_path, shapes)
    write_table(gds, [entries[index] for index in order])
    rows = em.check(gds)
    assert all(row.ok for row in rows)
    assert em.worst(rows).path == "bias"
    assert em.worst(rows).margin == pytest.approx(1.25)

    assert em.main([str(gds)]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[-2].split()[:3] == ["bias", "vcc", "Metal1"]
    assert lines[-3].split()[:3] == ["feed", "vcc", "Metal2"]
    assert "worst margin 1.25 (bias Metal1), pass" in lines[-1]


def test_failed_row_is_listed_last_and_fails_the_command(tmp_path, capsys):
    shapes = [("Metal1", 0, 0, 10, 0.5), ("Metal2", 0, 5, 10, 6)]
    entries = [record("Metal1", "line", (0, 0, 10, 0.6), 0.1, path="bias", along="x"),
               record("Metal2", "line", (0, 5, 10, 6), 1.0, path="feed", along="x")]
    gds = draw(tmp_path, shapes)
    write_table(gds, entries)
    assert em.main([str(gds)]) == 1
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[-2].startswith("bias") and "FAIL" in lines[-2]
    assert lines[-1].endswith("FAIL, 1 of 2 rows fail")


# Input that cannot be judged

def plain_cell(tmp_path):
    gds = draw(tmp_path, [("Metal1", 0, 0, 10, 0.5)])
    return gds, record("Metal1", "line", (0, 0, 10, 0.5), 0.2, along="x")


def test_missing_gds_fails(tmp_path, capsys):
    gds, entry = plain_cell(tmp_path)
    write_table(gds, [entry])
    gds.unlink()
    with pytest.raises(em.EMError, match="cell.gds: missing"):
        em.check(gds)
    assert em.main([str(gds)]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_unreadable_gds_fails(tmp_path):
    gds, entry = plain_cell(tmp_path)
    write_table(gds, [entry])
    gds.write_bytes(b"not a stream file")
    with pytest.raises(em.EMError, match="unreadable"):
        em.check(gds)


def test_missing_table_fails(tmp_path, capsys):
    gds, _ = plain_cell(tmp_path)
    with pytest.raises(em.EMError, match=r"cell\.em\.json: missing"):
        em.check(gds)
    assert em.main([str(gds)]) == 1


def test_garbled_table_fails(tmp_path):
    gds, entry = plain_cell(tmp_path)
    write_table(gds, [entry])
    table = gds.with_suffix(".em.json")
    table.write_text(table.read_text()[:-20])
    with pytest.raises(em.EMError, match="unreadable"):
        em.check(gds)


def test_table_of_wrong_shape_fails(tmp_path):
    gds, entry = plain_cell(tmp_path)
    gds.with_suffix(".em.json").write_text(json.dumps({"cell": "cell", "paths": {}, "records": {"a": entry}}))
    with pytest.raises(em.EMError, match="not a list of records"):
        em.check(gds)


def test_empty_records_fail(tmp_path, capsys):
    gds, _ = plain_cell(tmp_path)
    write_table(gds, [], paths={})
    with pytest.raises(em.EMError, match="no records"):
        em.check(gds)
    assert em.main([str(gds)]) == 1
    assert "no records" in capsys.readouterr().out


def test_table_of_another_cell_fails(tmp_path):
    gds, entry = plain_cell(tmp_path)
    write_table(gds, [entry], cell="other")
    with pytest.raises(em.EMError, match="has no cell 'other'"):
        em.check(gds)


def test_explicit_table_path(tmp_path):
    gds, entry = plain_cell(tmp_path)
    write_table(gds, [entry])
    moved = tmp_path / "elsewhere.json"
    gds.with_suffix(".em.json").rename(moved)
    assert em.check(gds, moved)[0].ok


def test_empty_gds_fails(tmp_path):
    gds = tmp_path / "cell.gds"
    db.Layout().write(str(gds))
    write_table(gds, [record("Metal1", "line", (0, 0, 10, 0.5), 0.2, along="x")])
    with pytest.raises(em.EMError, match="has no cell 'cell'"):
        em.check(gds)


def test_cell_named_by_the_table_is_checked_and_a_wrapper_is_not(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("cell")
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 10, 0.3))
    wrapper = layout.create_cell("cell_nofill")
    wrapper.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    wrapper.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0.3, 10, 0.5))
    gds = tmp_path / "cell.gds"
    layout.write(str(gds))
    write_table(gds, [record("Metal1", "line", (0, 0, 10, 0.5), 0.2, along="x")])
    (row,) = em.check(gds)
    assert not row.ok and "not drawn" in row.failure


@pytest.mark.parametrize("change, message", [
    ({"layer": "Metal9"}, "unknown layer Metal9"),
    ({"layer": "Via1"}, "unknown layer Via1 for a line"),
    ({"kind": "wire"}, "unknown kind wire"),
    ({"current_ma": -0.2}, "not a finite positive number"),
    ({"current_ma": 0}, "not a finite positive number"),
    ({"current_ma": float("nan")}, "not a finite positive number"),
    ({"current_ma": float("inf")}, "not a finite positive number"),
    ({"current_ma": None}, "not a number"),
    ({"current_ma": "0.2"}, "not a number"),
    ({"box": [0, 0, 10, 0]}, "has no area"),
    ({"box": [0, 0, 10]}, "is not"),
    ({"along": None}, "neither"),
])
def test_bad_record_fails(tmp_path, change, message):
    gds, entry = plain_cell(tmp_path)
    paths = {"feed": {"net": "vcc", "current_ma": change.get("current_ma", 0.2)}}
    entry.update(change)
    if entry["along"] is None:
        del entry["along"]
    write_table(gds, [entry], paths=paths)
    rows = em.check(gds)
    assert len(rows) == 1
    assert not rows[0].ok
    assert message in rows[0].failure


def test_nan_current_in_the_file_fails(tmp_path):
    gds, _ = plain_cell(tmp_path)
    line = '{"path": "feed", "net": "vcc", "current_ma": NaN, "layer": "Metal1", "kind": "line", ' \
           '"box": [0, 0, 10, 0.5], "along": "x"}'
    gds.with_suffix(".em.json").write_text(
        '{"cell": "cell", "paths": {"feed": {"net": "vcc", "current_ma": NaN}}, "records": [' + line + ']}')
    rows = em.check(gds)
    assert not rows[0].ok
    assert "not a finite positive number" in rows[0].failure


def test_path_missing_from_paths_fails(tmp_path):
    gds, entry = plain_cell(tmp_path)
    write_table(gds, [entry], paths={"other": {"net": "vcc", "current_ma": 0.2}})
    rows = em.check(gds)
    assert [row.ok for row in rows] == [False, False]
    assert "not among the table's paths" in rows[0].failure
    assert rows[1].path == "other" and "no records" in rows[1].failure


def test_record_disagreeing_with_its_path_fails(tmp_path):
    gds, entry = plain_cell(tmp_path)
    write_table(gds, [entry], paths={"feed": {"net": "vcc", "current_ma": 0.4}})
    rows = em.check(gds)
    assert not rows[0].ok
    assert "disagrees" in rows[0].failure


# Built cells

@pytest.mark.parametrize("cell", ["core", "output_buffer"])
def test_built_cell_passes(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    table = gds.with_suffix(".em.json")
    for needed in (gds, table):
        if not needed.is_file():
            pytest.fail(f"{needed} is missing, run make layout first")
    rows = em.check(gds)
    failed = [row for row in rows if not row.ok]
    assert not failed, "\n".join(em.table_lines(failed))
