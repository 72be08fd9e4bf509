import argparse
import csv
import math
import os
import re
import subprocess
import sys
from collections import namedtuple

# SG13G2 Process Specification, section 2.15, for 11 years at 105 C: a metal line up to its
# narrow width carries a fixed current in mA, and a wider one mA a um of its width
METALS = {
    "Metal1": (0.36, 0.36, 1.0),
    "Metal2": (0.3, 0.6, 2.0),
    "Metal3": (0.3, 0.6, 2.0),
    "Metal4": (0.3, 0.6, 2.0),
    "Metal5": (0.3, 0.6, 2.0),
    "TopMetal1": (0.0, 0.0, 15.0),
    "TopMetal2": (0.0, 0.0, 16.0),
}

# mA a cut
VIAS = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}

COLUMNS = ["card", "net", "layer", "width_um", "cuts", "x_um", "y_um"]

Wire = namedtuple("Wire", "net layer width cuts x y")
Load = namedtuple("Load", "ratio card wire current limit")

NGSPICE_HANG_GUARD = 1200


class DensityError(Exception):
    pass


def limit(layer, width, cuts):
    """Current limit in mA of a metal element of a drawn width in um, or of a via's cuts."""
    if layer in VIAS:
        if cuts < 1:
            raise DensityError(f"a {layer} element of {cuts} cuts")
        return VIAS[layer] * cuts
    if layer not in METALS:
        raise DensityError(f"no current limit for layer {layer}")
    if not width > 0:
        raise DensityError(f"a {layer} element {width} um wide")
    narrow, fixed, per_um = METALS[layer]
    return fixed if width <= narrow else per_um * width


def read_wires(path):
    """The extraction's side table: each wiring resistor's net, layer, drawn width or cuts, and place."""
    try:
        with open(path) as handle:
            rows = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise DensityError(f"cannot read {path}: {error.strerror}")
    reader = csv.reader(rows)
    header = next(reader, None)
    if header != COLUMNS:
        raise DensityError(f"{path}: header {header}, not {','.join(COLUMNS)}")
    wires = {}
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(COLUMNS):
            raise DensityError(f"{path} row {number}: {len(fields)} fields")
        card, net, layer, width, cuts, x, y = fields
        try:
            wire = Wire(net, layer, float(width or 0), int(cuts or 0), float(x), float(y))
        except ValueError:
            raise DensityError(f"{path} row {number}: not a width, cut count or place: {fields}")
        if (layer in VIAS) != bool(cuts) or (layer in METALS) != bool(width):
            raise DensityError(f"{path} row {number}: a {layer} element needs {'cuts' if layer in VIAS else 'a width'}")
        if card in wires:
            raise DensityError(f"{path} row {number}: {card} listed twice")
        limit(layer, wire.width, wire.cuts)
        wires[card] = wire
    if not wires:
        raise DensityError(f"{path} lists no wiring resistor")
    return wires


def deck(template, header, netlist, wires, instance="xdut"):
    """The operating point deck: the template's circuit with every wiring resistor's current saved."""
    with open(template) as handle:
        title, *body = handle.read().splitlines()
    saves = [f".save @r.{instance}.{card.lower()}[i]" for card in wires]
    return "\n".join([title, f".include {header}", f".include {netlist}", *saves, *body]) + "\n"


def read_raw(path):
    """Last point of each vector of an ASCII raw file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DensityError(f"cannot read {path}: {error.strerror}")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise DensityError(f"{path}: not an ASCII raw file")
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise DensityError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1].lower())
    numbers = []
    for line in lines[values:]:
        fields = line.split()
        if not fields:
            continue
        numbers.append(fields[-1])
    if points < 1 or len(numbers) != count * points:
        raise DensityError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    try:
        last = [float(value) for value in numbers[-count:]]
    except ValueError:
        raise DensityError(f"{path}: a value that is not a number")
    if not all(math.isfinite(value) for value in last):
        raise DensityError(f"{path}: NaN or infinite value")
    return dict(zip(names, last))


def currents(vectors, wires, instance="xdut"):
    """Current in A of each wiring resistor, from the raw file's vectors."""
    found = {}
    pattern = re.compile(rf"(?:i\()?@r\.{instance}\.(rw\d+)\[i\]\)?$")
    cards = {card.lower(): card for card in wires}
    for name, value in vectors.items():
        match = pattern.match(name)
        if not match:
            continue
        if match.group(1) not in cards:
            raise DensityError(f"{match.group(1)} is not in the side table")
        found[cards[match.group(1)]] = value
    missing = sorted(set(wires) - set(found))
    if missing:
        raise DensityError(f"no current for {len(missing)} wiring resistors, {missing[0]} first")
    return found


def judge(amps, wires):
    """Every element's ratio of current to limit, highest first."""
    unknown = sorted(set(amps) - set(wires))
    if unknown:
        raise DensityError(f"{unknown[0]} is not in the side table")
    loads = []
    for card, current in amps.items():
        wire = wires[card]
        milliamps = abs(current) * 1e3
        allowed = limit(wire.layer, wire.width, wire.cuts)
        loads.append(Load(milliamps / allowed, card, wire, milliamps, allowed))
    if not loads:
        raise DensityError("no wiring resistor to judge")
    return sorted(loads, key=lambda load: (-load.ratio, load.card))


def describe(load):
    wire = load.wire
    size = f"{wire.cuts} cuts" if wire.cuts else f"{wire.width:.2f} um"
    return (f"{load.card} on {wire.net}, {wire.layer} {size} at ({wire.x:.2f}, {wire.y:.2f}) um: "
            f"{load.current:.3f} mA against {load.limit:.3f} mA")


def measure(args):
    directory = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (directory and header and netlist):
        raise DensityError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    wires = read_wires(args.wires)
    path = os.path.join(directory, "current_density.sp")
    with open(path, "w") as handle:
        handle.write(deck(args.deck, header, netlist, wires))
    raw = os.path.join(directory, "current_density.raw")
    if os.path.exists(raw):
        os.remove(raw)
    log = os.path.join(directory, "current_density.out")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=directory, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=NGSPICE_HANG_GUARD)
        except subprocess.TimeoutExpired:
            raise DensityError(f"ngspice still running after {NGSPICE_HANG_GUARD} s, see {log}")
    if result.returncode != 0:
        raise DensityError(f"ngspice exited with {result.returncode}, see {log}")
    return judge(currents(read_raw(raw), wires), wires)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thali.current_density",
                                     description="DC current of every wiring resistor of the own extraction "
                                                 "against its limit")
    parser.add_argument("--wires", default="build/own/tia.wires.csv", help="side table of the own extraction")
    parser.add_argument("--deck", default="benches/current_density.sp", help="operating point deck")
    parser.add_argument("--top", type=int, default=10, help="elements listed after the worst")
    args = parser.parse_args(argv)
    try:
        loads = measure(args)
    except DensityError as error:
        print(f"current_density: {error}", file=sys.stderr)
        return 2
    print(f"worst_ratio = {loads[0].ratio:.6g}")
    print(f"worst element: {describe(loads[0])}")
    print(f"elements judged: {len(loads)}")
    for rank, load in enumerate(loads[:args.top], 1):
        print(f"rank {rank}: ratio {load.ratio:.3f}, {describe(load)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
