# Output follower from the kit's PCells, run by `make layout` into build/layout/output_buffer.gds

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, ring_strips  # noqa: E402

OUTPUT = os.environ.get("OUTPUT_BUFFER_GDS", "build/layout/output_buffer.gds")

drawing = Drawing("output_buffer")
METAL, CUT = drawing.metal, drawing.cut
box, hwire, vwire, via, stack = drawing.box, drawing.hwire, drawing.vwire, drawing.via, drawing.stack
top_via, label, place, pcell, pin_boxes = drawing.top_via, drawing.label, drawing.place, drawing.pcell, drawing.pin_boxes
strap, cuts, cut_stack, width = drawing.strap, drawing.cuts, drawing.cut_stack, drawing.width


# DC paths

# Currents at the fast_cold operating point, the highest of the five corners (2.31 mA from vcc at
# 2.625 V and -20 C, against 2.05 mA at tt), with the hold node at its reset level.
dc_paths = {
    "vcc_feed": ("vcc", 2.31),
    "col_feed": ("col", 2.31),
    "col_row": ("col", 1.16),
    "col_drop": ("col", 0.58),
    "collector": ("col", 0.29),
    "emitter_row": ("out", 1.16),
    "out_bus": ("out", 2.31),
    "sink_collector": ("out", 1.16),
    "sink1_emitter": ("es1", 1.16),
    "sink2_emitter": ("es2", 1.16),
    "sink_return": ("vss", 1.16),
    "vss_rail": ("vss", 2.31),
}
for name, (net, current) in dc_paths.items():
    drawing.dc_path(name, net, current)


# Kit cells

NPN = pcell("npn13G2", Nx=1)
R_COLLECTOR = pcell("rppd", w="4u", l="5.1u")
R_SINK = pcell("rppd", w="1u", l="0.5u")
BYPASS = pcell("cmim", w="25.8u", l="25.8u")
TAP = pcell("ptap1", w="0.78u", l="0.78u")

BASE_BAR, COLLECTOR_BAR = pin_boxes(NPN, 8)
EMITTER = pin_boxes(NPN, 10)[0]
EMITTER_TOP = 0.77                        # drawn Metal2 of the emitter, above its pin
SINK_HEAD, _ = pin_boxes(R_SINK, 8)
COLLECTOR_HEAD = pin_boxes(R_COLLECTOR, 8)


# Floorplan

# Three rows of six npn13G2 slots whose rings abut: two follower rows with a dummy ring at each end,
# and a sink row with the sinks in the middle, a dummy ring beside each and their emitter resistors
# in the end slots. The collector resistor sits under the rows, and the 1 pF bypass covers the
# middle of the array, its bottom plate (col) taking the collector current down to the rows.
SLOTS = 6
RING_PITCH = 6.3
ROW_HEIGHT = NPN.dbbox().height()
RING_OUTER = 3.15                         # p+ ring, 0.5 um strips, about the emitter
RING_TOP, RING_BOTTOM = 3.58, -3.13
RING_STRIP = 0.5
WIDTH = SLOTS * RING_PITCH
X_MID = WIDTH / 2
slot_x = [RING_PITCH * (k + 0.5) for k in range(SLOTS)]
FOLLOWER_SLOTS = slot_x[1:-1]
SINK_SLOTS = slot_x[2:4]

RAIL = width("vcc_feed", 5)
Y_VCC = RAIL / 2 + 0.05
Y_COLLECTOR_R = Y_VCC - COLLECTOR_HEAD[0].center().y
Y_COL_HEAD = Y_COLLECTOR_R + COLLECTOR_HEAD[1].center().y
Y_ROWS = Y_COLLECTOR_R + R_COLLECTOR.dbbox().top + 0.32
row_y = [Y_ROWS - NPN.dbbox().bottom + ROW_HEIGHT * k for k in range(3)]
Y_SINKS = row_y[2]
Y_PLATE = Y_VCC + RAIL / 2 + 0.6
Y_VSS = Y_PLATE + BYPASS.dbbox().height() + 0.6 + width("vss_rail", 5) / 2
X_COLLECTOR_R = 7.0

# within a device: collector via above the emitter, base via below, and the straps and via
# pads clear of the emitter's Metal2
Y_COLLECTOR_VIA = max(1.6, EMITTER_TOP + 0.25 + width("col_row", 2) / 2)
Y_SINK_COLLECTOR = max(1.8, EMITTER_TOP + 0.25 + width("sink_collector", 2) / 2)
Y_BASE_VIA = -1.6
COL_DROPS = (2 * RING_PITCH, 4 * RING_PITCH)
X_IN = RING_PITCH


# Substrate ring

def ring(x, y):
    """Contacts and Metal1 on the four strips of one device's p+ ring, which the PCell leaves bare."""
    left, right = x - RING_OUTER, x + RING_OUTER
    bottom, top = y + RING_BOTTOM, y + RING_TOP
    for x1, y1, x2, y2 in ((left, bottom, right, bottom + RING_STRIP), (left, top - RING_STRIP, right, top),
                           (left, bottom, left + RING_STRIP, top), (right - RING_STRIP, bottom, right, top)):
        box(METAL[1], x1, y1, x2, y2)
    half = RING_STRIP / 2
    for k in range(13):
        xc = x - 2.88 + 0.48 * k
        for y_strip in (bottom + half, top - half):
            box(CUT[0], xc - 0.08, y_strip - 0.08, xc + 0.08, y_strip + 0.08)
    for k in range(1, 12):
        yc = bottom + half + 0.5 * k
        for x_strip in (left + half, right - half):
            box(CUT[0], x_strip - 0.08, yc - 0.08, x_strip + 0.08, yc + 0.08)


def dummy(x, y):
    """A contacted p+ ring in an end slot, so that the outer devices see the same ring on both
    sides. No device is drawn in it, because an npn13G2 with every terminal on vss leaves its
    internal nodes floating and stalls ngspice's operating point in some mismatch draws."""
    outer = pya.DBox(x - RING_OUTER, y + RING_BOTTOM, x + RING_OUTER, y + RING_TOP)
    for strip in ring_strips(outer, outer.enlarged(-RING_STRIP, -RING_STRIP)):
        drawing.p_strip(strip)
    ring(x, y)


def base_via(x, y):
    vwire(1, x, y + Y_BASE_VIA, y + BASE_BAR.top, 0.39)
    via(1, x, y + Y_BASE_VIA)


# Follower rows

# Both rows alike: collector, emitter and base straps on Metal2 straight along the row, inside
# the rings, so that every ring is contacted on all four sides.
for y in row_y[:2]:
    for x in FOLLOWER_SLOTS:
        place(NPN, x, y)
        ring(x, y)
        strap("collector", 1, x + COLLECTOR_BAR.left, y + COLLECTOR_BAR.bottom,
              x + COLLECTOR_BAR.right, y + Y_COLLECTOR_VIA + 0.195)
        cuts("collector", 1, x, y + Y_COLLECTOR_VIA)
        base_via(x, y)
    for x in (slot_x[0], slot_x[-1]):
        dummy(x, y)

    x_first, x_last = FOLLOWER_SLOTS[0], FOLLOWER_SLOTS[-1]
    half = width("col_row", 2) / 2
    strap("col_row", 2, x_first - 0.195, y + Y_COLLECTOR_VIA - half, x_last + 0.195, y + Y_COLLECTOR_VIA + half)
    for x in COL_DROPS:
        cut_stack("col_drop", x, y + Y_COLLECTOR_VIA, 2, 5)
    half = width("emitter_row", 2) / 2
    strap("emitter_row", 2, x_first + EMITTER.left, y - half, x_last + EMITTER.right, y + half)
    cuts("emitter_row", 2, X_MID, y)
    hwire(2, y + Y_BASE_VIA, X_IN - 0.195, x_last + 0.195, 0.3)
    via(2, X_IN, y + Y_BASE_VIA)

vwire(3, X_IN, row_y[0] + Y_BASE_VIA - 0.195, row_y[1] + Y_BASE_VIA + 0.195, 0.39)
label(3, "in", X_IN, row_y[0] + 3.5)


# Sink row

# The two sinks sit side by side in the middle, mirror images about the output bus, each with
# a dummy on its outer side and its emitter resistor in the end slot beyond.
y = Y_SINKS
for hand, x, path in ((-1, SINK_SLOTS[0], "sink1_emitter"), (1, SINK_SLOTS[1], "sink2_emitter")):
    place(NPN, x, y)
    ring(x, y)
    collector_pad, pad_y = cuts("sink_collector", 1, x, y + Y_SINK_COLLECTOR)
    y_top = max(y + Y_SINK_COLLECTOR + pad_y, y + COLLECTOR_BAR.bottom + width("sink_collector", 1))
    assert y_top < y + RING_TOP - RING_STRIP - 0.18, "the sink collector strap reaches the substrate ring"
    strap("sink_collector", 1, x + COLLECTOR_BAR.left, y + COLLECTOR_BAR.bottom, x + COLLECTOR_BAR.right, y_top)
    base_via(x, y)
    dummy(x + hand * RING_PITCH, y)

    # emitter across the dummy to the resistor, whose far head goes up to the vss rail
    x_end = X_MID + hand * (X_MID - 2.5)
    place(R_SINK, x_end - SINK_HEAD.center().x, y - SINK_HEAD.center().y + 0.25)
    pad_x, _ = cuts(path, 2, x, y)
    half = width(path, 3) / 2
    strap(path, 3, min(x, x_end) - pad_x, y - half, max(x, x_end) + pad_x, y + half)
    cut_stack(path, x_end, y, 1, 3)
    y_return = y + 1.56
    pad_x, pad_y = cut_stack("sink_return", x_end, y_return, 1, 5)
    half = max(pad_x, width("sink_return", 5) / 2)
    strap("sink_return", 5, x_end - half, y_return - pad_y, x_end + half, Y_VSS)

    # substrate taps beside the resistor
    x_tap = x_end - hand * 1.8
    place(TAP, x_tap - 0.39, y - 2.5)
    x_ring = X_MID + hand * (X_MID - RING_PITCH - 0.1)
    box(METAL[1], x_tap, y - 2.36, x_ring, y - 1.86)

x1, x2 = SINK_SLOTS
half = width("sink_collector", 2) / 2
strap("sink_collector", 2, x1 - collector_pad, y + Y_SINK_COLLECTOR - half, x2 + collector_pad, y + Y_SINK_COLLECTOR + half)
hwire(2, y + Y_BASE_VIA, x1 - 0.195, x2 + 0.195, 0.3)
label(2, "vbt", X_MID, y + Y_BASE_VIA)

# output bus from both follower rows up to the sink collectors
pad_x, pad_y = cuts("out_bus", 2, X_MID, y + Y_SINK_COLLECTOR)
half = width("out_bus", 3) / 2
strap("out_bus", 3, X_MID - half, row_y[0] - 0.4, X_MID + half, y + Y_SINK_COLLECTOR + pad_y)
label(3, "out", X_MID, row_y[1] + 3.5)


# Substrate between and around the rows

# The rings of one row abut on Metal1, and the gaps between rows are filled, so every ring
# is one vss net with the edges carried up to the vss rail.
for y_low in row_y[:2]:
    box(METAL[1], 0, y_low + RING_TOP - RING_STRIP, WIDTH, y_low + ROW_HEIGHT + RING_BOTTOM + RING_STRIP)
for x in (RING_STRIP / 2, WIDTH - RING_STRIP / 2):
    vwire(1, x, row_y[0] + RING_BOTTOM, Y_VSS, RING_STRIP)
    stack(x, Y_VSS, 1, 5)

# taps below the first row
for x in (2.0, 14.0, 24.0, 35.0):
    place(TAP, x - 0.39, 3.0)
    vwire(1, x, 3.14, row_y[0] + RING_BOTTOM + 0.1, 0.5)


# Collector resistor and bypass

# Each head takes one row of nine cuts along its whole width, so that none of the 2.3 mA runs
# along the head's 0.3 um of Metal1.
place(R_COLLECTOR, X_COLLECTOR_R, Y_COLLECTOR_R)
x_resistor = X_COLLECTOR_R + COLLECTOR_HEAD[0].center().x
for level in range(1, 5):
    cuts("vcc_feed", level, x_resistor, Y_VCC, columns=9, rows=1)
    cuts("col_feed", level, x_resistor, Y_COL_HEAD, columns=9, rows=1)

x_plate = X_MID - BYPASS.dbbox().width() / 2
place(BYPASS, x_plate - BYPASS.dbbox().left, Y_PLATE - BYPASS.dbbox().bottom)
strap("col_feed", 5, x_resistor - 2.0, Y_COL_HEAD - 0.4, COL_DROPS[1] + 0.4, row_y[1] + Y_COLLECTOR_VIA + 0.4)

# top plate down to the vcc rail beside the plate
x_tab = X_MID + 8.0
box(METAL[6], x_tab - 1.0, Y_VCC - 0.65, x_tab + 1.0, Y_PLATE + 1.5)
top_via(x_tab, Y_VCC)


# Supplies

strap("vcc_feed", 5, 0, Y_VCC - RAIL / 2, WIDTH, Y_VCC + RAIL / 2)
half = width("vss_rail", 5) / 2
strap("vss_rail", 5, 0, Y_VSS - half, WIDTH, Y_VSS + half)
label(5, "vcc", X_MID, Y_VCC)
label(5, "vss", X_MID, Y_VSS)

bbox = drawing.top.dbbox()
drawing.nofill(bbox.left, bbox.bottom, bbox.right, bbox.top)
drawing.write(OUTPUT)
