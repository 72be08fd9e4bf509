import argparse
import os
import subprocess
import sys
from collections import Counter, defaultdict, namedtuple

import klayout.db as db
import klayout.pex as pex

from thali import pdk

# SG13G2 Process Specification, section 2.13: sheet resistance in ohm/sq at 27 C and its
# temperature coefficient in 1/K
METALS = {
    "Metal1": (0.110, 3400e-6),
    "Metal2": (0.088, 3500e-6),
    "Metal3": (0.088, 3500e-6),
    "Metal4": (0.088, 3500e-6),
    "Metal5": (0.088, 3500e-6),
    "TopMetal1": (0.018, 3700e-6),
    "TopMetal2": (0.011, 3800e-6),
}

# section 2.14: ohm a cut, with no temperature coefficient given; the cut's drawn side in um
VIAS = {
    "Via1": ("Metal1", "Metal2", 9.0, pdk.RULES["V1.a"]),
    "Via2": ("Metal2", "Metal3", 9.0, pdk.RULES["V1.a"]),
    "Via3": ("Metal3", "Metal4", 9.0, pdk.RULES["V1.a"]),
    "Via4": ("Metal4", "Metal5", 9.0, pdk.RULES["V1.a"]),
    "TopVia1": ("Metal5", "TopMetal1", 2.2, pdk.RULES["TV1.a"]),
    "TopVia2": ("TopMetal1", "TopMetal2", 1.1, pdk.RULES["TV2.a"]),
}

LAYERS = tuple(METALS) + tuple(VIAS)
TEXTS = {metal: metal + ".text" for metal in METALS}

# terminals by kit device class, in the order of Magic's cards; the metal that each wired
# terminal lands on, and None for a body terminal, which reaches its net through the substrate
TERMINALS = {
    "npn13g2": (("C", "Metal1"), ("B", "Metal1"), ("E", "Metal1"), ("S", None)),
    "rppd": (("rppd_1", "Metal1"), ("rppd_2", "Metal1"), ("rppd_sub", None)),
    "cap_cmim": (("mim_top", "TopMetal1"), ("mim_btm", "Metal5")),
    "sg13_lv_nmos": (("D", "Metal1"), ("G", "Metal1"), ("S", "Metal1"), ("B", None)),
}

# gates carry no current and stay at their net's own node, because the nearest metal to a
# gate can be a source strip of the same net, which would join strip and gate bar as one node
GATES = {"sg13_lv_nmos": ("G",)}

# terminals that pass DC
DIRECT = {"npn13g2": ("C", "B", "E"), "rppd": ("rppd_1", "rppd_2"), "sg13_lv_nmos": ("D", "S")}

# terminals that the device does not tell apart
SWAPPABLE = {"rppd": ("rppd_1", "rppd_2"), "sg13_lv_nmos": ("D", "S")}

# a terminal's landing is searched this far round its device region, nearest first
REACH = (0.0, 0.2, 0.5, 1.0, 2.0)

KIT_LVS_HANG_GUARD = 600

# what signoff extract prints for a layout that does not match its schematic
REFUSED = "the layout does not match the schematic"

Device = namedtuple("Device", "name kind nets rest")
Located = namedtuple("Located", "kind nets regions")


class ExtractionError(RuntimeError):
    """The own extraction could not be completed, so no netlist is written."""


# Magic's netlist

def read_magic(path):
    """The subcircuit line, device cards, capacitor cards and other lines of Magic's netlist."""
    if not os.path.isfile(path):
        raise ExtractionError(f"{path}: no such file")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except UnicodeDecodeError as error:
        raise ExtractionError(f"{path}: not a text netlist ({error})")
    header, subckt, devices, others, ends = [], None, [], [], False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or line.startswith("*"):
            (header if subckt is None else others).append(line)
            continue
        card = fields[0].lower()
        if card == ".subckt":
            if subckt is not None:
                raise ExtractionError(f"{path}:{number}: a second .subckt")
            subckt = fields
        elif card == ".ends":
            ends = True
        elif subckt is None or ends:
            raise ExtractionError(f"{path}:{number}: card outside the subcircuit: {line!r}")
        elif card.startswith("x"):
            model_at = next((index for index, field in enumerate(fields) if field.lower() in TERMINALS), None)
            if model_at is None:
                raise ExtractionError(f"{path}:{number}: device of no known model: {line!r}")
            kind = fields[model_at].lower()
            if model_at - 1 != len(TERMINALS[kind]):
                raise ExtractionError(f"{path}:{number}: a {kind} has {len(TERMINALS[kind])} terminals: {line!r}")
            devices.append(Device(fields[0], kind, tuple(fields[1:model_at]), fields[model_at:]))
        elif card[0] in "cr" and len(fields) == 4:
            others.append(line)
        else:
            raise ExtractionError(f"{path}:{number}: unread card: {line!r}")
    if subckt is None or not ends:
        raise ExtractionError(f"{path}: no complete .subckt")
    if not devices:
        raise ExtractionError(f"{path}: holds no device")
    return header, subckt, devices, others


# geometry

def flat_metal(gds, cell_name):
    """A flat copy of the metals and vias of a cell with the cell's own labels alone, so that an
    array's pin labels do not name the block's nets."""
    source = db.Layout()
    try:
        source.read(gds)
    except RuntimeError as error:
        raise ExtractionError(f"{gds}: unreadable GDS ({error})")
    if not source.has_cell(cell_name):
        raise ExtractionError(f"{gds}: no cell {cell_name}")
    top = source.cell(cell_name)
    layout = db.Layout()
    layout.dbu = source.dbu
    flat = layout.create_cell(cell_name)
    for name in LAYERS + tuple(TEXTS.values()):
        index = source.find_layer(*pdk.LAYERS[name])
        target = layout.layer(*pdk.LAYERS[name])
        if index is None:
            continue
        if name in TEXTS.values():
            flat.shapes(target).insert(top.shapes(index))
        else:
            flat.shapes(target).insert(db.Region(top.begin_shapes_rec(index)))
    return layout, flat


class Nets:
    """Connectivity of the metal stack alone, each net named by the cell's own labels."""

    def __init__(self, layout, cell):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {name: self.l2n.make_polygon_layer(layout.layer(*pdk.LAYERS[name]), name) for name in LAYERS}
        for metal in METALS:
            self.l2n.connect(self.layers[metal])
            self.l2n.connect(self.layers[metal], self.l2n.make_text_layer(layout.layer(*pdk.LAYERS[TEXTS[metal]]),
                                                                          TEXTS[metal]))
        for via, (below, above, _, _) in VIAS.items():
            self.l2n.connect(self.layers[via])
            self.l2n.connect(self.layers[via], self.layers[below])
            self.l2n.connect(self.layers[via], self.layers[above])
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(cell.name)
        if self.circuit is None:
            raise ExtractionError(f"the metal extraction holds no circuit {cell.name}")
        self.by_name = defaultdict(list)
        for net in self.circuit.each_net():
            for name in filter(None, net.name.split(",")):
                self.by_name[name].append(net)
        self.labels = {}
        for metal, text in TEXTS.items():
            for shape in cell.shapes(layout.layer(*pdk.LAYERS[text])).each():
                if shape.is_text():
                    self.labels.setdefault(shape.text.string, []).append((metal, shape.text.trans.disp.to_p()))

    def net(self, name):
        found = self.by_name.get(name, [])
        if len(found) != 1:
            raise ExtractionError(f"net {name}: {len(found)} metal nets carry its label")
        return found[0]

    def geometry(self, net):
        """Shapes of a net, or of the net named so, by layer."""
        if isinstance(net, str):
            net = self.net(net)
        return {layer: self.l2n.shapes_of_net(net, self.layers[layer], True) for layer in LAYERS}

    def under(self, metal, region):
        """Ids of the nets whose metal lies over region, searched outwards to the nearest."""
        for reach in REACH:
            grown = region.sized(round(reach / pdk.DBU)) if reach else region
            found = set()
            for piece in (self.layers[metal] & grown).merged().decompose_convex_to_region().each():
                net = self.l2n.probe_net(self.layers[metal], piece.bbox().center())
                if net is not None:
                    found.add(net.cluster_id)
            if found:
                return found
        return set()


# devices and their terminals, from the kit's KLayout LVS deck

def run_kit_lvs(gds, cdl, cell, folder):
    """The kit's deck run flat on a cell, for its devices; returns the lvsdb it wrote. The
    comparison's verdict is the invariants' business, so only a missing report fails here."""
    os.makedirs(folder, exist_ok=True)
    report = os.path.join(folder, cell + ".lvsdb")
    if os.path.exists(report):
        os.remove(report)
    script = os.path.join(pdk.kit_root(), "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    python = os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, script, f"--layout={gds}", f"--netlist={cdl}", f"--topcell={cell}", f"--run_dir={folder}",
               "--no_simplify", "--run_mode=flat"]
    log = os.path.join(folder, "run_lvs.out")
    with open(log, "w") as handle:
        try:
            subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=KIT_LVS_HANG_GUARD)
        except subprocess.TimeoutExpired:
            raise ExtractionError(f"{cell}: run_lvs.py still running after {KIT_LVS_HANG_GUARD} s, see {log}")
    if not os.path.isfile(report):
        raise ExtractionError(f"{cell}: run_lvs.py wrote no {report}, see {log}")
    return report


def kit_devices(report, cell):
    """Every device of the cell with its terminals' nets (each a set of label names) and regions."""
    database = db.LayoutVsSchematic()
    try:
        database.read(report)
    except RuntimeError as error:
        raise ExtractionError(f"{report}: unreadable lvsdb ({error})")
    circuit = database.netlist().circuit_by_name(cell) if database.netlist() else None
    if circuit is None:
        raise ExtractionError(f"{report}: no extracted circuit {cell}")
    terminals = defaultdict(dict)
    devices = {}
    for net in circuit.each_net():
        names = frozenset(filter(None, net.name.split(","))) if net.name else frozenset()
        for reference in net.each_terminal():
            device = reference.device()
            kind = device.device_class().name.lower()
            if kind not in TERMINALS:
                raise ExtractionError(f"{report}: device {device.expanded_name()} is a {kind}")
            region = db.Region()
            for shapes in database.shapes_of_terminal(reference, db.ICplxTrans()).values():
                region += shapes
            devices[device.id()] = kind
            terminals[device.id()][reference.terminal_def().name] = ((names, net.expanded_name()), region)
    located = []
    for key, kind in sorted(devices.items()):
        missing = [name for name, _ in TERMINALS[kind] if name not in terminals[key]]
        if missing:
            raise ExtractionError(f"{report}: a {kind} with no net on {', '.join(missing)}")
        located.append(Located(kind, {name: terminals[key][name][0] for name, _ in TERMINALS[kind]},
                               {name: terminals[key][name][1] for name, _ in TERMINALS[kind]}))
    return located


# Magic's devices to the kit deck's, by refining classes of devices and nets from the
# labelled names outwards until both sides agree

def _signature(kind, nets, colour):
    roles = [(name, colour[net]) for (name, _), net in zip(TERMINALS[kind], nets)]
    if kind in SWAPPABLE:
        first, second = SWAPPABLE[kind]
        swapped = sorted(colour for name, colour in roles if name in (first, second))
        roles = [(name, colour) for name, colour in roles if name not in (first, second)] + [("pair", tuple(swapped))]
    return (kind, tuple(roles))


def _refine(devices, names):
    """A colour for each device after refinement; devices are (kind, nets) and names gives the
    nets that carry a name. Both netlists are refined as one graph, so that their colours agree."""
    nets = {net for _, terminals in devices for net in terminals}
    colour = {net: ("name", names[net]) if net in names else ("open",) for net in nets}
    classes = len(set(colour.values()))
    while True:
        reach = defaultdict(list)
        for kind, terminals in devices:
            signature = hash(_signature(kind, terminals, colour))
            for (role, _), net in zip(TERMINALS[kind], terminals):
                reach[net].append((signature, "pair" if role in SWAPPABLE.get(kind, ()) else role))
        colour = {net: value if value[0] == "name" else ("open", hash((value, tuple(sorted(reach[net])))))
                  for net, value in colour.items()}
        if len(set(colour.values())) == classes:
            break
        classes = len(set(colour.values()))
    return [hash(_signature(kind, terminals, colour)) for kind, terminals in devices]


def shorted(kind, nets):
    """A device whose wired terminals all sit on one net carries no current, and the kit deck
    drops it."""
    return len({net for (_, metal), net in zip(TERMINALS[kind], nets) if metal}) == 1


def match(magic, kit):
    """For each of Magic's devices the kit device in its place, or None for a shorted one."""
    labels = {label for device in kit for names, _ in device.nets.values() for label in names}
    known = {net for device in magic for net in device.nets} & labels
    graph, names = [], {}
    for device in magic:
        nets = tuple(("magic", net) for net in device.nets)
        names.update({("magic", net): net for net in device.nets if net in known})
        graph.append((device.kind, nets))
    for device in kit:
        nets = []
        for name, _ in TERMINALS[device.kind]:
            held, own = device.nets[name]
            found = sorted(held & known)
            nets.append(("kit", own))
            if len(found) == 1:
                names[("kit", own)] = found[0]
        graph.append((device.kind, tuple(nets)))
    colours = _refine(graph, names)

    pool = defaultdict(list)
    for (kind, nets), device, colour in zip(graph[len(magic):], kit, colours[len(magic):]):
        if not shorted(kind, nets):
            pool[colour].append(device)
    found = []
    for device, colour in zip(magic, colours):
        if shorted(device.kind, device.nets):
            found.append(None)
            continue
        if not pool[colour]:
            raise ExtractionError(f"{device.name} ({device.kind} on {' '.join(device.nets)}): the kit deck "
                                  f"extracts no device in its place")
        found.append(pool[colour].pop(0))
    left = sum(len(devices) for devices in pool.values())
    if left:
        raise ExtractionError(f"the kit deck extracts {left} devices that Magic's netlist does not hold")
    return found


# resistance networks

# each element of the network is one metal's or one via's, so it takes its temperature
# coefficient from its layer; merged elements take theirs from a second value carried through
# the merge at this temperature rise
HOT = 100.0

# one element's layer and drawn width in um, or its via and cut count
Part = namedtuple("Part", "layer width cuts x y")


def _tech():
    ids = {name: index + 1 for index, name in enumerate(LAYERS)}
    tech = pex.RExtractorTech()
    tech.skip_simplify = True
    for metal, (sheet, _) in METALS.items():
        conductor = pex.RExtractorTechConductor()
        conductor.layer = ids[metal]
        conductor.resistance = sheet
        conductor.algorithm = pex.Algorithm.SquareCounting
        tech.add_conductor(conductor)
    for via, (below, above, ohms, side) in VIAS.items():
        cut = pex.RExtractorTechVia()
        cut.cut_layer, cut.bottom_conductor, cut.top_conductor = ids[via], ids[below], ids[above]
        # the extractor takes an area resistance
        cut.resistance = ohms * side * side
        tech.add_via(cut)
    return tech, ids


def chord(region, point):
    """The narrower of the two extents of region through point along x and y, in dbu, or None
    where the point lies outside it."""
    bounds = region.bbox()
    found = []
    for line in (db.Box(bounds.left, point.y, bounds.right, point.y + 1),
                 db.Box(point.x, bounds.bottom, point.x + 1, bounds.top)):
        for polygon in (region & db.Region(line)).merged().each():
            extent = polygon.bbox()
            if extent.left <= point.x <= extent.right and extent.bottom <= point.y <= extent.top:
                found.append(max(extent.width(), extent.height()))
    return min(found) if len(found) == 2 else None


def width(region, first, second):
    """Drawn width of the metal that carries an element between two points: the narrower of
    its extents through the two ends. A long element of the extractor can span a ring's corner,
    so its midpoint may lie on other metal."""
    ends = [value for value in (chord(region, first), chord(region, second)) if value is not None]
    if not ends:
        middle = db.Point((first.x + second.x) // 2, (first.y + second.y) // 2)
        found = chord(region, middle)
        if found is None:
            raise ExtractionError(f"an element between {first} and {second} lies off its metal")
        return found
    return min(ends)


def merge(elements, keep):
    """Joins the elements of one layer in series through every node outside keep that holds two
    elements alone, and drops every element that leads only to such a node that holds one, until
    none is left, so that each element left carries one current. Parallel cuts of one via between
    the same two nodes become one element. Elements are (node, node, conductance at 27 C, hot, part)."""
    cuts = {}
    rest = []
    for first, second, cold, hot, part in elements:
        if first == second:
            continue
        if part.cuts:
            pair = (tuple(sorted((first, second), key=str)), part.layer)
            if pair in cuts:
                old = cuts[pair]
                cuts[pair] = (first, second, old[2] + cold, old[3] + hot, old[4]._replace(cuts=old[4].cuts + part.cuts))
                continue
            cuts[pair] = (first, second, cold, hot, part)
        else:
            rest.append((first, second, cold, hot, part))
    live = dict(enumerate(rest + list(cuts.values())))
    around = defaultdict(set)
    for key, (first, second, _, _, _) in live.items():
        around[first].add(key)
        around[second].add(key)

    def other(key, node):
        first, second = live[key][:2]
        return second if first == node else first

    queue = [node for node in around if node not in keep]
    following = len(live)
    while queue:
        node = queue.pop()
        if node in keep or node not in around:
            continue
        held = sorted(around[node])
        if len(held) == 1 or (len(held) == 2 and other(held[0], node) == other(held[1], node)):
            for key in held:
                far = other(key, node)
                around[far].discard(key)
                queue.append(far)
                del live[key]
            del around[node]
            continue
        if len(held) != 2:
            continue
        parts = [live[key][4] for key in held]
        if parts[0].cuts or parts[1].cuts or parts[0].layer != parts[1].layer:
            continue
        ends = [other(key, node) for key in held]
        cold = 1 / sum(1 / live[key][2] for key in held)
        hot = 1 / sum(1 / live[key][3] for key in held)
        narrow = min(parts, key=lambda part: part.width)
        for key, far in zip(held, ends):
            around[far].discard(key)
            del live[key]
        del around[node]
        live[following] = (ends[0], ends[1], cold, hot, narrow)
        around[ends[0]].add(following)
        around[ends[1]].add(following)
        following += 1
        queue.extend(ends)
    return list(live.values())


def network(geometry, vertex, polygons, dbu):
    """Network of one net: (node, node, ohms at 27 C, temperature coefficient, part) with each
    port a node ("vertex", index) or ("polygon", index), and the ports that it reaches."""
    tech, ids = _tech()
    layers = {index: name for name, index in ids.items()}
    geo = {ids[layer]: region for layer, region in geometry.items()}
    merged = {layer: region.merged() for layer, region in geometry.items() if layer in METALS}
    # the extractor counts ports per layer, so each keeps its place in the caller's list
    vertex_ports, polygon_ports, place = defaultdict(list), defaultdict(list), {}
    for index, (metal, point) in enumerate(vertex):
        place[("vertex", ids[metal], len(vertex_ports[ids[metal]]))] = ("vertex", index)
        vertex_ports[ids[metal]].append(point)
    for index, (metal, polygon) in enumerate(polygons):
        place[("polygon", ids[metal], len(polygon_ports[ids[metal]]))] = ("polygon", index)
        polygon_ports[ids[metal]].append(polygon)
    result = pex.RNetExtractor(dbu).extract(tech, geo, dict(vertex_ports), dict(polygon_ports))

    elements, ports, shorts = [], set(), []
    for element in result.each_element():
        ends, centres = [], []
        for node in (element.a(), element.b()):
            if node.type() == pex.RNode.Internal:
                ends.append(("inner", node.object_id()))
            else:
                kind = "vertex" if node.type() == pex.RNode.VertexPort else "polygon"
                ends.append(place[(kind, node.layer(), node.port_index())])
                ports.add(ends[-1])
            centres.append(node.location().to_itype(dbu).center())
        first, second = layers[element.a().layer()], layers[element.b().layer()]
        ohms = element.resistance()
        if ohms < 0:
            raise ExtractionError(f"an element of {ohms} ohm between {first} and {second}")
        if ohms == 0:
            shorts.append(tuple(ends))
            continue
        x, y = ((centres[0].x + centres[1].x) / 2 * dbu, (centres[0].y + centres[1].y) / 2 * dbu)
        if first == second:
            tc = METALS[first][1]
            part = Part(first, width(merged[first], *centres) * dbu, 0, x, y)
        else:
            tc = 0.0
            via = next(name for name, (below, above, _, _) in VIAS.items() if {below, above} == {first, second})
            part = Part(via, 0.0, 1, x, y)
        elements.append((ends[0], ends[1], 1 / ohms, 1 / (ohms * (1 + tc * HOT)), part))

    # ports that touch are one node
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for first, second in shorts:
        first, second = root(first), root(second)
        if first != second:
            if first[0] == "inner":
                first, second = second, first
            parent[second] = first
    elements = [(root(first), root(second), cold, hot, part) for first, second, cold, hot, part in elements]
    joined = [(node, root(node)) for node in ports if root(node) != node]
    merged_elements = merge(elements, {root(node) for node in ports})
    return ([(first, second, 1 / cold, (cold / hot - 1) / HOT, part)
             for first, second, cold, hot, part in merged_elements], ports, joined)


def landing(metal_region, region):
    """Convex pieces of a net's metal over a device terminal, searched outwards."""
    for reach in REACH:
        grown = region.sized(round(reach / pdk.DBU)) if reach else region
        found = (metal_region & grown).merged()
        if not found.is_empty():
            return list(found.decompose_convex_to_region().each())
    return []


def off(device):
    """An NMOS whose gate lies on its body's net never conducts, as a dummy finger does."""
    if device.kind != "sg13_lv_nmos":
        return False
    terminals = dict(zip((name for name, _ in TERMINALS[device.kind]), device.nets))
    return terminals["G"] == terminals["B"]


def networked(magic, ports):
    """Names of the nets that get a network: every net that touches an npn13G2, and every net
    that can carry DC, through two terminals that pass DC or one and a port of the cell. A net
    that touches an npn13G2 through one wired terminal alone, as an open dummy collector does,
    carries nothing."""
    wired = Counter(net for device in magic for (_, metal), net in zip(TERMINALS[device.kind], device.nets) if metal)
    direct = Counter(net for device in magic if not off(device)
                     for (name, metal), net in zip(TERMINALS[device.kind], device.nets)
                     if metal and name in DIRECT.get(device.kind, ()))
    names = {net for net, count in direct.items() if count + (net in ports) >= 2}
    for device in magic:
        if device.kind == "npn13g2":
            names.update(net for net in device.nets if not net.startswith("net_") or wired[net] > 1)
    return names


def correspondence(magic, placed):
    """The kit deck's net of each of Magic's nets, from the labels outwards through the matched
    devices. A device whose two ends are not told apart is turned round where one end's net is
    known already."""
    found = {}
    for device, kit_device in zip(magic, placed):
        if kit_device is None:
            continue
        for (name, _), net in zip(TERMINALS[device.kind], device.nets):
            labels, own = kit_device.nets[name]
            if net in labels:
                found[net] = own
    changed = True
    while changed:
        changed = False
        for device, kit_device in zip(magic, placed):
            if kit_device is None:
                continue
            for position, net in enumerate(device.nets):
                if net in found:
                    continue
                name = _kit_terminal(device, kit_device, position, found)
                if name is not None:
                    found[net] = kit_device.nets[name][1]
                    changed = True
    return found


def _kit_terminal(device, kit_device, position, found):
    """The kit terminal of Magic's terminal at position, or None where the device's two ends are
    not told apart and neither end's net is known."""
    name = TERMINALS[device.kind][position][0]
    pair = SWAPPABLE.get(device.kind, ())
    if name not in pair:
        return name
    other = pair[1] if name == pair[0] else pair[0]
    far = device.nets[[terminal for terminal, _ in TERMINALS[device.kind]].index(other)]
    own = kit_device.nets[name][1], kit_device.nets[other][1]
    net = device.nets[position]
    if net in found:
        return name if found[net] == own[0] else other
    if far in found:
        return other if found[far] == own[0] else name
    return None


def _terminal(device, kit_device, position, found):
    name = _kit_terminal(device, kit_device, position, found)
    if name is None:
        raise ExtractionError(f"{device.name} ({device.kind} on {' '.join(device.nets)}): no end's net is known, "
                              f"so its ends cannot be placed")
    return name


def extract(cell, gds, magic_path, report):
    """Magic's netlist of a cell with the resistance network of each net that touches an npn13G2."""
    header, subckt, magic, others = read_magic(magic_path)
    kit = kit_devices(report, cell)
    placed = match(magic, kit)
    layout, flat = flat_metal(gds, cell)
    nets = Nets(layout, flat)

    known = correspondence(magic, placed)
    rename, cards, parts, taken = {}, [], [], {}
    for net in sorted(networked(magic, set(subckt[2:]))):
        terminals = [(index, position) for index, (device, kit_device) in enumerate(zip(magic, placed))
                     if kit_device is not None
                     for position, ((name, metal), on) in enumerate(zip(TERMINALS[device.kind], device.nets))
                     if on == net and metal is not None and name not in GATES.get(device.kind, ())]
        if not terminals:
            # only body terminals, which reach the net through the substrate, and gates
            continue
        labels = nets.labels.get(net, [])
        if labels:
            metal_net = nets.net(net)
        elif net.startswith("net_") or net not in subckt[2:]:
            # a net of Magic's naming is the one piece of metal over all its terminals
            common = None
            for index, position in terminals:
                device = magic[index]
                name = _terminal(device, placed[index], position, known)
                under = nets.under(TERMINALS[device.kind][position][1], placed[index].regions[name])
                common = under if common is None else common & under
            if len(common) != 1:
                raise ExtractionError(f"{cell}: net {net} carries no label and its terminals lie under "
                                      f"{len(common)} common pieces of metal")
            metal_net = nets.circuit.net_by_cluster_id(common.pop())
        else:
            raise ExtractionError(f"{cell}: port {net} carries no label in the top cell")
        if metal_net.cluster_id in taken:
            raise ExtractionError(f"{cell}: nets {taken[metal_net.cluster_id]} and {net} are one piece of metal")
        taken[metal_net.cluster_id] = net
        geometry = nets.geometry(metal_net)

        polygons, owners = [], []
        for index, position in terminals:
            device = magic[index]
            metal = TERMINALS[device.kind][position][1]
            name = _terminal(device, placed[index], position, known)
            pieces = landing(geometry[metal], placed[index].regions[name])
            if not pieces:
                raise ExtractionError(f"{cell}: {device.name} {name} on {net}: no {metal} of {net} within "
                                      f"{REACH[-1]} um of the terminal")
            for piece in pieces:
                polygons.append((metal, piece))
                owners.append((index, position))
        elements, ports, joined = network(geometry, labels[:1], polygons, layout.dbu)
        if labels and ("vertex", 0) not in ports:
            raise ExtractionError(f"{cell}: the label of {net} lies off its metal")
        missing = [owner for port, owner in enumerate(owners) if ("polygon", port) not in ports]
        if missing:
            index, position = missing[0]
            raise ExtractionError(f"{cell}: terminal {position} of {magic[index].name} is no node of the "
                                  f"network of {net}")

        # the pieces of one terminal, and terminals that share a piece, are one node
        parent = {}

        def root(node):
            while parent.get(node, node) != node:
                node = parent[node]
            return node

        def join(first, second):
            first, second = root(first), root(second)
            if first != second:
                parent[first] = second

        shared = {}
        for port, owner in enumerate(owners):
            join(("polygon", port), ("terminal", owner))
            key = (polygons[port][0], str(polygons[port][1]))
            if key in shared:
                join(("polygon", port), ("polygon", shared[key]))
            shared[key] = port
        for first, second in joined:
            join(first, second)
        # the net's own name stays a node, at its label or else at its first terminal
        names = {root(("vertex", 0) if labels else ("terminal", owners[0])): net}
        for owner in dict.fromkeys(owners):
            names.setdefault(root(("terminal", owner)), f"{net}__{len(names)}")
            rename[owner] = names[root(("terminal", owner))]

        def node(key):
            if key[0] == "inner":
                return names.setdefault(key, f"{net}__{len(names)}")
            return names[root(key)]

        for first, second, ohms, tc, part in elements:
            a, b = node(first), node(second)
            if a != b:
                parts.append((f"Rw{len(cards)}", net, part))
                cards.append(f"Rw{len(cards)} {a} {b} {ohms:.6g} tc1={tc:.4g}")

    lines = header + [" ".join(subckt)]
    for index, device in enumerate(magic):
        terminals = [rename.get((index, position), net) for position, net in enumerate(device.nets)]
        lines.append(" ".join([device.name, *terminals, *device.rest]))
    lines += others
    lines.append(f"* wiring resistance from {os.path.basename(gds)}")
    lines += cards
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n", parts


def side_table(cell, parts):
    """Each wiring resistor's layer and drawn width, or its via and cut count, and its place."""
    lines = [f"# wiring resistors of {cell}.spice, written with it by python3 -m thali.extraction",
             "card,net,layer,width_um,cuts,x_um,y_um"]
    for card, net, part in parts:
        size = f"{part.width:.3f}," if not part.cuts else f",{part.cuts}"
        lines.append(f"{card},{net},{part.layer},{size},{part.x:.3f},{part.y:.3f}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Magic's extraction of each cell with the wiring resistance of every "
                                                 "net that touches an npn13G2, from klayout.pex")
    parser.add_argument("--config", default="signoff/tia.toml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--define", action="append", default=[],
                        help="a variable of the configuration for signoff extract, such as one that names "
                             "this extraction and must be empty while Magic's is written")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args()

    failed = []
    for cell in arguments.cells:
        # a netlist left by an earlier build would pass for this one's
        path = os.path.join(arguments.build, "own", cell + ".spice")
        wires = os.path.join(arguments.build, "own", cell + ".wires.csv")
        for stale in (path, wires):
            if os.path.exists(stale):
                os.remove(stale)

        command = ["signoff", "extract", arguments.config, cell]
        for definition in arguments.define:
            command += ["-D", definition]
        try:
            result = subprocess.run(command, capture_output=True, text=True)
        except OSError as error:
            sys.exit(f"{' '.join(command)}: {error}")
        if result.returncode == 1 and REFUSED in result.stdout:
            # a fault that opens a strap or drops a device; signoff's lvs fails on the cell, and
            # its pex finds no own netlist to judge
            print(f"no own extraction of {cell}, whose layout does not match its schematic:\n{result.stdout}",
                  file=sys.stderr)
            continue
        if result.returncode != 0:
            failed.append(f"{cell}: {' '.join(command)} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
            continue

        gds = os.path.join(arguments.build, "gds", cell + ".gds")
        cdl = os.path.join(arguments.build, "netlist", cell + ".cdl")
        try:
            report = run_kit_lvs(gds, cdl, cell, os.path.join(arguments.build, "own", cell))
            text, parts = extract(cell, gds, os.path.join(arguments.build, "extracted", cell + ".spice"), report)
        except ExtractionError as error:
            failed.append(f"{cell}: {error}")
            continue
        with open(path, "w") as handle:
            handle.write(text)
        with open(wires, "w") as handle:
            handle.write(side_table(cell, parts))
        print(f"wrote {path} and {wires}")
    if failed:
        sys.exit("no own extraction of\n" + "\n".join(failed))


if __name__ == "__main__":
    main()
