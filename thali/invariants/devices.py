from collections import namedtuple

import klayout.db as db

from thali.invariants import InvariantError
from thali.invariants.kinds import INDUCTOR_CLASSES, KINDS, is_dummy
from thali.invariants.layers import show

# position: body centroid in nm; frame: the marker box in database units
Placed = namedtuple("Placed", "name kind nets frame position array dummy")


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
        if kind.marker is None:
            raise InvariantError(f"device {device.name}: no marker layer is known yet for {device.kind}")
        found = markers.get(kind.marker, {}).get(device.origin)
        if found is None:
            raise InvariantError(f"device {device.name} ({device.kind}): no {show(kind.marker)} shape "
                                 f"has its lower-left corner at {device.origin}")
        frame, array = found
        position = body_position(device.kind, frame, geometry)
        placed.append(Placed(device.name, device.kind, device.nets, frame, position, array,
                             is_dummy(device.kind, device.nets)))
    return placed
