"""Space beside wide metal lines in a drawn cell, the kit's rules M1.e and Mn.e."""

import argparse
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from disquad.em import GDS_LAYERS, EMError, read_layout

# the kit's own values of its DRC rules, the ones its deck reads
KIT_RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


@dataclass(frozen=True)
class Rule:
    name: str
    wide: float
    space: float
    run: float


@dataclass
class Miss:
    rule: str
    space_um: float
    x: float
    y: float


def rules(pdk_root=None):
    """Rules M1.e and M2.e to M5.e by metal: a line wider than `wide` needs `space` beside it wherever
    another line runs alongside for more than `run` (um)."""
    path = Path(pdk_root or os.environ.get("PDK_ROOT", "/nonexistent")) / KIT_RULES
    try:
        values = json.loads(path.read_text())["drc_rules"]
        table = {"Metal1": Rule("M1.e", float(values["M1_e_w"]), float(values["M1_e"]), float(values["M1_e_cr"]))}
        for level in range(2, 6):
            table[f"Metal{level}"] = Rule(f"M{level}.e", float(values["Mn_e_w"]), float(values["Mn_e"]),
                                          float(values["Mn_e_cr"]))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: no wide-line rules ({error!r})") from None
    return table


def check(gds_path, cell_name, pdk_root=None):
    """Every place in the cell where a line is closer to a wide line than its rule allows."""
    import klayout.db as db

    table = rules(pdk_root)
    try:
        layout, top = read_layout(gds_path, cell_name)
    except EMError as error:
        raise ValueError(str(error)) from None
    misses = []
    drawn = 0
    for layer, rule in table.items():
        index = layout.find_layer(*GDS_LAYERS[layer])
        if index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(index)).merged()
        drawn += metal.count()
        half = round(rule.wide / 2 / layout.dbu)
        wide_parts = metal.sized(-half).sized(half)

        # The kit's deck measures with shielding, which hides two wide lines that face each other
        # (each one's wide copy shields the other), so we measure without it.
        pairs = metal.separation_check(wide_parts, round(rule.space / layout.dbu), False, db.Metrics.Euclidian, None,
                                       round(rule.run / layout.dbu) + 1, None, False)
        for pair in pairs.each():
            centre = pair.bbox().center()
            misses.append(Miss(rule.name, pair.distance() * layout.dbu, centre.x * layout.dbu, centre.y * layout.dbu))
    if not drawn:
        raise ValueError(f"{gds_path}: cell {cell_name} has no Metal1 to Metal5")
    # each pair is found from both lines where both are wide
    unique = {(m.rule, round(m.space_um, 4), round(m.x, 4), round(m.y, 4)): m for m in misses}
    return sorted(unique.values(), key=lambda m: (m.rule, m.x, m.y))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m disquad.wide_space", allow_abbrev=False,
                                     description="space beside wide metal lines (rules M1.e and Mn.e)")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", help="cell to check, with its subcells")
    args = parser.parse_args(argv)
    try:
        misses = check(args.gds, args.cell)
    except ValueError as error:
        print(f"{args.gds}: FAIL {error}")
        return 1
    for miss in misses:
        print(f"{args.cell}: {miss.rule} space {miss.space_um:.3f} um at ({miss.x:.3f}, {miss.y:.3f})")
    print(f"{args.gds}: {len(misses)} spaces under the rule, " + ("FAIL" if misses else "pass"))
    return int(bool(misses))


if __name__ == "__main__":
    sys.exit(main())
