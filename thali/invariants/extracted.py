from collections import Counter

from thali.invariants import InvariantError
from thali.invariants.kinds import KINDS

MODELS = {kind.lower(): kind for kind in KINDS}


def count(path, cell):
    """Device cards by kit model in the subcircuit cell of an extracted SPICE netlist."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InvariantError(f"{path}: unreadable ({error})")
    found, inside = Counter(), False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        elif keyword == ".ends" and inside:
            return found
        elif inside and keyword.startswith("x"):
            model = [word for word in words[1:] if "=" not in word][-1].lower()
            if model in MODELS:
                found[MODELS[model]] += 1
    raise InvariantError(f"{path}: no complete subcircuit {cell}")


def compare(path, cell, reports):
    """One comment line, or an error when signoff's extraction and the kit's disagree on devices."""
    report = next((report for report in reports if report.name == cell), None)
    if report is None:
        raise InvariantError(f"{cell}, whose extraction was given, is not in the build list")
    theirs = count(path, cell)
    ours = Counter(device.kind for device in report.extracted if device.kind in KINDS)
    if theirs != ours:
        raise InvariantError(f"{cell}: the netlist {path} holds {dict(theirs)}, "
                             f"the kit's KLayout extraction {dict(ours)}")
    return f"{cell}: the same devices in {path} as in the kit's KLayout extraction ({dict(ours)})"
