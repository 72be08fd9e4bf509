import os
import re
from collections import Counter

import klayout.db as db

from thali import pdk
from thali.invariants import InvariantError
from thali.invariants.kinds import DEVICE_PCELLS, INDUCTOR_PCELLS, KINDS
from thali.invariants.layers import find, show

MARKERS = sorted({kind.marker for kind in KINDS.values() if kind.marker})

# a PCell variant read without its library loaded keeps its name as "<defunct>LIB.NAME(...)"
KIT_CELL = re.compile(r"^(?:<defunct>)?" + re.escape(pdk.PCELL_LIBRARY) + r"\.(\w+)")


def read(path, name):
    if not os.path.isfile(path):
        raise InvariantError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InvariantError(f"{path}: unreadable GDS ({error})")
    cell = layout.cell(name) if layout.has_cell(name) else None
    if cell is None:
        names = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise InvariantError(f"{path}: no cell {name} (top cells: {names})")
    return layout, cell


def kit_pcell(cell):
    match = KIT_CELL.match(cell.qname())
    return match.group(1) if match else None


def placement(name, trans):
    return name if trans.is_unity() else f"{name} at {trans}"


def survey(cell):
    """Array placements in the hierarchy under cell, and kit PCell placements by name.

    An array is a cell that holds kit device PCells, or one that holds device markers
    itself, as after flattening.
    """
    layout = cell.layout()
    markers = [index for index in (find(layout, name) for name in MARKERS) if index is not None]
    arrays, pcells = set(), Counter()

    def walk(current, trans):
        holds = any(not current.shapes(index).is_empty() for index in markers)
        for instance in current.each_inst():
            child = instance.cell
            kit = kit_pcell(child)
            members = list(instance.cell_inst.each_cplx_trans())
            if kit is None:
                for member in members:
                    walk(child, trans * member)
                continue
            if kit not in DEVICE_PCELLS and kit not in INDUCTOR_PCELLS:
                raise InvariantError(f"{current.name} holds kit PCell {kit}, which has no device class here")
            pcells[kit] += len(members)
            holds = holds or kit in DEVICE_PCELLS
        if holds:
            arrays.add(placement(current.name, trans))

    walk(cell, db.ICplxTrans())
    return arrays, pcells


def markers(cell, name):
    """Marker shapes of one layer by lower-left corner in database units: (box, array placement)."""
    index = find(cell.layout(), name)
    found = {}
    if index is None:
        return found
    for item in cell.begin_shapes_rec(index).each():
        box = item.shape().bbox().transformed(item.trans())
        path = item.path()
        owners = [step for step, element in enumerate(path) if kit_pcell(element.inst().cell) in DEVICE_PCELLS]
        if owners:
            trans = db.ICplxTrans()
            for element in path[:owners[-1]]:
                trans = trans * element.specific_cplx_trans()
            array = placement(path[owners[-1]].inst().parent_cell.name, trans)
        else:
            array = placement(item.cell().name, item.trans())
        corner = (box.left, box.bottom)
        if corner in found:
            raise InvariantError(f"two {show(name)} shapes share the lower-left corner {box.p1}")
        found[corner] = (box, array)
    return found


class Geometry:
    """Flat copy of one cell, with regions by layer name."""

    DERIVED = {"ptap": ("Activ", "&", "pSD"), "ntap": ("Activ", "-", "pSD")}

    def __init__(self, cell):
        self.layout = db.Layout()
        self.layout.dbu = cell.layout().dbu
        self.cell = self.layout.create_cell(cell.name)
        self.cell.copy_tree(cell)
        self.cell.flatten(True)
        self.regions = {}

    def region(self, name):
        if name not in self.regions:
            if name in self.DERIVED:
                first, operator, second = self.DERIVED[name]
                left, right = self.region(first), self.region(second)
                self.regions[name] = left & right if operator == "&" else left - right
            else:
                index = find(self.layout, name)
                self.regions[name] = db.Region() if index is None else db.Region(self.cell.shapes(index))
        return self.regions[name]
