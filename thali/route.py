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


# metal stack from the bottom, and the cut between each metal and the one above with its
# size, space and enclosure
STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = {
    "Metal1": ("Via1", "V1.a", "V1.b", "V1.c1"),
    "Metal2": ("Via2", "V1.a", "V1.b", "V1.c1"),
    "TopMetal1": ("TopVia2", "TV2.a", "TV2.b", "TV2.c"),
}


def via(cell, lower, upper, area):
    """Cuts between two adjacent metals over a shared area, either given first."""
    if STACK.index(lower) > STACK.index(upper):
        lower, upper = upper, lower
    if STACK.index(upper) != STACK.index(lower) + 1 or lower not in CUTS:
        raise ValueError(f"no via drawn here from {lower} to {upper}")
    cut, size, space, enclosure = CUTS[lower]
    box(cell, lower, area.left, area.bottom, area.right, area.top)
    box(cell, upper, area.left, area.bottom, area.right, area.top)
    cut_array(cell, cut, area, RULES[size], RULES[space], RULES[enclosure])


def label(cell, metal, text, area):
    """Pin shape and text, so that both KLayout and Magic see the port."""
    box(cell, metal + ".pin", area.left, area.bottom, area.right, area.top)
    centre = area.center()
    position = db.DTrans(snap(centre.x), snap(centre.y))
    cell.shapes(layer(cell.layout(), metal + ".text")).insert(db.DText(text, position))
