import argparse
import os
import sys

# wiring budget of the core's fast nets in fF: to ground, and between an input and each net
# on the other side of the gain
GROUND = {"INP": 5.0, "INN": 5.0, "c1a": 10.0, "c1b": 10.0, "OUTP": 15.0, "OUTN": 15.0}
COUPLING = {(first, second): 0.3 for first in ("INP", "INN") for second in ("OUTP", "OUTN", "c1a", "c1b")}
PAIRS = (("INP", "INN"), ("c1a", "c1b"), ("OUTP", "OUTN"))

UNITS = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ExtractionError(RuntimeError):
    """The extracted netlist could not be read in full, so no figure is given."""


def number(text):
    try:
        return float(text)
    except ValueError:
        pass
    if text and text[-1].lower() in UNITS:
        try:
            return float(text[:-1]) * UNITS[text[-1].lower()]
        except ValueError:
            pass
    raise ExtractionError(f"{text!r} is not a capacitance")


def read(path):
    """Capacitance in fF between each pair of nets (a frozenset) of an extracted SPICE netlist."""
    if not os.path.isfile(path):
        raise ExtractionError(f"{path}: no such file")
    caps = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    for number_of_line, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc" or fields[0].startswith("*"):
            continue
        if len(fields) != 4:
            raise ExtractionError(f"{path}:{number_of_line}: a capacitor card needs two nets and a value: {line!r}")
        _, first, second, value = fields
        farads = number(value)
        if farads < 0:
            raise ExtractionError(f"{path}:{number_of_line}: negative capacitance {value}")
        if first == second:
            continue
        key = frozenset((first, second))
        caps[key] = caps.get(key, 0.0) + farads * 1e15
    if not caps:
        raise ExtractionError(f"{path}: holds no capacitor")
    return caps


def coupling(caps, first, second):
    return caps.get(frozenset((first, second)), 0.0)


def ground(caps, net, fast=tuple(GROUND)):
    """A net's capacitance to every net that is not one of the fast nets."""
    total = 0.0
    for key, value in caps.items():
        if net in key:
            (other,) = key - {net}
            if other not in fast:
                total += value
    return total


def worse(values):
    """(name, value) of the larger of two or more named figures."""
    if not values:
        raise ValueError("no figures to compare")
    return max(values.items(), key=lambda item: item[1])


def table(caps):
    """Rows (what, figure, budget or None, over) of the fast nets, their coupling and the
    difference between the two sides of each pair."""
    nets = {net for key in caps for net in key}
    missing = [net for net in GROUND if net not in nets]
    if missing:
        raise ExtractionError(f"the extraction holds no capacitor on {', '.join(missing)}")
    rows = []
    for net, budget in GROUND.items():
        value = ground(caps, net)
        rows.append((f"{net} to ground", value, budget, value > budget))
    for (first, second), budget in COUPLING.items():
        value = coupling(caps, first, second)
        rows.append((f"{first} to {second}", value, budget, value > budget))
    for first, second in PAIRS:
        rows.append((f"{first} to {second}", coupling(caps, first, second), None, False))
    for first, second in PAIRS:
        sides = {first: ground(caps, first), second: ground(caps, second)}
        name, value = worse(sides)
        other = second if name == first else first
        rows.append((f"{first} and {second} to ground, {name} over {other}", value - sides[other], None, False))
    return rows


def markdown(rows):
    lines = ["| Net or pair | Extracted (fF) | Budget (fF) |", "|---|---|---|"]
    for what, value, budget, over in rows:
        limit = "" if budget is None else f"{budget:g}" + (" (over)" if over else "")
        lines.append(f"| {what} | {value:.2f} | {limit} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thali.parasitics",
                                     description="fast-net capacitance of an extracted core against its budget")
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    try:
        rows = table(read(args.netlist))
    except ExtractionError as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 2
    print(markdown(rows))
    over = [what for what, _, _, exceeded in rows if exceeded]
    if over:
        print(f"over budget: {', '.join(over)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
