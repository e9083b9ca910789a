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
ROW_PITCH = 42.5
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
CHANNEL_BAR = (20.0, CENTRE_Y - 1.0, 56.0, CENTRE_Y + 1.0)
CHANNEL_UP = (20.0, CENTRE_Y, 24.0, ROW_PITCH + 0.1)
CHANNEL_DOWN = (52.0, UNIT - 0.1, 56.0, CENTRE_Y)
TRUNK_Y = ROW_PITCH + UNIT + 2.0
TRUNK = (20.0, TRUNK_Y, 135.0, TRUNK_Y + 2.0)
TRUNK_LEFT = (20.0, ROW_PITCH + UNIT - 0.1, 24.0, TRUNK_Y + 1.0)
TRUNK_RIGHT = (131.0, ROW_PITCH + UNIT - 0.1, 135.0, TRUNK_Y + 1.0)

for level in (5, 6):
    for shape in (BRIDGE, CHANNEL_BAR, CHANNEL_UP, CHANNEL_DOWN, TRUNK, TRUNK_LEFT, TRUNK_RIGHT):
        box(core, METAL[level], *shape)
        box(core, METAL[level], *rotated(*shape))

if __name__ == "__main__":
    library.write_gds(sys.argv[1] if len(sys.argv) > 1 else TARGET)
