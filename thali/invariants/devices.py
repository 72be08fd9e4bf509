from collections import namedtuple

import klayout.db as db

from thali.invariants import InvariantError
from thali.invariants.kinds import INDUCTOR_CLASSES, KINDS, anchor, is_dummy
from thali.invariants.layers import show

# position: body centroid in nm; frame: the marker box in database units; turned: the array is
# placed a quarter turn round, so that its rows run along y
Placed = namedtuple("Placed", "name kind nets frame position array dummy roles turned", defaults=(False,))


def label(device):
    x, y = device.position
    return f"{device.name} at {x / 1000:.3f}, {y / 1000:.3f} um"


def centroid(region):
    """Area centroid of a region, in its own units."""
    area = moment_x = moment_y = 0
    for polygon in region.merged().each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
        for points in contours:
            for start, end in zip(points, points[1:] + points[:1]):
                cross = start.x * end.y - end.x * start.y
                area += cross
                moment_x += (start.x + end.x) * cross
                moment_y += (start.y + end.y) * cross
    if area == 0:
        raise InvariantError("centroid of an empty region")
    return moment_x / (3 * area), moment_y / (3 * area)


def body_position(kind, frame, geometry):
    """Centroid of the device body inside its marker box, in nm."""
    body = db.Region(frame)
    for name in KINDS[kind].body:
        body &= geometry.region(name)
    if body.is_empty():
        layers = " and ".join(show(name) for name in KINDS[kind].body)
        raise InvariantError(f"no {layers} inside the {show(KINDS[kind].marker)} box {frame} of a {kind}")
    x, y = centroid(body)
    scale = geometry.layout.dbu * 1000
    return x * scale, y * scale


def place(extracted, markers, geometry):
    """Extracted devices with their marker box, body position, array and dummy flag."""
    placed = []
    for device in extracted:
        if device.kind in INDUCTOR_CLASSES:
            continue
        kind = KINDS.get(device.kind)
        if kind is None:
            raise InvariantError(f"device {device.name} is a {device.kind}, a class the invariants do not know")
        found = markers.get(device.kind, {}).get(device.origin)
        if device.orientation:
            # a device extracted in a cell placed turned or mirrored keeps its own corner
            found = next((item for item in markers.get(device.kind, {}).values()
                          if anchor(device.kind, item[0], geometry.layout.dbu, device.orientation) == device.origin),
                         None)
        if found is None:
            raise InvariantError(f"device {device.name} ({device.kind}): no {show(kind.marker)} shape "
                                 f"gives its trans {device.origin}")
        frame, array, quarter = found
        position = body_position(device.kind, frame, geometry)
        opened = {terminal for terminal, role in device.roles.items() if role == "open"}
        placed.append(Placed(device.name, device.kind, device.nets, frame, position, array,
                             is_dummy(device.kind, device.nets, opened), device.roles, quarter))
    return placed
