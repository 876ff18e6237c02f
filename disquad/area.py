"""Block areas and the macro's outline, drawn where a layout exists and estimated from the netlist elsewhere."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
LAYOUTS = {"core": ROOT / "build" / "layout" / "core.gds",
           "output_buffer": ROOT / "build" / "layout" / "output_buffer.gds"}

# PCell outlines in um, as the kit draws them in build/layout (tests/test_area.py measures them)
HBT_OUTLINE = {1: (6.7, 7.11), 2: (8.55, 7.11)}
NMOS_OUTLINE = {(10.0, 0.5, 2): (2.06, 5.36)}
CMIM_BORDER = 0.6
RPPD_WIDTH_BORDER = 0.4
RPPD_HEAD_LENGTH = 1.22

# Floorplan: the clock buffer is a band over the core's top edge, where the eight lines leave,
# four followers (2 x 2) sit at each end of the core where the hold joins end, and the bias mirror
# is a band under the core. The channels between blocks are a guess for rails and wiring.
CHANNEL = 5.0
FOLLOWERS = 8
FOLLOWER_GRID = (2, 2)

SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}


class AreaError(Exception):
    pass


# Netlists

def micrometres(text, where):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    if not match:
        raise AreaError(f"{where}: '{text}' is not a length")
    try:
        return float(match[1]) * SCALE.get(match[2], 1e6)
    except ValueError:
        raise AreaError(f"{where}: '{text}' is not a length") from None


def read_subckts(path, found=None):
    """Every subcircuit in a SPICE file and the files it includes, as name -> element lines."""
    path = Path(path)
    found = {} if found is None else found
    if not path.is_file():
        raise AreaError(f"{path} is missing")
    current = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".include":
            read_subckts(path.parent / words[1].strip("\"'"), found)
        elif keyword == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current].append((line, f"{path.name}: {line.strip()}"))
    return found


def device_outline(cell, params, where):
    """Width and height of one kit device's PCell in um."""
    def length(name):
        if name not in params:
            raise AreaError(f"{where}: {name} is not given")
        return micrometres(params[name], where)

    if cell == "npn13g2":
        nx = int(params.get("nx", "1"))
        if nx not in HBT_OUTLINE:
            raise AreaError(f"{where}: no outline for npn13G2 Nx={nx}")
        return HBT_OUTLINE[nx]
    if cell == "cap_cmim":
        return length("w") + 2 * CMIM_BORDER, length("l") + 2 * CMIM_BORDER
    if cell == "rppd":
        return length("w") + RPPD_WIDTH_BORDER, length("l") + RPPD_HEAD_LENGTH
    if cell == "sg13_lv_nmos":
        key = (length("w"), length("l"), int(params.get("ng", "1")))
        if key not in NMOS_OUTLINE:
            raise AreaError(f"{where}: no outline for sg13_lv_nmos w, l, ng = {key}")
        return NMOS_OUTLINE[key]
    raise AreaError(f"{where}: {cell} is neither a kit device with an outline nor a subcircuit")


def device_areas(subckts, name, kinds=None, multiplier=1):
    """PCell outline area in um2 and count of each kind of kit device in a subcircuit."""
    kinds = {} if kinds is None else kinds
    if name not in subckts:
        raise AreaError(f"subcircuit {name} is not defined")
    for line, where in subckts[name]:
        words = line.split()
        if not words[0].upper().startswith("X"):
            raise AreaError(f"{where}: only kit devices and subcircuits are counted")
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        cell = [word for word in words[1:] if "=" not in word][-1].lower()
        count = multiplier * int(params.pop("m", "1"))
        if cell in subckts:
            device_areas(subckts, cell, kinds, count)
            continue
        width, height = device_outline(cell, params, where)
        area, number = kinds.get(cell, (0.0, 0))
        kinds[cell] = (area + count * width * height, number + count)
    return kinds


def device_area(subckts, name):
    return sum(area for area, _ in device_areas(subckts, name).values())


# Drawn cells

def drawn_size(name, path=None):
    """Width and height in um of a drawn cell's top-level outline."""
    import klayout.db as db

    path = Path(path or LAYOUTS[name])
    if not path.is_file():
        raise AreaError(f"{path} is missing, run make layout first")
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(name):
        raise AreaError(f"{path} has no cell {name}")
    box = layout.cell(name).dbbox()
    return box.width(), box.height()


# Estimate

BLOCKS = ("core", "output_buffer", "clock_buffer", "bias_mirror")


def estimate(sizes=None):
    """Rows of (block, how, count, width, height) and the macro's outline, all in um."""
    sizes = sizes or {name: drawn_size(name) for name in LAYOUTS}
    subckts = {}
    for name in BLOCKS:
        read_subckts(SPICE / f"{name}.sp", subckts)
    kinds = {name: device_areas(subckts, name) for name in BLOCKS}
    areas = {name: sum(area for area, _ in kinds[name].values()) for name in BLOCKS}

    core_width, core_height = sizes["core"]
    packing = areas["core"] / (core_width * core_height)
    follower_width, follower_height = sizes["output_buffer"]
    follower_packing = areas["output_buffer"] / (follower_width * follower_height)

    group_width = FOLLOWER_GRID[0] * follower_width
    group_height = FOLLOWER_GRID[1] * follower_height
    width = core_width + 2 * (group_width + CHANNEL)
    clock_height = areas["clock_buffer"] / packing / width
    bias_height = areas["bias_mirror"] / packing / core_width
    height = clock_height + CHANNEL + max(core_height, group_height) + CHANNEL + bias_height

    # MIMs as abutting arrays at their own outline, the rest at the core's factor
    arrays = {}
    for name in ("clock_buffer", "bias_mirror"):
        mim = kinds[name].get("cap_cmim", (0.0, 0))[0]
        arrays[name] = (areas[name] - mim) / packing + mim

    rows = [
        ("core", "drawn", 1, core_width, core_height),
        ("output follower", "drawn", FOLLOWERS, follower_width, follower_height),
        ("clock buffer", "estimated", 1, width, clock_height),
        ("bias mirror", "estimated", 1, core_width, bias_height),
    ]
    return {"rows": rows, "width": width, "height": height, "packing": packing,
            "follower_packing": follower_packing, "device_area": areas, "kinds": kinds, "arrays": arrays}


def device_list(kinds):
    return ", ".join(f"{count} {cell} ({area:.0f} um2)" for cell, (area, count) in sorted(kinds.items()))


def table(result):
    lines = ["| Block | Figure | Count | Width x height (um) | Area each (um2) | Area (um2) |",
             "|---|---|---|---|---|---|"]
    total = 0.0
    for block, how, count, width, height in result["rows"]:
        total += count * width * height
        lines.append(f"| {block} | {how} | {count} | {width:.2f} x {height:.2f} | {width * height:.0f} "
                     f"| {count * width * height:.0f} |")
    outline = result["width"] * result["height"]
    lines.append(f"| blocks together | | | | | {total:.0f} |")
    lines.append(f"| macro outline | estimated | 1 | {result['width']:.2f} x {result['height']:.2f} "
                 f"| {outline:.0f} | {outline:.0f} |")
    areas, kinds, arrays = result["device_area"], result["kinds"], result["arrays"]
    notes = [
        "",
        "Device area is the sum of the kit's PCell outlines over every device in the block's netlist.",
        "",
    ]
    notes += [f"- {name}: {areas[name]:.0f} um2, {device_list(kinds[name])}" for name in BLOCKS]
    notes += [
        "",
        f"The drawn core packs {result['packing']:.3f} of device area into its cell, and each estimated "
        f"block is its device area over that factor.",
        f"The core is mostly HBTs, so the factor is pessimistic for MIMs. With the MIMs drawn as abutting "
        f"arrays at their own outline and the rest at the core's factor, the clock buffer would need about "
        f"{arrays['clock_buffer']:.0f} um2 and the bias mirror {arrays['bias_mirror']:.0f} um2. The drawn "
        f"output follower reaches {result['follower_packing']:.2f}, because its MIM bypass lies over the "
        f"HBT rows, which could take the clock buffer lower still.",
        f"Floorplan: the clock buffer spans the macro over the core's top edge, {FOLLOWER_GRID[0]} x "
        f"{FOLLOWER_GRID[1]} followers sit at each end of the core, the bias mirror lies under the core, "
        f"with {CHANNEL:.0f} um channels between blocks.",
    ]
    return "\n".join(lines + notes) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m disquad.area", allow_abbrev=False)
    parser.add_argument("--out", help="also write the table here")
    args = parser.parse_args(argv)
    try:
        text = table(estimate())
    except AreaError as error:
        print(f"area: error: {error}", file=sys.stderr)
        return 1
    text = "Block areas and macro outline, from python3 -m disquad.area\n\n" + text
    print(text, end="")
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
