import os
import subprocess
from collections import namedtuple

import klayout.db as db

from thali.invariants import InvariantError, kit_file
from thali.invariants.kinds import KINDS

# a hang guard, not a budget: a run takes seconds, and one that reaches this is a failed run
HANG_GUARD = 1200

# roles: each terminal's net is a "port" (it carries a label), "open" (no label and no other
# terminal) or "inner"; orientation: the rotation and mirror code of the device's trans
Extracted = namedtuple("Extracted", "name kind nets origin roles orientation", defaults=(0,))
# deep mode keeps each cell a circuit of its own, so one run matches every cell
OPTIONS = ["--no_simplify", "--run_mode=deep"]
TOP = "invariants_arrays"
SPACING = 20.0
MODELS = {kind.lower() for kind in KINDS}
GOOD = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)


def run(gds, cdl, cell, folder):
    """Kit LVS of one cell in its own folder; returns the path of the lvsdb it wrote."""
    os.makedirs(folder, exist_ok=True)
    base = os.path.basename(gds).split(".")[0]
    report = os.path.join(folder, base + ".lvsdb")
    # a report left by an earlier run would pass for this one's if this run writes none
    for stale in (report, os.path.join(folder, base + "_extracted.cir")):
        if os.path.exists(stale):
            os.remove(stale)
    python = os.environ.get("PYTHON_EXE") or "python3"
    command = [python, kit_file("lvs", "run_lvs.py"), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={cell}",
               f"--run_dir={folder}", *OPTIONS]
    log = os.path.join(folder, "run_lvs.out")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=HANG_GUARD)
        except subprocess.TimeoutExpired:
            raise InvariantError(f"{cell}: run_lvs.py still running after {HANG_GUARD} s, see {log}")
        except OSError as error:
            raise InvariantError(f"{cell}: run_lvs.py could not start with {python} ({error})")
    if result.returncode != 0:
        raise InvariantError(f"{cell}: run_lvs.py exited with {result.returncode}, see {log}")
    if not os.path.isfile(report):
        raise InvariantError(f"{cell}: run_lvs.py wrote no {report}, see {log}")
    return report


def merge(cells, folder):
    """One GDS with every (name, gds, cdl, pins) cell placed side by side under TOP, and one
    netlist with their subcircuits and TOP; returns the two paths and TOP."""
    os.makedirs(folder, exist_ok=True)
    layout = db.Layout()
    top = layout.create_cell(TOP)
    texts, lines, y = [], [f".subckt {TOP}"], 0.0
    for index, (name, gds_path, cdl_path, pins) in enumerate(cells):
        if name == TOP:
            raise InvariantError(f"a cell is named {TOP}, the name of the merged top cell")
        source = db.Layout()
        source.read(gds_path)
        layout.dbu = source.dbu
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        frame = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(-frame.left, y - frame.bottom)))
        y += frame.height() + SPACING

        # each placement's ports on nets of its own in TOP
        with open(cdl_path) as handle:
            texts.append(handle.read())
        lines.append(f"X{index} {' '.join(f'x{index}_{pin}' for pin in pins)} {name}")
    lines.append(f".ends {TOP}")
    merged_gds, merged_cdl = os.path.join(folder, TOP + ".gds"), os.path.join(folder, TOP + ".cdl")
    layout.write(merged_gds)
    with open(merged_cdl, "w") as handle:
        handle.write("\n".join(texts) + "\n" + "\n".join(lines) + "\n")
    return merged_gds, merged_cdl, TOP


def load(path):
    database = db.LayoutVsSchematic()
    try:
        database.read(path)
    except RuntimeError as error:
        raise InvariantError(f"{path}: unreadable lvsdb ({error})")
    if database.netlist() is None or database.reference is None or database.xref() is None:
        raise InvariantError(f"{path}: lvsdb holds no extraction, reference and cross-reference")
    return database


def pair(database, cell):
    """The pair of circuits that the lvsdb holds for cell."""
    for item in database.xref().each_circuit_pair():
        if item.first() is not None and item.first().name == cell:
            return item
    raise InvariantError(f"the lvsdb compares no extracted circuit {cell}")


def read(path, cell):
    """The lvsdb and the pair of circuits it holds for cell."""
    database = load(path)
    return database, pair(database, cell)


def _name(item):
    return "-" if item is None else item.expanded_name()


def _pins(net):
    return {(item.subcircuit().circuit_ref().name.lower(), item.pin().name().lower()): item
            for item in net.each_subcircuit_pin()}


def _bare(item):
    """A subcircuit pin whose net inside the subcircuit reaches no device, as a ring's is."""
    inner = item.subcircuit().circuit_ref().net_for_pin(item.pin().id())
    return inner is None or (inner.terminal_count() == 0 and inner.subcircuit_pin_count() == 0)


def ring_only(item):
    """The names of the subcircuit pins by which a mismatched net pair differs, where the schematic
    alone has them and each reaches no device in its subcircuit; None where the pair differs
    otherwise. The kit's deck extracts no net for a ring that carries no device terminal, so a
    block's wire to an array's ring reaches no pin of the array in the extraction."""
    if item.first() is None or item.second() is None:
        return None
    extracted, reference = _pins(item.first()), _pins(item.second())
    if set(extracted) - set(reference):
        return None
    missing = [reference[key] for key in sorted(set(reference) - set(extracted))]
    if not missing or not all(_bare(pin) for pin in missing):
        return None
    return [f"{circuit}.{pin}" for circuit, pin in sorted(set(reference) - set(extracted))]


def compare(lvs, pair, inner=False):
    """Matched net, device and subcircuit pairs by kind, what the cross-reference does not match,
    as text, and notes on the net pairs taken as matched apart from ring pins. With inner, every
    other circuit pair of the run (the cells a block places) must match as well."""
    xref = lvs.xref()
    matched, found, notes = {"net": 0, "device": 0, "subcircuit": 0, "circuit": 0}, [], []
    circuits = list(xref.each_circuit_pair()) if inner else [pair]
    for item in circuits:
        if item.first() is None or item.second() is None or item.status() not in GOOD:
            first = "-" if item.first() is None else item.first().name
            reference = "-" if item.second() is None else item.second().name
            found.append(f"circuit {first}/{reference}: {item.status()}")
        else:
            matched["circuit"] += 1
    kinds = (("net", xref.each_net_pair(pair)), ("device", xref.each_device_pair(pair)),
             ("subcircuit", xref.each_subcircuit_pair(pair)))
    for kind, pairs in kinds:
        for item in pairs:
            rings = ring_only(item) if kind == "net" and item.status() == db.NetlistCrossReference.Mismatch else None
            if rings is not None:
                matched[kind] += 1
                notes.append(f"net {_name(item.first())} matched apart from the pins {', '.join(rings)}, "
                             f"which reach no device")
            elif item.status() not in GOOD or (kind != "net" and None in (item.first(), item.second())):
                found.append(f"{kind} {_name(item.first())}/{_name(item.second())}: {item.status()}")
            else:
                matched[kind] += 1
    return matched, found, notes


def label(net):
    """A net's label, or None. KLayout names a net without one $N, and a net of a cell that it
    flattened into its parent INSTANCE.NAME, as $1.BA."""
    name = net.expanded_name().split(".")[-1]
    return None if name.startswith("$") else name


def role(net):
    if label(net):
        return "port"
    return "open" if net.terminal_count() + net.subcircuit_pin_count() == 1 else "inner"


def devices(lvs, cell, dbu):
    """Extracted devices of cell with their trans in database units of the cell, anything placed
    under it flattened into it."""
    netlist = lvs.netlist().dup()
    circuit = netlist.circuit_by_name(cell)
    if circuit is None:
        raise InvariantError(f"the extraction holds no circuit {cell}")
    while True:
        inner = [item.circuit_ref() for item in circuit.each_subcircuit()]
        if not inner:
            break
        for child in {item.name: item for item in inner}.values():
            netlist.flatten_circuit(child)
    found = []
    for device in circuit.each_device():
        klass = device.device_class()
        nets, roles = {}, {}
        for terminal in klass.terminal_definitions():
            net = device.net_for_terminal(terminal.id())
            nets[terminal.name] = None if net is None else label(net) or net.expanded_name()
            roles[terminal.name] = "open" if net is None else role(net)
        origin = (round(device.trans.disp.x / dbu), round(device.trans.disp.y / dbu))
        found.append(Extracted(device.expanded_name(), klass.name, nets, origin, roles, device.trans.s_trans().rot))
    return found


class _Reader(db.NetlistSpiceReaderDelegate):
    """Reads R and C cards that name a kit model and no value, as the kit's deck takes them."""

    def parse_element(self, text, element):
        if element in ("R", "C"):
            words = text.split()
            plain = [index for index, word in enumerate(words) if "=" not in word]
            if plain and words[plain[-1]].lower() in MODELS:
                data = db.ParseElementData()
                data.model_name = words[plain[-1]]
                data.net_names = words[:plain[-1]]
                data.value = 0.0
                data.parameters = {}
                return data
        return super().parse_element(text, element)


def _devices(circuit):
    """Devices of a circuit and of every subcircuit it places."""
    return sum(1 for _ in circuit.each_device()) + sum(_devices(item.circuit_ref()) for item in circuit.each_subcircuit())


def schematic(path, cell):
    """Device count and pin names of the subcircuit cell of a netlist, read before any tool is
    run on it."""
    if not os.path.isfile(path):
        raise InvariantError(f"{path}: no such file")
    netlist = db.Netlist()
    try:
        netlist.read(path, db.NetlistSpiceReader(_Reader()))
    except RuntimeError as error:
        raise InvariantError(f"{path}: unreadable netlist ({error})")
    circuit = next((item for item in netlist.each_circuit() if item.name.lower() == cell.lower()), None)
    if circuit is None:
        raise InvariantError(f"{path}: no subcircuit {cell}")
    count = _devices(circuit)
    if count == 0:
        raise InvariantError(f"{path}: subcircuit {cell} holds no device")
    return count, [pin.name() for pin in circuit.each_pin()]
