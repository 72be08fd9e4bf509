import klayout.db as db

from thali.route import box, layer
from thali.wiring.tracks import Metals, Pin

METALS = Metals("Metal1", "Metal2", "Metal3", width=0.3, pitch=0.8, margin=0.5)
COLUMN_GAP = 0.0


def frame(unit, device):
    return unit.dbbox()


def gap(device):
    return COLUMN_GAP


def ends(layout, unit):
    """The two Metal1 head pins, bottom first, or left first where both heads are at the bottom."""
    found = [shape.dbbox() for shape in unit.shapes(layer(layout, "Metal1.pin")).each()]
    if len(found) != 2:
        raise RuntimeError(f"{unit.name}: {len(found)} Metal1 pins, an rppd has two heads")
    return sorted(found, key=lambda area: (round(area.center().y, 3), area.center().x))


def pins(layout, unit, array, label_name, index, wiring):
    """Series segments alternate their direction, so that each inner net joins two heads on
    the same side of the row. The resistor's two terminals are interchangeable in LVS."""
    heads = ends(layout, unit)
    middle = unit.dbbox().center().y
    order = "".join(array.pattern.rows)[:index]
    step = order.count(label_name) if array.series and label_name != array.pattern.dummy else 1
    first, second = heads if step % 2 else heads[::-1]
    return [(Pin(terminal, "Metal1", area, "above" if area.center().y > middle else "below"), wiring[terminal])
            for terminal, area in (("A", first), ("B", second))]


def shared(array):
    return set()


def decorate(cell, unit, array, site):
    pass


def finish(cell, unit, array, sites):
    """pSD and EXTBlock over each row's heads and bodies, which would otherwise leave notches
    under pSD.b and EXTB.b between neighbouring segments."""
    layout = cell.layout()
    for name in ("pSD", "EXTBlock"):
        rows = {}
        for instance in cell.each_inst():
            area = db.Region(instance.cell.shapes(layer(layout, name))).bbox()
            shape = db.DBox(area.left, area.bottom, area.right, area.top) * layout.dbu
            row = round(instance.dcplx_trans.disp.y, 3)
            rows[row] = rows.get(row, db.DBox()) + shape.moved(instance.dcplx_trans.disp)
        for area in rows.values():
            box(cell, name, area.left, area.bottom, area.right, area.top)
    return {}
