"""Electromigration limits of the kit's metals, contacts and vias, and the check of a drawn cell's DC paths."""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

# SG13G2 Process Specification, maximum current density of metal lines, contacts and vias
# (11 years at 105 C). A line below its wide width may carry its narrow figure in mA.
LINES = {
    "Metal1": {"ma_per_um": 1.0, "wide": 0.36, "narrow_ma": 0.36},
    "Metal2": {"ma_per_um": 2.0, "wide": 0.30, "narrow_ma": 0.60},
    "Metal3": {"ma_per_um": 2.0, "wide": 0.30, "narrow_ma": 0.60},
    "Metal4": {"ma_per_um": 2.0, "wide": 0.30, "narrow_ma": 0.60},
    "Metal5": {"ma_per_um": 2.0, "wide": 0.30, "narrow_ma": 0.60},
    "TopMetal1": {"ma_per_um": 15.0, "wide": 1.64, "narrow_ma": 24.6},
    "TopMetal2": {"ma_per_um": 16.0, "wide": 2.00, "narrow_ma": 32.0},
}
# The limits above hold from the kit's minimum width up (rules M1.a, Mn.a, TM1.a, TM2.a). A narrower
# line has no rating, so it fails.
NARROWEST = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20,
             "TopMetal1": 1.64, "TopMetal2": 2.00}
CUTS = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}

# GDS layer and datatype of each drawing layer
GDS_LAYERS = {
    "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}


def line_limit_ma(layer, width):
    rule = LINES[layer]
    if width >= rule["wide"]:
        return rule["ma_per_um"] * width
    return rule["narrow_ma"]


def cut_limit_ma(layer, count):
    return CUTS[layer] * count


def width_for(layer, current_ma):
    """Narrowest wide-rule width that carries current_ma."""
    rule = LINES[layer]
    return max(rule["wide"], current_ma / rule["ma_per_um"])


def cuts_for(layer, current_ma):
    return max(1, math.ceil(current_ma / CUTS[layer] - 1e-9))


# Check of a drawn cell

class EMError(ValueError):
    pass


@dataclass
class Row:
    path: str
    net: str
    layer: str
    kind: str
    current_ma: float = None
    width_um: float = None
    cuts: int = None
    allowed_ma: float = None
    margin: float = None
    failure: str = ""

    @property
    def ok(self):
        return not self.failure


def table_path_for(gds_path):
    gds_path = Path(gds_path)
    if gds_path.suffix.lower() != ".gds":
        raise EMError(f"{gds_path}: not a .gds file, give the table's path")
    return gds_path.with_suffix(".em.json")


def read_table(table_path):
    table_path = Path(table_path)
    if not table_path.is_file():
        raise EMError(f"{table_path}: missing")
    try:
        table = json.loads(table_path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise EMError(f"{table_path}: unreadable ({error})") from None
    if not isinstance(table, dict):
        raise EMError(f"{table_path}: not a JSON object")
    paths, records = table.get("paths"), table.get("records")
    if not isinstance(paths, dict) or not all(isinstance(entry, dict) for entry in paths.values()):
        raise EMError(f"{table_path}: 'paths' is not an object of paths")
    if not isinstance(records, list) or not all(isinstance(record, dict) for record in records):
        raise EMError(f"{table_path}: 'records' is not a list of records")
    if not records:
        raise EMError(f"{table_path}: no records")
    return table


def read_layout(gds_path, cell_name):
    import klayout.db

    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise EMError(f"{gds_path}: missing")
    layout = klayout.db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise EMError(f"{gds_path}: unreadable ({error})") from None
    cell = layout.cell(cell_name) if isinstance(cell_name, str) else None
    if cell is None:
        names = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise EMError(f"{gds_path}: has no cell {cell_name!r} (top cells: {names})")
    return layout, cell


def current_of(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return None, f"current {value!r} is not a number"
    if not math.isfinite(value) or value <= 0:
        return None, f"current {value} mA is not a finite positive number"
    return float(value), ""


def box_of(value):
    if not isinstance(value, list) or len(value) != 4:
        return None, f"box {value!r} is not [x1, y1, x2, y2]"
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in value):
        return None, f"box {value!r} is not four finite numbers"
    x1, y1, x2, y2 = value
    if x2 <= x1 or y2 <= y1:
        return None, f"box {value} has no area"
    return value, ""


def judge(record, paths, regions, layout):
    """One row for one record. regions(layer) gives that layer's merged shapes, flattened."""
    import klayout.db

    row = Row(path=str(record.get("path")), net=str(record.get("net")), layer=str(record.get("layer")),
              kind=str(record.get("kind")))

    # fields
    row.current_ma, problem = current_of(record.get("current_ma"))
    if problem:
        row.failure = problem
        return row
    declared = paths.get(record.get("path")) if isinstance(record.get("path"), str) else None
    if declared is None:
        row.failure = f"path {row.path} is not among the table's paths"
        return row
    if declared.get("current_ma") != record.get("current_ma") or declared.get("net") != record.get("net"):
        row.failure = (f"record ({row.net}, {record.get('current_ma')} mA) disagrees with its path "
                       f"({declared.get('net')}, {declared.get('current_ma')} mA)")
        return row
    if row.kind not in ("line", "cut"):
        row.failure = f"unknown kind {row.kind}"
        return row
    if row.layer not in (LINES if row.kind == "line" else CUTS):
        row.failure = f"unknown layer {row.layer} for a {row.kind} record"
        return row
    box, problem = box_of(record.get("box"))
    if problem:
        row.failure = problem
        return row
    area = klayout.db.Region(klayout.db.DBox(*box).to_itype(layout.dbu))
    dbu = layout.dbu

    # line: covered box, width across the current
    if row.kind == "line":
        along = record.get("along")
        if along not in ("x", "y"):
            row.failure = f"along {along!r} is neither 'x' nor 'y'"
            return row
        uncovered = (area - regions(row.layer)).area() * dbu * dbu
        if uncovered > 0:
            row.failure = f"{uncovered:.4f} um2 of the box is not drawn on {row.layer}"
            return row
        drawn = area.bbox()
        row.width_um = round((drawn.height() if along == "x" else drawn.width()) * dbu, 6)
        if row.width_um < NARROWEST[row.layer] - 1e-9:
            row.failure = f"narrower than {NARROWEST[row.layer]} um, which has no rating"
            return row
        row.allowed_ma = line_limit_ma(row.layer, row.width_um)

    # cut: cuts wholly inside the pad
    else:
        row.cuts = regions(row.layer).inside(area).count()
        if row.cuts == 0:
            row.failure = f"no {row.layer} cut lies inside the box"
            return row
        row.allowed_ma = cut_limit_ma(row.layer, row.cuts)

    row.margin = row.allowed_ma / row.current_ma
    if row.margin < 1 - 1e-9:
        row.failure = "over the limit"
    return row


def check(gds_path, table_path=None):
    """Rows of the cell's records, each with its drawn width or cut count, allowed current and margin."""
    import klayout.db

    table_path = table_path_for(gds_path) if table_path is None else Path(table_path)
    table = read_table(table_path)
    layout, top = read_layout(gds_path, table.get("cell"))

    # Merge every layer once. Cuts are merged too, so that a cut drawn twice counts once.
    merged = {}

    def regions(layer):
        if layer not in merged:
            index = layout.find_layer(*GDS_LAYERS[layer])
            shapes = klayout.db.Region() if index is None else klayout.db.Region(top.begin_shapes_rec(index))
            merged[layer] = shapes.merged()
        return merged[layer]

    rows = [judge(record, table["paths"], regions, layout) for record in table["records"]]

    # a declared path with nothing drawn for it cannot be judged
    for name, entry in table["paths"].items():
        if not any(record.get("path") == name for record in table["records"]):
            current, _ = current_of(entry.get("current_ma"))
            rows.append(Row(path=name, net=str(entry.get("net")), layer="-", kind="-", current_ma=current,
                            failure="path has no records"))
    return rows


def ranked(rows):
    """Rows from the largest margin down, failures without a margin last."""
    return sorted(rows, key=lambda row: (row.margin is None, -(row.margin or 0.0)))


def worst(rows):
    return ranked(rows)[-1]


def table_lines(rows):
    header = ("path", "net", "layer", "current mA", "drawn", "allowed mA", "margin", "")
    body = []
    for row in ranked(rows):
        drawn = "-" if row.width_um is None and row.cuts is None else (
            f"{row.width_um:.3f} um" if row.kind == "line" else f"{row.cuts} cuts")
        body.append((row.path, row.net, row.layer, "-" if row.current_ma is None else f"{row.current_ma:.3f}",
                     drawn, "-" if row.allowed_ma is None else f"{row.allowed_ma:.3f}",
                     "-" if row.margin is None else f"{row.margin:.2f}", "FAIL " + row.failure if row.failure else ""))
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    return ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in [header] + body]


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m disquad.em", allow_abbrev=False,
                                     description="electromigration check of drawn cells from their GDS")
    parser.add_argument("gds", nargs="+", help="GDS file, with CELL.em.json beside it")
    args = parser.parse_args(argv)

    status = 0
    for gds in args.gds:
        try:
            rows = check(gds)
        except EMError as error:
            print(f"{gds}: FAIL {error}")
            status = 1
            continue
        failed = sum(not row.ok for row in rows)
        print(f"{gds}: {len(rows)} records")
        print("\n".join(table_lines(rows)))
        last = worst(rows)
        verdict = f"FAIL, {failed} of {len(rows)} rows fail" if failed else "pass"
        margin = "none" if last.margin is None else f"{last.margin:.2f}"
        print(f"{gds}: worst margin {margin} ({last.path} {last.layer}), {verdict}")
        print()
        status = status or int(failed > 0)
    return status


if __name__ == "__main__":
    sys.exit(main())
