import numpy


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
