from thali.primitives import COUNTS

# kit syntax: subcircuit card letter; KLayout deck syntax: element letter
KIT_CARD = {"npn13G2": "XQ", "rppd": "XR", "cap_cmim": "XC", "sg13_lv_nmos": "XM"}
KLAYOUT_CARD = {"npn13G2": "Q", "rppd": "R", "cap_cmim": "C", "sg13_lv_nmos": "M"}


def value(name, number):
    if name in COUNTS:
        return str(int(number))
    return f"{round(number * 1e6, 4):g}u"


def devices(array):
    """(index, label, {terminal: net}) for every pattern position, dummies included.

    In a series array the segments of one label run from its A net to its B net in
    pattern order, through inner nets named after the label (A_1, A_2, ...).
    """
    counts = {label: sum(row.count(label) for row in array.pattern.rows) for label in array.pattern.labels}
    seen = dict.fromkeys(counts, 0)
    index = 0
    for row in array.pattern.rows:
        for label in row:
            index += 1
            wiring = array.nets[label]
            if array.series and label in counts:
                seen[label] += 1
                step, last = seen[label], counts[label]
                wiring = {**wiring,
                          "A": wiring["A"] if step == 1 else f"{label}_{step - 1}",
                          "B": wiring["B"] if step == last else f"{label}_{step}"}
            yield index, label, wiring


def _card(array, prefix, index, wiring, name=None, params=None):
    device = array.device
    # an open dummy terminal gets a net of its own, named after the device
    nets = " ".join(wiring[terminal] or f"{prefix.lstrip('X')}{index}_{terminal}" for terminal in device.terminals)
    values = " ".join(f"{key}={value(key, number)}" for key, number in (params or device.params).items())
    return f"{name or prefix + str(index)} {nets} {device.model} {values}"


def subcircuit(array, form="kit"):
    prefix = (KIT_CARD if form == "kit" else KLAYOUT_CARD)[array.device.model]
    fingers = int(array.device.params.get("ng", 1))
    lines = [f".subckt {array.name} {' '.join(array.ports)}"]
    for index, label, wiring in devices(array):
        if form == "klayout" and fingers > 1:
            # the deck extracts each gate finger as a device of its own
            finger = {**array.device.params, "w": array.device.params["w"] / fingers, "ng": 1}
            lines += [_card(array, prefix, index, wiring, f"{prefix}{index}_{number}", finger)
                      for number in range(1, fingers + 1)]
            continue
        lines.append(_card(array, prefix, index, wiring))
    lines.append(f".ends {array.name}")
    return "\n".join(lines) + "\n"


def write(array, path, form="kit"):
    with open(path, "w") as handle:
        handle.write(f"* {array.name}, written by thali.netlist\n")
        handle.write(subcircuit(array, form))


def block_subcircuit(block):
    lines = [f".subckt {block.name} {' '.join(block.ports)}"]
    for instance in block.instances:
        nets = " ".join(instance.nets[port] for port in instance.cell.ports)
        lines.append(f"x{instance.name} {nets} {instance.cell.name}")
    lines.append(f".ends {block.name}")
    return "\n".join(lines) + "\n"


def write_block(block, path, form="kit"):
    with open(path, "w") as handle:
        handle.write(f"* {block.name} and its arrays, written by thali.netlist\n")
        for array in block.arrays:
            handle.write("\n" + subcircuit(array, form))
        for inner in block.blocks + [block]:
            handle.write("\n" + block_subcircuit(inner))
