# ============================================================================
# gadroop_devices.py  Kit PCells for the drawn core
# ============================================================================

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# ----------------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------------
DEVICES = {
    "n2_l0p5":   ("nmos",  {"w": "2u",    "l": "0.5u",  "ng": 1}),
    "p2_l0p5":   ("pmos",  {"w": "2u",    "l": "0.5u",  "ng": 1}),
    "n2_l0p13":  ("nmos",  {"w": "2u",    "l": "0.13u", "ng": 1}),
    "n0p5":      ("nmos",  {"w": "0.5u",  "l": "0.13u", "ng": 1}),
    "p1":        ("pmos",  {"w": "1u",    "l": "0.13u", "ng": 1}),
    "n0p3":      ("nmos",  {"w": "0.3u",  "l": "0.13u", "ng": 1}),
    "p0p6":      ("pmos",  {"w": "0.6u",  "l": "0.13u", "ng": 1}),
    "n2_l5":     ("nmos",  {"w": "2u",    "l": "5u",    "ng": 1}),
    "n2_l10":    ("nmos",  {"w": "2u",    "l": "10u",   "ng": 1}),
    "n0p15_l10": ("nmos",  {"w": "0.15u", "l": "10u",   "ng": 1}),
    "n0p15":     ("nmos",  {"w": "0.15u", "l": "0.13u", "ng": 1}),
    "n1_l1":     ("nmos",  {"w": "1u",    "l": "1u",    "ng": 1}),
    "p1_l1":     ("pmos",  {"w": "1u",    "l": "1u",    "ng": 1}),
    "n4_l1":     ("nmos",  {"w": "4u",    "l": "1u",    "ng": 1}),
    "n1_l5":     ("nmos",  {"w": "1u",    "l": "5u",    "ng": 1}),
    "p1_l5":     ("pmos",  {"w": "1u",    "l": "5u",    "ng": 1}),
    "n0p15_l5":  ("nmos",  {"w": "0.15u", "l": "5u",    "ng": 1}),
    "p0p15_l5":  ("pmos",  {"w": "0.15u", "l": "5u",    "ng": 1}),
    "cmim_unit": ("cmim",  {"w": "36.2u", "l": "36.2u"}),
    "cmim52":    ("cmim",  {"w": "52u",   "l": "52u"}),
    "cmim18":    ("cmim",  {"w": "18u",   "l": "18u"}),
    "ptap":      ("ptap1", {"w": "1u",    "l": "1u"}),
    "ntap":      ("ntap1", {"w": "1u",    "l": "1u"}),
}

# ----------------------------------------------------------------------------
# One PCell call at a time, each turned into a named static cell
# ----------------------------------------------------------------------------
layout = pya.Layout()
layout.technology_name = "sg13g2"
keep = []
for name, (pcell, params) in DEVICES.items():
    variant = layout.create_cell(pcell, "SG13_dev", params)
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = name
    keep.append(static.cell_index())

target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/gadroop_devices.gds"
os.makedirs(os.path.dirname(target), exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
options.clear_cells()
for index in keep:
    options.add_this_cell(index)
layout.write(target, options)
