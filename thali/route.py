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


def cut_array(cell, name, area, size, space, enclosure, array_space=None):
    """Square cuts of one size, centred in area after the enclosure is taken off. Arrays of more
    than three rows and columns keep array_space between their cuts where it is given."""
    # two grid steps of slack, so that snapping the first cut keeps the enclosure
    left, bottom = area.left + enclosure, area.bottom + enclosure
    width, height = area.width() - 2 * enclosure - 2 * GRID, area.height() - 2 * enclosure - 2 * GRID
    pitch = size + space
    columns = int((width + space + 1e-9) // pitch)
    rows = int((height + space + 1e-9) // pitch)
    if array_space is not None and rows > 3 and columns > 3:
        space, pitch = array_space, size + array_space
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
# size, space, enclosure and the wider space inside a large array
STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = {
    "Metal1": ("Via1", "V1.a", "V1.b", "V1.c1", "Vn.b1"),
    "Metal2": ("Via2", "V1.a", "V1.b", "V1.c1", "Vn.b1"),
    "Metal3": ("Via3", "V1.a", "V1.b", "V1.c1", "Vn.b1"),
    "Metal4": ("Via4", "V1.a", "V1.b", "V1.c1", "Vn.b1"),
    "Metal5": ("TopVia1", "TV1.a", "TV1.b", "TV1.d", None),
    "TopMetal1": ("TopVia2", "TV2.a", "TV2.b", "TV2.c", None),
}

# smallest square landing of the via above each metal: one that stands alone keeps the least
# metal area (Mn.d), one on a wire only the via's end enclosure; the top vias take the top
# metals' least width
PAD = {"Metal1": 0.4, "Metal2": 0.4, "Metal3": 0.4, "Metal4": 0.4, "Metal5": RULES["TM1.a"], "TopMetal1": RULES["TM2.a"]}
ON_WIRE = {"Metal1": 0.3, "Metal2": 0.3, "Metal3": 0.3, "Metal4": 0.3, "Metal5": RULES["TM1.a"], "TopMetal1": RULES["TM2.a"]}


def via(cell, lower, upper, area):
    """Cuts between two adjacent metals over a shared area, either given first."""
    if STACK.index(lower) > STACK.index(upper):
        lower, upper = upper, lower
    if STACK.index(upper) != STACK.index(lower) + 1 or lower not in CUTS:
        raise ValueError(f"no via drawn here from {lower} to {upper}")
    cut, size, space, enclosure, array_space = CUTS[lower]
    box(cell, lower, area.left, area.bottom, area.right, area.top)
    box(cell, upper, area.left, area.bottom, area.right, area.top)
    cut_array(cell, cut, area, RULES[size], RULES[space], RULES[enclosure], array_space and RULES[array_space])


def label(cell, metal, text, area):
    """Pin shape and text, so that both KLayout and Magic see the port."""
    box(cell, metal + ".pin", area.left, area.bottom, area.right, area.top)
    centre = area.center()
    position = db.DTrans(snap(centre.x), snap(centre.y))
    cell.shapes(layer(cell.layout(), metal + ".text")).insert(db.DText(text, position))


def stack(cell, lower, upper, area, alone=True):
    """Vias from one metal to another, either given first, over area grown to each via's least
    landing; alone is false where each landing joins a wire on both metals."""
    low, high = sorted((STACK.index(lower), STACK.index(upper)))
    centre = area.center()
    least = PAD if alone else ON_WIRE
    for index in range(low, high):
        half_x = max(area.width(), least[STACK[index]]) / 2
        half_y = max(area.height(), least[STACK[index]]) / 2
        via(cell, STACK[index], STACK[index + 1],
            db.DBox(centre.x - half_x, centre.y - half_y, centre.x + half_x, centre.y + half_y))


def wire(cell, metal, start, end, width, ends=None):
    """Straight wire between two points on one axis, running ends past each (half its width unless given)."""
    if start.x != end.x and start.y != end.y:
        raise ValueError(f"{metal} wire from {start} to {end} is not straight")
    if start == end:
        return
    half, past = width / 2, width / 2 if ends is None else ends
    if start.y == end.y:
        left, right = sorted((start.x, end.x))
        box(cell, metal, left - past, start.y - half, right + past, start.y + half)
    else:
        bottom, top = sorted((start.y, end.y))
        box(cell, metal, start.x - half, bottom - past, start.x + half, top + past)
