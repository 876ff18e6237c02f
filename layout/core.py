# Disquad core from the kit's PCells, run by `make layout` into build/layout/core.gds

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, ring_strips  # noqa: E402
from disquad.wide_space import rules  # noqa: E402

# sizes that may still change
R_DEG_LENGTH = 0.8
R_DEG_WIDTH = 2.0
MIM_SIDE = 4.5
FOLLOWERS_PER_NODE = 8
QUAD_INSTANCES = 4

OUTPUT = os.environ.get("CORE_GDS", "build/layout/core.gds")

CHANNELS = 4
SINKS_PER_SIDE = 10

drawing = Drawing("core")
ly = drawing.ly
METAL, VIA, GATPOLY = drawing.metal, drawing.cut, drawing.gatpoly
box, hwire, vwire, via, stack = drawing.box, drawing.hwire, drawing.vwire, drawing.via, drawing.stack
top_via, label, place, pcell, pin_boxes = drawing.top_via, drawing.label, drawing.place, drawing.pcell, drawing.pin_boxes


# Kit cells

NPN = pcell("npn13G2", Nx=1)
NPN_GM = pcell("npn13G2", Nx=2)
MIM = pcell("cmim", w=f"{MIM_SIDE}u", l=f"{MIM_SIDE}u")
R_DEG = pcell("rppd", w=f"{R_DEG_WIDTH}u", l=f"{R_DEG_LENGTH}u")
R_TERM = pcell("rppd", w="4u", l="0.5u")
SINK = pcell("nmos", w="10u", l="0.5u", ng=2)
TAP = pcell("ptap1", w="0.78u", l="0.78u")
GATE_CONTACT = pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)

# DC paths, average currents in mA at fast_cold, where each Gm sink carries 3.5 mA (2.8 mA at
# tt). Each hold node takes its side's current for a quarter of the period, so the followers of
# one hand (two channels, P and N) draw 3.5 mA from vcc.
dc_paths = {
    "vcc_rail": ("vcc", 3.5),
    "vcc_riser": ("vcc", 3.5),
    "vcc_strap": ("vcc", 0.875),
    "vss_rail": ("vss", 3.5),
    "vss_end": ("vss", 1.75),
    "vss_source_bar": ("vss", 1.75),
    "vss_sink_riser": ("vss", 1.75),
    "gm_emitter": ("ep, en", 1.75),
    "gm_sink_line": ("ep, en", 1.05),
    "gm_collector": ("xp, xn", 1.75),
    "xp_bridge": ("xp, xn", 1.75),
    "xp_feed": ("xp, xn", 1.75),
    "xp_bus": ("xp, xn", 0.875),
    "quad_collector": ("h0p .. h3n", 0.22),
}
for name, (net, current) in dc_paths.items():
    drawing.dc_path(name, net, current)
strap, cuts, cut_stack = drawing.strap, drawing.cuts, drawing.cut_stack

# npn13G2 bars, base below the emitter and collector above (device coordinates)
BASE_BAR, COLLECTOR_BAR = pin_boxes(NPN, 8)
GM_BASE, GM_COLLECTOR = pin_boxes(NPN_GM, 8)
TERM_BARS = pin_boxes(R_TERM, 8)
DEG_BARS = pin_boxes(R_DEG, 8)


def outline(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(ly.layer(layer, 0)))
    return region.bbox().to_dtype(ly.dbu).moved(pya.DVector(-MIM_SIDE / 2, -MIM_SIDE / 2))


# cmim plates about the unit's centre (the top plate's inset depends on the size)
MIM_TOP = outline(MIM, 126)
MIM_BOTTOM = outline(MIM, 67)


# Floorplan

# One column per channel, with the Gm stage in a centre column. The P half of a column sits
# above the XP/XN axis, with the quad row on XP, the reset followers above it and the hold
# array's rows over the followers. The N half is its mirror image. Every wire of a channel but
# its hold array tracks stays inside its own column, and its steering and reset lines leave at
# the top edge.
SLOTS = QUAD_INSTANCES
FOLLOWER_ROWS = FOLLOWERS_PER_NODE // SLOTS
assert FOLLOWER_ROWS * SLOTS == FOLLOWERS_PER_NODE and FOLLOWER_ROWS in (1, 2)
assert SLOTS % 2 == 0

RING_PITCH = 6.3                          # npn13G2 rings abut
ROW_HEIGHT = NPN.dbbox().height()         # pSD outlines abut
Y_QUAD = -NPN.dbbox().bottom              # quad rows' pSD meet on the axis
# the first follower row is mirrored so that both rows turn their bases to the reset strap
FOLLOWER_ROW_Y = [ROW_HEIGHT + NPN.dbbox().top, 2 * ROW_HEIGHT - NPN.dbbox().bottom][:FOLLOWER_ROWS]
FOLLOWER_MIRRORED = [True, False]
Y_RESET = 2 * ROW_HEIGHT
Y_STEER = 1.2
Y_JOIN = ROW_HEIGHT
Y_HOLD_VIA = Y_QUAD + COLLECTOR_BAR.center().y + 0.27
VCC_GAP = 0.86                            # collector bar to the vcc strap's centre
BAR_REACH = 0.62
STUB_WIDTH = 0.39
XP_WIDTH = 1.2
WIDE_LINE_RULES = rules()
BRIDGE_Y = (drawing.width("xp_bridge", 3) + WIDE_LINE_RULES["Metal3"].space) / 2   # XP and XN bridges

COLUMN_WIDTH = SLOTS * RING_PITCH
MIM_PITCH_X = COLUMN_WIDTH / 2
MIM_PITCH_Y = 6.9                         # the Gm stage beside the rows sets the pitch
CENTRE_WIDTH = 3 * MIM_PITCH_X

# steering and reset lines with vss on both sides, between the first two hold stubs
LINE_PITCH = 0.8
LINE_WIDTH = 0.35
LINE_X = {name: RING_PITCH + LINE_PITCH * (k - 2) for k, name in enumerate(("vss", "s", "vss", "r", "vss"))}
SHIELD_X = [RING_PITCH + LINE_PITCH * (k - 2) for k in (0, 2, 4)]

# hold capacitor rows over the followers, and a row of dummies outside them
MIM_ROWS = [Y_RESET - MIM_PITCH_Y / 2, Y_RESET + MIM_PITCH_Y / 2, Y_RESET + 1.5 * MIM_PITCH_Y]
Y_RAIL = MIM_ROWS[2] + 4.45

# hold array joins beyond the vss rail, each between two Metal5 shields
SHIELD_Y = [Y_RAIL + 2.43 + 1.72 * k for k in range(5)]
JOIN_Y = [y + 0.86 for y in SHIELD_Y[:-1]]
Y_TRACK = SHIELD_Y[-1] + 1.0
Y_TOP = Y_TRACK
Y_VCC_RAIL = -(SHIELD_Y[-1] + 1.6)

# Columns side by side couple their hold nodes slightly, so we pair channels half a period
# apart (0 with 2, 1 with 3) and every channel sees the same kind of neighbour.
COLUMN_CHANNELS = [0, 2, 1, 3]
half = CHANNELS // 2
column_x = [-CENTRE_WIDTH / 2 - COLUMN_WIDTH * (half - k) for k in range(half)]
column_x += [CENTRE_WIDTH / 2 + COLUMN_WIDTH * k for k in range(half)]
slot_offsets = [RING_PITCH * (k + 0.5) for k in range(SLOTS)]
hold_offsets = [x + (0.45 if k % 2 == 0 else -0.45) for k, x in enumerate(slot_offsets)]

x_outer = column_x[-1] + COLUMN_WIDTH + MIM_PITCH_X / 2

# Common-centroid hold array. Channel m uses the plate column over its own column's second
# slot pair and the mirror of it across the Gm stage. Its P and N nodes take two units in each,
# crossed over rows and halves, so every node's centroid is the array's centre. Each node
# has a TopMetal2 track over both of its plate columns (P on the inner side, N on the outer),
# joined by a full-width Metal5 line beyond the vss rail, P above the core and N below it.
# Every node then carries the same length of track and join, between vss shields.
Y_DROP = 5.5
TRACK_OFFSET = 2.2
TRACK_WIDTH = 2.0
JOIN_WIDTH = 0.62
JOIN_SHIELD = 0.3


def track_x(x_plate, side):
    """The P (side=+1) or N (side=-1) track over a plate column."""
    inward = -1 if x_plate > 0 else 1
    return x_plate + side * inward * TRACK_OFFSET

x_vss_end = x_outer + MIM_BOTTOM.right + 1.3
x_vcc_end = x_vss_end + 2.0


# Channel columns

def channel_half(x0, channel, side):
    """Quad and followers of one channel on one side (side=+1 for P, -1 for N)."""
    suffix = "p" if side > 0 else "n"
    y_last = FOLLOWER_ROW_Y[-1]
    for x_offset, hold_offset in zip(slot_offsets, hold_offsets):
        x, x_hold = x0 + x_offset, x0 + hold_offset

        # quad, emitter on the X bus, base down to the steering strap, collector up to the hold stub
        place(NPN, x, side * Y_QUAD, mirror=side < 0)
        box(METAL[1], x + BASE_BAR.left, side * (Y_QUAD + BASE_BAR.top), x + BASE_BAR.right, side * Y_STEER)
        box(METAL[1], x + COLLECTOR_BAR.left, side * (Y_QUAD + COLLECTOR_BAR.bottom),
            x + COLLECTOR_BAR.right, side * (Y_QUAD + COLLECTOR_BAR.top + BAR_REACH))
        cuts("quad_collector", 1, x_hold, side * Y_HOLD_VIA, 1, 1)
        cuts("quad_collector", 2, x_hold, side * Y_HOLD_VIA, 1, 1)

        # followers, bases on the reset strap, collectors on the vcc straps
        for y_row, mirrored in zip(FOLLOWER_ROW_Y, FOLLOWER_MIRRORED):
            place(NPN, x, side * y_row, mirror=(side > 0) == mirrored)
            flip = -1 if mirrored else 1
            y_base = y_row + flip * BASE_BAR.center().y
            vwire(1, x, side * y_base, side * Y_RESET, 0.6)
            y_collector = y_row + flip * COLLECTOR_BAR.center().y
            box(METAL[1], x + COLLECTOR_BAR.left, side * y_collector, x + COLLECTOR_BAR.right,
                side * (y_collector + flip * VCC_GAP))
            via(2, x_hold, side * y_row)

        # hold stub from the quad collector through the follower emitters
        vwire(3, x_hold, side * (Y_HOLD_VIA - 0.195), side * (y_last + 0.195), STUB_WIDTH)
        via(2, x_hold, side * Y_JOIN)

    # straps across the column
    x_first, x_last = x0 + slot_offsets[0], x0 + slot_offsets[-1]
    hwire(2, side * Y_JOIN, x0 + hold_offsets[0], x0 + hold_offsets[-1], 0.4)
    hwire(1, side * Y_STEER, x_first + BASE_BAR.left, x_last + BASE_BAR.right, 0.5)
    hwire(1, side * Y_RESET, x_first - 0.3, x_last + 0.3, 0.5)
    stack(x0 + LINE_X["s"], side * Y_STEER, 1, 4)
    stack(x0 + LINE_X["r"], side * Y_RESET, 1, 4)
    label(2, f"h{channel}{suffix}", x0 + COLUMN_WIDTH / 2, side * Y_JOIN)

    # drop from the hold strap to a TopMetal1 stub under the node's own array tracks
    x_drop = x0 + COLUMN_WIDTH / 2
    via(2, x_drop, side * Y_JOIN)
    vwire(3, x_drop, side * Y_DROP, side * Y_JOIN, STUB_WIDTH)
    stack(x_drop, side * Y_DROP, 3, 5)
    top_via(x_drop, side * Y_DROP)
    x_own = x0 + 1.5 * MIM_PITCH_X
    stub = [x_own - TRACK_OFFSET, x_own + TRACK_OFFSET]
    box(METAL[6], x_drop - 0.95, side * Y_DROP - 0.95, max(stub) + 0.95, side * Y_DROP + 0.95)
    drawing.top_via2(track_x(x_own, side), side * Y_DROP)


for x0, channel in zip(column_x, COLUMN_CHANNELS):
    for side in (1, -1):
        channel_half(x0, channel, side)

    # steering and reset lines run down the column from the top edge, between vss shields
    vwire(4, x0 + LINE_X["s"], -Y_STEER - 0.195, Y_TOP, LINE_WIDTH)
    vwire(4, x0 + LINE_X["r"], -Y_RESET - 0.195, Y_TOP, LINE_WIDTH)
    label(4, f"s{channel}", x0 + LINE_X["s"], Y_TOP - 0.1)
    label(4, f"r{channel}", x0 + LINE_X["r"], Y_TOP - 0.1)
    for x in SHIELD_X:
        vwire(4, x0 + x, -Y_RAIL, Y_TOP, LINE_WIDTH)
        for side in (1, -1):
            via(4, x0 + x, side * Y_RAIL)


# XP and XN, Metal2 through the quad emitters. The Gm collectors meet on a Metal3 bridge under
# the Gm stage, which runs out on Metal5 and drops onto each half's bus at its centre, the
# boundary between its two columns, so that both columns sit the same distance from the Gm stage.
x_join = CENTRE_WIDTH / 2 + 1.5
x_feed = CENTRE_WIDTH / 2 + COLUMN_WIDTH
Y_FEED = 2.2                              # XP and XN feeds kept apart to limit their coupling
for side in (1, -1):
    y = side * Y_QUAD
    outer = -(column_x[0] + slot_offsets[0] - 1.2)
    for hand in (-1, 1):
        strap("xp_bus", 2, hand * x_feed - XP_WIDTH / 2, y - XP_WIDTH / 2, hand * x_feed + XP_WIDTH / 2, y + XP_WIDTH / 2)
        hwire(2, y, hand * outer, hand * (2 * x_feed - outer), XP_WIDTH)
        width = drawing.width("xp_feed", 3)
        strap("xp_feed", 3, hand * x_join - width / 2, side * BRIDGE_Y, hand * x_join + width / 2, side * Y_FEED)
        cut_stack("xp_feed", hand * x_join, side * Y_FEED, 3, 5)
        width = drawing.width("xp_feed", 5)
        strap("xp_feed", 5, hand * x_join, side * Y_FEED - width / 2, hand * x_feed, side * Y_FEED + width / 2)
        # the same line runs on over the outer column, so that both columns see it alike
        hwire(5, side * Y_FEED, hand * x_feed, hand * (2 * x_feed - x_join), width)
        cut_stack("xp_feed", hand * x_feed, side * Y_FEED, 3, 5)
        width = drawing.width("xp_feed", 3)
        strap("xp_feed", 3, hand * x_feed - width / 2, side * Y_FEED, hand * x_feed + width / 2, y)
        cuts("xp_feed", 2, hand * x_feed, y)
    width = drawing.width("xp_bridge", 3)
    strap("xp_bridge", 3, -x_join, side * BRIDGE_Y - width / 2, x_join, side * BRIDGE_Y + width / 2)


# Gm stage, a cross-quad of four Nx=2 instances

# The top row holds XQn1 (left) and XQp1 (right), the bottom row XQp2 and XQn2. The left device
# of each row serves its own side, and the right one crosses the axis for base and collector.
GM_ACTIVE = GM_COLLECTOR.center().x
GM_X = (-4.075 - GM_ACTIVE, 4.075 - GM_ACTIVE)
X_IN = -3.2
X_EMITTER = 5.0
Y_SINK = 18.5
Y_RESISTOR = 25.5
Y_NEAR = Y_SINK + 1.5
Y_FAR = Y_SINK + 3.5
Y_BASE_VIA = 4.95
Y_BASE_CROSS = 5.75
X_CROSS = 6.5
GM_ARRAY = (3, 2)
GM_ROW = (5, 1)                           # along a collector bar or a bridge
RISER_OFFSET = (drawing.width("gm_collector", 2) + WIDE_LINE_RULES["Metal2"].space) / 2   # crossing risers
GM_BAR_Y = Y_QUAD - GM_COLLECTOR.center().y

for side in (1, -1):
    y_dev = side * Y_QUAD
    for x_dev in GM_X:
        place(NPN_GM, x_dev, y_dev, mirror=side > 0)
        box(METAL[1], x_dev + GM_COLLECTOR.left, side * (Y_QUAD - GM_COLLECTOR.bottom),
            x_dev + GM_COLLECTOR.right, side * (Y_QUAD - GM_COLLECTOR.top - 0.5))
        box(METAL[1], x_dev + GM_BASE.left, side * (Y_QUAD - GM_BASE.top),
            x_dev + GM_BASE.right, side * (Y_QUAD - GM_BASE.bottom + BAR_REACH))
        cuts("gm_emitter", 2, (-1 if x_dev < 0 else 1) * X_EMITTER, y_dev, *GM_ARRAY)

    # own side: collector to its bridge, base to its termination, emitter to the near sink line
    x_bar = GM_X[0] + GM_COLLECTOR.center().x
    cuts("gm_collector", 1, x_bar, side * GM_BAR_Y, *GM_ROW)
    riser = drawing.width("gm_collector", 2)
    strap("gm_collector", 2, x_bar - riser / 2, side * BRIDGE_Y, x_bar + riser / 2, side * GM_BAR_Y)
    cuts("gm_collector", 2, x_bar, side * BRIDGE_Y, *GM_ROW)
    stack(X_IN, side * Y_BASE_VIA, 1, 3)
    riser = drawing.width("gm_emitter", 3)
    strap("gm_emitter", 3, -X_EMITTER - riser / 2, side * (Y_QUAD - 0.65), -X_EMITTER + riser / 2, side * (Y_NEAR + 0.3))
    cuts("gm_emitter", 2, -X_EMITTER, side * Y_NEAR, *GM_ARRAY)

    # across the axis: collector to the other bridge, base to the other termination line
    # The two crossing risers pass each other on Metal2 beside the axis, each landing on the far
    # bridge away from the other.
    x_bar = GM_X[1] + GM_COLLECTOR.center().x
    x_riser = x_bar + side * RISER_OFFSET
    cuts("gm_collector", 1, x_bar, side * GM_BAR_Y, *GM_ROW)
    strap("gm_collector", 2, x_riser - riser / 2, side * GM_BAR_Y, x_riser + riser / 2, -side * BRIDGE_Y)
    cuts("gm_collector", 2, x_bar + side * 1.55, -side * BRIDGE_Y, *GM_ROW)
    x_base = 2.6 if side > 0 else 3.6
    stack(x_base, side * Y_BASE_VIA, 1, 4)
    vwire(4, x_base, side * Y_BASE_VIA, -side * (Y_BASE_CROSS + 0.195), STUB_WIDTH)
    hwire(4, -side * Y_BASE_CROSS, X_IN - 0.195, x_base + 0.195, STUB_WIDTH)
    via(3, X_IN, -side * Y_BASE_CROSS)

    # its emitter stays on this side, on the far sink line
    strap("gm_emitter", 3, X_EMITTER - riser / 2, side * (Y_QUAD - 0.65), X_EMITTER + riser / 2, side * (Y_FAR + 0.3))
    cuts("gm_emitter", 2, X_EMITTER, side * Y_FAR, *GM_ARRAY)


SOURCE_BAR = drawing.width("vss_source_bar", 1)


def sinks(side):
    suffix = "n" if side > 0 else "p"

    # base line up to the termination
    y_term = side * (Y_RESISTOR + TERM_BARS[0].center().y)
    vwire(3, X_IN, side * Y_BASE_VIA, y_term, STUB_WIDTH)
    label(3, "in" + suffix, X_IN, side * (Y_SINK - 1.0))

    # sinks, a checkerboard of the two emitters across both rows
    y_near, y_far = side * Y_NEAR, side * Y_FAR
    row_left = -1.5 * SINKS_PER_SIDE
    for k in range(SINKS_PER_SIDE):
        x0 = row_left + 3.0 * k + 0.47
        y0 = side * Y_SINK
        place(SINK, x0, y0, mirror=side < 0)
        # gates strapped above the channel, sources below
        box(GATPOLY, x0 + 0.34, y0 + side * 5.1, x0 + 1.72, y0 + side * 5.6)
        place(GATE_CONTACT, x0 + 1.03, y0 + side * 5.45)
        for xs in (0.07, 1.83):
            box(METAL[1], x0 + xs, y0, x0 + xs + 0.16, y0 - side * 0.6)
        drain_x = x0 + 1.03
        y_drain = y_near if k % 2 == 0 else y_far
        box(METAL[1], drain_x - 0.105, y_drain - 0.2, drain_x + 0.105, y_drain + 0.2)
        box(VIA[1], drain_x - 0.095, y_drain - 0.095, drain_x + 0.095, y_drain + 0.095)
        # substrate ties under the source bar
        if k % 3 == 0:
            y_tap = y0 - side * 1.6
            place(TAP, x0 + 0.6, y_tap if side > 0 else y_tap - 0.78)
            box(METAL[1], x0 + 0.74, y0 - side * 0.5, x0 + 1.24, y0 - side * 1.2)
    row_right = row_left + 3.0 * SINKS_PER_SIDE
    line = drawing.width("gm_sink_line", 2)
    for y in (y_near, y_far):
        strap("gm_sink_line", 2, row_left, y - line / 2, row_right, y + line / 2)

    # The source bar grows away from the sinks, over the substrate ties, to carry half the
    # stage's current to each end.
    y_bar = side * (Y_SINK - 0.35 - SOURCE_BAR / 2)
    strap("vss_source_bar", 1, row_left - 0.7, y_bar - SOURCE_BAR / 2, row_right + 0.7, y_bar + SOURCE_BAR / 2)
    hwire(1, side * (Y_SINK + 5.475), row_left, row_right, 0.25)
    label(1, "vbn", row_left + 0.5, side * (Y_SINK + 5.475))

    # source bar to the rail at both ends, on Metal4 under the dummy capacitors
    riser = drawing.width("vss_sink_riser", 4)
    for x in (row_left - 0.5, row_right + 0.5):
        cut_stack("vss_sink_riser", x, y_bar, 1, 4)
        strap("vss_sink_riser", 4, x - riser / 2, y_bar, x + riser / 2, side * Y_RAIL)
        cuts("vss_sink_riser", 4, x, side * Y_RAIL)

    # termination to VICM
    place(R_TERM, -5.2, side * Y_RESISTOR, mirror=side < 0)
    stack(X_IN, y_term, 1, 3)
    y_vicm = side * (Y_RESISTOR + TERM_BARS[1].center().y)
    stack(-3.5, y_vicm, 1, 5)


for side in (1, -1):
    sinks(side)

# degeneration on the P side, from the near line (en) to the far line (ep) through the crossing
place(R_DEG, 1.5, Y_RESISTOR)
y_deg_low = Y_RESISTOR + DEG_BARS[0].center().y
y_deg_top = Y_RESISTOR + DEG_BARS[1].center().y
stack(2.5, y_deg_low, 1, 3)
vwire(3, 2.5, Y_NEAR - 0.195, y_deg_low, STUB_WIDTH)
via(2, 2.5, Y_NEAR)
stack(2.5, y_deg_top, 1, 5)
hwire(5, y_deg_top, 2.5, X_CROSS, 0.6)

# emitters cross the axis on Metal5, each far sink line to the other side's near line
stack(X_CROSS, Y_FAR, 2, 5)
stack(X_CROSS, -Y_NEAR, 2, 5)
vwire(5, X_CROSS, -Y_NEAR, y_deg_top + 0.3, 0.6)
stack(-X_CROSS, -Y_FAR, 2, 5)
stack(-X_CROSS, Y_NEAR, 2, 5)
vwire(5, -X_CROSS, -Y_FAR, Y_NEAR, 0.6)

# VICM and VBN join across the axis on Metal5
vwire(5, -3.5, -(Y_RESISTOR + TERM_BARS[1].center().y), Y_RESISTOR + TERM_BARS[1].center().y, 0.6)
label(5, "vicm", -3.5, 0.0)
for side in (1, -1):
    stack(-2.0, side * (Y_SINK + 5.475), 1, 5)
vwire(5, -2.0, -(Y_SINK + 5.475), Y_SINK + 5.475, 0.6)


# Hold capacitor array

# 32 units at the slot-pair pitch, with dummies in the outer rows, at both ends and beside the
# Gm stage, so that every unit has the same neighbours.
grid = []
for k in range(half):
    grid += [(column_x[k] + MIM_PITCH_X * (j + 0.5), True) for j in range(2)]
grid = [(column_x[0] - MIM_PITCH_X / 2, False)] + grid + [(-CENTRE_WIDTH / 2 + MIM_PITCH_X / 2, False)]
grid += [(-x, used) for x, used in reversed(grid)]

for x, used in grid:
    for side in (1, -1):
        for y in MIM_ROWS:
            place(MIM, x - MIM_SIDE / 2, side * y - MIM_SIDE / 2)

        # bottom plates joined down the column and onto the vss rail
        for y_low, y_high in zip(MIM_ROWS, MIM_ROWS[1:]):
            box(METAL[5], x + MIM_BOTTOM.left, side * (y_low + MIM_BOTTOM.top), x + MIM_BOTTOM.right, side * (y_high + MIM_BOTTOM.bottom))
        box(METAL[5], x + MIM_BOTTOM.left, side * (MIM_ROWS[-1] + MIM_BOTTOM.top), x + MIM_BOTTOM.right, side * Y_RAIL)

        # dummy top plates onto the rail
        y_first = MIM_ROWS[2] if used else MIM_ROWS[0]
        box(METAL[6], x - 0.82, side * y_first, x + 0.82, side * (Y_RAIL + 0.63))
        box(VIA[5], x - 0.21, side * Y_RAIL - 0.21, x + 0.21, side * Y_RAIL + 0.21)

# units of each node, crossed over rows and halves
x_join_end = max(x for x, used in grid if used) + TRACK_OFFSET + 1.5
for x0, channel in zip(column_x, COLUMN_CHANNELS):
    x_own = x0 + 1.5 * MIM_PITCH_X
    inner, outer = MIM_ROWS[0], MIM_ROWS[1]
    units = {1: [(x_own, inner), (-x_own, outer), (x_own, -outer), (-x_own, -inner)],
             -1: [(x_own, outer), (-x_own, inner), (x_own, -inner), (-x_own, -outer)]}
    for side, places in units.items():
        for x, y in places:
            drawing.top_via2(track_x(x, side), y)
        y_join = side * JOIN_Y[channel]
        hwire(5, y_join, -x_join_end, x_join_end, JOIN_WIDTH)
        # Every track runs from the far half's last unit to the outermost join, so that all
        # nodes carry the same length and P and N overlap equally.
        for x in (x_own, -x_own):
            x_track = track_x(x, side)
            vwire(7, x_track, -side * (MIM_ROWS[1] + 1.0), side * (JOIN_Y[-1] + 1.0), TRACK_WIDTH)
            drawing.top_via2(x_track, y_join)
            top_via(x_track, y_join)

# vss shields: Metal5 between the joins, TopMetal2 between the plate columns
used_x = sorted(x for x, _ in grid)
shield_x = [(a + b) / 2 for a, b in zip(used_x, used_x[1:]) if a * b > 0]
for side in (1, -1):
    for y in SHIELD_Y:
        hwire(5, side * y, -x_vss_end, x_vss_end, JOIN_SHIELD)
    for hand in (-1, 1):
        vwire(5, hand * x_vss_end, side * Y_RAIL, side * SHIELD_Y[-1], 0.6)
for x in shield_x:
    vwire(7, x, -Y_TRACK, Y_TRACK, TRACK_WIDTH)
    for side in (1, -1):
        drawing.top_via2(x, side * Y_RAIL)
        top_via(x, side * Y_RAIL)


# Supplies

# vss rails along both long edges, vcc along the bottom, joined by the verticals at both ends
rail = drawing.width("vss_rail", 5)
for side in (1, -1):
    strap("vss_rail", 5, -x_vss_end - 0.3, side * Y_RAIL - rail / 2, x_vss_end + 0.3, side * Y_RAIL + rail / 2)
rail = drawing.width("vcc_rail", 5)
strap("vcc_rail", 5, -x_vcc_end - 0.8, Y_VCC_RAIL - rail / 2, x_vcc_end + 0.8, Y_VCC_RAIL + rail / 2)
label(5, "vss", 0.0, Y_RAIL)
label(5, "vcc", 0.0, Y_VCC_RAIL)

vcc_straps = []
for y_row, mirrored in zip(FOLLOWER_ROW_Y, FOLLOWER_MIRRORED):
    flip = -1 if mirrored else 1
    vcc_straps.append(y_row + flip * (COLLECTOR_BAR.center().y + VCC_GAP))
for hand in (-1, 1):
    x_vss, x_vcc = hand * x_vss_end, hand * x_vcc_end
    x_inner = hand * CENTRE_WIDTH / 2
    for side in (1, -1):
        for y in vcc_straps:
            width = drawing.width("vcc_strap", 1)
            strap("vcc_strap", 1, x_vcc, side * y - width / 2, x_inner, side * y + width / 2)
            cut_stack("vcc_strap", x_vcc, side * y, 1, 3)
        # substrate ties at the ends of the rows
        for y in [Y_QUAD] + FOLLOWER_ROW_Y:
            place(TAP, x_vss - 0.39, side * y - 0.39)
            stack(x_vss, side * y, 1, 3)
        cut_stack("vss_end", x_vss, side * Y_RAIL, 3, 5)
    width = drawing.width("vss_end", 3)
    strap("vss_end", 3, x_vss - width / 2, -Y_RAIL, x_vss + width / 2, Y_RAIL)
    width = drawing.width("vcc_riser", 3)
    strap("vcc_riser", 3, x_vcc - width / 2, Y_VCC_RAIL, x_vcc + width / 2, max(vcc_straps))
    cut_stack("vcc_riser", x_vcc, Y_VCC_RAIL, 3, 5)


# Substrate ties

# The npn13G2 draws its p+ ring without contacts. We contact every ring strip wherever Metal1
# leaves room, close the 0.4 um gaps between rows on Metal1 and take the rings to the vss shields.
# Taps round the Gm island join the Gm rings and the sink sources.
ACTIV = drawing.activ
CONTACT_PITCH = 0.4
TAP_WIDTH = 0.5
X_TAP = CENTRE_WIDTH / 2 - 2.0
Y_TAP = Y_RAIL - 1.2                      # pSD clear of the termination resistors
LINE_CLEARANCE = 1.0                      # ring metal kept off the steering and reset straps


def device_ring(cell):
    ring = max(pya.Region(cell.begin_shapes_rec(ACTIV)).merged().each(), key=lambda p: p.bbox().area())
    outer = ring.bbox()
    hole = max((pya.Region(outer) - pya.Region(ring)).each(), key=lambda p: p.bbox().area()).bbox()
    return outer.to_dtype(ly.dbu), hole.to_dtype(ly.dbu)


def contact_strips(strips, metal):
    """Cuts down the middle of each strip wherever their Metal1, with its end caps, fits. The Gm rings
    share a strip on the axis, so a cut that is already there is skipped."""
    placed = set()
    for strip in strips:
        along_x = strip.width() >= strip.height()
        length = strip.width() if along_x else strip.height()
        count = int((length - 0.5) / CONTACT_PITCH) + 1
        start = (length - (count - 1) * CONTACT_PITCH) / 2
        for k in range(count):
            x = strip.left + start + k * CONTACT_PITCH if along_x else strip.center().x
            y = strip.center().y if along_x else strip.bottom + start + k * CONTACT_PITCH
            cut = pya.DBox(x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            cover = cut.enlarged(0.05, 0) if along_x else cut.enlarged(0, 0.05)
            key = (round(x, 3), round(y, 3))
            if key not in placed and (pya.Region(cover.to_itype(ly.dbu)) - metal).is_empty():
                placed.add(key)
                box(VIA[0], cut.left, cut.bottom, cut.right, cut.top)


strips = []
for inst in drawing.top.each_inst():
    if inst.cell_index in (NPN.cell_index(), NPN_GM.cell_index()):
        strips += [b.transformed(inst.dcplx_trans) for b in ring_strips(*device_ring(inst.cell))]

# tap ring round the Gm island, with a bar along the axis from the Gm rings to the channel rings
gm_edge = GM_X[1] + device_ring(NPN_GM)[0].right + 0.4
tap_outer = pya.DBox(-X_TAP - TAP_WIDTH / 2, -Y_TAP - TAP_WIDTH / 2, X_TAP + TAP_WIDTH / 2, Y_TAP + TAP_WIDTH / 2)
taps = ring_strips(tap_outer, tap_outer.enlarged(-TAP_WIDTH, -TAP_WIDTH))
for hand in (-1, 1):
    for x_from, x_to in ((gm_edge, X_TAP - TAP_WIDTH / 2), (X_TAP + TAP_WIDTH / 2, CENTRE_WIDTH / 2 - 0.4)):
        x1, x2 = sorted((hand * x_from, hand * x_to))
        taps.append(pya.DBox(x1, -TAP_WIDTH / 2, x2, TAP_WIDTH / 2))
for tap in taps:
    drawing.p_strip(tap)

diffusion = pya.Region()
for strip in strips + taps:
    diffusion.insert(strip.to_itype(ly.dbu))
blocked = pya.Region(drawing.top.begin_shapes_rec(METAL[1])).sized(220)   # M1.e, wide lines
for x0 in column_x:
    for y in (Y_STEER, Y_RESET, -Y_STEER, -Y_RESET):
        reach = 0.25 + LINE_CLEARANCE
        blocked.insert(pya.DBox(x0, y - reach, x0 + COLUMN_WIDTH, y + reach).to_itype(ly.dbu))
metal = diffusion.sized(210).sized(-210) - blocked
metal = metal.sized(-79).sized(79)
contact_strips(strips + taps, metal)
contacts = pya.Region(drawing.top.shapes(VIA[0]))
metal = metal.interacting(contacts)
drawing.top.shapes(METAL[1]).insert(metal)

# middle shield over the shared strips of slots 0 and 1, one stack per piece of ring metal
ring_outer, ring_hole = device_ring(NPN)
tie_y = [Y_HOLD_VIA] + FOLLOWER_ROW_Y + [FOLLOWER_ROW_Y[-1] + (ring_outer.top + ring_hole.top) / 2]
for x0 in column_x:
    for y in tie_y + [-y for y in tie_y]:
        stack(x0 + SHIELD_X[1], y, 1, 4)

    # the base bars and vcc straps cut the follower rings' side strips, so a Metal2 strap on the
    # base side of each row joins every side strip to the one under the shield
    for y_row, mirrored in zip(FOLLOWER_ROW_Y, FOLLOWER_MIRRORED):
        flip = -1 if mirrored else 1
        y_strap = y_row + flip * (BASE_BAR.bottom - 0.2)
        for side in (1, -1):
            hwire(2, side * y_strap, x0, x0 + COLUMN_WIDTH, 0.3)
            for k in range(SLOTS + 1):
                via(1, x0 + k * RING_PITCH, side * y_strap)

# tap ring onto the sink source bars
for side in (1, -1):
    for hand in (-1, 1):
        hwire(1, side * (Y_SINK - 0.35 - SOURCE_BAR / 2), hand * (1.5 * SINKS_PER_SIDE + 0.5), hand * X_TAP, 0.25)


# Chip fill stays out of the whole core, so that no unextracted metal lands beside the hold
# nodes, XP and XN or the lines.
outline = drawing.top.dbbox()
drawing.nofill(outline.left, outline.bottom, outline.right, outline.top)

drawing.write(OUTPUT)
