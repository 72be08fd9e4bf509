import klayout.db as db
import pytest
from own import cards, net_of, resistance
from spice import ROOT

from thali import pdk
from thali.assemble import Pin, _landing, pins
from thali.blocks import tia

# SG13G2 Process Specification, sections 2.13 and 2.14: target sheet resistance in ohm/sq and
# resistance of one cut of Via1 to Via4, at 27 C
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088}
VIA_OHMS = 9.0
CUT_LAYERS = ("Via1", "Via2", "Via3")

# hand figures of the core's wiring resistance, in ohm at 27 C
EMITTER_CUTS = 2.25
E1_TO_MIRROR = 11.1
E2A_TO_DEGENERATION = 2.4
E2B_TO_DEGENERATION = 5.5
E2A_TO_MIRROR = 10.7
E2B_TO_MIRROR = 10.3
VSS_TO_PORT = 3.7

# a factor of two either way must fail
TOLERANCE = 0.25

STEP = 0.05
PLAN = tia.CORE_FLOORPLAN
TRACKS = {track.name: track for track in PLAN.tracks}
CELLS = {instance.name: instance.cell.name for instance in tia.TIA_CORE.instances}
GDS = ROOT / "build" / "gds" / "tia_core.gds"


def point(x, y):
    return db.DPoint(x, y)


class Core:
    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.cell("tia_core")
        self.dbu = self.layout.dbu
        self.drawn = {}
        for name in SHEET.keys() | set(CUT_LAYERS):
            index = self.layout.layer(*pdk.LAYERS[name])
            self.drawn[name] = db.Region(self.top.begin_shapes_rec(index)).merged()
        self.placed = {instance.cell.name: instance for instance in self.top.each_inst()}

    def area(self, left, bottom, right, top):
        return db.Region(db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
                         .to_itype(self.dbu))

    def pin(self, instance, port):
        """A pin of a placed instance, in the core's own coordinates."""
        placed = self.placed[CELLS[instance]]
        found = [(metal, area) for name, metal, area in pins(placed.cell) if name == port]
        assert len(found) == 1, f"{instance}.{port}: {len(found)} pins"
        metal, area = found[0]
        return Pin(instance, port, None, metal, area.transformed(placed.dcplx_trans))

    def tap(self, instance, port):
        """Where the stub from a pin meets its track, and the centre of its landing on the pin."""
        tap = PLAN.taps[(instance, port)]
        start, end, _ = _landing(self.pin(instance, port), TRACKS[tap.track], tap.along, tap.landing)
        return start, end

    def width(self, metal, x, y, axis):
        """Drawn width of the wire through (x, y), across its axis."""
        across = self.area(x - 0.001, y - 5, x + 0.001, y + 5) if axis == "h" else \
            self.area(x - 5, y - 0.001, x + 5, y + 0.001)
        for piece in (self.drawn[metal] & across).merged().each():
            span = piece.bbox().to_dtype(self.dbu)
            if axis == "h" and span.bottom <= y <= span.top:
                return span.height()
            if axis == "v" and span.left <= x <= span.right:
                return span.width()
        raise AssertionError(f"no {metal} drawn at {x:.3f}, {y:.3f}")

    def leg(self, metal, start, end):
        """Resistance of a straight wire, from its drawn width every STEP along the centre line."""
        axis = "h" if abs(start.y - end.y) < 1e-6 else "v"
        length = abs(end.x - start.x) + abs(end.y - start.y)
        steps = max(1, round(length / STEP))
        total = 0.0
        for index in range(steps):
            share = (index + 0.5) / steps
            here = start + (end - start) * share
            total += SHEET[metal] * (length / steps) / self.width(metal, here.x, here.y, axis)
        return total

    def cuts(self, layer, centre, half_x, half_y=None):
        half_y = half_x if half_y is None else half_y
        inside = self.area(centre.x - half_x, centre.y - half_y, centre.x + half_x, centre.y + half_y)
        return self.drawn[layer].interacting(inside).count()

    def stack(self, centre, layers, half_x, half_y=None):
        """Cuts of each via layer within a box around a point, in series."""
        total = 0.0
        for layer in layers:
            count = self.cuts(layer, centre, half_x, half_y)
            assert count, f"no {layer} cut within {half_x} um of {centre}"
            total += VIA_OHMS / count
        return total

    def emitters(self, instance, port):
        """Each emitter's Via2 cuts under a pair's emitter strap, grouped by emitter, left first."""
        strap = self.pin(instance, port).area
        inside = self.area(strap.left - 1.0, strap.bottom, strap.right + 1.0, strap.top)
        centres = sorted((polygon.bbox().to_dtype(self.dbu).center() for polygon in
                          self.drawn["Via2"].interacting(inside).each()), key=lambda centre: centre.x)
        groups = []
        for centre in centres:
            if groups and centre.x - groups[-1][-1].x < 0.5:
                groups[-1].append(centre)
            else:
                groups.append([centre])
        assert groups, f"no emitter cuts under {instance}.{port}"
        return groups


@pytest.fixture(scope="module")
def core():
    assert GDS.exists(), f"{GDS} is missing: run make layout first"
    return Core(GDS)


def middle(group):
    return point(sum(centre.x for centre in group) / len(group), group[0].y)


def head(core, port):
    """From the degeneration's Metal2 pin, fed at its middle by the link, through the row of
    Via1 cuts along it to the head. The current leaves the pin evenly along its length, so
    each half beyond the link's landing counts a third of its resistance, and the two halves
    are in parallel."""
    pin = core.pin("degeneration", port).area
    middle = pin.center()
    cuts = core.cuts("Via1", middle, pin.width() / 2, pin.height() / 2)
    assert cuts, f"no Via1 cut under the degeneration's {port} pin"
    landing = TRACKS[f"{port}_link"].width / 2
    spread = core.leg("Metal2", point(middle.x, middle.y + landing), point(middle.x, pin.top)) / 3 / 2
    return VIA_OHMS / cuts + spread


def mirror_branch(core, net, join):
    """From the join of a drop on its emitter track down the drop, along the tail and down the
    stub to the mirror's drain track."""
    drop, tail = TRACKS[f"{net}_drop"], TRACKS[f"{net}_tail"]
    corner = point(drop.at, tail.at)
    landing, foot = core.tap("mirror", net)
    return (core.leg(drop.metal, join, corner) + core.stack(corner, ["Via3"], drop.width / 2)
            + core.leg(tail.metal, corner, foot) + core.stack(foot, ["Via3"], tail.width / 2)
            + core.leg("Metal4", foot, landing) + core.stack(landing, ["Via3", "Via2"], tail.width / 2, 0.25))


def test_every_emitter_leaves_through_its_cuts(core):
    for instance, port in (("input_pair", "E"), ("gain_pair", "EA"), ("gain_pair", "EB")):
        groups = core.emitters(instance, port)
        assert len(groups) == (4 if port == "E" else 2)
        for group in groups:
            assert VIA_OHMS / len(group) == pytest.approx(EMITTER_CUTS, rel=TOLERANCE)


# the input pair's tail current leaves the middle of its strap, so that no piece of the 0.6 um
# strap carries more than two emitters' share
def test_e1_from_its_strap_to_the_mirror(core):
    drop, tail = TRACKS["e1_drop"], TRACKS["e1_tail"]
    strap, top = core.tap("input_pair", "E")
    corner = point(drop.at, tail.at)
    landing, foot = core.tap("mirror", "e1")
    computed = (core.leg("Metal3", strap, top) + core.stack(top, ["Via3"], drop.width / 2)
                + core.leg(drop.metal, top, corner) + core.stack(corner, ["Via3"], drop.width / 2)
                + core.leg(tail.metal, corner, foot) + core.stack(foot, ["Via3"], tail.width / 2)
                + core.leg("Metal4", foot, landing) + core.stack(landing, ["Via3", "Via2"], tail.width / 2, 0.25))
    assert computed == pytest.approx(E1_TO_MIRROR, rel=TOLERANCE)


def test_e2a_from_the_nearest_emitter_to_the_degeneration(core):
    link = TRACKS["e2a_link"]
    near = middle(core.emitters("gain_pair", "EA")[-1])
    pad = core.pin("degeneration", "e2a").area.center()
    computed = (core.leg(link.metal, point(near.x, link.at), pad)
                + core.stack(pad, ["Via2"], 0.2, link.width / 2) + head(core, "e2a"))
    assert computed == pytest.approx(E2A_TO_DEGENERATION, rel=TOLERANCE)


def test_e2b_from_the_nearest_emitter_to_the_degeneration(core):
    rise, cross, fall, link = (TRACKS[f"e2b_{part}"] for part in ("rise", "cross", "fall", "link"))
    near = middle(core.emitters("gain_pair", "EB")[-1])
    landing, _ = core.tap("gain_pair", "EB")
    corners = [point(rise.at, cross.at), point(fall.at, cross.at), point(fall.at, link.at)]
    pad = core.pin("degeneration", "e2b").area.center()
    computed = (core.leg("Metal3", near, landing) + core.stack(landing, ["Via3"], rise.width / 2, 0.3)
                + core.leg(rise.metal, landing, corners[0]) + core.leg(cross.metal, corners[0], corners[1])
                + core.leg(fall.metal, corners[1], corners[2]) + core.stack(corners[2], ["Via3"], fall.width / 2)
                + core.leg(link.metal, corners[2], pad) + core.stack(pad, ["Via2"], 0.2, link.width / 2)
                + head(core, "e2b"))
    assert computed == pytest.approx(E2B_TO_DEGENERATION, rel=TOLERANCE)


@pytest.mark.parametrize("net,link,hand", [("e2a", "e2a_link", E2A_TO_MIRROR), ("e2b", "e2b_link", E2B_TO_MIRROR)])
def test_second_pair_tail_to_the_mirror(core, net, link, hand):
    drop = TRACKS[f"{net}_drop"]
    join = point(drop.at, TRACKS[link].at)
    computed = core.stack(join, ["Via3"], drop.width / 2) + mirror_branch(core, net, join)
    assert computed == pytest.approx(hand, rel=TOLERANCE)


def test_vss_from_the_mirror_ring_to_the_port(core):
    tap, bias, right = TRACKS["vss_mirror"], TRACKS["vss_bias"], TRACKS["vss_right"]
    labels = [shape.dtext for shape in core.top.shapes(core.layout.layer(*pdk.LAYERS[right.metal + ".text"])).each()
              if shape.is_text() and shape.dtext.string == "VSS"]
    assert len(labels) == 1, "the core's VSS label is not on one track"
    port = labels[0].position()
    ring, _ = core.tap("mirror", "VSS")
    first, second = point(tap.at, bias.at), point(right.at, bias.at)
    computed = (core.stack(ring, CUT_LAYERS, tap.width / 2, 0.25) + core.leg(tap.metal, ring, first)
                + core.stack(first, ["Via3"], bias.width / 2) + core.leg(bias.metal, first, second)
                + core.stack(second, ["Via3"], right.width / 2) + core.leg(right.metal, second, point(right.at, port.y)))
    assert computed == pytest.approx(VSS_TO_PORT, rel=TOLERANCE)


# each side's emitters in parallel through their strap, then the path to the degeneration's
# head above, at 27 C; the design notes give the same sums
E2A_SUM = 4.0
E2B_SUM = 6.8
OWN = ROOT / "build" / "own" / "tia_core.spice"


@pytest.mark.parametrize("net,hand", [("e2a", E2A_SUM), ("e2b", E2B_SUM)])
def test_own_extraction_against_hand(net, hand):
    assert OWN.exists(), f"{OWN} is missing: run make layout first"
    devices, resistors = cards(OWN)
    emitters = [fields[3] for fields in devices.values() if "npn13g2" in fields and net_of(fields[3]) == net]
    heads = [node for fields in devices.values() if "rppd" in fields and "w=8u" in fields
             for node in fields[1:3] if net_of(node) == net]
    assert len(emitters) == 2 and len(heads) == 1, f"{net}: emitters {emitters}, degeneration {heads}"
    network = [resistor for resistor in resistors if net_of(resistor[0]) == net]
    assert resistance(network, emitters, heads) == pytest.approx(hand, rel=TOLERANCE)
