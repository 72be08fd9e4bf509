import os
import shutil
import subprocess
import sys

import numpy
from spice import ROOT


def cards(path):
    """Device cards by name, and the wiring resistors as (node, node, ohms, tc1), of an own netlist."""
    devices, resistors = {}, []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            devices[fields[0]] = fields
        elif fields and fields[0].startswith("Rw"):
            assert len(fields) == 5 and fields[4].startswith("tc1="), line
            resistors.append((fields[1], fields[2], float(fields[3]), float(fields[4][4:])))
    return devices, resistors


def net_of(node):
    return node.split("__")[0]


def resistance(elements, first, second, rise=0.0):
    """Resistance of a network of (node, node, ohms, tc) between two nodes, or two sets of nodes
    each joined into one, at a temperature rise."""
    first, second = ([nodes] if isinstance(nodes, (str, tuple)) else list(nodes) for nodes in (first, second))
    joined = {node: first[0] for node in first} | {node: second[0] for node in second}
    nodes = sorted({joined.get(node, node) for element in elements for node in element[:2]}, key=str)
    index = {node: position for position, node in enumerate(nodes)}
    laplacian = numpy.zeros((len(nodes), len(nodes)))
    for a, b, ohms, tc, *_ in elements:
        a, b = index[joined.get(a, a)], index[joined.get(b, b)]
        conductance = 1 / (ohms * (1 + tc * rise))
        for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            laplacian[row, column] += sign * conductance
    source, sink = index[first[0]], index[second[0]]
    kept = [position for position in range(len(nodes)) if position != sink]
    current = numpy.zeros(len(nodes))
    current[source] = 1.0
    voltage = numpy.linalg.solve(laplacian[numpy.ix_(kept, kept)], current[kept])
    return voltage[kept.index(source)]


def layout_with(folder, old, new):
    """make layout in a copy of the project whose thali/blocks/tia.py has old, once, replaced
    by new; returns the copy's build folder."""
    assert shutil.which("signoff"), "the signoff command is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    for name in ("thali", "signoff"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, folder / name)
    source = folder / "thali" / "blocks" / "tia.py"
    text = source.read_text()
    assert text.count(old) == 1, f"{old} is not once in thali/blocks/tia.py"
    source.write_text(text.replace(old, new))
    result = subprocess.run(["make", "layout", f"BUILD={folder / 'build'}", f"PYTHON={sys.executable}"],
                            cwd=folder, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(folder)))
    assert result.returncode == 0, (result.stdout + result.stderr)[-3000:]
    return folder / "build"
