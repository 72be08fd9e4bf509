import os
from collections import namedtuple
from dataclasses import dataclass, field

import klayout.db as db

from thali import pdk, tiler
from thali.primitives import Array, Block
from thali.route import CUTS, STACK, label, snap, stack, wire

CUT_LAYERS = tuple(cut for cut, *_ in CUTS.values())

# where the lower-left corner of the array's own outline lands, in um of the block, before the
# array is turned or mirrored about that corner. An array that grows or shrinks (a fault that
# halves a string, say) keeps every pin near that corner in place.
Place = namedtuple("Place", "instance x y orientation", defaults=("R0",))

# a straight wire of one net: axis "h" runs along x at y = at, "v" along y at x = at; a landing
# wider than the track gives its stubs more than one cut at each via
Track = namedtuple("Track", "name net metal axis at width landing", defaults=(0.3, 0.0))

# where a pin leaves for a track: the track's name and the point along the pin, from 0 at its
# left or lower end to 1 at the other; a landing given here replaces the track's at this pin,
# where a neighbouring pin leaves no room for it, and a width replaces the track's for the stub,
# where the stub carries more current than the track's width may
Tap = namedtuple("Tap", "track along landing width", defaults=(0.5, None, None))

ORIENTATIONS = {"R0": db.DTrans.R0, "R90": db.DTrans.R90, "R180": db.DTrans.R180, "R270": db.DTrans.R270,
                "MX": db.DTrans.M0, "MY": db.DTrans.M90}

# metal of the stubs that join a pin to a track on each metal, at right angles to the track
STUB_METAL = {"Metal3": "Metal4", "Metal4": "Metal3", "Metal5": "Metal4", "TopMetal2": "TopMetal1",
              "TopMetal1": "TopMetal2"}

# the kit's least space between two wires on each metal (M1.b, Mn.b, TM1.b, TM2.b)
SPACING = {"Metal1": pdk.RULES["M1.b"], "Metal2": pdk.RULES["Mn.b"], "Metal3": pdk.RULES["Mn.b"],
           "Metal4": pdk.RULES["Mn.b"], "Metal5": pdk.RULES["Mn.b"], "TopMetal1": pdk.RULES["TM1.b"],
           "TopMetal2": pdk.RULES["TM2.b"]}

# and the wider spaces where one wire is wider than a width and they run side by side further
# than a length (M1.e, M1.f, Mn.e, Mn.f, TM2.bR): (width, run, space) in um
WIDE_SPACING = {
    "Metal1": ((0.3, 1.0, 0.22), (10.0, 10.0, 0.6)),
    **{metal: ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6)) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")},
    "TopMetal2": ((5.0, 50.0, 5.0),),
}

# least length of a stub's landing along its pin, so that a Metal3 or Metal4 landing on a
# 0.3 um pin keeps the least metal area (Mn.d)
LANDING = 0.5

# how far a port's track runs past the outline of the instances, and the length of its pin
PORT_MARGIN = 1.0
PORT_PIN = 1.0

EDGES = ("left", "right", "bottom", "top")


@dataclass(frozen=True)
class Floorplan:
    places: tuple
    tracks: tuple
    joins: tuple = ()
    taps: dict = field(default_factory=dict)
    edges: dict = field(default_factory=dict)
    labels: tuple = ()


Pin = namedtuple("Pin", "instance port net metal area")


def pins(cell):
    """(port, metal, box) of every labelled pin shape in the top of an array or block cell."""
    layout, found = cell.layout(), []
    for metal in pdk.PIN_METALS:
        texts = [shape.dtext for shape in cell.shapes(layout.layer(*pdk.LAYERS[metal + ".text"])).each()
                 if shape.is_text()]
        for shape in cell.shapes(layout.layer(*pdk.LAYERS[metal + ".pin"])).each():
            area = shape.dbbox()
            names = {text.string for text in texts if area.contains(text.position())}
            if len(names) != 1:
                raise ValueError(f"{cell.name}: a {metal} pin at {area} carries labels {sorted(names)}")
            found.append((names.pop(), metal, area))
    return found


def _refuse(block, message):
    raise ValueError(f"{block.name}: {message}")


def _check(block, plan):
    """Names in the floorplan that the block does not have."""
    nets = set(block.nets)
    tracks = {}
    for track in plan.tracks:
        if track.net not in nets:
            _refuse(block, f"track {track.name} is on {track.net}, a net that the block does not have")
        if track.axis not in ("h", "v"):
            _refuse(block, f"track {track.name}: axis must be h or v, got {track.axis!r}")
        if track.metal not in STUB_METAL:
            _refuse(block, f"track {track.name}: no tracks are drawn on {track.metal}")
        if track.name in tracks:
            _refuse(block, f"two tracks are named {track.name}")
        tracks[track.name] = track
    for first, second in plan.joins:
        if first not in tracks or second not in tracks:
            _refuse(block, f"the join of {first} and {second} names a track that the floorplan does not have")
        if tracks[first].net != tracks[second].net or tracks[first].axis == tracks[second].axis:
            _refuse(block, f"{first} and {second} cannot be joined: a join crosses two tracks of one net")
    for net, side in plan.edges.items():
        if net not in block.ports:
            _refuse(block, f"an edge is given for {net}, which is not a port of the block")
        if side not in EDGES:
            _refuse(block, f"{net}: unknown edge {side!r}")
    for net in plan.labels:
        if net not in nets or net in block.ports:
            _refuse(block, f"a label is given for {net}, which is no inner net of the block")
    instances = {instance.name: instance for instance in block.instances}
    for (name, port), tap in plan.taps.items():
        if name not in instances or port not in instances[name].cell.ports:
            _refuse(block, f"a tap is given for {name}.{port}, which the block does not have")
        if tap.track not in tracks or tracks[tap.track].net != instances[name].nets[port]:
            _refuse(block, f"{name}.{port} is tapped to {tap.track}, which is no track of its net")
        if not 0 <= tap.along <= 1:
            _refuse(block, f"{name}.{port}: a tap lies from 0 to 1 along its pin, got {tap.along}")

    # the tracks of each net form one wire
    for net in nets:
        owned = [name for name, track in tracks.items() if track.net == net]
        joined, grown = set(owned[:1]), True
        while grown:
            grown = False
            for first, second in plan.joins:
                if (first in joined) != (second in joined):
                    joined |= {first, second}
                    grown = True
        if set(owned) - joined:
            _refuse(block, f"the tracks of {net} are not all joined: {sorted(set(owned) - joined)}")
    return tracks


def _placements(block, plan, cells):
    """Each instance's trans and outline at its floorplan place; overlapping outlines are refused."""
    by_name = {instance.name: instance for instance in block.instances}
    placed = {}
    for place in plan.places:
        if place.instance not in by_name:
            _refuse(block, f"the floorplan places {place.instance}, which the block does not hold")
        if place.instance in placed:
            _refuse(block, f"the floorplan places {place.instance} twice")
        if place.orientation not in ORIENTATIONS:
            _refuse(block, f"{place.instance}: unknown orientation {place.orientation!r}")
        child = cells[by_name[place.instance].cell.name]
        corner = db.DTrans(ORIENTATIONS[place.orientation], 0, 0) * child.dbbox().p1
        trans = db.DTrans(ORIENTATIONS[place.orientation], snap(place.x - corner.x), snap(place.y - corner.y))
        placed[place.instance] = (trans, child.dbbox().transformed(trans))
    missing = [name for name in by_name if name not in placed]
    if missing:
        _refuse(block, f"the floorplan places no {', '.join(missing)}")
    names = list(placed)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if placed[first][1].overlaps(placed[second][1]):
                _refuse(block, f"{first} {placed[first][1]} and {second} {placed[second][1]} overlap")
    return placed


def _pins(block, placed, cells):
    found = []
    for instance in block.instances:
        trans = placed[instance.name][0]
        ports = set(instance.cell.ports)
        inner = set(instance.cell.nets) - ports if isinstance(instance.cell, Block) else set()
        for port, metal, area in pins(cells[instance.cell.name]):
            if port in inner:
                # an inner block labels the nets that its benches probe; they are not its ports
                continue
            if port not in ports:
                raise ValueError(f"{instance.cell.name}: pin {port} is not a port of the cell")
            found.append(Pin(instance.name, port, instance.nets[port], metal, area.transformed(trans)))
        reached = {pin.port for pin in found if pin.instance == instance.name}
        if reached != ports:
            _refuse(block, f"{instance.name}: ports {sorted(ports - reached)} have no labelled pin")
    return found


def _landing(pin, track, along, size=None):
    """Stub start on the pin, its end on the track's centre line, and the landing on the pin. The
    landing lies at the point along the pin's longer side, and across it at the side that faces
    the track, so that a wide pin (a capacitor's plate) is left at its edge."""
    area = pin.area
    size = max(track.width, LANDING, track.landing if size is None else size)
    wide = area.width() >= area.height()
    if wide:
        x = snap(area.left + along * area.width())
        across = min(size, area.height())
        y = snap(min(max(track.at, area.bottom + across / 2), area.top - across / 2)) if track.axis == "h" \
            else snap(area.center().y)
        landing = db.DBox(x - size / 2, y - across / 2, x + size / 2, y + across / 2)
    else:
        y = snap(area.bottom + along * area.height())
        across = min(size, area.width())
        x = snap(min(max(track.at, area.left + across / 2), area.right - across / 2)) if track.axis == "v" \
            else snap(area.center().x)
        landing = db.DBox(x - across / 2, y - size / 2, x + across / 2, y + size / 2)
    end = db.DPoint(x, track.at) if track.axis == "h" else db.DPoint(track.at, y)
    return db.DPoint(x, y), end, landing


def _on_line(area, track):
    half = track.width / 2 - pdk.DBU / 2
    if track.axis == "h":
        return area.bottom <= track.at - half and track.at + half <= area.top
    return area.left <= track.at - half and track.at + half <= area.right


def _square(point, size):
    return db.DBox(point.x - size / 2, point.y - size / 2, point.x + size / 2, point.y + size / 2)


def assemble(layout, block, plan, plans=None, cells=None):
    """The block's top cell: its instances at their places, every pin joined by a stub to a track
    of its net, and every port and listed inner net labelled. An inner block is assembled first
    from its own floorplan in plans, and an array or block that two levels place is drawn once."""
    tracks = _check(block, plan)
    plans = plans or {}
    cells = {} if cells is None else cells

    # child cells, then instances at their places
    for child in block.cells:
        if child.name in cells:
            continue
        if isinstance(child, Array):
            cells[child.name] = tiler.tile(layout, child)
        elif child.name not in plans:
            _refuse(block, f"{child.name} is a block with no floorplan")
        else:
            cells[child.name] = assemble(layout, child, plans[child.name], plans, cells)
    cell = layout.create_cell(block.name)
    placed = _placements(block, plan, cells)
    for instance in block.instances:
        cell.insert(db.DCellInstArray(cells[instance.cell.name].cell_index(), placed[instance.name][0]))
    outline = db.DBox()
    for _, area in placed.values():
        outline += area

    # each net's wires in a cell of its own until they are checked against the others
    wiring = {}

    def drawn(net):
        if net not in wiring:
            wiring[net] = layout.create_cell(f"{block.name}__{net}")
        return wiring[net]

    # every pin to a track of its net
    found = _pins(block, placed, cells)
    reach = {name: [] for name in tracks}
    alone = {}
    for pin in found:
        tap = plan.taps.get((pin.instance, pin.port))
        if tap is None:
            candidates = [track for track in tracks.values() if track.net == pin.net]
            others = [other for other in found if other.net == pin.net and other is not pin]
            if not candidates and not others and pin.net not in block.ports:
                alone[pin.net] = pin
                continue
            if not candidates:
                _refuse(block, f"{pin.instance}.{pin.port} on {pin.net}: no wire reaches it, the net has no track")
            lying = [track for track in candidates if track.metal == pin.metal and _on_line(pin.area, track)]
            if len(candidates) > 1 and len(lying) == 1:
                candidates = lying
            if len(candidates) > 1:
                _refuse(block, f"{pin.instance}.{pin.port} on {pin.net}: the net has {len(candidates)} tracks, "
                               f"and the floorplan taps it to none")
            tap = Tap(candidates[0].name)
        track = tracks[tap.track]
        if pin.metal == track.metal and _on_line(pin.area, track):
            ends = (pin.area.left, pin.area.right) if track.axis == "h" else (pin.area.bottom, pin.area.top)
            reach[track.name] += list(ends)
            continue
        width = tap.width or track.width
        start, end, landing = _landing(pin, track._replace(width=width), tap.along, tap.landing)
        if start == end:
            stack(drawn(pin.net), pin.metal, track.metal, landing)
        else:
            metal = STUB_METAL[track.metal]
            stack(drawn(pin.net), pin.metal, metal, landing)
            wire(drawn(pin.net), metal, start, end, width)
            stack(drawn(pin.net), metal, track.metal, _square(end, max(width, track.landing)), alone=False)
        reach[track.name].append(end.x if track.axis == "h" else end.y)

    # joins where two tracks of one net cross
    for first, second in plan.joins:
        across, along = sorted((tracks[first], tracks[second]), key=lambda item: item.axis)
        point = db.DPoint(along.at, across.at)
        reach[across.name].append(point.x)
        reach[along.name].append(point.y)
        stack(drawn(across.net), across.metal, along.metal, _square(point, min(across.width, along.width)),
              alone=abs(STACK.index(across.metal) - STACK.index(along.metal)) > 1)

    # ports run out to their edge and are labelled at its end; the others on their first track
    for track in tracks.values():
        half = track.width / 2
        if track.axis == "h":
            outline += db.DBox(outline.left, track.at - half, outline.left, track.at + half)
        else:
            outline += db.DBox(track.at - half, outline.bottom, track.at + half, outline.bottom)
    limit = {"left": outline.left - PORT_MARGIN, "right": outline.right + PORT_MARGIN,
             "bottom": outline.bottom - PORT_MARGIN, "top": outline.top + PORT_MARGIN}
    labels = {}
    for port in block.ports:
        owned = [track for track in tracks.values() if track.net == port]
        if not owned:
            _refuse(block, f"port {port}: no wire reaches it, the net has no track")
        side = plan.edges.get(port)
        if side is None:
            track = owned[0]
            if not reach[track.name]:
                _refuse(block, f"port {port}: its track {track.name} reaches no pin")
            middle = snap((min(reach[track.name]) + max(reach[track.name])) / 2)
            labels[port] = (track, middle - PORT_PIN / 2, middle + PORT_PIN / 2)
            continue
        axis = "h" if side in ("left", "right") else "v"
        crossing = [track for track in owned if track.axis == axis]
        if not crossing:
            _refuse(block, f"port {port}: no track of it runs to the {side} edge")
        track, end = crossing[0], snap(limit[side])
        reach[track.name].append(end)
        inward = PORT_PIN if side in ("left", "bottom") else -PORT_PIN
        labels[port] = (track, end, end + inward)
    for net in plan.labels:
        owned = [track for track in tracks.values() if track.net == net]
        if owned:
            track = owned[0]
            middle = snap((min(reach[track.name]) + max(reach[track.name])) / 2)
            labels[net] = (track, middle - PORT_PIN / 2, middle + PORT_PIN / 2)
        elif net in alone:
            labels[net] = alone[net]
        else:
            _refuse(block, f"{net} has no track and more than one pin, so it has no place for a label")

    # tracks over all they reach
    for name, points in reach.items():
        track = tracks[name]
        if not points:
            _refuse(block, f"track {name} reaches no pin")
        low, high = min(points), max(points)
        if track.axis == "h":
            wire(drawn(track.net), track.metal, db.DPoint(low, track.at), db.DPoint(high, track.at), track.width)
        else:
            wire(drawn(track.net), track.metal, db.DPoint(track.at, low), db.DPoint(track.at, high), track.width)
    _join(block, cell, wiring, found)
    for port, place in labels.items():
        if isinstance(place, Pin):
            label(cell, place.metal, port, place.area)
            continue
        track, first, second = place
        low, high = sorted((first, second))
        half = track.width / 2
        if track.axis == "h":
            area = db.DBox(low, track.at - half, high, track.at + half)
        else:
            area = db.DBox(track.at - half, low, track.at + half, high)
        label(cell, track.metal, port, area)
    return cell


def _join(block, cell, wiring, found):
    """Moves each net's wires into the block cell, refusing wires of two nets that touch, or a wire
    that touches a pin of another net."""
    layout = cell.layout()
    layers = [layout.layer(*pdk.LAYERS[name]) for name in STACK + CUT_LAYERS]
    names = {layer: name for layer, name in zip(layers, STACK + CUT_LAYERS)}
    regions = {net: {layer: db.Region(part.begin_shapes_rec(layer)) for layer in layers} for net, part in wiring.items()}
    for layer in layers:
        owners = []
        space = SPACING.get(names[layer])
        for net, by_layer in regions.items():
            region = by_layer[layer]
            if region.is_empty():
                continue
            for other, earlier in owners:
                touching = earlier.interacting(region)
                if not touching.is_empty():
                    _refuse(block, f"wires of {other} and {net} touch on {names[layer]} near "
                                   f"{touching.bbox().to_dtype(layout.dbu)}")
                if space:
                    _spaced(block, names[layer], other, earlier, net, region, layout.dbu)
            owners.append((net, region))
        for pin in found:
            if names[layer] != pin.metal:
                continue
            area = db.Region(pin.area.to_itype(layout.dbu))
            for net, region in owners:
                if net != pin.net and not region.interacting(area).is_empty():
                    _refuse(block, f"a wire of {net} touches pin {pin.instance}.{pin.port} of {pin.net}")
    for part in wiring.values():
        for layer in layers:
            cell.shapes(layer).insert(part.shapes(layer))
        layout.delete_cell(part.cell_index())


def _spaced(block, metal, first, one, second, other, dbu):
    """Refuses two nets' wires on one metal that come closer than the space rule, or than the
    wide-line rule where either is wider than its width over a run longer than its length."""
    def refuse(close, space):
        pair = next(iter(close.each()))
        _refuse(block, f"wires of {first} and {second} lie {pair.distance() * dbu:.3f} um apart on {metal} near "
                       f"{pair.bbox().to_dtype(dbu)}, under its {space} um space")

    space = SPACING[metal]
    close = one.separation_check(other, round(space / dbu))
    if not close.is_empty():
        refuse(close, space)
    for width, run, wide_space in WIDE_SPACING.get(metal, ()):
        grow = round(width / 2 / dbu)
        for wide, narrow in ((one, other), (other, one)):
            broad = wide.sized(-grow).sized(grow) & wide
            if broad.is_empty():
                continue
            close = broad.separation_check(narrow, round(wide_space / dbu), False, db.Metrics.Projection, None,
                                           round(run / dbu))
            if not close.is_empty():
                refuse(close, wide_space)


def write(block, plan, path, plans=None):
    """The block's GDS, with every array and inner block it places."""
    layout = db.Layout()
    layout.dbu = pdk.DBU
    layout.technology_name = pdk.TECHNOLOGY
    assemble(layout, block, plan, plans)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
