# Drawing primitives shared by the layout scripts, with the record of each DC path's straps and cuts

import json
import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from disquad import em  # noqa: E402

CUT_SIZE = 0.19
CUT_SPACE = 0.22
CUT_PAD = 0.1
NOFILL_LEVELS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
NOFILL_GDS = {"Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
              "TopMetal1": 126, "TopMetal2": 134}
METAL_NAMES = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1", 7: "TopMetal2"}
VIA_NAMES = {0: "Cont", 1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4", 5: "TopVia1", 6: "TopVia2"}


def ring_strips(outer, hole):
    """The four strips of a ring between two boxes, the bottom and top ones full width."""
    return [pya.DBox(outer.left, outer.bottom, outer.right, hole.bottom),
            pya.DBox(outer.left, hole.top, outer.right, outer.top),
            pya.DBox(outer.left, hole.bottom, hole.left, hole.top),
            pya.DBox(hole.right, hole.bottom, outer.right, hole.top)]


class Drawing:
    def __init__(self, name):
        self.ly = pya.Layout()
        self.ly.technology_name = "sg13g2"
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.metal = {k: self.ly.layer(*em.GDS_LAYERS[n]) for k, n in METAL_NAMES.items()}
        self.label_layer = {k: self.ly.layer(em.GDS_LAYERS[n][0], 25) for k, n in METAL_NAMES.items()}
        self.cut = {k: self.ly.layer(*em.GDS_LAYERS[n]) for k, n in VIA_NAMES.items()}
        self.gatpoly = self.ly.layer(5, 0)
        self.activ, self.psd = self.ly.layer(1, 0), self.ly.layer(14, 0)
        self.paths = {}
        self.records = []

    # plain shapes

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hwire(self, metal, y, x1, x2, width):
        self.box(self.metal[metal], x1, y - width / 2, x2, y + width / 2)

    def vwire(self, metal, x, y1, y2, width):
        self.box(self.metal[metal], x - width / 2, y1, x + width / 2, y2)

    def via(self, level, x, y):
        """One cut between Metal(level) and Metal(level+1), with 0.39 um pads on both."""
        self.box(self.cut[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (level, level + 1):
            self.box(self.metal[metal], x - 0.195, y - 0.195, x + 0.195, y + 0.195)

    def stack(self, x, y, low, high):
        for level in range(low, high):
            self.via(level, x, y)

    def top_via(self, x, y):
        """TopVia1 from TopMetal1 onto a Metal5 pad."""
        self.box(self.cut[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.box(self.metal[5], x - 0.31, y - 0.31, x + 0.31, y + 0.31)

    def top_via2(self, x, y):
        """TopVia2 with its TopMetal1 and TopMetal2 pads."""
        self.box(self.cut[6], x - 0.45, y - 0.45, x + 0.45, y + 0.45)
        self.box(self.metal[6], x - 0.95, y - 0.95, x + 0.95, y + 0.95)
        self.box(self.metal[7], x - 1.0, y - 1.0, x + 1.0, y + 1.0)

    def p_strip(self, strip):
        """A p+ substrate strip: Activ with pSD 0.2 um over it."""
        self.box(self.activ, strip.left, strip.bottom, strip.right, strip.top)
        self.box(self.psd, strip.left - 0.2, strip.bottom - 0.2, strip.right + 0.2, strip.top + 0.2)

    def label(self, metal, text, x, y):
        self.top.shapes(self.label_layer[metal]).insert(pya.DText(text, pya.DTrans(x, y)))

    def place(self, cell, x, y, mirror=False, rotation=0):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, mirror, x, y)))

    def pcell(self, name, **params):
        cell = self.ly.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        return cell

    def pin_boxes(self, cell, layer, datatype=2):
        boxes = [shape.dbox for shape in cell.each_shape(self.ly.layer(layer, datatype)) if shape.is_box()]
        return sorted(boxes, key=lambda b: b.center().y)

    def nofill(self, x1, y1, x2, y2):
        """The kit's no-fill marker on every level, so that chip fill stays out
        of this box. Magic's IHP technology reads the marker as an obstruction that replaces the
        layers under it and drops their capacitance, so the marker goes into a wrapper cell that the
        chip places, and the cell that is extracted and signed off carries none."""
        wrapper = self.ly.create_cell(self.top.name + "_nofill")
        wrapper.insert(pya.DCellInstArray(self.top.cell_index(), pya.DTrans()))
        for name in NOFILL_LEVELS:
            wrapper.shapes(self.ly.layer(NOFILL_GDS[name], 23)).insert(pya.DBox(x1, y1, x2, y2))

    # DC paths

    def dc_path(self, name, net, current_ma):
        self.paths[name] = {"net": net, "current_ma": current_ma}

    def _record(self, path, layer, kind, box, along=None):
        entry = {"path": path, "net": self.paths[path]["net"], "current_ma": self.paths[path]["current_ma"],
                 "layer": layer, "kind": kind, "box": [round(v, 4) for v in box]}
        if along:
            entry["along"] = along
        self.records.append(entry)

    def width(self, path, metal):
        """Strap width that carries the path's current on this metal, on a 10 nm grid."""
        need = em.width_for(METAL_NAMES[metal], self.paths[path]["current_ma"])
        return math.ceil(need * 100 - 1e-6) / 100

    def strap(self, path, metal, x1, y1, x2, y2):
        """A straight strap of one DC path; its width is the box's side across the current."""
        self.box(self.metal[metal], x1, y1, x2, y2)
        along = "x" if abs(x2 - x1) >= abs(y2 - y1) else "y"
        self._record(path, METAL_NAMES[metal], "line", (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)), along)

    def cuts(self, path, level, x, y, columns=None, rows=None):
        """An array of cuts from Metal(level) to Metal(level+1) centred on (x, y), sized from the path when
        columns and rows are not given. Returns the pad's half width and half height."""
        if level not in (1, 2, 3, 4):
            raise ValueError(f"cut arrays are drawn for Via1 to Via4, not {VIA_NAMES.get(level, level)}")
        if columns is None:
            count = em.cuts_for(VIA_NAMES[level], self.paths[path]["current_ma"])
            columns = math.ceil(math.sqrt(count))
            rows = math.ceil(count / columns)
        pitch = CUT_SIZE + CUT_SPACE
        half_x = (columns * CUT_SIZE + (columns - 1) * CUT_SPACE) / 2
        half_y = (rows * CUT_SIZE + (rows - 1) * CUT_SPACE) / 2
        for i in range(columns):
            for j in range(rows):
                cx = x - half_x + CUT_SIZE / 2 + i * pitch
                cy = y - half_y + CUT_SIZE / 2 + j * pitch
                self.box(self.cut[level], cx - CUT_SIZE / 2, cy - CUT_SIZE / 2, cx + CUT_SIZE / 2, cy + CUT_SIZE / 2)
        pad_x, pad_y = half_x + CUT_PAD, half_y + CUT_PAD
        for metal in (level, level + 1):
            self.box(self.metal[metal], x - pad_x, y - pad_y, x + pad_x, y + pad_y)
        self._record(path, VIA_NAMES[level], "cut", (x - pad_x, y - pad_y, x + pad_x, y + pad_y))
        return pad_x, pad_y

    def cut_stack(self, path, x, y, low, high):
        """Cut arrays from Metal(low) up to Metal(high), each sized from the path."""
        pads = [self.cuts(path, level, x, y) for level in range(low, high)]
        return max(p[0] for p in pads), max(p[1] for p in pads)

    # output

    def write(self, output):
        os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
        self.ly.write(output)
        table = {"cell": self.top.name, "gds": os.path.basename(output), "paths": self.paths, "records": self.records}
        with open(os.path.splitext(output)[0] + ".em.json", "w") as handle:
            json.dump(table, handle, indent=1)
        bbox = self.top.dbbox()
        print(f"{self.top.name}: {bbox.width():.2f} x {bbox.height():.2f} um, "
              f"{bbox.width() * bbox.height():.0f} um2, {output}")
