import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from thali import parasitics

# the block whose subcircuit takes the added capacitors, and the core that the extraction replaces
BLOCK, CORE = "tia", "tia_core"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
SENSITIVITY_CORNERS = ("ss_rwcs_hwcs", "ff_rbcs_hbcs")
STEP = 1.0

# a hang guard, not a budget: an ac run takes seconds
HANG_GUARD = 600


class PredictionError(RuntimeError):
    """A run could not be made or read, so no figure is given."""


# the fast nets in pairs, each side's net and its partner on the other side
SIDES = (("INP", "INN"), ("c1a", "c1b"), ("OUTP", "OUTN"))


def items(caps):
    """The fast nets' capacitance, both sides at once: (what, [(first net, second net, fF), ...]) for
    each pair's capacitance to ground, between its two sides, and between it and each later pair,
    straight (INP to OUTP with INN to OUTN) and crossed (INP to OUTN with INN to OUTP)."""
    found = []
    for first, second in SIDES:
        found.append((f"{first} and {second} to ground", [(net, "VSS", parasitics.ground(caps, net))
                                                         for net in (first, second)]))
    for first, second in SIDES:
        found.append((f"{first} to {second}", [(first, second, parasitics.coupling(caps, first, second))]))
    for index, (a, b) in enumerate(SIDES):
        for c, d in SIDES[index + 1:]:
            found.append((f"{a} to {c} and {b} to {d}", [(a, c, parasitics.coupling(caps, a, c)),
                                                        (b, d, parasitics.coupling(caps, b, d))]))
            found.append((f"{a} to {d} and {b} to {c}", [(a, d, parasitics.coupling(caps, a, d)),
                                                        (b, c, parasitics.coupling(caps, b, c))]))
    return found


def mean(capacitors):
    return sum(value for _, _, value in capacitors) / len(capacitors)


def with_capacitors(text, added):
    """A netlist with capacitors (first net, second net, fF) added inside the block's subcircuit."""
    marker = re.compile(rf"^\.ends\s+{BLOCK}\s*$", re.IGNORECASE | re.MULTILINE)
    ends = list(marker.finditer(text))
    if len(ends) != 1:
        raise PredictionError(f"the netlist ends subcircuit {BLOCK} {len(ends)} times")
    cards = "".join(f"cadded{index} {first} {second} {value:.4g}f\n"
                    for index, (first, second, value) in enumerate(added) if value > 0)
    return text[:ends[0].start()] + cards + text[ends[0].start():]


def with_core(text, extracted):
    """A netlist whose core subcircuit is the extracted one."""
    pattern = re.compile(rf"^\.subckt\s+{CORE}\b.*?^\.ends\s+{CORE}\s*$", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    found = list(pattern.finditer(text))
    replacement = list(pattern.finditer(extracted))
    if len(found) != 1 or len(replacement) != 1:
        raise PredictionError(f"{CORE} is defined {len(found)} times in the netlist and {len(replacement)} times "
                              f"in the extraction")
    return text[:found[0].start()] + replacement[0].group(0) + text[found[0].end():]


def figures(log):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PredictionError(f"unreadable figure: {line!r}")
    if not values:
        raise PredictionError("the run printed no figure")
    return values


def run(source, init, folder, netlist):
    """One ngspice run of a corner's deck from a signoff run folder, with its cells replaced."""
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    shutil.copy(os.path.join(source, "run.sp"), folder)
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(netlist)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=HANG_GUARD)
    except subprocess.TimeoutExpired:
        raise PredictionError(f"{folder}: ngspice still running after {HANG_GUARD} s")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise PredictionError(f"{folder}: ngspice failed, see run.log")
    return figures(result.stdout)


def estimate(base, sensitivity, found):
    """Bandwidth from per-item sensitivities (GHz per fF a side) and the extracted items, each
    taken as the mean of its sides."""
    return base + sum(sensitivity[what] * mean(capacitors) for what, capacitors in found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thali.predict",
                                     description="the TIA's ac figures with its core's extracted capacitance added")
    parser.add_argument("--sim", required=True, help="folder of a 'signoff sim CONFIG ac --schematic' run")
    parser.add_argument("--extracted", required=True)
    parser.add_argument("--out", default="build/predict")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    runs, init = os.path.join(args.sim, "spec", "ac"), os.path.join(args.sim, "spice", ".spiceinit")
    try:
        if not os.path.isfile(init):
            raise PredictionError(f"{init}: no such file")
        corners = sorted(name for name in os.listdir(runs) if os.path.isfile(os.path.join(runs, name, "run.sp")))
        if not corners:
            raise PredictionError(f"{runs}: no corner folders")
        with open(args.extracted) as handle:
            extracted = handle.read()
        found = items(parasitics.read(args.extracted))
        added = [capacitor for _, capacitors in found for capacitor in capacitors]

        jobs = {}
        for corner in corners:
            source = os.path.join(runs, corner)
            with open(os.path.join(source, "cells.spice")) as handle:
                cells = handle.read()
            jobs[(corner, "schematic")] = (source, cells)
            jobs[(corner, "added")] = (source, with_capacitors(cells, added))
            jobs[(corner, "core")] = (source, with_core(cells, extracted))
            if corner in SENSITIVITY_CORNERS:
                for what, capacitors in found:
                    stepped = [(first, second, STEP) for first, second, _ in capacitors]
                    jobs[(corner, what)] = (source, with_capacitors(cells, stepped))
        with ThreadPoolExecutor(args.jobs) as pool:
            futures = {key: pool.submit(run, source, init, os.path.join(args.out, key[0], re.sub(r"\W+", "_", key[1])), text)
                       for key, (source, text) in jobs.items()}
            results = {key: future.result() for key, future in futures.items()}
    except (OSError, PredictionError, parasitics.ExtractionError) as error:
        print(f"predict: {error}", file=sys.stderr)
        return 2

    print("| Corner | Schematic (GHz) | Fast-net capacitance added (GHz) | Estimate from sensitivities (GHz) "
          "| Extracted core (GHz) |")
    print("|---|---|---|---|---|")
    for corner in corners:
        base = results[(corner, "schematic")]["bw_ghz"]
        if corner in SENSITIVITY_CORNERS:
            sensitivity = {what: (results[(corner, what)]["bw_ghz"] - base) / STEP for what, _ in found}
            guess = f"{estimate(base, sensitivity, found):.2f}"
        else:
            guess = ""
        print(f"| {corner} | {base:.2f} | {results[(corner, 'added')]['bw_ghz']:.2f} | {guess} "
              f"| {results[(corner, 'core')]['bw_ghz']:.2f} |")
    for corner in SENSITIVITY_CORNERS:
        if (corner, "schematic") not in results:
            continue
        base = results[(corner, "schematic")]["bw_ghz"]
        print(f"\n| {corner}: 1 fF a side on | Bandwidth change (GHz) | Extracted, mean of the sides (fF) |")
        print("|---|---|---|")
        for what, capacitors in found:
            print(f"| {what} | {results[(corner, what)]['bw_ghz'] - base:+.2f} | {mean(capacitors):.2f} |")
    print("\n| Corner | Peaking, schematic (dB) | Peaking, capacitance added (dB) | Peaking, extracted core (dB) "
          "| Transimpedance, extracted core (dBohm) |")
    print("|---|---|---|---|---|")
    for corner in corners:
        print(f"| {corner} | " + " | ".join(f"{results[(corner, kind)][name]:.2f}" for kind, name in
                                          (("schematic", "peaking_db"), ("added", "peaking_db"),
                                           ("core", "peaking_db"), ("core", "zt_dbohm"))) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
