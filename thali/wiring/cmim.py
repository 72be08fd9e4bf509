import klayout.db as db

from thali.pdk import GRID, RULES
from thali.route import box, cut_array, layer
from thali.wiring.tracks import Metals, Pin

# top plates leave by TopMetal1 stubs to TopMetal2 tracks; the bottom plates are one Metal5 sheet
METALS = Metals("TopMetal1", "TopMetal2", "TopMetal1", width=RULES["TM2.a"],
                pitch=RULES["TM2.a"] + RULES["TM2.b"], margin=RULES["TM1.b"])

# MIM to MIM; the margin over MIM.b keeps the top plates of two units TM1.b apart
SPACE_MARGIN = 1.2
SPACE = RULES["MIM.b"] + SPACE_MARGIN


def frame(unit, device):
    return unit.dbbox()


def gap(device):
    # the frame is the bottom plate, MIM.c outside the MIM
    return SPACE - 2 * RULES["MIM.c"]


def plate(unit):
    plates = [shape.dbbox() for shape in unit.shapes(layer(unit.layout(), "TopMetal1")).each()]
    if len(plates) != 1:
        raise RuntimeError(f"{unit.name}: {len(plates)} TopMetal1 shapes, a cap_cmim has one top plate")
    return plates[0]


def pins(layout, unit, array, label_name, index, wiring):
    return [(Pin("T", "TopMetal1", plate(unit), "above"), wiring["T"])]


def bottom_net(array):
    nets = {array.nets[label]["B"] for label in array.nets}
    if len(nets) != 1:
        raise ValueError(f"{array.name}: the bottom plates share one Metal5 sheet, so need one net, got {sorted(nets)}")
    return nets.pop()


def shared(array):
    return {bottom_net(array)}


def decorate(cell, unit, array, site):
    pass


def finish(cell, unit, array, sites):
    """One Metal5 sheet under every unit joins the bottom plates. Each dummy's top plate runs
    up by a TopMetal1 stub to a TopVia1 pad on the sheet, clear of its MIM."""
    sheet = db.DBox()
    for instance in cell.each_inst():
        sheet += instance.dbbox()
    top = plate(unit)
    frame = unit.dbbox()
    side = RULES["TM1.a"]
    for site in sites:
        if not site.dummy:
            continue
        x = site.origin.x + top.center().x
        bottom = site.origin.y + frame.top
        pad = db.DBox(x - side / 2, bottom, x + side / 2, bottom + side)
        box(cell, "TopMetal1", pad.left, site.origin.y + top.top - side / 2, pad.right, pad.top)
        cut_array(cell, "TopVia1", pad, RULES["TV1.a"], RULES["TV1.b"], (side - RULES["TV1.a"]) / 2 - GRID)
        sheet += pad
    box(cell, "Metal5", sheet.left, sheet.bottom, sheet.right, sheet.top)
    return {bottom_net(array): ("Metal5", sheet)}
