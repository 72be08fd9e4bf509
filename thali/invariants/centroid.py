import math
from itertools import combinations

from thali.invariants import InvariantError
from thali.invariants.kinds import KINDS
from thali.invariants.layers import show


def sides(devices):
    """Positions of the non-dummy devices by side: the nets a device does not share with all others."""
    active = [device for device in devices if not device.dummy]
    if not active:
        return {}
    shared = set.intersection(*(set(device.nets.values()) for device in active))
    groups = {}
    for device in active:
        side = ",".join(sorted(net for net in set(device.nets.values()) - shared if net is not None))
        groups.setdefault(side, []).append(device.position)
    return groups


def centre(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def pair_offsets(groups):
    """(side, side, nm) for every two sides of the same device count."""
    found = []
    for (first, one), (second, other) in combinations(sorted(groups.items()), 2):
        if len(one) == len(other):
            found.append((first, second, math.dist(centre(one), centre(other))))
    return found


def figure(arrays):
    """Largest distance between the centroids of two matched sides over all arrays, in nm."""
    worst, lines = None, []
    for name, devices in arrays.items():
        groups = sides(devices)
        for first, second, offset in pair_offsets(groups):
            lines.append(f"{name}: sides {first} and {second}, {len(groups[first])} devices each, "
                         f"{offset:.1f} nm apart")
            worst = offset if worst is None else max(worst, offset)
    if worst is None:
        raise InvariantError(f"no array of {', '.join(arrays) or 'none'} has two sides of equal device count")
    kinds = sorted({device.kind for devices in arrays.values() for device in devices})
    bodies = "; ".join(f"{kind}: {' and '.join(show(name) for name in KINDS[kind].body)} inside its "
                       f"{show(KINDS[kind].marker)} box" for kind in kinds)
    lines.insert(0, f"matched pairs: {len(lines)}, arrays: {len(arrays)}; sides by the nets not on every "
                    f"non-dummy device; a device sits at the centroid of its body ({bodies})")
    return round(worst, 3), lines
