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

# The kit's ranges, from the PCells' technology parameters (rppd_minW, rppd_minL, nmos_minL,
# nmos_maxL, nmos_minW, nmos_maxW, nmos_maxNG, npn13G2_minNX, npn13G2_maxNX, cmim_minLW), in
# metres. The npn13G2 PCell draws one emitter of le 0.9 um by we 0.07 um and nothing else, and
# bent rppd segments (b over 0) are not used here. An nmos width is that of one finger, w over ng.
RANGES = {
    "rppd": {"w": (0.5e-6, None), "l": (0.5e-6, None), "b": (0, 0)},
    "sg13_lv_nmos": {"l": (0.13e-6, 10e-6), "ng": (1, 100)},
    "npn13G2": {"Nx": (1, 10), "le": (0.9e-6, 0.9e-6), "we": (0.07e-6, 0.07e-6)},
    "cap_cmim": {"w": (1.14e-6, None), "l": (1.14e-6, None)},
}
FINGER = (0.15e-6, 10e-6)

# a length or width over this is a size typed in um where metres are meant
UNIT_SLIP = 1e-3


def _span(low, high, scale):
    def shown(value):
        return f"{value / scale:g}" if scale != 1 else f"{value:g}"
    unit = " um" if scale != 1 else ""
    if low == high:
        return f"{shown(low)}{unit} only"
    if high is None:
        return f"at least {shown(low)}{unit}"
    return f"{shown(low)}{unit} to {shown(high)}{unit}"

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
            elif value > UNIT_SLIP:
                _fail("Device", name, f"{self.model} {name} of {value:g} m is over 1 mm; sizes are in metres, "
                                      f"so {value:g} um is {value * 1e-6:g}")
        for name, (low, high) in RANGES[self.model].items():
            value = self.params[name]
            scale = 1 if name in COUNTS else 1e-6
            if value < low * (1 - 1e-9) or (high is not None and value > high * (1 + 1e-9)):
                shown = f"{value:g}" if scale == 1 else f"{value / scale:g} um"
                _fail("Device", name, f"{self.model} {name} of {shown} is out of the kit's range, "
                                      f"{_span(low, high, scale)}")
        if self.model == "sg13_lv_nmos":
            finger = self.params["w"] / self.params["ng"]
            if not FINGER[0] * (1 - 1e-9) <= finger <= FINGER[1] * (1 + 1e-9):
                _fail("Device", "w", f"sg13_lv_nmos w of {self.params['w'] * 1e6:g} um over {self.params['ng']} "
                                     f"fingers is {finger * 1e6:g} um a finger, out of the kit's range, "
                                     f"{_span(*FINGER, 1e-6)}")
        object.__setattr__(self, "params", MappingProxyType(dict(self.params)))

    @property
    def terminals(self):
        return MODELS[self.model][0]


@dataclass(frozen=True)
class Pattern:
    rows: tuple
    dummy: str = "D"

    def __post_init__(self):
        if isinstance(self.rows, str):
            _fail("Pattern", "rows", f"got the string {self.rows!r}; rows are a tuple of strings, "
                                     f"such as ({self.rows!r},)")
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
    # the label of the reference unit of a ratioed array, such as a mirror, whose other sides
    # hold unequal unit counts; every other array of more than one label is a matched one
    reference: str = ""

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
        counts = {label: sum(row.count(label) for row in self.pattern.rows) for label in self.pattern.labels}
        if self.reference:
            if self.reference not in counts:
                _fail("Array", "reference", f"{self.name}: the reference label {self.reference!r} is not in the "
                                            f"pattern {list(self.pattern.rows)}")
        elif len(set(counts.values())) > 1:
            _fail("Array", "pattern", f"{self.name}: a matched array needs equal sides, got "
                                      f"{', '.join(f'{count} {label}' for label, count in counts.items())}; "
                                      f"a ratioed one names its reference label")
        if self.device.model == "npn13G2":
            for index, row in enumerate(self.pattern.rows):
                inner = row[1:-1].find(self.pattern.dummy)
                if inner >= 0:
                    _fail("Array", "pattern", f"{self.name}: an inner dummy at column {inner + 2} of row {index + 1} "
                                              f"({row}); an npn13G2 dummy leaves by a Metal2 jumper along its row "
                                              f"to the ring, which would cross the emitters between, so dummies "
                                              f"stand at the row ends only")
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
