from thali.invariants import InvariantError
from thali.invariants.devices import label
from thali.invariants.kinds import describe_dummy

# an end dummy's step to the row's first device may differ from a step between two
# non-dummy neighbours by this much, in nm; positions come from shapes on a 5 nm grid
PITCH_TOLERANCE = 1.0


def across(device):
    """Bottom and top of the marker box, and the body position along the row, in the array's own frame."""
    if device.turned:
        return device.frame.left, device.frame.right, device.position[1]
    return device.frame.bottom, device.frame.top, device.position[0]


def rows(devices):
    """Devices whose marker boxes overlap across the row share a row; each row runs from its
    left end in the array's own frame, which is along y in an array placed a quarter turn round."""
    found, top = [], None
    for device in sorted(devices, key=lambda item: (across(item)[0], across(item)[2])):
        bottom, upper, _ = across(device)
        if found and bottom < top:
            found[-1].append(device)
            top = max(top, upper)
        else:
            found.append([device])
            top = upper
    return [sorted(row, key=lambda item: across(item)[2]) for row in found]


def off_pitch(row):
    """Row ends whose dummy stands at no step that the row's non-dummy neighbours keep.

    Only rows with two non-dummy devices side by side have such a step, so a row of dummies
    alone, or with one device between them, is not judged here.
    """
    steps = [across(right)[2] - across(left)[2] for left, right in zip(row, row[1:])
             if not left.dummy and not right.dummy]
    if not steps:
        return []
    found = []
    active = [index for index, device in enumerate(row) if not device.dummy]
    for end, inner, outer in (("left", active[0], active[0] - 1), ("right", active[-1], active[-1] + 1)):
        if 0 <= outer < len(row) and row[outer].dummy:
            step = abs(across(row[inner])[2] - across(row[outer])[2])
            if all(abs(step - other) > PITCH_TOLERANCE for other in steps):
                found.append((end, row[outer], step))
    return found


def off_row(row):
    """Row ends whose dummy stands across the row from where the row's non-dummy devices stand."""
    active = [device for device in row if not device.dummy]
    if not active:
        return []
    found = []
    for end, device, neighbour in (("left", row[0], active[0]), ("right", row[-1], active[-1])):
        if device.dummy:
            offset = _across_position(device) - _across_position(neighbour)
            if abs(offset) > PITCH_TOLERANCE:
                found.append((end, device, offset))
    return found


def _across_position(device):
    return device.position[0] if device.turned else device.position[1]


def bare_ends(devices):
    """(row, end, device, reason) for every row end that is not a dummy at the row's pitch, and
    for every position that a border row of dummies alone lacks against the array's longest row."""
    ends = []
    found = rows(devices)
    longest = max(len(row) for row in found)
    for index, row in enumerate(found):
        for end, device in (("left", row[0]), ("right", row[-1])):
            if not device.dummy:
                ends.append((index, end, device, "not a dummy"))
        for end, device, step in off_pitch(row):
            ends.append((index, end, device, f"a dummy {step / 1000:.3f} um from the row's first device, "
                                             "a step that no two neighbours in the row keep"))
        for end, device, offset in off_row(row):
            ends.append((index, end, device, f"a dummy {offset / 1000:+.3f} um across the row from its "
                                             "non-dummy neighbour"))
        if all(device.dummy for device in row):
            for _ in range(longest - len(row)):
                ends.append((index, "border", row[0], f"in a border row of {len(row)} dummies, "
                                                      f"where the longest row holds {longest} devices"))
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
        lines.append(f"{name}: row lengths {', '.join(str(len(row)) for row in found)}, "
                     f"dummies: {sum(device.dummy for device in devices)} "
                     f"({', '.join(describe_dummy(kind) for kind in kinds)})")
        for index, end, device, reason in bare:
            lines.append(f"{name}: row {index + 1} {end} end is {label(device)}, {reason}")
    lines.insert(0, f"row ends: {total}, arrays: {len(arrays)}; rows by overlap of the device marker boxes in y, or in x where an array is placed a quarter turn round; "
                    f"an end dummy must stand from the first non-dummy device at a step that two non-dummy "
                    f"neighbours in its row keep, and level with them across the row, within {PITCH_TOLERANCE:g} nm; "
                    f"a border row of dummies alone "
                    f"must be as long as the array's longest row")
    return count, lines
