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
ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
PIN_TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

# cut size and the pad drawn on the metal below and above each cut
VIA_CUT = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}
VIA_PAD = {1: (0.39, 0.39), 2: (0.39, 0.39), 3: (0.39, 0.39), 4: (0.39, 0.39), 5: (0.62, 1.64)}

GRID = 0.005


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
        box(cell, METAL[level], min(xa, xb) - half, min(ya, yb) - half,
            max(xa, xb) + half, max(ya, yb) + half)


def via(cell, x, y, low, high):
    """Stacked cuts from metal low up to metal high, with their pads."""
    for level in range(low, high):
        cut = VIA_CUT[level] / 2
        below, above = (size / 2 for size in VIA_PAD[level])
        box(cell, VIA[level], x - cut, y - cut, x + cut, y + cut)
        box(cell, METAL[level], x - below, y - below, x + below, y + below)
        box(cell, METAL[level + 1], x - above, y - above, x + above, y + above)


def poly_contact(cell, x, y):
    box(cell, POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, METAL[1], x - 0.18, y - 0.18, x + 0.18, y + 0.18)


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
        half = min(self.length, 0.3) / 2
        box(self.cell, POLY, self.gate - half, edge, self.gate + half, y)
        poly_contact(self.cell, self.gate, y)
        return self.gate, y

    def column(self, side, y):
        """Metal1 strip from one source or drain column out to height y."""
        x = self.left if side == "left" else self.right
        edge = self.top if y > self.top else self.bottom
        box(self.cell, METAL[1], x - 0.08, edge - 0.01 if y > self.top else edge + 0.01, x + 0.08, y)
        return x, y


library = gdstk.Library("gadroop", unit=1e-6, precision=1e-9)
kit = {device.name: device for device in gdstk.read_gds(DEVICES).cells}
for device in kit.values():
    library.add(device)

core = library.new_cell("gadroop_core")

# ----------------------------------------------------------------------------
# Hold capacitor array
# ----------------------------------------------------------------------------
# Four columns by two rows of 36.5 um units, A and B interleaved about both
# axes. Row 0 is the lower row.
UNIT = 36.5
COLUMN_PITCH = 39.5
ROW_PITCH = 46.5
ARRAY = {(0, 0): "B", (1, 0): "A", (2, 0): "A", (3, 0): "B",
         (0, 1): "A", (1, 1): "B", (2, 1): "B", (3, 1): "A"}
CENTRE_X = (3 * COLUMN_PITCH + UNIT) / 2
CENTRE_Y = (ROW_PITCH + UNIT) / 2

for (column, row), side in ARRAY.items():
    place(core, kit["cmim36p5"], column * COLUMN_PITCH, row * ROW_PITCH)


def rotated(x0, y0, x1, y1):
    """The same box turned by 180 degrees about the array centre."""
    return 2 * CENTRE_X - x1, 2 * CENTRE_Y - y1, 2 * CENTRE_X - x0, 2 * CENTRE_Y - y0


# Top plates on TopMetal1 and bottom plates on Metal5 take the same path, so
# each capacitor's wiring lies over its own bottom plate. B's path is A's
# turned by 180 degrees, which gives both exactly the same length.
BRIDGE = (UNIT + COLUMN_PITCH - 1.0, 13.25, 2 * COLUMN_PITCH + 1.0, 23.25)
CHANNEL_BAR = (20.0, CENTRE_Y - 1.0, COLUMN_PITCH + 16.5, CENTRE_Y + 1.0)
CHANNEL_UP = (20.0, CENTRE_Y, 24.0, ROW_PITCH + 0.1)
CHANNEL_DOWN = (COLUMN_PITCH + 12.5, UNIT - 0.1, COLUMN_PITCH + 16.5, CENTRE_Y)
TRUNK_Y = ROW_PITCH + UNIT + 4.0
TRUNK = (20.0, TRUNK_Y, 2 * CENTRE_X - 20.0, TRUNK_Y + 2.0)
TRUNK_LEFT = (20.0, ROW_PITCH + UNIT - 0.1, 24.0, TRUNK_Y + 1.0)
TRUNK_RIGHT = (2 * CENTRE_X - 24.0, ROW_PITCH + UNIT - 0.1, 2 * CENTRE_X - 20.0, TRUNK_Y + 1.0)

for level in (5, 6):
    for shape in (BRIDGE, CHANNEL_BAR, CHANNEL_UP, CHANNEL_DOWN, TRUNK, TRUNK_LEFT, TRUNK_RIGHT):
        box(core, METAL[level], *shape)
        box(core, METAL[level], *rotated(*shape))

# ----------------------------------------------------------------------------
# Switch group, drawn once for A above the array and mirrored for B
# ----------------------------------------------------------------------------
# Local y grows away from the array. Six inverters drive the tracking gate,
# the bottom-plate switch and the pedestal switch, and each switch gate sits
# straight below the driver output that feeds it.
switches = library.new_cell("gadroop_switches")
GROUP_X = CENTRE_X - 6.3
GROUP_Y = TRUNK_Y + 11.0
DRIVER_PITCH = 3.0
NMOS_Y, PMOS_Y, GATE_Y = 8.0, 9.7, 9.1
VSS_RAIL = (6.6, 7.2)
VDDD_RAIL = (11.8, 12.4)
SWITCH_Y = 2.0
SOURCE_Y, DRAIN_Y = 1.3, 0.5
INPUT_TOP = 15.5


def inverter(cell, x, nmos, pmos, nmos_y, pmos_y, middle, vss_top, vddd_bottom):
    """NMOS under PMOS on one poly gate; returns the input and output points."""
    lower = Mos(cell, nmos, x, nmos_y)
    upper = Mos(cell, pmos, x, pmos_y)
    box(cell, POLY, lower.gate - lower.length / 2, lower.top, lower.gate + lower.length / 2, upper.bottom)
    box(cell, POLY, x - 0.45, middle - 0.15, lower.gate + lower.length / 2, middle + 0.15)
    box(cell, CONT, x - 0.38, middle - 0.08, x - 0.22, middle + 0.08)
    box(cell, METAL[1], x - 0.48, middle - 0.18, x - 0.12, middle + 0.18)
    box(cell, METAL[1], lower.right - 0.08, lower.top - 0.01, lower.right + 0.08, upper.bottom + 0.01)
    lower.column("left", vss_top)
    upper.column("left", vddd_bottom)
    via(cell, x - 0.30, middle, 1, 2)
    via(cell, lower.right, middle, 1, 2)
    return (x - 0.30, middle), (lower.right, middle)


# drivers: trk, gate_p, bot, bot_n, ped, ped_n in; gate_p, gate_n, bot_n, gate_bot, ped_n, gate_ped out
drivers = []
for index in range(6):
    x = GROUP_X + index * DRIVER_PITCH
    drivers.append(inverter(switches, x, "n0p5", "p1", NMOS_Y, PMOS_Y, GATE_Y, VSS_RAIL[1], VDDD_RAIL[0]))
    place(switches, kit["ptap"], x + 1.5, VSS_RAIL[0] - 0.2)
    if index % 2 == 0:
        place(switches, kit["ntap"], x + 1.5, VDDD_RAIL[0] - 0.2)
box(switches, METAL[1], GROUP_X - 1.0, VSS_RAIL[0], GROUP_X + 18.5, VSS_RAIL[1])
box(switches, METAL[1], GROUP_X - 1.0, VDDD_RAIL[0], GROUP_X + 17.0, VDDD_RAIL[1])
box(switches, NWELL, GROUP_X - 1.0, PMOS_Y - 0.31, GROUP_X + 17.0, VDDD_RAIL[0] + 1.04)

for first in (0, 2, 4):
    wire(switches, 2, [drivers[first][1], drivers[first + 1][0]], 0.3)
    x, y = drivers[first][0]
    via(switches, x, y, 2, 3)
    wire(switches, 3, [(x, y), (x, INPUT_TOP)], 0.3)

# switches under their drivers: tracking pair, bottom-plate and pedestal
tracking_p = Mos(switches, "p2_l0p5", GROUP_X + 0.07, SWITCH_Y)
tracking_n = Mos(switches, "n2_l0p5", GROUP_X + 3.07, SWITCH_Y)
bottom = Mos(switches, "n2_l0p13", GROUP_X + 9.255, SWITCH_Y)
pedestal = Mos(switches, "n2_l0p13", GROUP_X + 15.255, SWITCH_Y)
for device, driver in ((tracking_p, 0), (tracking_n, 1), (bottom, 3), (pedestal, 5)):
    x, y = device.gate_contact()
    via(switches, x, y, 1, 3)
    out = drivers[driver][1]
    via(switches, *out, 2, 3)
    wire(switches, 3, [out, (x, y)], 0.3)
    via(switches, *device.column("left", SOURCE_Y), 1, 2)
    via(switches, *device.column("right", DRAIN_Y), 1, 2)

# the tracking PMOS sits in its own n-well on vsense
place(switches, kit["ntap"], GROUP_X - 3.0, SWITCH_Y + 0.5)
box(switches, NWELL, GROUP_X - 3.5, SWITCH_Y - 0.5, GROUP_X + 1.6, SWITCH_Y + 2.5)
box(switches, METAL[1], GROUP_X - 2.1, SWITCH_Y + 0.8, tracking_p.left, SWITCH_Y + 1.2)

# vsense, top plate, bottom plate and pedestal reference
wire(switches, 2, [(GROUP_X - 4.0, SOURCE_Y), (tracking_n.left, SOURCE_Y)], 0.3)
wire(switches, 2, [(tracking_p.right, DRAIN_Y), (tracking_n.right, DRAIN_Y)], 0.3)
wire(switches, 2, [(bottom.right, DRAIN_Y), (pedestal.right, DRAIN_Y)], 0.3)
wire(switches, 2, [(pedestal.left, SOURCE_Y), (GROUP_X + 18.0, SOURCE_Y)], 0.3)
wire(switches, 2, [(bottom.left, SOURCE_Y), (GROUP_X + 7.0, SOURCE_Y)], 0.3)
via(switches, GROUP_X + 7.0, SOURCE_Y, 2, 3)
wire(switches, 3, [(GROUP_X + 7.0, SOURCE_Y), (GROUP_X + 7.0, sum(VSS_RAIL) / 2)], 0.3)
via(switches, GROUP_X + 7.0, sum(VSS_RAIL) / 2, 1, 3)

# drops to the trunks: top plate through TopMetal1, bottom plate through Metal4
TOP_X, PLATE_X = GROUP_X + 2.6, GROUP_X + 12.9
TRUNK_LOCAL = TRUNK_Y - GROUP_Y
wire(switches, 2, [(TOP_X, DRAIN_Y), (TOP_X, TRUNK_LOCAL + 5.8)], 0.3)
via(switches, TOP_X, TRUNK_LOCAL + 5.8, 2, 5)
wire(switches, 5, [(TOP_X, TRUNK_LOCAL + 5.8), (TOP_X, TRUNK_LOCAL + 4.6)], 0.62)
via(switches, TOP_X, TRUNK_LOCAL + 4.6, 5, 6)
box(switches, METAL[6], TOP_X - 1.0, TRUNK_LOCAL + 1.0, TOP_X + 1.0, TRUNK_LOCAL + 4.6)
via(switches, PLATE_X, TRUNK_LOCAL + 1.0, 4, 5)
wire(switches, 4, [(PLATE_X, TRUNK_LOCAL + 1.0), (PLATE_X, DRAIN_Y)], 0.3)
via(switches, PLATE_X, DRAIN_Y, 2, 4)

place(core, switches, 0, GROUP_Y)
place(core, switches, 0, 2 * CENTRE_Y - GROUP_Y, x_reflection=True)

# ----------------------------------------------------------------------------
# Ramp sink
# ----------------------------------------------------------------------------
# Two interdigitated rows with the sink halves at the centroid: the 5 um
# bottom devices and, above them, the 10 um cascodes. Dummies at both ends
# have every terminal on vss.
RAMP_X, RAMP_Y = CENTRE_X, GROUP_Y + 18.0
RAIL = (RAMP_Y, RAMP_Y + 0.6)
REFERENCE_Y, CASCODE_Y = RAMP_Y + 1.5, RAMP_Y + 6.8
GATE_LINE, TAIL_LINE, REF_LINE = RAMP_Y + 3.92, RAMP_Y + 4.65, RAMP_Y + 5.5
TAIL_DROP, CGATE_LINE, DRAIN_LINE, IRAMP_LINE = RAMP_Y + 6.3, RAMP_Y + 9.22, RAMP_Y + 10.0, RAMP_Y + 10.8
ROLES = ["dummy"] + ["unit"] * 5 + ["sink"] * 2 + ["unit"] * 5 + ["dummy"]

box(core, METAL[1], RAMP_X - 85.0, RAIL[0], RAMP_X + 85.0, RAIL[1])
# substrate ties in the gaps of the lower row and between the end cascodes
for offset in [7.2 * step for step in range(-7, 8)] + [-84.3, -78.0, -66.0, -58.0, 58.0, 66.0, 78.0, 84.3]:
    place(core, kit["ptap"], RAMP_X + offset - 0.5, RAIL[0] - 0.2)


def tie_gate_to(device, side, gate):
    """Metal1 from a gate contact across to one column (diodes and dummies)."""
    x, y = device.column(side, gate[1] + 0.18)
    box(core, METAL[1], min(x, gate[0]), gate[1] - 0.18, max(x, gate[0]), gate[1] + 0.18)


bottom_row, cascode_row = [], []
for index, role in enumerate(ROLES):
    lower = Mos(core, "n2_l5", RAMP_X + (index - 6.5) * 7.2 - 2.84, REFERENCE_Y)
    upper = Mos(core, "n2_l10", RAMP_X + (index - 6.5) * 12.0 - 5.34, CASCODE_Y)
    bottom_row.append(lower)
    cascode_row.append(upper)
    lower_gate, upper_gate = lower.gate_contact(), upper.gate_contact()
    lower.column("left", RAIL[1] - 0.1)
    if role == "dummy":
        for device, gate in ((lower, lower_gate), (upper, upper_gate)):
            tie_gate_to(device, "left", gate)
            device.column("right", RAIL[1] - 0.1)
        upper.column("left", RAIL[1] - 0.1)
    elif role == "unit":
        tie_gate_to(lower, "right", lower_gate)
        via(core, *lower.column("right", REF_LINE), 1, 2)
        via(core, *upper.column("left", REF_LINE), 1, 2)
        tie_gate_to(upper, "right", upper_gate)
        via(core, *upper.column("right", IRAMP_LINE), 1, 2)
    else:
        via(core, *lower_gate, 1, 2)
        via(core, *lower.column("right", TAIL_LINE), 1, 2)
        x, y = upper.column("left", TAIL_DROP)
        via(core, x, y, 1, 3)
        wire(core, 3, [(x, y), (x, TAIL_LINE)], 0.3)
        via(core, x, TAIL_LINE, 2, 3)
        via(core, *upper_gate, 1, 2)
        via(core, *upper.column("right", DRAIN_LINE), 1, 2)

sink = [index for index, role in enumerate(ROLES) if role == "sink"]
units = [index for index, role in enumerate(ROLES) if role == "unit"]
wire(core, 2, [(bottom_row[sink[0]].gate, GATE_LINE), (bottom_row[sink[1]].gate, GATE_LINE)], 0.39)
wire(core, 2, [(cascode_row[sink[0]].left, TAIL_LINE), (bottom_row[sink[1]].right, TAIL_LINE)], 0.39)
wire(core, 2, [(cascode_row[units[0]].left, REF_LINE), (cascode_row[units[-1]].left, REF_LINE)], 0.4)
wire(core, 2, [(cascode_row[sink[0]].gate, CGATE_LINE), (cascode_row[sink[1]].gate, CGATE_LINE)], 0.39)
wire(core, 2, [(cascode_row[units[0]].right, IRAMP_LINE), (cascode_row[units[-1]].right, IRAMP_LINE)], 0.4)

# gate filters and dump diode, long narrow devices
FILTER_Y = RAMP_Y + 14.0
filter_ref = Mos(core, "n0p15_l10", RAMP_X - 8.09, FILTER_Y)
filter_cascode = Mos(core, "n0p15_l10", RAMP_X + 5.0, FILTER_Y)
dump_diode = Mos(core, "n0p15_l10", RAMP_X + 18.0, FILTER_Y)
PAD_Y = FILTER_Y + 0.15
for x, line in ((filter_ref.left, REF_LINE), (filter_ref.right, GATE_LINE),
                (filter_cascode.left, CGATE_LINE), (filter_cascode.right, IRAMP_LINE)):
    via(core, x, PAD_Y, 1, 3)
    wire(core, 3, [(x, PAD_Y), (x, line)], 0.3)
    via(core, x, line, 2, 3)
x, y = filter_ref.gate_contact()
via(core, x, y, 1, 3)
wire(core, 3, [(x, y), (x, IRAMP_LINE)], 0.3)
via(core, x, IRAMP_LINE, 2, 3)

# steering pair and its two inverters
STEER_Y = RAMP_Y + 13.5
STEER_VSS = (RAMP_Y + 12.2, RAMP_Y + 12.8)
STEER_VDDD = (RAMP_Y + 16.7, RAMP_Y + 17.3)
UPPER_TAP, DUMP_LINE, OFF_LINE, ON_LINE = RAMP_Y + 12.8, RAMP_Y + 11.5, RAMP_Y + 18.3, RAMP_Y + 18.9
ramp_in, off = inverter(core, RAMP_X + 31.0, "n0p3", "p0p6", STEER_Y, STEER_Y + 1.5, STEER_Y + 0.9,
                        STEER_VSS[1], STEER_VDDD[0])
off_in, on = inverter(core, RAMP_X + 34.0, "n0p3", "p0p6", STEER_Y, STEER_Y + 1.5, STEER_Y + 0.9,
                      STEER_VSS[1], STEER_VDDD[0])
wire(core, 2, [off, off_in], 0.3)
via(core, *ramp_in, 2, 3)
wire(core, 3, [ramp_in, (ramp_in[0], RAMP_Y + 20.0)], 0.3)
place(core, kit["ptap"], RAMP_X + 36.0, STEER_VSS[0] - 0.2)
place(core, kit["ntap"], RAMP_X + 36.0, STEER_VDDD[0] - 0.2)
box(core, NWELL, RAMP_X + 30.0, STEER_Y + 1.19, RAMP_X + 37.3, STEER_VDDD[0] + 1.6)
box(core, METAL[1], RAMP_X + 29.6, STEER_VSS[0], RAMP_X + 36.5, STEER_VSS[1])
box(core, METAL[1], RAMP_X + 9.5, STEER_VDDD[0], RAMP_X + 37.0, STEER_VDDD[1])
via(core, RAMP_X + 29.8, sum(STEER_VSS) / 2, 1, 3)
wire(core, 3, [(RAMP_X + 29.8, sum(STEER_VSS) / 2), (RAMP_X + 29.8, sum(RAIL) / 2)], 0.3)
via(core, RAMP_X + 29.8, sum(RAIL) / 2, 1, 3)

dump_switch = Mos(core, "n0p5", RAMP_X + 38.0, STEER_Y)
out_switch = Mos(core, "n0p5", RAMP_X + 42.0, STEER_Y)
# each switch's column on the drain node, taken down to the cascode drain line
steering = ((dump_switch, OFF_LINE, off, "left", UPPER_TAP), (out_switch, ON_LINE, on, "right", DUMP_LINE))
for device, line, driver, side, height in steering:
    x, y = device.gate_contact()
    via(core, x, y, 1, 3)
    via(core, *driver, 2, 3)
    for point in ((x, y), driver):
        wire(core, 3, [point, (point[0], line)], 0.3)
        via(core, point[0], line, 2, 3)
    wire(core, 2, [(x, line), (driver[0], line)], 0.3)
    x, y = device.column(side, height)
    via(core, x, y, 1, 3)
    wire(core, 3, [(x, y), (x, DRAIN_LINE)], 0.3)
    via(core, x, DRAIN_LINE, 2, 3)
wire(core, 2, [(cascode_row[sink[0]].right, DRAIN_LINE), (out_switch.right, DRAIN_LINE)], 0.39)

# dump node and vddd ties
via(core, *dump_switch.column("right", DUMP_LINE), 1, 2)
via(core, dump_diode.left, PAD_Y, 1, 2)
wire(core, 2, [(dump_diode.left, PAD_Y), (dump_diode.left, DUMP_LINE), (dump_switch.right, DUMP_LINE)], 0.3)
for x, y in (filter_cascode.gate_contact(), dump_diode.gate_contact()):
    box(core, METAL[1], x - 0.18, y, x + 0.18, STEER_VDDD[0] + 0.1)
box(core, METAL[1], dump_diode.right - 0.08, PAD_Y, dump_diode.right + 0.08, STEER_VDDD[0] + 0.1)

# node A from the steering switch down to the tracking switches on Metal4
VA_X = GROUP_X + 2.0
x, y = out_switch.column("left", UPPER_TAP)
via(core, x, y, 1, 4)
wire(core, 4, [(x, y), (VA_X, y), (VA_X, GROUP_Y + DRAIN_Y)], 0.3)
via(core, VA_X, GROUP_Y + DRAIN_Y, 2, 4)

# filter capacitors, top plates to their filter devices through Metal4
CAP_Y = RAMP_Y + 20.0
place(core, kit["cmim52"], RAMP_X - 56.0, CAP_Y)
place(core, kit["cmim18"], RAMP_X + 5.0, CAP_Y)
for strap_x, target in ((RAMP_X - 7.0, filter_ref.right), (RAMP_X + 7.0, filter_cascode.left)):
    box(core, METAL[6], strap_x - 1.0, CAP_Y + 1.0, strap_x + 1.0, CAP_Y - 2.0)
    via(core, strap_x, CAP_Y - 2.0, 5, 6)
    wire(core, 5, [(strap_x, CAP_Y - 2.0), (strap_x, CAP_Y - 3.0)], 0.62)
    via(core, strap_x, CAP_Y - 3.0, 4, 5)
    wire(core, 4, [(strap_x, CAP_Y - 3.0), (target, CAP_Y - 3.0), (target, PAD_Y)], 0.3)
    via(core, target, PAD_Y, 3, 4)
for x in (RAMP_X - 56.3, RAMP_X + 4.7):
    via(core, x, CAP_Y + 5.0, 2, 5)

# ----------------------------------------------------------------------------
# Shared nets on the left of the array, and the ports
# ----------------------------------------------------------------------------
# Each bus is a Metal3 column met by Metal2 runs from both switch groups;
# the run nearest the array goes to the innermost column, so none cross.
BUS = {"vsense": -14.0, "vss": -16.0, "vddd": -18.0, "ped": -20.0}
VSS_LOCAL, VDDD_LOCAL, PED_LOCAL = sum(VSS_RAIL) / 2, sum(VDDD_RAIL) / 2, 14.0


def group_y(local, side):
    return GROUP_Y + local if side == "a" else 2 * CENTRE_Y - GROUP_Y - local


for side in ("a", "b"):
    y = group_y(SOURCE_Y, side)
    wire(core, 2, [(GROUP_X - 4.0, y), (BUS["vsense"], y)], 0.3)
    via(core, BUS["vsense"], y, 2, 3)
    for net, local in (("vss", VSS_LOCAL), ("vddd", VDDD_LOCAL)):
        y = group_y(local, side)
        via(core, GROUP_X - 0.8, y, 1, 2)
        wire(core, 2, [(GROUP_X - 0.8, y), (BUS[net], y)], 0.3)
        via(core, BUS[net], y, 2, 3)
    x, y = drivers[4][0][0], group_y(PED_LOCAL, side)
    via(core, x, y, 2, 3)
    wire(core, 2, [(x, y), (BUS["ped"], y)], 0.3)
    via(core, BUS["ped"], y, 2, 3)
    label(core, "trk_" + side, 3, drivers[0][0][0], group_y(INPUT_TOP - 0.2, side))
    label(core, "bot_" + side, 3, drivers[2][0][0], group_y(INPUT_TOP - 0.2, side))

# A's pedestal switch takes vped, B's goes to vss
label(core, "vped", 2, GROUP_X + 17.9, group_y(SOURCE_Y, "a"))
x = GROUP_X + 18.0
via(core, x, group_y(SOURCE_Y, "b"), 2, 3)
wire(core, 3, [(x, group_y(SOURCE_Y, "b")), (x, group_y(VSS_LOCAL, "b"))], 0.3)
via(core, x, group_y(VSS_LOCAL, "b"), 1, 3)

# ramp sink rails and filter capacitor plates
CAP_VSS_Y, RAMP_VDDD_Y = CAP_Y + 5.0, sum(STEER_VDDD) / 2
via(core, RAMP_X - 84.8, sum(RAIL) / 2, 1, 2)
wire(core, 2, [(RAMP_X - 84.8, sum(RAIL) / 2), (BUS["vss"], sum(RAIL) / 2)], 0.3)
via(core, BUS["vss"], sum(RAIL) / 2, 2, 3)
wire(core, 2, [(RAMP_X + 4.7, CAP_VSS_Y), (BUS["vss"], CAP_VSS_Y)], 0.3)
via(core, BUS["vss"], CAP_VSS_Y, 2, 3)
via(core, RAMP_X + 9.7, RAMP_VDDD_Y, 1, 2)
wire(core, 2, [(RAMP_X + 9.7, RAMP_VDDD_Y), (BUS["vddd"], RAMP_VDDD_Y)], 0.3)
via(core, BUS["vddd"], RAMP_VDDD_Y, 2, 3)

lowest = {"vsense": SOURCE_Y, "vss": VSS_LOCAL, "vddd": VDDD_LOCAL, "ped": PED_LOCAL}
highest = {"vsense": group_y(SOURCE_Y, "a"), "vss": CAP_VSS_Y, "vddd": RAMP_VDDD_Y, "ped": group_y(PED_LOCAL, "a")}
for net, x in BUS.items():
    wire(core, 3, [(x, highest[net]), (x, group_y(lowest[net], "b"))], 0.8)
    label(core, net, 3, x, CENTRE_Y)

label(core, "va", 6, CENTRE_X, TRUNK_Y + 1.0)
label(core, "vb", 6, CENTRE_X, 2 * CENTRE_Y - TRUNK_Y - 1.0)
label(core, "iramp", 2, RAMP_X - 50.0, IRAMP_LINE)
label(core, "ramp", 3, ramp_in[0], RAMP_Y + 19.8)

if __name__ == "__main__":
    library.write_gds(sys.argv[1] if len(sys.argv) > 1 else TARGET)
