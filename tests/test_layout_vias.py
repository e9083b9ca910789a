# ============================================================================
# test_layout_vias.py  Every via of the drawn core has a second cut
# ============================================================================

import math

import gdstk
import pytest

import casedeck

CORE = casedeck.ROOT / "build" / "layout" / "gadroop_core.gds"

# Via1 to TopVia1, and the distance within which a second cut of the same
# layer counts as the same via
CUT_LAYERS = {"Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0)}
REACH = 1.2


def lone_cuts(cell):
    """Cuts on the via layers with no other cut of their layer within REACH um."""
    flat = cell.copy(f"{cell.name}_flat").flatten()
    lone = []
    for name, layer in CUT_LAYERS.items():
        centres = []
        for polygon in flat.polygons:
            if (polygon.layer, polygon.datatype) == layer:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                centres.append(((x0 + x1) / 2, (y0 + y1) / 2))
        for index, (x, y) in enumerate(centres):
            near = any(math.hypot(x - u, y - v) <= REACH
                       for other, (u, v) in enumerate(centres) if other != index)
            if not near:
                lone.append((name, round(x, 3), round(y, 3)))
    return lone


def cell_with_cuts(*cuts):
    cell = gdstk.Cell("cuts")
    for layer, x, y, size in cuts:
        cell.add(gdstk.rectangle((x - size / 2, y - size / 2), (x + size / 2, y + size / 2),
                                 layer=CUT_LAYERS[layer][0], datatype=CUT_LAYERS[layer][1]))
    return cell


# ----------------------------------------------------------------------------
# Reader on known cells
# ----------------------------------------------------------------------------

def test_pair_of_cuts_passes():
    assert lone_cuts(cell_with_cuts(("Via1", 0, 0, 0.19), ("Via1", 0.41, 0, 0.19))) == []


def test_single_cut_is_named():
    cell = cell_with_cuts(("Via1", 0, 0, 0.19), ("Via1", 0.41, 0, 0.19), ("Via2", 10, 5, 0.19))
    assert lone_cuts(cell) == [("Via2", 10.0, 5.0)]


def test_cuts_of_another_layer_do_not_pair():
    cell = cell_with_cuts(("Via3", 0, 0, 0.19), ("Via4", 0.41, 0, 0.19))
    assert sorted(lone_cuts(cell)) == [("Via3", 0.0, 0.0), ("Via4", 0.41, 0.0)]


def test_far_cut_does_not_pair():
    cell = cell_with_cuts(("TopVia1", 0, 0, 0.42), ("TopVia1", 5.0, 0, 0.42))
    assert len(lone_cuts(cell)) == 2


def test_cuts_in_a_placed_cell_are_found():
    inner = cell_with_cuts(("Via1", 0, 0, 0.19))
    outer = gdstk.Cell("outer")
    outer.add(gdstk.Reference(inner, (3, 4)))
    assert lone_cuts(outer) == [("Via1", 3.0, 4.0)]


# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

def test_drawn_core_has_no_single_cut_via():
    if not CORE.exists():
        pytest.fail(f"{CORE} is missing: run make layout")
    library = gdstk.read_gds(str(CORE))
    top = [cell for cell in library.top_level() if cell.name == "gadroop_core"]
    assert len(top) == 1, "no top cell gadroop_core"
    assert lone_cuts(top[0]) == []
