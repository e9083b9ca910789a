# ============================================================================
# gadroop_core.py  Drawn hold capacitors, switches and ramp sink
# ============================================================================

import sys

import gdstk

DEVICES = "build/layout/gadroop_devices.gds"
TARGET = "build/layout/gadroop_core.gds"

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
ACTIV, POLY, CONT, PSD, NWELL, SUBSTRATE = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (40, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
PIN_TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

# cut size, cut space, and the metal drawn around the cuts below and above
VIA_CUT = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}
VIA_SPACE = {1: 0.22, 2: 0.22, 3: 0.22, 4: 0.22, 5: 0.42}
VIA_ENCLOSURE = {1: (0.1, 0.1), 2: (0.1, 0.1), 3: (0.1, 0.1), 4: (0.1, 0.1), 5: (0.1, 0.42)}
METAL_WIDTH = {1: 0.16, 2: 0.2, 3: 0.2, 4: 0.2, 5: 0.2, 6: 1.64}

GRID = 0.005
LINE_WIDTH = 0.39
PAD_HALF = 0.195
TAP_OFFSET = 1.05


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def wire(cell, level, points, width):
    """Manhattan wire on one metal, square ends."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if snap(xa) != snap(xb) and snap(ya) != snap(yb):
            raise ValueError(f"Metal{level} segment ({xa}, {ya}) to ({xb}, {yb}) is not Manhattan")
        box(cell, METAL[level], min(xa, xb) - half, min(ya, yb) - half,
            max(xa, xb) + half, max(ya, yb) + half)


def via(cell, x, y, low, high, columns=2, rows=1):
    """Stacked via arrays from metal low up to metal high, with their pads."""
    for level in range(low, high):
        cut, space = VIA_CUT[level], VIA_SPACE[level]
        span_x = columns * cut + (columns - 1) * space
        span_y = rows * cut + (rows - 1) * space
        for i in range(columns):
            for j in range(rows):
                x0 = x - span_x / 2 + i * (cut + space)
                y0 = y - span_y / 2 + j * (cut + space)
                box(cell, VIA[level], x0, y0, x0 + cut, y0 + cut)
        for metal, margin in zip((level, level + 1), VIA_ENCLOSURE[level]):
            half_x = max(span_x / 2 + margin, METAL_WIDTH[metal] / 2)
            half_y = max(span_y / 2 + margin, METAL_WIDTH[metal] / 2)
            box(cell, METAL[metal], x - half_x, y - half_y, x + half_x, y + half_y)


def poly_contact(cell, x, y):
    """Two contacts side by side on a poly pad, under a Metal1 pad."""
    box(cell, POLY, x - 0.32, y - 0.15, x + 0.32, y + 0.15)
    for offset in (-0.17, 0.17):
        box(cell, CONT, x + offset - 0.08, y - 0.08, x + offset + 0.08, y + 0.08)
    box(cell, METAL[1], x - 0.4, y - PAD_HALF, x + 0.4, y + PAD_HALF)


def ptap_ring(cell, x0, y0, x1, y1, width=1.0):
    """Substrate ring on Metal1 with its contacts; x0..x1 and y0..y1 are the outer edges."""
    sides = ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width))
    for side in sides:
        box(cell, ACTIV, *side)
        box(cell, SUBSTRATE, *side)
        box(cell, METAL[1], *side)
    box(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y0 + width + 0.03)
    box(cell, PSD, x0 - 0.03, y1 - width - 0.03, x1 + 0.03, y1 + 0.03)
    box(cell, PSD, x0 - 0.03, y0, x0 + width + 0.03, y1)
    box(cell, PSD, x1 - width - 0.03, y0, x1 + 0.03, y1)

    # contacts on the centre line, kept clear of the corners
    middle = width / 2
    for start, end, fixed, horizontal in ((x0, x1, y0 + middle, True), (x0, x1, y1 - middle, True),
                                          (y0 + width, y1 - width, x0 + middle, False),
                                          (y0 + width, y1 - width, x1 - middle, False)):
        count = int((end - start - 0.6) / 0.5)
        first = (start + end) / 2 - (count - 1) * 0.25
        for index in range(count):
            along = first + index * 0.5
            x, y = (along, fixed) if horizontal else (fixed, along)
            box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def label(cell, text, level, x, y):
    layer, texttype = PIN_TEXT[level]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


def place(cell, device, x, y, x_reflection=False):
    cell.add(gdstk.Reference(device, (snap(x), snap(y)), x_reflection=x_reflection))


class Mos:
    """A kit transistor placed at (x, y), with its terminal columns and gate."""

    def __init__(self, cell, name, x, y):
        device = kit[name]
        place(cell, device, x, y)
        metal = sorted(p.bounding_box() for p in device.polygons if (p.layer, p.datatype) == METAL[1])
        gate = [p.bounding_box() for p in device.polygons if (p.layer, p.datatype) == POLY][0]
        active = [p.bounding_box() for p in device.polygons if (p.layer, p.datatype) == ACTIV]
        self.cell = cell
        self.left = x + (metal[0][0][0] + metal[0][1][0]) / 2
        self.right = x + (metal[-1][0][0] + metal[-1][1][0]) / 2
        self.gate = x + (gate[0][0] + gate[1][0]) / 2
        self.length = gate[1][0] - gate[0][0]
        self.bottom = y + min(box[0][1] for box in active)
        self.top = y + max(box[1][1] for box in active)

    def gate_contact(self, above=True, height=0.42):
        """Poly contact beyond the active, centred on the gate."""
        edge = self.top if above else self.bottom
        y = edge + height if above else edge - height
        half = min(self.length, 0.64) / 2
        box(self.cell, POLY, self.gate - half, edge, self.gate + half, y)
        poly_contact(self.cell, self.gate, y)
        return self.gate, y

    def column(self, side, y, width=0.16):
        """Metal1 strip from one source or drain column out to height y."""
        x = self.left if side == "left" else self.right
        if y > self.top:
            box(self.cell, METAL[1], x - width / 2, self.top - 0.1, x + width / 2, y)
        else:
            box(self.cell, METAL[1], x - width / 2, self.bottom + 0.1, x + width / 2, y)
        return x, y


INPUT_OFFSET = 0.7


def inverter(cell, x, nmos, pmos, nmos_y, pmos_y, middle, vss_top, vddd_bottom):
    """NMOS under PMOS on one poly gate; returns the input and output points."""
    lower = Mos(cell, nmos, x, nmos_y)
    upper = Mos(cell, pmos, x, pmos_y)
    box(cell, POLY, lower.gate - lower.length / 2, lower.top, lower.gate + lower.length / 2, upper.bottom)
    box(cell, POLY, x - INPUT_OFFSET, middle - 0.15, lower.gate + lower.length / 2, middle + 0.15)
    poly_contact(cell, x - INPUT_OFFSET, middle)
    box(cell, METAL[1], lower.right - 0.08, lower.top - 0.01, lower.right + 0.08, upper.bottom + 0.01)
    lower.column("left", vss_top)
    upper.column("left", vddd_bottom)
    via(cell, x - INPUT_OFFSET, middle, 1, 2, 1, 2)
    via(cell, lower.right, middle, 1, 2, 1, 2)
    return (x - INPUT_OFFSET, middle), (lower.right, middle)


def gate_offset(name):
    """Distance from a kit transistor's origin to the centre of its gate."""
    gate = [p.bounding_box() for p in kit[name].polygons if (p.layer, p.datatype) == POLY][0]
    return (gate[0][0] + gate[1][0]) / 2


library = gdstk.Library("gadroop", unit=1e-6, precision=1e-9)
kit = {device.name: device for device in gdstk.read_gds(DEVICES).cells}
for device in kit.values():
    library.add(device)

core = library.new_cell("gadroop_core")

# ----------------------------------------------------------------------------
# Hold capacitor array
# ----------------------------------------------------------------------------
# Four columns by two rows of unit capacitors, A and B interleaved about both
# axes. Row 0 is the lower row. The unit is trimmed so that node A with its
# extracted wiring, switches, sink and comparator input comes to 8.0 pF.
UNIT = 36.2
COLUMN_PITCH = UNIT + 3.0
ROW_PITCH = UNIT + 10.0
ARRAY = {(0, 0): "B", (1, 0): "A", (2, 0): "A", (3, 0): "B",
         (0, 1): "A", (1, 1): "B", (2, 1): "B", (3, 1): "A"}
CENTRE_X = (3 * COLUMN_PITCH + UNIT) / 2
CENTRE_Y = (ROW_PITCH + UNIT) / 2

for (column, row), side in ARRAY.items():
    place(core, kit["cmim_unit"], column * COLUMN_PITCH, row * ROW_PITCH)


def rotated(x0, y0, x1, y1):
    """The same box turned by 180 degrees about the array centre."""
    return 2 * CENTRE_X - x1, 2 * CENTRE_Y - y1, 2 * CENTRE_X - x0, 2 * CENTRE_Y - y0


# Top plates on TopMetal1 and bottom plates on Metal5 take the same path, so
# each capacitor's wiring lies over its own bottom plate. B's path is A's
# turned by 180 degrees, which gives both exactly the same length.
BRIDGE = (UNIT + COLUMN_PITCH - 1.0, 13.25, 2 * COLUMN_PITCH + 1.0, 23.25)
CHANNEL_BAR = (20.0, CENTRE_Y - 1.0, COLUMN_PITCH + 16.5, CENTRE_Y + 1.0)
CHANNEL_UP = (20.0, CENTRE_Y, 24.0, ROW_PITCH + 1.0)
CHANNEL_DOWN = (COLUMN_PITCH + 12.5, UNIT - 1.0, COLUMN_PITCH + 16.5, CENTRE_Y)
TRUNK_Y = ROW_PITCH + UNIT + 4.0
TRUNK = (20.0, TRUNK_Y, 2 * CENTRE_X - 20.0, TRUNK_Y + 2.0)
TRUNK_LEFT = (20.0, ROW_PITCH + UNIT - 1.0, 24.0, TRUNK_Y + 1.0)
TRUNK_RIGHT = (2 * CENTRE_X - 24.0, ROW_PITCH + UNIT - 1.0, 2 * CENTRE_X - 20.0, TRUNK_Y + 1.0)

for level in (5, 6):
    for shape in (BRIDGE, CHANNEL_BAR, CHANNEL_UP, CHANNEL_DOWN, TRUNK, TRUNK_LEFT, TRUNK_RIGHT):
        box(core, METAL[level], *shape)
        box(core, METAL[level], *rotated(*shape))

# ----------------------------------------------------------------------------
# Switch group, drawn once for A above the array and mirrored for B
# ----------------------------------------------------------------------------
# Local y grows away from the array. The switches sit in a substrate ring of
# their own (the quiet ground), with the tracking gate's drain, the steering
# switch and the stub to the trunk packed at the left. The six inverters
# above them run on their own rails, 5.6 um clear of the ring, and each
# switch is placed with its gate straight below the driver output that
# feeds it. The group is placed so that the steering switch's drain column
# lies on the array's centre line, under the gap in the middle of the sink.
switches = library.new_cell("gadroop_switches")
DRAIN_X = -2.5
GROUP_X = CENTRE_X - DRAIN_X
GROUP_Y = TRUNK_Y + 2.0 + 5.5
TRUNK_LOCAL = -5.5

SWITCH_Y, STEER_SWITCH_Y, GATE_Y = 2.0, 3.5, 4.42
TOP_STRAP_Y, SENSE_Y, DRAIN_EXIT_Y = 1.0, -0.3, 2.6
RING = (-2.2, -2.0, 20.3, 6.0)
LIFT = 5.0
NMOS_Y, PMOS_Y, MIDDLE_Y = 8.0 + LIFT, 9.7 + LIFT, 9.1 + LIFT
VSS_RAIL, VDDD_RAIL = (6.6 + LIFT, 7.6 + LIFT), (12.8 + LIFT, 13.8 + LIFT)
RAIL_X = (0.5, 20.0)
DRIVER_X, DRIVER_PITCH = 1.53, 3.2
STEER_PAD_X, STEER_GATE_X = -0.3, -1.7
SENSE_X, TOP_X, PLATE_X, VPED_X = 3.7, 4.2, 14.9, 21.0
TOP_STACK_Y = -3.3

# control inputs leave the drivers at these heights for the block's edge
RUN_Y = {"trk": 21.5, "bot": 23.0, "ped": 24.5, "ramp": 23.0}
CHANNEL_TOP = 26.0

# drivers: trk, gate_p, bot, bot_n, ped, ped_n in; gate_p, gate_n, bot_n, gate_bot, ped_n, gate_ped out
drivers = []
for index in range(6):
    x = DRIVER_X + index * DRIVER_PITCH
    drivers.append(inverter(switches, x, "n0p5", "p1", NMOS_Y, PMOS_Y, MIDDLE_Y, VSS_RAIL[1], VDDD_RAIL[0]))
    place(switches, kit["ptap"], x + TAP_OFFSET, VSS_RAIL[0])
    if index % 2 == 0:
        place(switches, kit["ntap"], x + TAP_OFFSET, VDDD_RAIL[0])
box(switches, METAL[1], RAIL_X[0], VSS_RAIL[0], RAIL_X[1], VSS_RAIL[1])
box(switches, METAL[1], RAIL_X[0], VDDD_RAIL[0], RAIL_X[1], VDDD_RAIL[1])
box(switches, NWELL, RAIL_X[0] - 0.2, PMOS_Y - 0.4, RAIL_X[1], VDDD_RAIL[1] + 0.3)


def under_driver(name, driver):
    """x at which a switch's gate lies straight below a driver's output."""
    return drivers[driver][1][0] - gate_offset(name)


steer = Mos(switches, "n0p5", 0.0, STEER_SWITCH_Y)
tracking_p = Mos(switches, "p2_l0p5", under_driver("p2_l0p5", 0), SWITCH_Y)
tracking_n = Mos(switches, "n2_l0p5", under_driver("n2_l0p5", 1), SWITCH_Y)
bottom = Mos(switches, "n2_l0p13", under_driver("n2_l0p13", 3), SWITCH_Y)
pedestal = Mos(switches, "n2_l0p13", under_driver("n2_l0p13", 5), SWITCH_Y)
ptap_ring(switches, *RING)

# tracking PMOS in its own n-well on vsense, tied through the tap between the pair
place(switches, kit["ntap"], 3.2, 2.5)
box(switches, NWELL, 1.25, 1.65, 4.45, 4.35)
box(switches, METAL[1], tracking_p.right, 2.9, tracking_n.left, 3.1)
box(switches, METAL[1], SENSE_X - 0.3, SENSE_Y, SENSE_X + 0.3, 2.55)
via(switches, SENSE_X, SENSE_Y, 1, 2, 2, 2)
wire(switches, 2, [(SENSE_X, SENSE_Y), (RING[0] - 0.5, SENSE_Y)], 1.0)

# top plate: steering switch, tracking PMOS and NMOS on one strap, then the stub
for device, side in ((steer, "right"), (tracking_p, "left"), (tracking_n, "right")):
    via(switches, *device.column(side, TOP_STRAP_Y), 1, 2, 2, 2)
wire(switches, 2, [(steer.right, TOP_STRAP_Y), (tracking_n.right, TOP_STRAP_Y)], 0.3)
via(switches, TOP_X, TOP_STRAP_Y, 2, 3, 2, 2)
wire(switches, 3, [(TOP_X, TOP_STRAP_Y), (TOP_X, TOP_STACK_Y)], 0.8)
via(switches, TOP_X, TOP_STACK_Y, 3, 6, 2, 2)
box(switches, METAL[6], TOP_X - 1.05, TRUNK_LOCAL - 0.5, TOP_X + 1.05, TOP_STACK_Y)

# steering switch: the far side leaves at the left, the gate on Metal2
steer.column("left", DRAIN_EXIT_Y)
box(switches, METAL[1], STEER_PAD_X, DRAIN_EXIT_Y - 0.4, steer.left + 0.08, DRAIN_EXIT_Y + 0.4)
via(switches, STEER_PAD_X, DRAIN_EXIT_Y, 1, 2, 2, 2)
x, y = steer.gate_contact(height=GATE_Y - STEER_SWITCH_Y - 0.5)
via(switches, x, y, 1, 2)
wire(switches, 2, [(x, y), (STEER_GATE_X, y)], 0.3)

# bottom plate: both switches on one Metal1 strap, down to the Metal5 trunk
bottom.column("right", TOP_STRAP_Y)
pedestal.column("left", TOP_STRAP_Y)
box(switches, METAL[1], bottom.right - 0.08, TOP_STRAP_Y - 0.15, pedestal.left + 0.08, TOP_STRAP_Y + 0.15)
via(switches, PLATE_X, TOP_STRAP_Y, 1, 4, 2, 2)
wire(switches, 4, [(PLATE_X, TOP_STRAP_Y), (PLATE_X, TRUNK_LOCAL - 1.0)], 0.8)
via(switches, PLATE_X, TRUNK_LOCAL - 1.0, 4, 5, 2, 2)

# bottom-plate switch straight onto the ring; pedestal reference out at the right
bottom.column("left", RING[1] + 0.5)
pedestal.column("right", SENSE_Y)
via(switches, pedestal.right, SENSE_Y, 1, 2, 2, 2)
wire(switches, 2, [(pedestal.right, SENSE_Y), (VPED_X, SENSE_Y)], 0.3)

# driver pairs chained on Metal2; each pair's input rises to its run
for first, net in ((0, "trk"), (2, "bot"), (4, "ped")):
    wire(switches, 2, [drivers[first][1], drivers[first + 1][0]], 0.3)
    x, y = drivers[first][0]
    via(switches, x, y, 2, 3, 1, 2)
    wire(switches, 3, [(x, y), (x, RUN_Y[net])], 0.3)
    via(switches, x, RUN_Y[net], 2, 3)

for device, driver in ((tracking_p, 0), (tracking_n, 1), (bottom, 3), (pedestal, 5)):
    x, y = device.gate_contact(height=GATE_Y - SWITCH_Y - 2.0)
    via(switches, x, y, 1, 3)
    out = drivers[driver][1]
    via(switches, *out, 2, 3, 1, 2)
    wire(switches, 3, [out, (x, y)], 0.3)

place(core, switches, GROUP_X, GROUP_Y)
place(core, switches, GROUP_X, 2 * CENTRE_Y - GROUP_Y, x_reflection=True)


def group_point(x, y, side):
    """A point given in the switch group's own coordinates, in the core."""
    return GROUP_X + x, (GROUP_Y + y if side == "a" else 2 * CENTRE_Y - GROUP_Y - y)


def group_box(layer, x0, y0, x1, y1, side):
    xa, ya = group_point(x0, y0, side)
    xb, yb = group_point(x1, y1, side)
    box(core, layer, xa, ya, xb, yb)


def group_wire(level, points, width, side):
    wire(core, level, [group_point(x, y, side) for x, y in points], width)


def group_via(x, y, low, high, side, columns=2, rows=1):
    via(core, *group_point(x, y, side), low, high, columns, rows)


# B's steering switch is a dummy on vb with its gate on the quiet ground
group_wire(2, [(STEER_PAD_X, DRAIN_EXIT_Y), (STEER_PAD_X, TOP_STRAP_Y), (steer.right, TOP_STRAP_Y)], 0.3, "b")
group_via(STEER_GATE_X, GATE_Y, 1, 2, "b", 1, 2)

# B's pedestal switch returns to the ring
group_box(METAL[1], pedestal.right - 0.15, SENSE_Y, pedestal.right + 0.15, RING[1] + 0.5, "b")

# ----------------------------------------------------------------------------
# Steering inverters, dump switch and dump follower, beside A's drivers
# ----------------------------------------------------------------------------
# They have rails of their own, carried out to the left. The gap between
# their rails and the drivers' lets the sink's drain come down to the
# steering switch without crossing a rail. The dump follower stands above
# the vddd rail, the dump switch in the NMOS row.
STEER_LEFT, STEER_RIGHT = -17.0, -3.6
for rail in (VSS_RAIL, VDDD_RAIL):
    group_box(METAL[1], STEER_LEFT, rail[0], STEER_RIGHT, rail[1], "a")
group_box(NWELL, -12.5, PMOS_Y - 0.4, STEER_RIGHT, VDDD_RAIL[1] + 0.3, "a")

steering = library.new_cell("gadroop_steering")
ramp_in, off = inverter(steering, -11.0, "n0p3", "p0p6", NMOS_Y, PMOS_Y, MIDDLE_Y, VSS_RAIL[1], VDDD_RAIL[0])
off_in, on = inverter(steering, -8.0, "n0p3", "p0p6", NMOS_Y, PMOS_Y, MIDDLE_Y, VSS_RAIL[1], VDDD_RAIL[0])
place(steering, kit["ptap"], -14.5, VSS_RAIL[0])
place(steering, kit["ntap"], -10.0, VDDD_RAIL[0])
wire(steering, 2, [off, off_in], 0.3)
via(steering, *ramp_in, 2, 3, 1, 2)
wire(steering, 3, [ramp_in, (ramp_in[0], RUN_Y["ramp"])], 0.3)
via(steering, ramp_in[0], RUN_Y["ramp"], 2, 3)

DUMP_ROW = NMOS_Y + 0.25
DUMP_X = -6.0
dump_switch = Mos(steering, "n0p5", -5.2, NMOS_Y)
follower = Mos(steering, "n4_l1", DUMP_X - 1.53, VDDD_RAIL[1] + 1.8)

# off to the dump switch's gate on Metal4, over the second inverter
x, y = dump_switch.gate_contact()
via(steering, *off_in, 2, 4)
wire(steering, 4, [off_in, (x, off_in[1]), (x, y)], 0.3)
via(steering, x, y, 1, 4)

# on down to the steering switch's gate
via(steering, *on, 2, 3, 1, 2)
wire(steering, 3, [on, (on[0], GATE_Y)], 0.3)
via(steering, on[0], GATE_Y, 2, 3)
wire(steering, 2, [(on[0], GATE_Y), (STEER_GATE_X, GATE_Y)], 0.3)

# drain: the dump switch taps the sink's drain on its way to the steering switch
box(steering, METAL[1], dump_switch.right - 0.08, DUMP_ROW - 0.15, DRAIN_X, DUMP_ROW + 0.15)
via(steering, DRAIN_X, DUMP_ROW, 1, 3, 1, 2)
wire(steering, 2, [(STEER_PAD_X, DRAIN_EXIT_Y), (DRAIN_X, DRAIN_EXIT_Y)], 0.8)
via(steering, DRAIN_X, DRAIN_EXIT_Y, 2, 3, 2, 2)

# dump node up to the follower's source, its drain on vddd
box(steering, METAL[1], DUMP_X, DUMP_ROW - 0.15, dump_switch.left + 0.08, DUMP_ROW + 0.15)
via(steering, DUMP_X, DUMP_ROW, 1, 3, 1, 2)
wire(steering, 3, [(DUMP_X, DUMP_ROW), (DUMP_X, follower.bottom + 0.15)], 0.3)
via(steering, follower.right, follower.bottom + 0.15, 1, 3)
follower.column("left", VDDD_RAIL[1] - 0.1, 0.3)
FOLLOWER_GATE = follower.gate_contact()
via(steering, *FOLLOWER_GATE, 1, 3)

place(core, steering, GROUP_X, GROUP_Y)

# ----------------------------------------------------------------------------
# Ramp sink
# ----------------------------------------------------------------------------
# Fourteen columns, each a 5 um bottom device under its 10 um cascode, in the
# order dummy RRRSRR|RRSRRR dummy, so the sink's two halves sit at the
# reference's centroid. The source of each bottom device rises straight into
# its cascode. Every line runs the whole row in the channels beside the
# devices, so each unit sees the same metal; a unit taps a line only by its
# own via. The drain line runs last, with a quiet line between it and iramp,
# and leaves straight down the gap on the centre line.
ROLES = ["dummy"] + list("RRRSRRRRSRRR") + ["dummy"]
SINK_PITCH = 12.0
SINK_X0 = CENTRE_X - len(ROLES) * SINK_PITCH / 2
LOWER_Y = GROUP_Y + CHANNEL_TOP + 1.6
LOWER_TOP = LOWER_Y + 2.0
UPPER_Y = LOWER_TOP + 2.6
UPPER_TOP = UPPER_Y + 2.0
GATE_LINE, REF_LINE, TAIL_LINE = LOWER_TOP + 0.42, LOWER_TOP + 1.1, LOWER_TOP + 1.8
CGATE_LINE, IRAMP_LINE = UPPER_TOP + 0.42, UPPER_TOP + 1.1
SHIELD_LINE, DRAIN_LINE = UPPER_TOP + 2.2, UPPER_TOP + 3.3
SINK_RING = (SINK_X0 - 1.6, LOWER_Y - 1.6, SINK_X0 + len(ROLES) * SINK_PITCH + 1.6, UPPER_TOP + 5.1)
LINE_X = (SINK_X0 - 0.5, SINK_X0 + len(ROLES) * SINK_PITCH + 0.5)

ptap_ring(core, *SINK_RING)
for index, role in enumerate(ROLES):
    x = SINK_X0 + index * SINK_PITCH + 0.66
    lower = Mos(core, "n2_l5", x, LOWER_Y)
    upper = Mos(core, "n2_l10", x, UPPER_Y)
    lower.column("right", SINK_RING[1] + 0.5)
    box(core, METAL[1], lower.left - 0.08, LOWER_TOP - 0.01, lower.left + 0.08, UPPER_Y + 0.01)
    lower_gate, upper_gate = lower.gate_contact(), upper.gate_contact()

    if role == "S":
        via(core, *lower_gate, 1, 2)
        via(core, lower.left, TAIL_LINE, 1, 2)
        via(core, *upper_gate, 1, 2)
        via(core, *upper.column("right", DRAIN_LINE), 1, 2)
        continue

    # diodes and dummies: each gate tied across to its own column
    box(core, METAL[1], lower.left - 0.08, lower_gate[1] - PAD_HALF, lower_gate[0], lower_gate[1] + PAD_HALF)
    upper.column("right", upper_gate[1] + PAD_HALF)
    box(core, METAL[1], upper_gate[0], upper_gate[1] - PAD_HALF, upper.right + 0.08, upper_gate[1] + PAD_HALF)
    if role == "R":
        via(core, lower.left, REF_LINE, 1, 2)
        via(core, *upper.column("right", IRAMP_LINE), 1, 2)
    else:
        lower.column("right", lower_gate[1] + PAD_HALF)
        box(core, METAL[1], lower_gate[0], lower_gate[1] - PAD_HALF, lower.right + 0.08, lower_gate[1] + PAD_HALF)
        upper.column("left", upper_gate[1] + PAD_HALF)
        box(core, METAL[1], upper.left - 0.08, upper_gate[1] - PAD_HALF, upper_gate[0], upper_gate[1] + PAD_HALF)

for line in (GATE_LINE, REF_LINE, CGATE_LINE, IRAMP_LINE):
    wire(core, 2, [(LINE_X[0], line), (LINE_X[1], line)], LINE_WIDTH)

# The tail and drain lines join the two sink halves only. Their ends beyond
# the halves are dummy segments on the ring, so every unit still sees the
# line, while the drain node, which joins node A during the ramp, stays short.
first, last = (SINK_X0 + index * SINK_PITCH + 0.66 for index in (ROLES.index("S"), len(ROLES) - 1 - ROLES[::-1].index("S")))
for line, start, end in ((TAIL_LINE, first - 0.6, last + 0.9), (DRAIN_LINE, first - 0.3, last + 11.3)):
    wire(core, 2, [(start, line), (end, line)], LINE_WIDTH)
    for outer, inner in ((SINK_RING[0] + 0.5, start - 0.9), (SINK_RING[2] - 0.5, end + 0.9)):
        wire(core, 2, [(outer, line), (inner, line)], LINE_WIDTH)
        via(core, outer, line, 1, 2)

# Metal2 over the ring's near side, so the control runs below the ring
# couple nothing into ref and gate
box(core, METAL[2], SINK_RING[0], SINK_RING[1], SINK_RING[2], SINK_RING[1] + 1.0)
for index in range(1, len(ROLES) + 1):
    via(core, SINK_X0 + index * SINK_PITCH - 0.3, SINK_RING[1] + 0.5, 1, 2, 2, 2)

# quiet line between iramp and the drain, on the ring at both ends
wire(core, 2, [(SINK_RING[0] + 0.5, SHIELD_LINE), (SINK_RING[2] - 0.5, SHIELD_LINE)], LINE_WIDTH)
for outer in (SINK_RING[0] + 0.5, SINK_RING[2] - 0.5):
    via(core, outer, SHIELD_LINE, 1, 2)

# drain straight down the centre gap and the gap in A's rails to the steering switch
via(core, CENTRE_X, DRAIN_LINE, 2, 3, 2, 2)
wire(core, 3, [(CENTRE_X, DRAIN_LINE), (CENTRE_X, GROUP_Y + DRAIN_EXIT_Y)], 0.3)

# ----------------------------------------------------------------------------
# Gate filters at the left end of the sink
# ----------------------------------------------------------------------------
FILTER_X = SINK_X0 - 21.0
filter_ref = Mos(core, "n0p15_l10", FILTER_X, REF_LINE - 0.15)
filter_cascode = Mos(core, "n0p15_l10", FILTER_X, IRAMP_LINE - 0.15)
EXIT_X = SINK_RING[0] - 0.5

# ref and gate on the reference filter's two ends, iramp on its gate
wire(core, 2, [(LINE_X[0], REF_LINE), (filter_ref.right, REF_LINE)], LINE_WIDTH)
via(core, filter_ref.right, REF_LINE, 1, 2)
filter_ref.column("left", GATE_LINE)
wire(core, 2, [(LINE_X[0], GATE_LINE), (filter_ref.left, GATE_LINE)], LINE_WIDTH)
via(core, filter_ref.left, GATE_LINE, 1, 2)
x, y = filter_ref.gate_contact()
via(core, x, y, 1, 3)
wire(core, 3, [(x, y), (x, IRAMP_LINE)], 0.3)
via(core, x, IRAMP_LINE, 2, 3)

# iramp and cgate on the cascode filter's ends, vddd on its gate
wire(core, 2, [(LINE_X[0], IRAMP_LINE), (x, IRAMP_LINE)], LINE_WIDTH)
via(core, filter_cascode.right, IRAMP_LINE, 1, 2)
filter_cascode.column("left", CGATE_LINE)
wire(core, 2, [(LINE_X[0], CGATE_LINE), (filter_cascode.left, CGATE_LINE)], LINE_WIDTH)
via(core, filter_cascode.left, CGATE_LINE, 1, 2)
VDDD_TIE = filter_cascode.gate_contact(height=0.6)
via(core, *VDDD_TIE, 1, 2)

# filter capacitors above the sink, bottom plates onto the sink's ring
CAP_Y = SINK_RING[3] + 2.0
GATE_CAP_X, CASCODE_CAP_X = SINK_X0 - 4.4, SINK_RING[2] - 18.0
place(core, kit["cmim52"], GATE_CAP_X, CAP_Y)
place(core, kit["cmim18"], CASCODE_CAP_X, CAP_Y)
for plate_x in (GATE_CAP_X + 26.0, CASCODE_CAP_X + 9.0):
    box(core, METAL[5], plate_x - 0.75, SINK_RING[3] - 0.5, plate_x + 0.75, CAP_Y)
    via(core, plate_x, SINK_RING[3] - 0.5, 1, 5, 2, 2)

# top plates down beside the ring to their lines
for tab_x, line, reach in ((GATE_CAP_X + 1.0, GATE_LINE, LINE_X[0]), (SINK_RING[2] + 2.0, CGATE_LINE, LINE_X[1])):
    stack_y = line - 1.4
    box(core, METAL[6], tab_x - 1.05, stack_y - 1.05, tab_x + 1.05, CAP_Y + 1.0)
    via(core, tab_x, stack_y, 3, 6, 2, 2)
    wire(core, 3, [(tab_x, stack_y), (tab_x, line)], 0.8)
    via(core, tab_x, line, 2, 3)
    wire(core, 2, [(tab_x, line), (reach, line)], LINE_WIDTH)
box(core, METAL[6], CASCODE_CAP_X + 16.0, CAP_Y - 1.0, SINK_RING[2] + 3.05, CAP_Y + 3.05)

# ----------------------------------------------------------------------------
# Power-down and filter bypass, left of the gate capacitor
# ----------------------------------------------------------------------------
# The en and bypass inverters sit on the drivers' rails at the left. The ref
# pull-down, the bypass switch and its dummy sit on a quiet rail of their
# own, 5.6 um clear of the inverters' taps, which joins the sink's ring at
# its corner. ref and gate rise to them on Metal3 from their lines.
POWER_Y = CAP_Y
EN_X, BYPASS_X = -35.0, -32.0
POWER_RAIL_X = (-37.0, -30.4)
QUIET_RAIL_X = (-25.0, -13.3)
PULL_DOWN_X, BYPASS_SWITCH_X, BYPASS_DUMMY_X = -24.0, -22.0, -20.0
REF_RISER_X, GATE_RISER_X = -16.4, -15.2
REF_TRACK, GATE_TRACK = POWER_Y + 1.6, POWER_Y + 2.8
ANALOG_Y = POWER_Y + 3.8
EN_N_TRACK, BYPASS_N_TRACK, BYPASS_TRACK = POWER_Y + 5.6, POWER_Y + 6.4, POWER_Y + 8.0
POWER_VSS, POWER_VDDD = (POWER_Y, POWER_Y + 1.0), (POWER_Y + 6.2, POWER_Y + 7.2)
POWER_ROWS = (POWER_Y + 1.4, POWER_Y + 3.1, POWER_Y + 2.5, POWER_VSS[1], POWER_VDDD[0])

# inverters
en_in, en_out = inverter(core, EN_X, "n0p3", "p0p6", *POWER_ROWS)
bypass_in, bypass_out = inverter(core, BYPASS_X, "n0p3", "p0p6", *POWER_ROWS)
for rail in (POWER_VSS, POWER_VDDD):
    box(core, METAL[1], POWER_RAIL_X[0], rail[0], POWER_RAIL_X[1], rail[1])
place(core, kit["ptap"], EN_X + TAP_OFFSET, POWER_VSS[0])
place(core, kit["ntap"], EN_X + TAP_OFFSET, POWER_VDDD[0])
box(core, NWELL, POWER_RAIL_X[0] - 0.2, POWER_ROWS[1] - 0.4, POWER_RAIL_X[1] + 0.2, POWER_VDDD[1] + 0.3)

# quiet rail, down to the sink ring's corner
box(core, METAL[1], QUIET_RAIL_X[0], POWER_Y, QUIET_RAIL_X[1], POWER_Y + 1.0)
place(core, kit["ptap"], -18.0, POWER_Y)
box(core, METAL[1], QUIET_RAIL_X[1] - 1.0, SINK_RING[3] - 1.0, QUIET_RAIL_X[1], POWER_Y + 1.0)
box(core, METAL[1], QUIET_RAIL_X[1] - 1.0, SINK_RING[3] - 1.0, SINK_RING[0] + 1.0, SINK_RING[3])

# pull-down on ref, bypass switch from ref to gate, dummy on gate
pull_down = Mos(core, "n0p15", PULL_DOWN_X, ANALOG_Y)
bypass_switch = Mos(core, "n0p3", BYPASS_SWITCH_X, ANALOG_Y)
bypass_dummy = Mos(core, "n0p15", BYPASS_DUMMY_X, ANALOG_Y)
pull_down.column("left", POWER_Y + 1.0)
for device, side, track in ((pull_down, "right", REF_TRACK), (bypass_switch, "left", REF_TRACK),
                            (bypass_switch, "right", GATE_TRACK)):
    via(core, *device.column(side, track), 1, 2, 1, 2)
bypass_dummy.column("left", GATE_TRACK)
bypass_dummy.column("right", GATE_TRACK)
box(core, METAL[1], bypass_dummy.left - 0.08, GATE_TRACK - 0.4, bypass_dummy.right + 0.08, GATE_TRACK + 0.4)
via(core, bypass_dummy.gate, GATE_TRACK, 1, 2, 1, 2)
wire(core, 2, [(pull_down.right, REF_TRACK), (REF_RISER_X, REF_TRACK)], LINE_WIDTH)
wire(core, 2, [(bypass_switch.right, GATE_TRACK), (GATE_RISER_X, GATE_TRACK)], LINE_WIDTH)

# ref and gate up from their lines
for riser_x, line, track in ((REF_RISER_X, REF_LINE, REF_TRACK), (GATE_RISER_X, GATE_LINE, GATE_TRACK)):
    via(core, riser_x, line, 2, 3)
    wire(core, 3, [(riser_x, line), (riser_x, track)], 0.3)
    via(core, riser_x, track, 2, 3, 2, 2)

# en_n, bypass_n and bypass to the three gates, each over its own track
for start, track, device in ((en_out, EN_N_TRACK, pull_down), (bypass_out, BYPASS_N_TRACK, bypass_dummy)):
    via(core, *start, 2, 3, 1, 2)
    wire(core, 3, [start, (start[0], track)], 0.3)
    via(core, start[0], track, 2, 3)
    wire(core, 2, [(start[0], track), (device.gate, track)], 0.3)
via(core, bypass_in[0], BYPASS_TRACK, 2, 3)
wire(core, 3, [(bypass_in[0], BYPASS_TRACK), bypass_in], 0.3)
via(core, *bypass_in, 2, 3, 1, 2)
for device, track in ((pull_down, EN_N_TRACK), (bypass_dummy, BYPASS_N_TRACK), (bypass_switch, BYPASS_TRACK)):
    x, y = device.gate_contact()
    via(core, x, y, 1, 3)
    wire(core, 3, [(x, y), (x, track)], 0.3)
    via(core, x, track, 2, 3)

# ----------------------------------------------------------------------------
# Transmission gate across the cascode filter
# ----------------------------------------------------------------------------
# The gate sits just above the cascode filter, between its two ends, with
# the PMOS and its well tap at the left. iramp and cgate reach it on short
# straps below the devices. Its two gate lines drop on Metal3 in the gap
# left of the quiet rail, so neither crosses ref, gate or their devices.
GATE_ROW_Y = 131.8
TG_PMOS_X, TG_NMOS_X, TG_TAP_X = -27.0, -24.3, -29.2
CGATE_STRAP, IRAMP_STRAP = 130.6, 131.3
BYPASS_N_DROP, BYPASS_DROP = -27.6, -28.9
TG_TAP = (TG_TAP_X + 0.5, GATE_ROW_Y + 0.5)

tg_pmos = Mos(core, "p1_l1", TG_PMOS_X, GATE_ROW_Y)
tg_nmos = Mos(core, "n1_l1", TG_NMOS_X, GATE_ROW_Y)
place(core, kit["ntap"], TG_TAP_X, GATE_ROW_Y)
box(core, NWELL, TG_TAP_X - 0.24, GATE_ROW_Y - 0.31, TG_PMOS_X + 1.99, GATE_ROW_Y + 1.31)
via(core, *TG_TAP, 1, 2, 2, 2)

# cgate on the left columns, iramp on the right, each out to the filter's own end
for device in (tg_pmos, tg_nmos):
    via(core, *device.column("left", CGATE_STRAP), 1, 2)
    via(core, *device.column("right", IRAMP_STRAP), 1, 2)
via(core, *filter_cascode.column("left", CGATE_STRAP), 1, 2)
via(core, *filter_cascode.column("right", IRAMP_STRAP), 1, 2)
wire(core, 2, [(filter_cascode.left, CGATE_STRAP), (tg_nmos.left, CGATE_STRAP)], LINE_WIDTH)
wire(core, 2, [(tg_pmos.right, IRAMP_STRAP), (filter_cascode.right, IRAMP_STRAP)], LINE_WIDTH)

# bypass_n and bypass down from their tracks
for device, height, drop, track in ((tg_pmos, 0.6, BYPASS_N_DROP, BYPASS_N_TRACK),
                                    (tg_nmos, 1.4, BYPASS_DROP, BYPASS_TRACK)):
    x, y = device.gate_contact(height=height)
    via(core, x, y, 1, 2)
    wire(core, 2, [(x, y), (drop, y)], 0.3)
    via(core, drop, y, 2, 3)
    wire(core, 3, [(drop, y), (drop, track)], 0.3)
    via(core, drop, track, 2, 3)

# ----------------------------------------------------------------------------
# Dump level, below the left end of the sink
# ----------------------------------------------------------------------------
# The mirror and the two diodes that set vhold sit in the free corner left of
# A's switch group, on a quiet rail of their own. ref drops to the mirror
# from the reference line's end beside the filters. vhold runs to the
# follower in the free channel under the drivers' runs and rises left of the
# steering rails, so it crosses the ramp run only once. XMHR has a well of
# its own on vhold, 4.7 um from the well of the vddd mirror.
LEVEL_QUIET = (96.0, 97.0)
LEVEL_NMOS_Y, LEVEL_PMOS_Y = 97.8, 100.8
LEVEL_VDDD = (103.2, 104.2)
MIRROR_X, SOURCE_X, LOW_X = -30.0, -23.0, -22.5
UPPER_DIODE_X, HOLD_TAP_X = -10.5, -12.1
REF_DROP_X, VHOLD_RISER_X = -13.8, 61.5
VLOW_TRACK, VHOLD_TRACK = 98.87, 100.0

mirror_n = Mos(core, "n1_l5", MIRROR_X, LEVEL_NMOS_Y)
lower_diode = Mos(core, "n0p15_l5", LOW_X, LEVEL_NMOS_Y + 0.35)
mirror_p = Mos(core, "p1_l5", MIRROR_X, LEVEL_PMOS_Y)
mirror_q = Mos(core, "p1_l5", SOURCE_X, LEVEL_PMOS_Y)
upper_diode = Mos(core, "p0p15_l5", UPPER_DIODE_X, LEVEL_PMOS_Y + 0.35)

# quiet rail under the NMOS pair, and the vddd rail over the PMOS pair
box(core, METAL[1], MIRROR_X - 1.0, LEVEL_QUIET[0], LOW_X + 6.5, LEVEL_QUIET[1])
place(core, kit["ptap"], MIRROR_X + 6.0, LEVEL_QUIET[0])
via(core, MIRROR_X - 0.5, sum(LEVEL_QUIET) / 2, 1, 2, 2, 2)
mirror_n.column("right", LEVEL_QUIET[1])
lower_diode.column("left", LEVEL_QUIET[1])
box(core, METAL[1], MIRROR_X - 2.5, LEVEL_VDDD[0], SOURCE_X + 0.6, LEVEL_VDDD[1])
via(core, MIRROR_X - 1.5, sum(LEVEL_VDDD) / 2, 1, 2, 2, 2)

# The well tap stands in the PMOS row, not on the rail, because a well over
# 3 um tall grows a buried layer that the tap's own leaves too narrow (NBL.a).
place(core, kit["ntap"], MIRROR_X - 2.0, LEVEL_PMOS_Y)
box(core, NWELL, MIRROR_X - 2.24, LEVEL_PMOS_Y - 0.31, SOURCE_X + 5.99, LEVEL_PMOS_Y + 1.31)
box(core, METAL[1], MIRROR_X - 1.92, LEVEL_PMOS_Y + 0.5, MIRROR_X - 1.08, LEVEL_VDDD[0] + 0.1)
box(core, METAL[1], mirror_p.right - 0.08, LEVEL_PMOS_Y, mirror_q.left + 0.08, LEVEL_VDDD[0] + 0.1)

# pmir: the NMOS drain straight up into the diode, and both PMOS gates
box(core, METAL[1], mirror_n.left - 0.08, mirror_n.top - 0.1, mirror_n.left + 0.08, mirror_p.bottom + 0.1)
pmir_y = mirror_p.gate_contact()[1]
via(core, *mirror_p.column("left", pmir_y), 1, 2)
for device in (mirror_p, mirror_q):
    via(core, device.gate, pmir_y, 1, 2)
wire(core, 2, [(mirror_p.left, pmir_y), (mirror_q.gate, pmir_y)], 0.3)
mirror_q.gate_contact()

# ref down from the end of its line to the mirror's gate
x, y = mirror_n.gate_contact(height=0.8)
via(core, x, y, 1, 3)
via(core, REF_DROP_X, REF_LINE, 2, 3)
wire(core, 3, [(REF_DROP_X, REF_LINE), (REF_DROP_X, y), (x, y)], 0.3)

# vlow: both diodes' gates and drains
x, y = lower_diode.gate_contact()
lower_diode.column("right", VLOW_TRACK)
upper_diode.column("right", VLOW_TRACK)
wire(core, 1, [(x, VLOW_TRACK), (upper_diode.right, VLOW_TRACK)], LINE_WIDTH)
x, y = upper_diode.gate_contact(above=False)
box(core, METAL[1], x, y - PAD_HALF, upper_diode.right + 0.08, y + PAD_HALF)

# vhold: the mirror's output, the upper diode's source and its well tap
place(core, kit["ntap"], HOLD_TAP_X, LEVEL_PMOS_Y)
box(core, NWELL, HOLD_TAP_X - 0.24, LEVEL_PMOS_Y - 0.24, UPPER_DIODE_X + 6.05, LEVEL_PMOS_Y + 1.24)
box(core, METAL[1], mirror_q.right - 0.08, LEVEL_PMOS_Y + 0.3, upper_diode.left + 0.08, LEVEL_PMOS_Y + 0.7)
HOLD_TAP = (HOLD_TAP_X + 0.5, LEVEL_PMOS_Y + 0.5)
via(core, *HOLD_TAP, 1, 2, 2, 2)
wire(core, 2, [HOLD_TAP, (HOLD_TAP[0], VHOLD_TRACK), (VHOLD_RISER_X, VHOLD_TRACK)], LINE_WIDTH)
via(core, VHOLD_RISER_X, VHOLD_TRACK, 2, 3)
x, y = group_point(*FOLLOWER_GATE, "a")
wire(core, 3, [(VHOLD_RISER_X, VHOLD_TRACK), (VHOLD_RISER_X, y), (x, y)], 0.3)

# ----------------------------------------------------------------------------
# Buses, and the ports at the block's edges
# ----------------------------------------------------------------------------
# Every return reaches its bus on its own Metal2: the switch rings and the
# sink ring on the quiet bus, the drivers' rails on their own bus. The two
# vss buses meet only at the port. A's driver rails are fed from the right,
# so the sink's drain crosses none of them; B's rails join the two sides.
# Every control input runs to an edge, A's and B's at the same length.
BUS = {"vsense": -34.0, "quiet": -36.5, "drivers": -39.0, "vddd": -41.5,
       "vddd_right": 157.0, "drivers_right": 159.5, "ped": 162.0}
BUS_WIDTH = {"vsense": 1.0, "quiet": 1.2, "drivers": 1.2, "vddd": 1.2,
             "vddd_right": 1.2, "drivers_right": 1.2, "ped": 0.5}
LEFT_EDGE, RIGHT_EDGE = BUS["vddd"] - 1.5, BUS["ped"] + 2.5
reach = {net: [] for net in BUS}


def run(net, x, y, width=1.0):
    """Metal2 from (x, y) across to its bus column."""
    wire(core, 2, [(x, y), (BUS[net], y)], width)
    via(core, BUS[net], y, 2, 3, 2, 2 if width >= 0.8 else 1)
    reach[net].append(y)


def pin(net, x, y, edge):
    """Metal2 from (x, y) out to the block's edge, labelled there."""
    wire(core, 2, [(x, y), (edge, y)], 0.3)
    label(core, net, 2, edge + (0.2 if edge < x else -0.2), y)


for side in ("a", "b"):
    run("vsense", *group_point(RING[0] - 0.5, SENSE_Y, side))
    group_via(RING[0] + 0.5, TOP_STRAP_Y, 1, 2, side, 2, 2)
    run("quiet", *group_point(RING[0] + 0.5, TOP_STRAP_Y, side))
    for net, rail in (("drivers", VSS_RAIL), ("vddd", VDDD_RAIL)):
        if side == "b":
            group_via(RAIL_X[0] + 0.5, sum(rail) / 2, 1, 2, side, 2, 2)
            run(net, *group_point(RAIL_X[0] + 0.5, sum(rail) / 2, side))
        group_via(RAIL_X[1] - 0.5, sum(rail) / 2, 1, 2, side, 2, 2)
        run(net + "_right", *group_point(RAIL_X[1] - 0.5, sum(rail) / 2, side))
    run("ped", *group_point(drivers[4][0][0], RUN_Y["ped"], side), 0.3)
    pin("trk_" + side, *group_point(drivers[0][0][0], RUN_Y["trk"], side), RIGHT_EDGE)
    pin("bot_" + side, *group_point(drivers[2][0][0], RUN_Y["bot"], side), RIGHT_EDGE)

for net, rail in (("drivers", VSS_RAIL), ("vddd", VDDD_RAIL)):
    group_via(STEER_LEFT + 0.5, sum(rail) / 2, 1, 2, "a", 2, 2)
    run(net, *group_point(STEER_LEFT + 0.5, sum(rail) / 2, "a"))
via(core, SINK_RING[0] + 0.5, LOWER_Y - 1.1, 1, 2, 2, 2)
run("quiet", SINK_RING[0] + 0.5, LOWER_Y - 1.1)
run("vddd", *VDDD_TIE, 0.3)
run("vddd", *TG_TAP)
run("quiet", MIRROR_X - 0.5, sum(LEVEL_QUIET) / 2)
run("vddd", MIRROR_X - 1.5, sum(LEVEL_VDDD) / 2)
for net, rail in (("drivers", POWER_VSS), ("vddd", POWER_VDDD)):
    via(core, POWER_RAIL_X[0] + 0.5, sum(rail) / 2, 1, 2, 2, 2)
    run(net, POWER_RAIL_X[0] + 0.5, sum(rail) / 2)

for net, x in BUS.items():
    wire(core, 3, [(x, min(reach[net]) - 0.5), (x, max(reach[net]) + 0.5)], BUS_WIDTH[net])
wire(core, 3, [(BUS["quiet"], CENTRE_Y), (BUS["drivers"], CENTRE_Y)], 1.2)
label(core, "vss", 3, (BUS["quiet"] + BUS["drivers"]) / 2, CENTRE_Y)
for net in ("vsense", "vddd", "ped"):
    label(core, net, 3, BUS[net], CENTRE_Y)

pin("vped", *group_point(VPED_X, SENSE_Y, "a"), RIGHT_EDGE)
pin("ramp", *group_point(ramp_in[0], RUN_Y["ramp"], "a"), LEFT_EDGE)
pin("en", *en_in, LEFT_EDGE)
pin("bypass", bypass_in[0], BYPASS_TRACK, LEFT_EDGE)
wire(core, 2, [(bypass_in[0], BYPASS_TRACK), (bypass_switch.gate, BYPASS_TRACK)], 0.3)
label(core, "va", 6, CENTRE_X, TRUNK_Y + 1.0)
label(core, "vb", 6, CENTRE_X, 2 * CENTRE_Y - TRUNK_Y - 1.0)
label(core, "iramp", 2, EXIT_X - 1.0, IRAMP_LINE)

if __name__ == "__main__":
    library.write_gds(sys.argv[1] if len(sys.argv) > 1 else TARGET)
