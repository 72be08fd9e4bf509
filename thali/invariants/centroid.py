import math
from itertools import combinations

from thali.invariants import InvariantError
from thali.invariants.kinds import KINDS
from thali.invariants.layers import show

# resistor classes whose sides are series paths, with their two ends
SERIES = {"rppd": ("rppd_1", "rppd_2")}


def sides(devices):
    """Positions of the non-dummy devices by side.

    A side of resistor segments is a series path: segments joined through inner nets (no
    port, no other terminal) form one side, named by the nets at its ends. Inside a block, an
    unlabelled net that reaches one segment of the array and a device elsewhere is an end. Any other side is
    the set of devices with the same nets that are not on every non-dummy device.
    """
    active = [device for device in devices if not device.dummy]
    if not active:
        return {}
    if all(device.kind in SERIES for device in active):
        return series_sides(active)
    shared = set.intersection(*(set(device.nets.values()) for device in active))
    groups = {}
    for device in active:
        side = ",".join(sorted(net for net in set(device.nets.values()) - shared if net is not None))
        groups.setdefault(side, []).append(device.position)
    return groups


def series_sides(active):
    """Segments grouped by the inner nets that join them, each group named by its end nets."""
    owner = {index: index for index in range(len(active))}

    def root(index):
        while owner[index] != index:
            index = owner[index]
        return index

    joined = {}
    for index, device in enumerate(active):
        for terminal in SERIES[device.kind]:
            if device.roles[terminal] == "inner":
                joined.setdefault(device.nets[terminal], []).append(index)
    for net, members in joined.items():
        if len(members) > 2:
            raise InvariantError(f"inner net {net} joins {len(members)} segment ends, a series path joins two")
        if len(members) == 2:
            owner[root(members[0])] = root(members[1])
    groups = {}
    for index, device in enumerate(active):
        groups.setdefault(root(index), []).append(device)
    found = {}
    for members in groups.values():
        ends = sorted(device.nets[terminal] for device in members for terminal in SERIES[device.kind]
                      if device.roles[terminal] != "inner" or len(joined[device.nets[terminal]]) == 1)
        if len(ends) != 2:
            raise InvariantError(f"a series path of {len(members)} segments has {len(ends)} ends: {ends}")
        found[",".join(ends)] = [device.position for device in members]
    return found


def centre(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def pair_offsets(groups):
    """(side, side, nm) for every two sides of the same device count."""
    found = []
    for (first, one), (second, other) in combinations(sorted(groups.items()), 2):
        if len(one) == len(other):
            found.append((first, second, math.dist(centre(one), centre(other))))
    return found


def reference(devices, groups):
    """The side of a ratioed array's diode-connected reference, an sg13_lv_nmos whose drain lies
    on its gate, or None."""
    found = [side for side, positions in groups.items()
             if all(device.kind == "sg13_lv_nmos" and device.nets["D"] == device.nets["G"]
                    for device in devices if not device.dummy and device.position in positions)]
    if len(found) > 1:
        raise InvariantError(f"sides {', '.join(found)} are each diode-connected, a ratioed array has one reference")
    return found[0] if found else None


def reference_offsets(groups, side):
    """(side, reference, nm) for every other side of a ratioed array."""
    return [(other, side, math.dist(centre(positions), centre(groups[side])))
            for other, positions in sorted(groups.items()) if other != side]


def figure(arrays):
    """Largest distance between the centroids of two matched sides, or between a side of a
    ratioed array and its reference, over all arrays, in nm."""
    worst, lines = None, []
    for name, devices in arrays.items():
        groups = sides(devices)
        ratioed = reference(devices, groups)
        if ratioed is not None:
            for side, _, offset in reference_offsets(groups, ratioed):
                lines.append(f"{name}: side {side} ({len(groups[side])} devices) {offset:.1f} nm from the centroid "
                             f"of the reference {ratioed or 'on the gate net'}")
                worst = offset if worst is None else max(worst, offset)
            continue
        for first, second, offset in pair_offsets(groups):
            lines.append(f"{name}: sides {first} and {second}, {len(groups[first])} devices each, "
                         f"{offset:.1f} nm apart")
            worst = offset if worst is None else max(worst, offset)
    if worst is None:
        raise InvariantError(f"no array of {', '.join(arrays) or 'none'} has two sides of equal device count "
                             f"or a ratioed side beside a diode-connected reference")
    kinds = sorted({device.kind for devices in arrays.values() for device in devices})
    bodies = "; ".join(f"{kind}: {' and '.join(show(name) for name in KINDS[kind].body)} inside its "
                       f"{show(KINDS[kind].marker)} box" for kind in kinds)
    lines.insert(0, f"matched pairs and ratioed sides: {len(lines)}, arrays: {len(arrays)}; sides of "
                    f"{', '.join(SERIES)} by their series paths through inner nets, other sides by the nets not on "
                    f"every non-dummy device; in a ratioed array every side is judged against its diode-connected "
                    f"reference; a device sits at the centroid of its body ({bodies})")
    return round(worst, 3), lines
