from thali.invariants import InvariantError
from thali.invariants.devices import label
from thali.invariants.kinds import KINDS


def rows(devices):
    """Devices whose marker boxes overlap in y share a row; each row runs left to right."""
    found, top = [], None
    for device in sorted(devices, key=lambda item: (item.frame.bottom, item.frame.left)):
        if found and device.frame.bottom < top:
            found[-1].append(device)
            top = max(top, device.frame.top)
        else:
            found.append([device])
            top = device.frame.top
    return [sorted(row, key=lambda item: item.position[0]) for row in found]


def bare_ends(devices):
    """(row, end, device) for every row end that is not a dummy."""
    ends = []
    for index, row in enumerate(rows(devices)):
        for end, device in (("left", row[0]), ("right", row[-1])):
            if not device.dummy:
                ends.append((index, end, device))
    return ends


def figure(arrays):
    if not arrays:
        raise InvariantError("no array to find rows in")
    count, lines, total = 0, [], 0
    for name, devices in arrays.items():
        found = rows(devices)
        total += 2 * len(found)
        bare = bare_ends(devices)
        count += len(bare)
        kinds = sorted({device.kind for device in devices})
        rules = ", ".join(f"{kind} with {' and '.join(KINDS[kind].dummy)} on one net" if KINDS[kind].dummy
                          else f"{kind} never" for kind in kinds)
        lines.append(f"{name}: row lengths {', '.join(str(len(row)) for row in found)}, "
                     f"dummies: {sum(device.dummy for device in devices)} ({rules})")
        for index, end, device in bare:
            lines.append(f"{name}: row {index + 1} {end} end is {label(device)}, not a dummy")
    lines.insert(0, f"row ends: {total}, arrays: {len(arrays)}; rows by overlap of the device marker boxes in y")
    return count, lines
