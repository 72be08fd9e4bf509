import klayout.db as db

from thali.pdk import RULES
from thali.route import box, cut_array, layer, snap
from thali.wiring.tracks import Metals, Pin

METALS = Metals("Metal1", "Metal2", "Metal3", width=0.3, pitch=0.8, margin=0.5)
COLUMN_GAP = 0.3

# gate bar above the channel, from the active edge: poly, then its Metal1 over one row of
# contacts. The poly keeps 0.12 um from the active area (Gat.d) and its contacts 0.24 um
# (Cnt.f); the Metal1 bar keeps 0.19 um from the source and drain strips (M1.b).
POLY_BAR = (0.12, 0.52)
METAL_BAR = (0.19, 0.45)
BAR_WIDTH = 0.4


def _width(device):
    return device.params["w"] * 1e6 / device.params["ng"]


def _bar(unit, device):
    """Poly bar over every gate finger, wide enough for a contact where there is one finger."""
    layout = unit.layout()
    fingers = [shape.dbbox() for shape in unit.shapes(layer(layout, "GatPoly")).each()]
    left, right = min(area.left for area in fingers), max(area.right for area in fingers)
    centre = (left + right) / 2
    left, right = min(left, centre - BAR_WIDTH / 2), max(right, centre + BAR_WIDTH / 2)
    top = _width(device)
    return (snap(left), snap(right)), top


def frame(unit, device):
    area = unit.dbbox()
    _, top = _bar(unit, device)
    return db.DBox(area.left, area.bottom, area.right, top + POLY_BAR[1])


def gap(device):
    return COLUMN_GAP


def pins(layout, unit, array, label_name, index, wiring):
    """Source and drain strips alternate from the left, sources outermost; the gate is the
    Metal1 bar that decorate draws."""
    strips = sorted((shape.dbbox() for shape in unit.shapes(layer(layout, "Metal1")).each()),
                    key=lambda area: area.left)
    found = [(Pin("S" if number % 2 == 0 else "D", "Metal1", area, "below"),
              wiring["S" if number % 2 == 0 else "D"]) for number, area in enumerate(strips)]
    (left, right), top = _bar(unit, array.device)
    bar = db.DBox(left, top + METAL_BAR[0], right, top + METAL_BAR[1])
    return found + [(Pin("G", "Metal1", bar, "above"), wiring["G"])]


def shared(array):
    return set()


def decorate(cell, unit, array, site):
    (left, right), top = _bar(unit, array.device)
    x, y = site.origin.x, site.origin.y + top
    poly = db.DBox(x + left, y + POLY_BAR[0], x + right, y + POLY_BAR[1])
    box(cell, "GatPoly", poly.left, poly.bottom, poly.right, poly.top)
    cut_array(cell, "Cont", poly, RULES["Cnt.a"], RULES["Cnt.b"], RULES["Cnt.d"])
    box(cell, "Metal1", x + left, y + METAL_BAR[0], x + right, y + METAL_BAR[1])


def finish(cell, unit, array, sites):
    return {}
