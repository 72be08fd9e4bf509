import klayout.db as db

from thali.pdk import RULES
from thali.route import box, cut_array


def _band(cell, name, outer, inner):
    box(cell, name, outer.left, outer.bottom, outer.right, inner.bottom)
    box(cell, name, outer.left, inner.top, outer.right, outer.top)
    box(cell, name, outer.left, inner.bottom, inner.left, inner.top)
    box(cell, name, inner.right, inner.bottom, outer.right, inner.top)


def _contacts(cell, outer, inner):
    enclosure = RULES["Cnt.c"]
    sides = [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom + enclosure, inner.left, inner.top - enclosure),
        db.DBox(inner.right, inner.bottom + enclosure, outer.right, inner.top - enclosure),
    ]
    for side in sides:
        cut_array(cell, "Cont", side, RULES["Cnt.a"], RULES["Cnt.b"], enclosure, RULES["Cnt.b1"])


def draw(cell, ring, content):
    """Draws ring around the content box and returns the box its outer edge encloses.

    The band starts ring.clearance outside content. Its width is the well or
    nBuLay band for an NBL ring and the p+ Activ band for a substrate ring.
    """
    if ring.kind == "nbl" and ring.width < RULES["NBL.a"]:
        raise ValueError(f"NBL ring of {ring.width} um is narrower than NBL.a ({RULES['NBL.a']} um)")
    inner = content.enlarged(ring.clearance, ring.clearance)
    outer = inner.enlarged(ring.width, ring.width)

    if ring.kind == "nbl":
        _band(cell, "NWell", outer, inner)
        _band(cell, "nBuLay", outer, inner)
        margin = RULES["NW.c"]
        tap_outer = outer.enlarged(-margin, -margin)
        tap_inner = inner.enlarged(margin, margin)
    else:
        margin = RULES["pSD.c1"]
        tap_outer, tap_inner = outer, inner
        _band(cell, "pSD", outer.enlarged(margin, margin), inner.enlarged(-margin, -margin))

    _band(cell, "Activ", tap_outer, tap_inner)
    _band(cell, "Metal1", tap_outer, tap_inner)
    _contacts(cell, tap_outer, tap_inner)
    return outer, (tap_outer, tap_inner)
