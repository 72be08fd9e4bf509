import math

import klayout.db as db

from thali.pdk import GRID, LAYERS, RULES


def snap(value):
    """Nearest grid point, ties upward; a pin centred on a half grid step must not snap by rounding noise."""
    return round(math.floor(value / GRID + 0.5 + 1e-6) * GRID, 4)


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def box(cell, name, left, bottom, right, top):
    area = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
    cell.shapes(layer(cell.layout(), name)).insert(area)


def cut_array(cell, name, area, size, space, enclosure):
    """Square cuts of one size, centred in area after the enclosure is taken off."""
    # two grid steps of slack, so that snapping the first cut keeps the enclosure
    left, bottom = area.left + enclosure, area.bottom + enclosure
    width, height = area.width() - 2 * enclosure - 2 * GRID, area.height() - 2 * enclosure - 2 * GRID
    pitch = size + space
    columns = int((width + space + 1e-9) // pitch)
    rows = int((height + space + 1e-9) // pitch)
    if columns < 1 or rows < 1:
        raise ValueError(f"{name}: no room for one cut in {area}")
    x0 = math.ceil((left + GRID + (width - (columns * pitch - space)) / 2) / GRID - 1e-6) * GRID
    y0 = math.ceil((bottom + GRID + (height - (rows * pitch - space)) / 2) / GRID - 1e-6) * GRID
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * pitch, y0 + j * pitch
            box(cell, name, x, y, x + size, y + size)


def via(cell, lower, upper, area):
    """Via1 or Via2 cuts between two metals over a shared area."""
    names = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2"}
    cut = names[(lower, upper)]
    box(cell, lower, area.left, area.bottom, area.right, area.top)
    box(cell, upper, area.left, area.bottom, area.right, area.top)
    cut_array(cell, cut, area, RULES["V1.a"], RULES["V1.b"], RULES["V1.c1"])


def label(cell, metal, text, area):
    """Pin shape and text, so that both KLayout and Magic see the port."""
    box(cell, metal + ".pin", area.left, area.bottom, area.right, area.top)
    centre = area.center()
    position = db.DTrans(snap(centre.x), snap(centre.y))
    cell.shapes(layer(cell.layout(), metal + ".text")).insert(db.DText(text, position))
