from thali.primitives import COUNTS

# kit syntax: subcircuit card letter; KLayout deck syntax: element letter
KIT_CARD = {"npn13G2": "XQ", "rppd": "XR", "cap_cmim": "XC", "sg13_lv_nmos": "XM"}
KLAYOUT_CARD = {"npn13G2": "Q", "rppd": "R", "cap_cmim": "C", "sg13_lv_nmos": "M"}


def value(name, number):
    if name in COUNTS:
        return str(int(number))
    return f"{round(number * 1e6, 4):g}u"


def devices(array):
    """(index, label, {terminal: net}) for every pattern position, dummies included."""
    index = 0
    for row in array.pattern.rows:
        for label in row:
            index += 1
            yield index, label, array.nets[label]


def _card(array, prefix, index, wiring):
    device = array.device
    # an open dummy terminal gets a net of its own, named after the device
    nets = " ".join(wiring[terminal] or f"{prefix.lstrip('X')}{index}_{terminal}" for terminal in device.terminals)
    params = " ".join(f"{name}={value(name, number)}" for name, number in device.params.items())
    return f"{prefix}{index} {nets} {device.model} {params}"


def subcircuit(array, form="kit"):
    prefix = (KIT_CARD if form == "kit" else KLAYOUT_CARD)[array.device.model]
    lines = [f".subckt {array.name} {' '.join(array.ports)}"]
    for index, label, wiring in devices(array):
        lines.append(_card(array, prefix, index, wiring))
    lines.append(f".ends {array.name}")
    return "\n".join(lines) + "\n"


def write(array, path, form="kit"):
    with open(path, "w") as handle:
        handle.write(f"* {array.name}, written by thali.netlist\n")
        handle.write(subcircuit(array, form))
