# Disquad core from the kit's PCells, run by `make layout` into build/layout/core.gds

import os
import pya

# sizes that may still change
R_DEG_LENGTH = 0.8
R_DEG_WIDTH = 2.0
MIM_SIDE = 6.0
FOLLOWERS_PER_NODE = 8
QUAD_INSTANCES = 4

OUTPUT = os.environ.get("CORE_GDS", "build/layout/core.gds")

CHANNELS = 4
SINKS_PER_SIDE = 10

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("core")

GATPOLY = ly.layer(5, 0)
METAL = {1: ly.layer(8, 0), 2: ly.layer(10, 0), 3: ly.layer(30, 0), 4: ly.layer(50, 0), 5: ly.layer(67, 0), 6: ly.layer(126, 0)}
LABEL = {1: ly.layer(8, 25), 2: ly.layer(10, 25), 3: ly.layer(30, 25), 4: ly.layer(50, 25), 5: ly.layer(67, 25), 6: ly.layer(126, 25)}
VIA = {1: ly.layer(19, 0), 2: ly.layer(29, 0), 3: ly.layer(49, 0), 4: ly.layer(66, 0), 5: ly.layer(125, 0)}


# Drawing primitives

def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(metal, y, x1, x2, width):
    box(METAL[metal], x1, y - width / 2, x2, y + width / 2)


def vwire(metal, x, y1, y2, width):
    box(METAL[metal], x - width / 2, y1, x + width / 2, y2)


def via(level, x, y):
    """One cut between Metal(level) and Metal(level+1), with 0.39 um pads on both."""
    box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (level, level + 1):
        box(METAL[metal], x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)


def label(metal, text, x, y):
    top.shapes(LABEL[metal]).insert(pya.DText(text, pya.DTrans(x, y)))


def place(cell, x, y, mirror=False):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, mirror, x, y)))


def pcell(name, **params):
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return cell


def pin_boxes(cell, layer, datatype=2):
    boxes = [shape.dbox for shape in cell.each_shape(ly.layer(layer, datatype)) if shape.is_box()]
    return sorted(boxes, key=lambda b: b.center().y)


# Kit cells

NPN = pcell("npn13G2", Nx=1)
NPN_GM = pcell("npn13G2", Nx=4)
MIM = pcell("cmim", w=f"{MIM_SIDE}u", l=f"{MIM_SIDE}u")
R_DEG = pcell("rppd", w=f"{R_DEG_WIDTH}u", l=f"{R_DEG_LENGTH}u")
R_TERM = pcell("rppd", w="4u", l="0.5u")
SINK = pcell("nmos", w="10u", l="0.5u", ng=2)
TAP = pcell("ptap1", w="0.78u", l="0.78u")
GATE_CONTACT = pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)

# npn13G2 bars, base below the emitter and collector above (device coordinates)
BASE_Y = pin_boxes(NPN, 8)[0].center().y
COLLECTOR_Y = pin_boxes(NPN, 8)[1].center().y
GM_BASE = pin_boxes(NPN_GM, 8)[0]
GM_COLLECTOR = pin_boxes(NPN_GM, 8)[1]
GM_EMITTER = pin_boxes(NPN_GM, 10)[0]
GM_CENTRE = (GM_EMITTER.left + GM_EMITTER.right) / 2
TERM_BARS = pin_boxes(R_TERM, 8)
DEG_BARS = pin_boxes(R_DEG, 8)


def outline(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(ly.layer(layer, 0)))
    return region.bbox().to_dtype(ly.dbu).moved(pya.DVector(-MIM_SIDE / 2, -MIM_SIDE / 2))


# cmim plates about the unit's centre (the top plate's inset depends on the size)
MIM_TOP = outline(MIM, 126)
MIM_BOTTOM = outline(MIM, 67)


# Floorplan

# The N half is the P half mirrored about the XP/XN axis. Metal4 tracks run along the core and
# Metal3 straps cross them. Only the centre column crosses the axis on Metal5.
RING_PITCH = 6.3          # npn13G2 rings abut
Y_QUAD = 3.33             # quad rows' pSD meet on the axis
Y_FOLLOWER = 10.89        # follower rings abut the quad rings
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.35
STUB_WIDTH = 0.39
XP_WIDTH = 1.2
BAR_REACH = 0.5           # bars are lengthened away from the emitter to clear its Metal2
S_TRACK0 = -2.8
HOLD_PITCH = 1.0
RESET_TRACK0 = 11.6
Y_SINK = 18.5
Y_RESISTOR = 25.5
Y_RAIL = 28.6
CENTRE_WIDTH = 32.0

slots_per_half = max(QUAD_INSTANCES, FOLLOWERS_PER_NODE) // 2
assert QUAD_INSTANCES % 2 == 0 and FOLLOWERS_PER_NODE % 2 == 0
left_channels = [channel for channel in range(CHANNELS) for _ in range(slots_per_half)]
slot_channels = left_channels + left_channels[::-1]
half_width = len(left_channels) * RING_PITCH
x_centre = half_width + CENTRE_WIDTH / 2
slot_x = [RING_PITCH / 2 + RING_PITCH * k for k in range(len(left_channels))]
slot_x += [half_width + CENTRE_WIDTH + RING_PITCH / 2 + RING_PITCH * k for k in range(len(left_channels))]
slots_end = 2 * half_width + CENTRE_WIDTH


def track_y(first, index):
    return first + TRACK_PITCH * index


# shields on the even tracks, lines on the odd ones
def s_track(channel):
    return track_y(S_TRACK0, 2 * channel + 1)


# hold tracks between vss tracks at one pitch, the top one shared with the reset band
def hold_track(channel):
    return RESET_TRACK0 - HOLD_PITCH * (2 * (CHANNELS - channel) - 1)


def reset_track(channel):
    return track_y(RESET_TRACK0, 2 * channel + 1)


SHIELDS = [track_y(RESET_TRACK0, 2 * k) for k in range(CHANNELS + 1)]
SHIELDS += [RESET_TRACK0 - HOLD_PITCH * 2 * k for k in range(1, CHANNELS + 1)]
S_SHIELDS = [track_y(S_TRACK0, 2 * k) for k in range(CHANNELS + 1)]

# left end, vss and vcc verticals and the reset joins, nested so that the four lines are equally long
x_vss_left = -1.5
x_vcc_left = -2.9
x_reset_join = {channel: -4.3 - (reset_track(CHANNELS - 1) - reset_track(channel)) for channel in range(CHANNELS)}
x_vss_right = slots_end + 1.5
x_twist = x_centre

# hold capacitors, one column per channel over its slots in each half and a ring of dummies round each half
MIM_PITCH_Y = max(MIM_TOP.height() + 1.64, MIM_BOTTOM.height() + 0.3)
GROUP_WIDTH = slots_per_half * RING_PITCH
TAB_REACH = 1.16                       # bottom-plate edge to the top-plate via
INNER_DUMMY = MIM_BOTTOM.right + 6.0   # keeps the centre column's Metal5 clear


# capacitor columns over the slot groups, left to right
MIM_CHANNELS = [0, 1, 2, 3, 3, 2, 1, 0]

group_x = [sum(slot_x[k:k + slots_per_half]) / slots_per_half for k in range(0, len(slot_x), slots_per_half)]
half_groups = len(group_x) // 2
mim_columns = []
for groups, channels, right_half in ((group_x[:half_groups], MIM_CHANNELS[:half_groups], False),
                                     (group_x[half_groups:], MIM_CHANNELS[half_groups:], True)):
    first_dummy = x_centre + INNER_DUMMY if right_half else groups[0] - GROUP_WIDTH
    last_dummy = groups[-1] + GROUP_WIDTH if right_half else x_centre - INNER_DUMMY
    mim_columns.append((first_dummy, None, right_half))
    mim_columns += [(x, channel, right_half) for x, channel in zip(groups, channels)]
    mim_columns.append((last_dummy, None, right_half))
drops = [x + (1 if right else -1) * (MIM_BOTTOM.right + TAB_REACH) for x, channel, right in mim_columns if channel is not None]
x_hold_left = min(drops + slot_x) - 0.5
x_hold_right = max(drops + slot_x) + 0.75


# Slot columns, the quad and follower instances of one channel

def slot(x, channel, side, quad, follower):
    """Draw one side (side=+1 for P, -1 for N) of a slot column."""
    y_quad, y_follower = side * Y_QUAD, side * Y_FOLLOWER
    y_hold = side * hold_track(channel)
    x_base, x_collector = x - 0.45, x + 0.45

    if quad:
        place(NPN, x, y_quad, mirror=side < 0)
        y_cbar, y_bbar = y_quad + side * COLLECTOR_Y, y_quad + side * BASE_Y
        box(METAL[1], x - 0.925, y_cbar, x + 0.925, y_cbar + side * (0.12 + BAR_REACH))
        box(METAL[1], x - 0.975, y_bbar, x + 0.975, y_bbar - side * (0.12 + BAR_REACH))
        y_cvia, y_bvia = y_cbar + side * 0.27, y_bbar - side * 0.36

        # collector onto the hold track
        stack(x_collector, y_cvia, 1, 3)
        vwire(3, x_collector, min(y_cvia, y_hold), max(y_cvia, y_hold), STUB_WIDTH)
        via(3, x_collector, y_hold)

        # base down across the axis to the steering track (the P side draws the strip for both)
        stack(x_base, y_bvia, 1, 3)
        if side > 0:
            y_s = s_track(channel if x < x_twist else CHANNELS - 1 - channel)
            vwire(3, x_base, min(-y_bvia, y_s - 0.195), max(y_bvia, y_s + 0.195), STUB_WIDTH)
            via(3, x_base, y_s)

        # emitter onto XP or XN
        for dx in (-0.6, 0.0, 0.6):
            via(2, x + dx, y_quad)

    if follower:
        place(NPN, x, y_follower, mirror=side > 0)

        # emitter onto the hold track
        via(2, x_collector, y_follower)
        vwire(3, x_collector, min(y_follower, y_hold), max(y_follower, y_hold), STUB_WIDTH)
        via(3, x_collector, y_hold)

        # base up to the reset track
        y_bbar = y_follower - side * BASE_Y
        box(METAL[1], x - 0.975, y_bbar, x + 0.975, y_bbar + side * (0.12 + BAR_REACH))
        y_bvia = y_bbar + side * 0.36
        stack(x_base, y_bvia, 1, 3)
        y_r = side * reset_track(channel)
        vwire(3, x_base, min(y_bvia, y_r) - 0.195, max(y_bvia, y_r) + 0.195, STUB_WIDTH)
        via(3, x_base, y_r)


for index, (x, channel) in enumerate(zip(slot_x, slot_channels)):
    position = index % len(left_channels)
    if index >= len(left_channels):
        position = len(left_channels) - 1 - position
    rank = position - channel * slots_per_half
    for side in (1, -1):
        slot(x, channel, side, quad=rank < QUAD_INSTANCES // 2, follower=rank < FOLLOWERS_PER_NODE // 2)


# XP and XN, Metal2 through the quad emitters with Metal3 on top, bridged over the Gm pair
x_first = slot_x[0] - 1.0
x_last = slot_x[-1] + 1.0
bridge_left = half_width + 1.5
bridge_right = half_width + CENTRE_WIDTH - 1.5
gm_collector_via = Y_QUAD - (GM_COLLECTOR.center().y + 0.5)
for side in (1, -1):
    y = side * Y_QUAD
    for x1, x2 in ((x_first, bridge_left), (bridge_right, x_last)):
        hwire(2, y, x1, x2, XP_WIDTH)
        hwire(3, y, x1, x2, XP_WIDTH)
    y_bridge = side * (gm_collector_via - 0.1)
    hwire(3, y_bridge, bridge_left - 0.6, bridge_right + 0.6, 0.4)
    for x in (bridge_left - 0.3, bridge_right + 0.3):
        vwire(3, x, min(y, y_bridge) - 0.2, max(y, y_bridge) + 0.2, 0.6)


# Steering tracks, their order reversed once in the centre column

# Each channel's window takes in the swing of its neighbours' lines through their coupling to XP
# and XN. We reverse the order halfway so that XP and XN couple to every line alike, which keeps
# that charge out of the differential hold voltage (it gave up to 2.7 mV of channel offset).
s_left, s_right = x_vss_left - 0.3, x_vss_right + 0.3
for pair in range(CHANNELS // 2):
    low, high = pair, CHANNELS - 1 - pair
    y_low, y_high = s_track(low), s_track(high)
    x0 = x_twist - 1.4 + 2.1 * pair
    x1, x2 = x0 + 0.7, x0 + 1.4

    # the lower line steps up on Metal5
    hwire(4, y_low, s_left, x1, TRACK_WIDTH)
    hwire(4, y_high, x1, s_right, TRACK_WIDTH)
    via(4, x1, y_low)
    via(4, x1, y_high)
    vwire(5, x1, y_low, y_high, 0.3)

    # the upper line steps down on Metal2 and passes under the step
    hwire(4, y_high, s_left, x0, TRACK_WIDTH)
    hwire(4, y_low, x2, s_right, TRACK_WIDTH)
    stack(x0, y_high, 2, 4)
    vwire(2, x0, y_low, y_high, 0.3)
    hwire(2, y_low, x0, x2, 0.3)
    stack(x2, y_low, 2, 4)
for channel in range(CHANNELS):
    label(4, f"s{channel}", s_left + 0.3, s_track(channel))
for y in S_SHIELDS:
    hwire(4, y, s_left, s_right, TRACK_WIDTH)
    via(3, x_vss_left, y)
    via(3, x_vss_right, y)


# Gm stage in the centre column, one half per side

def gm_half(side):
    suffix = "n" if side > 0 else "p"
    y_dev = side * Y_QUAD
    x_dev = x_centre - GM_CENTRE
    place(NPN_GM, x_dev, y_dev, mirror=side > 0)

    # collector onto the bridge of its own X line (XQn drives XP on the P side)
    y_cbar = y_dev - side * GM_COLLECTOR.center().y
    box(METAL[1], x_dev + GM_COLLECTOR.left, y_cbar, x_dev + GM_COLLECTOR.right, y_cbar - side * (0.22 + BAR_REACH))
    for dx in (-3.1, -2.4, 2.4, 3.1):
        stack(x_centre + dx, side * gm_collector_via, 1, 3)

    # base out to the termination
    y_bbar = y_dev - side * GM_BASE.center().y
    box(METAL[1], x_dev + GM_BASE.left, y_bbar, x_dev + GM_BASE.right, y_bbar + side * (0.12 + BAR_REACH))
    y_bvia = y_bbar + side * 0.36
    x_in = x_centre - 3.2
    stack(x_in, y_bvia, 1, 3)
    y_term = side * (Y_RESISTOR + TERM_BARS[0].center().y)
    vwire(3, x_in, y_bvia, y_term, STUB_WIDTH)
    label(3, "in" + suffix, x_in, side * (Y_SINK - 1.0))

    # emitter up to the near sink line and the degeneration
    x_e = x_centre + 2.5
    for dy in (-0.45, 0.0, 0.45):
        via(2, x_e, y_dev + dy)
    y_near = side * (Y_SINK + 1.5)
    y_far = side * (Y_SINK + 3.5)
    y_deg = side * (Y_RESISTOR + DEG_BARS[0].center().y)
    vwire(3, x_e, y_dev - side * 0.65, y_deg if side > 0 else y_near, 0.6)
    via(2, x_e, y_near)

    # sinks, a checkerboard of the two emitters across both rows
    row_left = x_centre - 1.5 * SINKS_PER_SIDE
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
        near = (k % 2 == 0)
        y_drain = y_near if near else y_far
        box(METAL[1], drain_x - 0.105, y_drain - 0.2, drain_x + 0.105, y_drain + 0.2)
        box(VIA[1], drain_x - 0.095, y_drain - 0.095, drain_x + 0.095, y_drain + 0.095)
        # substrate ties under the source bar
        if k % 3 == 0:
            y_tap = y0 - side * 1.6
            place(TAP, x0 + 0.6, y_tap if side > 0 else y_tap - 0.78)
            box(METAL[1], x0 + 0.74, y0 - side * 0.5, x0 + 1.24, y0 - side * 1.2)
    row_right = row_left + 3.0 * SINKS_PER_SIDE
    hwire(2, y_near, row_left, row_right, 0.3)
    hwire(2, y_far, row_left, row_right, 0.3)
    hwire(1, side * (Y_SINK - 0.475), row_left - 0.7, row_right + 0.7, 0.25)
    hwire(1, side * (Y_SINK + 5.475), row_left, row_right, 0.25)
    label(1, "vbn", row_left + 0.5, side * (Y_SINK + 5.475))

    # source bar to the rail at both ends
    for x in (row_left - 0.5, row_right + 0.5):
        hwire(1, side * (Y_SINK - 0.475), x - 0.2, x + 0.2, 0.39)
        stack(x, side * (Y_SINK - 0.475), 1, 5)
        vwire(5, x, side * (Y_SINK - 0.475), side * Y_RAIL, 0.6)

    # termination to VICM
    x_term = x_centre - 5.2
    place(R_TERM, x_term, side * Y_RESISTOR, mirror=side < 0)
    stack(x_in, y_term, 1, 3)
    y_vicm = side * (Y_RESISTOR + TERM_BARS[1].center().y)
    stack(x_centre - 3.5, y_vicm, 1, 5)

    return row_left, row_right, y_near, y_far


sink_rows = {side: gm_half(side) for side in (1, -1)}

# degeneration between the emitters, on the P side
x_deg = x_centre + 1.5
place(R_DEG, x_deg, Y_RESISTOR)
stack(x_centre + 2.5, Y_RESISTOR + DEG_BARS[0].center().y, 1, 3)
y_deg_top = Y_RESISTOR + DEG_BARS[1].center().y
stack(x_centre + 2.5, y_deg_top, 1, 5)

# emitters cross the axis on Metal5, each far sink line to the other side's near line
x_cross_p, x_cross_n = x_centre + 5.0, x_centre - 5.0
near_p, far_p = sink_rows[1][2:]
near_n, far_n = sink_rows[-1][2:]
stack(x_cross_p, far_p, 2, 5)
stack(x_cross_p, near_n, 2, 5)
vwire(5, x_cross_p, near_n, y_deg_top + 0.3, 0.6)
hwire(5, y_deg_top, x_centre + 2.5, x_cross_p, 0.6)
stack(x_cross_n, far_n, 2, 5)
stack(x_cross_n, near_p, 2, 5)
vwire(5, x_cross_n, far_n, near_p, 0.6)

# VICM and VBN join across the axis on Metal5
vwire(5, x_centre - 3.5, -(Y_RESISTOR + TERM_BARS[1].center().y), Y_RESISTOR + TERM_BARS[1].center().y, 0.6)
label(5, "vicm", x_centre - 3.5, 0.0)
x_vbn = x_centre - 2.0
for side in (1, -1):
    stack(x_vbn, side * (Y_SINK + 5.475), 1, 5)
vwire(5, x_vbn, -(Y_SINK + 5.475), Y_SINK + 5.475, 0.6)


# Hold and reset tracks

for side in (1, -1):
    suffix = "p" if side > 0 else "n"
    for channel in range(CHANNELS):
        hwire(4, side * hold_track(channel), x_hold_left, x_hold_right, TRACK_WIDTH)
        label(4, f"h{channel}{suffix}", x_hold_left + 0.2, side * hold_track(channel))
        y = side * reset_track(channel)
        hwire(4, y, x_reset_join[channel] - 0.2, x_vss_right + 0.3, TRACK_WIDTH)
        via(3, x_reset_join[channel], y)
    for y in SHIELDS:
        hwire(4, side * y, x_vss_left - 0.3, x_vss_right + 0.3, TRACK_WIDTH)
        via(3, x_vss_left, side * y)
        via(3, x_vss_right, side * y)
for channel in range(CHANNELS):
    vwire(3, x_reset_join[channel], -reset_track(channel) - 0.195, reset_track(channel) + 0.195, STUB_WIDTH)
    label(4, f"r{channel}", x_reset_join[channel], reset_track(channel))


# Supplies

# follower collectors share one Metal1 strip per side, joined at the left end
y_vcc = Y_FOLLOWER - COLLECTOR_Y - 0.3
for side in (1, -1):
    hwire(1, side * y_vcc, x_vcc_left - 0.3, slots_end, 0.59)
    stack(x_vcc_left, side * y_vcc, 1, 3)
vwire(3, x_vcc_left, -y_vcc, y_vcc, 0.6)
label(1, "vcc", x_vcc_left, y_vcc)

# substrate ties at both ends of the slot rows, on the vss verticals
for x in (x_vss_left, x_vss_right):
    for y in (Y_QUAD, -Y_QUAD, Y_FOLLOWER + 2.0, -Y_FOLLOWER - 2.0):
        place(TAP, x - 0.39, y - 0.39)
        stack(x, y, 1, 3)
    vwire(3, x, -Y_RAIL, Y_RAIL, 0.6)
    for side in (1, -1):
        stack(x, side * Y_RAIL, 3, 5)

# Metal5 rails along both long edges, joined at the ends by the capacitors' outer bars
x_rail_left = mim_columns[0][0] + MIM_BOTTOM.left - 5.7
x_rail_right = mim_columns[-1][0] + MIM_BOTTOM.right
for side in (1, -1):
    hwire(5, side * Y_RAIL, x_rail_left, x_rail_right, 1.0)
for x in (x_rail_left + 0.3, x_rail_right - 0.3):
    vwire(5, x, -Y_RAIL, Y_RAIL, 0.6)
label(5, "vss", x_vss_left, Y_RAIL)


# Hold capacitors

def mim_unit(x, y, x_left):
    """One cmim unit centred at (x, y); its bottom plate joins the plate or bar that ends at x_left."""
    place(MIM, x - MIM_SIDE / 2, y - MIM_SIDE / 2)
    inner = abs(y) < MIM_PITCH_Y
    outer = abs(y) > 2 * MIM_PITCH_Y
    strap_y = y if outer else y + (-1 if (y > 0) == inner else 1) * (MIM_TOP.top - 1.0)
    if x_left is not None:
        box(METAL[5], x_left, strap_y - 0.3, x + MIM_BOTTOM.left, strap_y + 0.3)


def top_plate_drop(x, hand, y1, y2, y_via):
    """Top-plate bar beside the column (hand -1 left, +1 right) with a TopVia1 onto Metal5 at y_via."""
    x_via = x + hand * (MIM_BOTTOM.right + TAB_REACH)
    box(METAL[6], x_via + hand * 0.9, y1, x + hand * (MIM_TOP.right - 0.3), y2)
    box(VIA[5], x_via - 0.21, y_via - 0.21, x_via + 0.21, y_via + 0.21)
    return x_via


rows = [(k + 0.5) * MIM_PITCH_Y for k in range(3)]
for index, (x, channel, right_half) in enumerate(mim_columns):
    # each plate joins its left neighbour in the same half, and the left half's first joins the rail bar
    if index == 0:
        x_left = x_rail_left + 0.6
    elif mim_columns[index - 1][2] == right_half:
        x_left = mim_columns[index - 1][0] + MIM_BOTTOM.right
    else:
        x_left = None
    hand = 1 if right_half else -1
    for side in (1, -1):
        for row, y in enumerate(rows):
            mim_unit(x, side * y, x_left)

            # a dummy's top plate onto its own bottom plate
            if channel is None or row == 2:
                x_via = top_plate_drop(x, hand, side * y - 0.82, side * y + 0.82, side * y)
                box(METAL[5], x_via + hand * 0.31, side * y - 0.31, x + hand * (MIM_BOTTOM.right - 0.1), side * y + 0.31)
        box(METAL[5], x + MIM_BOTTOM.left, side * (rows[0] + MIM_BOTTOM.top), x + MIM_BOTTOM.right, side * (rows[1] + MIM_BOTTOM.bottom))
        if channel is None:
            continue

        # both units of the column share one top-plate bar and drop onto their hold track
        y_low, y_high = sorted((side * (rows[0] + MIM_TOP.bottom), side * (rows[1] + MIM_TOP.top)))
        y_track = side * hold_track(channel)
        x_via = top_plate_drop(x, hand, y_low, y_high, y_track)
        box(METAL[5], x_via - 0.31, y_track - 0.31, x_via + 0.31, y_track + 0.31)
        via(4, x_via, y_track)


os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
ly.write(OUTPUT)
bbox = top.dbbox()
print(f"core: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2, {OUTPUT}")
