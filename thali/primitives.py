from dataclasses import dataclass, field
from types import MappingProxyType

# kit model, its terminals (substrate last where the model has one) and the unit parameters it needs
MODELS = {
    "npn13G2": (("C", "B", "E", "S"), ("Nx", "le", "we")),
    "rppd": (("A", "B", "S"), ("w", "l", "b")),
    "cap_cmim": (("T", "B"), ("w", "l")),
    "sg13_lv_nmos": (("D", "G", "S", "B"), ("w", "l", "ng")),
}

# parameters that count rather than measure
COUNTS = {"Nx", "b", "ng"}

RING_KINDS = ("nbl", "substrate")


def _fail(owner, name, message):
    raise ValueError(f"{owner}.{name}: {message}")


@dataclass(frozen=True)
class Device:
    model: str
    params: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.model not in MODELS:
            _fail("Device", "model", f"unknown model {self.model!r}, expected one of {sorted(MODELS)}")
        needed = MODELS[self.model][1]
        missing = [name for name in needed if name not in self.params]
        extra = [name for name in self.params if name not in needed]
        if missing:
            _fail("Device", "params", f"{self.model} needs {missing}")
        if extra:
            _fail("Device", "params", f"{self.model} takes no {extra}")
        for name, value in self.params.items():
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                _fail("Device", name, f"must be a number, got {value!r}")
            if name in COUNTS:
                if int(value) != value:
                    _fail("Device", name, f"must be a whole number, got {value}")
                if value < (0 if name == "b" else 1):
                    _fail("Device", name, f"out of range: {value}")
            elif value <= 0:
                _fail("Device", name, f"must be positive, got {value}")
        object.__setattr__(self, "params", MappingProxyType(dict(self.params)))

    @property
    def terminals(self):
        return MODELS[self.model][0]


@dataclass(frozen=True)
class Pattern:
    rows: tuple
    dummy: str = "D"

    def __post_init__(self):
        rows = tuple(self.rows)
        object.__setattr__(self, "rows", rows)
        if not rows or not all(isinstance(row, str) and row for row in rows):
            _fail("Pattern", "rows", "needs at least one non-empty row of labels")
        if len({len(row) for row in rows}) != 1:
            _fail("Pattern", "rows", f"rows differ in length: {[len(row) for row in rows]}")
        if len(self.dummy) != 1:
            _fail("Pattern", "dummy", f"must be one character, got {self.dummy!r}")
        for index, row in enumerate(rows):
            if row[0] != self.dummy or row[-1] != self.dummy:
                _fail("Pattern", "rows", f"row {index} ({row}) must start and end with the dummy label {self.dummy!r}")
        if not self.labels:
            _fail("Pattern", "rows", "holds only dummies")

    @property
    def columns(self):
        return len(self.rows[0])

    @property
    def labels(self):
        return sorted({label for row in self.rows for label in row} - {self.dummy})

    def positions(self, label):
        return [(column, row) for row, text in enumerate(self.rows)
                for column, char in enumerate(text) if char == label]


@dataclass(frozen=True)
class Ring:
    kind: str
    net: str
    width: float
    clearance: float

    def __post_init__(self):
        if self.kind not in RING_KINDS:
            _fail("Ring", "kind", f"unknown kind {self.kind!r}, expected one of {RING_KINDS}")
        if not self.net:
            _fail("Ring", "net", "must name a net")
        if self.width <= 0:
            _fail("Ring", "width", f"must be positive, got {self.width}")
        if self.clearance < 0:
            _fail("Ring", "clearance", f"must not be negative, got {self.clearance}")


@dataclass(frozen=True)
class Array:
    name: str
    device: Device
    pattern: Pattern
    nets: dict
    rings: tuple = ()
    series: bool = False
    # stubs as wide as their pins, with a row of cuts across each, for a low-ohmic resistor
    wide_stubs: bool = False
    # width of the stubs, tracks, spines and ring ties in um where they carry more current than
    # the style's own width may (0 keeps the style's)
    track_width: float = 0.0

    def __post_init__(self):
        if not self.name.isidentifier():
            _fail("Array", "name", f"not a cell name: {self.name!r}")
        labels = set(self.pattern.labels) | {self.pattern.dummy}
        if set(self.nets) != labels:
            _fail("Array", "nets", f"labels {sorted(self.nets)} differ from the pattern's {sorted(labels)}")
        terminals = set(self.device.terminals)
        for label, wiring in self.nets.items():
            if set(wiring) != terminals:
                _fail("Array", "nets", f"label {label} wires {sorted(wiring)}, the device has {sorted(terminals)}")
            if any(net is not None and not (isinstance(net, str) and net) for net in wiring.values()):
                _fail("Array", "nets", f"label {label} has an empty net name")
            if label != self.pattern.dummy and None in wiring.values():
                _fail("Array", "nets", f"label {label} leaves a terminal open; only dummies may")
        if self.wide_stubs and self.device.model != "rppd":
            _fail("Array", "wide_stubs", f"only rppd heads take wide stubs, not {self.device.model}")
        if self.track_width < 0:
            _fail("Array", "track_width", f"must not be negative, got {self.track_width}")
        if self.series and self.device.model != "rppd":
            _fail("Array", "series", f"only rppd segments can be joined in series, not {self.device.model}")
        rings = tuple(self.rings)
        object.__setattr__(self, "rings", rings)
        if any(not isinstance(ring, Ring) for ring in rings):
            _fail("Array", "rings", "holds something that is not a Ring")
        kinds = [ring.kind for ring in rings]
        if self.device.model == "npn13G2" and ("nbl" not in kinds or "substrate" not in kinds[kinds.index("nbl"):]):
            _fail("Array", "rings", f"an npn13G2 array needs an NBL ring inside a substrate ring, got {kinds}")
        if self.device.model in ("rppd", "sg13_lv_nmos") and "substrate" not in kinds:
            _fail("Array", "rings", f"an {self.device.model} array needs a substrate ring, got {kinds}")

    @property
    def ports(self):
        """Signal nets in label and terminal order, then the ring nets."""
        supplies = sorted({ring.net for ring in self.rings})
        seen = []
        for label in self.pattern.labels + [self.pattern.dummy]:
            for terminal in self.device.terminals:
                net = self.nets[label][terminal]
                if net is not None and net not in seen and net not in supplies:
                    seen.append(net)
        return seen + supplies


@dataclass(frozen=True)
class Instance:
    """One placement of an array or of a smaller block, with the net on each of its ports."""
    name: str
    cell: object
    nets: dict

    def __post_init__(self):
        if not self.name.isidentifier():
            _fail("Instance", "name", f"not an instance name: {self.name!r}")
        if not isinstance(self.cell, (Array, Block)):
            _fail("Instance", "cell", f"{self.name} places {self.cell!r}, which is neither an Array nor a Block")
        if set(self.nets) != set(self.cell.ports):
            _fail("Instance", "nets", f"{self.name} wires {sorted(self.nets)}, {self.cell.name} has {sorted(self.cell.ports)}")
        if not all(isinstance(net, str) and net for net in self.nets.values()):
            _fail("Instance", "nets", f"{self.name} has an empty net name")
        object.__setattr__(self, "nets", MappingProxyType(dict(self.nets)))


@dataclass(frozen=True)
class Block:
    name: str
    ports: tuple
    instances: tuple

    def __post_init__(self):
        if not self.name.isidentifier():
            _fail("Block", "name", f"not a cell name: {self.name!r}")
        object.__setattr__(self, "ports", tuple(self.ports))
        object.__setattr__(self, "instances", tuple(self.instances))
        names = [instance.name for instance in self.instances]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            _fail("Block", "instances", f"instance names used twice: {repeated}")
        cells = {self.name: self}
        for cell in self._placed():
            other = cells.setdefault(cell.name, cell)
            if other is not cell and other != cell:
                _fail("Block", "instances", f"two different cells are named {cell.name}")
        used = {net for instance in self.instances for net in instance.nets.values()}
        unused = [port for port in self.ports if port not in used]
        if unused:
            _fail("Block", "ports", f"ports {unused} reach no instance")

    def _placed(self):
        """Every cell placed under the block, once for each placement."""
        for instance in self.instances:
            if isinstance(instance.cell, Block):
                yield from instance.cell._placed()
            yield instance.cell

    @property
    def cells(self):
        """Each placed array or block once, in the order of first use."""
        seen = {}
        for instance in self.instances:
            seen.setdefault(instance.cell.name, instance.cell)
        return list(seen.values())

    @property
    def arrays(self):
        """Every array under the block once, those of inner blocks included, in the order of first use."""
        seen = {}
        for cell in self.cells:
            for array in (cell.arrays if isinstance(cell, Block) else [cell]):
                seen.setdefault(array.name, array)
        return list(seen.values())

    @property
    def blocks(self):
        """Every inner block once, each after the blocks that it places."""
        seen = {}
        for cell in self.cells:
            if isinstance(cell, Block):
                for inner in cell.blocks + [cell]:
                    seen.setdefault(inner.name, inner)
        return list(seen.values())

    @property
    def nets(self):
        return sorted({net for instance in self.instances for net in instance.nets.values()})
