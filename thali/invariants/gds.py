import os
import re
from collections import Counter

import klayout.db as db

from thali import pdk
from thali.invariants import InvariantError
from thali.invariants.kinds import DEVICE_PCELLS, INDUCTOR_PCELLS, KINDS, anchor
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


def markers(cell, kind, geometry):
    """Marker boxes of one device class by the trans they give, in database units: (box, array placement).

    Only marker shapes over the class's body count, because other kit devices draw on the
    same marker layer (an npn13G2 has a HeatTrans box too). Where the class's marker is merged,
    the shapes of one PCell placement (or of one flattened array) are merged first and each
    merged polygon is one device.
    """
    name = KINDS[kind].marker
    index = find(cell.layout(), name)
    found, groups = {}, {}
    if index is None:
        return found
    body = geometry.region(KINDS[kind].body[0])
    for other in KINDS[kind].body[1:]:
        body = body & geometry.region(other)
    for item in cell.begin_shapes_rec(index).each():
        if item.shape().is_text():
            continue
        shape = item.shape().polygon.transformed(item.trans())
        if (db.Region(shape) & body).is_empty():
            continue
        path = item.path()
        owners = [step for step, element in enumerate(path) if kit_pcell(element.inst().cell) in DEVICE_PCELLS]
        if owners:
            trans = db.ICplxTrans()
            for element in path[:owners[-1]]:
                trans = trans * element.specific_cplx_trans()
            array = placement(path[owners[-1]].inst().parent_cell.name, trans)
            owner = (array, str(trans * path[owners[-1]].specific_cplx_trans()), turned(trans))
        else:
            array = placement(item.cell().name, item.trans())
            owner = (array, None, turned(item.trans()))
        if KINDS[kind].merged:
            groups.setdefault(owner, db.Region()).insert(shape)
        else:
            _add(found, kind, shape.bbox(), array, cell.layout().dbu, owner[2])
    for (array, _, quarter), region in groups.items():
        for polygon in region.merged().each():
            _add(found, kind, polygon.bbox(), array, cell.layout().dbu, quarter)
    return found


def turned(trans):
    """Whether an array placed by trans has its rows along y."""
    return round(trans.angle) % 180 == 90


def _add(found, kind, box, array, dbu, quarter):
    point = anchor(kind, box, dbu)
    if point in found:
        raise InvariantError(f"two {show(KINDS[kind].marker)} shapes give a {kind} at {point}")
    found[point] = (box, array, quarter)


class Geometry:
    """Flat copy of one cell, with regions by layer name."""

    DERIVED = {"ptap": ("Activ", "&", "pSD"), "ntap": ("Activ", "-", "pSD")}

    def __init__(self, cell):
        self.layout = db.Layout()
        self.layout.dbu = cell.layout().dbu
        self.cell = self.layout.create_cell(cell.name)
        self.cell.copy_tree(cell)

        # only the top cell's labels name nets, so that an array's own label does not name a
        # ring that the block around it leaves unconnected
        texts = [index for index in (find(self.layout, name) for name in pdk.LAYERS if name.endswith(".text"))
                 if index is not None]
        for child in self.cell.called_cells():
            for index in texts:
                self.layout.cell(child).shapes(index).clear()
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
