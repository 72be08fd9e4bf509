from thali.invariants import InvariantError
from thali.invariants.kinds import INDUCTOR_CLASSES, INDUCTOR_LAYERS, INDUCTOR_PCELLS
from thali.invariants.layers import find, show


def shapes(cell):
    """Shapes on each inductor layer anywhere under cell, counted once per placement."""
    counts = {}
    for name in INDUCTOR_LAYERS:
        index = find(cell.layout(), name)
        counts[name] = 0 if index is None else sum(1 for _ in cell.begin_shapes_rec(index).each())
    return counts


def count(extracted, pcells, cell):
    """Inductor devices, inductor layer shapes and inductor PCell placements of one cell."""
    devices = sum(1 for device in extracted if device.kind in INDUCTOR_CLASSES)
    placements = sum(pcells.get(name, 0) for name in INDUCTOR_PCELLS)
    return devices, shapes(cell), placements


def figure(cells):
    """cells: name to the counts from count()."""
    if not cells:
        raise InvariantError("no cell to look for inductors in")
    total, lines = 0, []
    layers = ", ".join(show(name) for name in INDUCTOR_LAYERS)
    lines.append(f"read {layers} through the whole hierarchy of {', '.join(cells)}; "
                 f"extracted classes {', '.join(INDUCTOR_CLASSES)}; PCells {', '.join(INDUCTOR_PCELLS)}")
    for name, (devices, layer_shapes, placements) in cells.items():
        found = devices + sum(layer_shapes.values()) + placements
        total += found
        if found:
            shapes_text = ", ".join(f"{count} on {layer}" for layer, count in layer_shapes.items() if count)
            lines.append(f"{name}: {devices} inductor devices, shapes {shapes_text or 'none'}, "
                         f"{placements} PCell placements")
    return total, lines
