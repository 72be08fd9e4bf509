import re
from pathlib import Path

import klayout.db as db
import pytest

from thali import library, pdk, tiler
from thali.assemble import Floorplan, Place, Tap, Track, _placements, assemble, pins
from thali.blocks import tia
from thali.primitives import Block, Device, Instance

# a cell lives only as long as its layout
KEPT = []

SEGMENT = Device("rppd", {"w": 0.5e-6, "l": 2e-6, "b": 0})
FIRST = library.rppd_string("chain_first", 1, SEGMENT, ends=("A", "M"))
SECOND = library.rppd_string("chain_second", 1, SEGMENT, ends=("M", "B"))
CHAIN = Block("chain", ("A", "B", "VSS"), (
    Instance("first", FIRST, {"A": "A", "M": "M", "VSS": "VSS"}),
    Instance("second", SECOND, {"M": "M", "B": "B", "VSS": "VSS"}),
))

# the two strings side by side, a string's two ends one under and one over its segment, the
# middle net between the strings
GAP = 2.0
TRACKS = (
    Track("a", "A", "Metal3", "h", -2.0),
    Track("b", "B", "Metal3", "h", 10.5),
    Track("vss", "VSS", "Metal3", "h", 12.0),
)
EDGES = {"A": "left", "B": "right"}


def plan(gap=GAP, tracks=None, edges=EDGES, **changes):
    width = tiled_width()
    places = (Place("first", 0.0, 0.0), Place("second", width + gap, 0.0))
    if tracks is None:
        tracks = TRACKS + (middle(),)
    # the rings' ties leave beside the strings' upper ends
    taps = {("first", "VSS"): Tap("vss", 0.2), ("second", "VSS"): Tap("vss", 0.2), **changes.pop("taps", {})}
    return Floorplan(**{"places": places, "tracks": tracks, "edges": edges, "taps": taps, **changes})


def middle():
    return Track("m", "M", "Metal4", "v", tiled_width() + GAP / 2)


def tiled():
    owner = layout()
    KEPT.append(owner)
    return tiler.tile(owner, FIRST)


def tiled_width():
    return tiled().dbbox().width()


def layout():
    found = db.Layout()
    found.dbu = pdk.DBU
    return found


def build(floorplan, block=CHAIN):
    owner = layout()
    KEPT.append(owner)
    return assemble(owner, block, floorplan)


def nets(cell):
    """Port labels of the top cell grouped by the net they are on, from Metal1 to Metal5."""
    ordered = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
    source = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(source, cell, []))
    regions = {}
    for name in ordered:
        regions[name] = l2n.make_layer(source.layer(*pdk.LAYERS[name]), name)
        l2n.connect(regions[name])
    for lower, cut, upper in zip(ordered[::2], ordered[1::2], ordered[2::2]):
        l2n.connect(regions[lower], regions[cut])
        l2n.connect(regions[cut], regions[upper])
    for name in ordered[::2]:
        l2n.connect(regions[name], l2n.make_text_layer(source.layer(*pdk.LAYERS[name + ".text"]), name + "_text"))
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    return sorted(net.name for net in circuit.each_net() if net.name)


def test_chain_is_wired_as_its_block():
    cell = build(plan())
    labelled = {port for port, _, _ in pins(cell)}
    assert labelled == {"A", "B", "VSS"}
    found = nets(cell)
    assert {"A", "B", "VSS"} <= set(found)
    assert not [name for name in found if "," in name]


def test_ports_on_their_edges():
    cell = build(plan())
    outline = db.DBox()
    for instance in cell.each_inst():
        outline += instance.dbbox()
    areas = {port: area for port, _, area in pins(cell)}
    assert areas["A"].left < outline.left
    assert areas["B"].right > outline.right


# overlapping outlines, just apart and just overlapping
def test_instances_just_apart_are_placed():
    build(plan(gap=0.01))


def test_instances_that_overlap_are_refused():
    with pytest.raises(ValueError, match="overlap"):
        build(plan(gap=-0.01))


def test_unknown_net_is_refused():
    tracks = TRACKS + (middle(), Track("spare", "nokit_net", "Metal3", "h", -5.0))
    with pytest.raises(ValueError, match="nokit_net, a net that the block does not have"):
        build(plan(tracks=tracks))


def test_port_without_a_wire_is_refused():
    tracks = tuple(track for track in TRACKS if track.net != "B") + (middle(),)
    with pytest.raises(ValueError, match="no wire reaches"):
        build(plan(tracks=tracks))


def test_port_whose_track_misses_its_edge_is_refused():
    with pytest.raises(ValueError, match="no track of it runs to the top edge"):
        build(plan(edges={"A": "top", "B": "right"}))


def test_pin_with_two_tracks_needs_a_tap():
    tracks = TRACKS + (middle(), Track("m_over", "M", "Metal3", "h", 9.7))
    joins = (("m_over", "m"),)
    with pytest.raises(ValueError, match="taps it to none"):
        build(plan(tracks=tracks, joins=joins))
    taps = {("first", "M"): Tap("m_over"), ("second", "M"): Tap("m")}
    build(plan(tracks=tracks, joins=joins, taps=taps))


def test_tracks_of_one_net_must_be_joined():
    tracks = TRACKS + (middle(), Track("m_other", "M", "Metal4", "v", -3.0))
    taps = {("first", "M"): Tap("m_other"), ("second", "M"): Tap("m")}
    with pytest.raises(ValueError, match="not all joined"):
        build(plan(tracks=tracks, taps=taps))


def test_wires_of_two_nets_that_touch_are_refused():
    # the middle net's track moved onto the first string's pins
    pin_x = next(area.center().x for port, _, area in pins(tiled()) if port == "A")
    tracks = TRACKS + (Track("m", "M", "Metal4", "v", pin_x),)
    with pytest.raises(ValueError, match="touch"):
        build(plan(tracks=tracks))


# two nets' wires closer than the kit's Metal3 space pass both LVS runs and fail its DRC (M3.b)
def test_wires_of_two_nets_too_close_are_refused():
    build(plan(tracks=(TRACKS[0]._replace(at=12.0 - 0.3 - 0.21),) + TRACKS[1:] + (middle(),)))
    near = TRACKS[0]._replace(at=12.0 - 0.3 - 0.15)
    with pytest.raises(ValueError, match=r"wires of VSS and A lie 0\.150 um apart on Metal3 near .*"
                                         r"under its 0\.21 um space"):
        build(plan(tracks=(near,) + TRACKS[1:] + (middle(),)))


# beside a wire wider than 0.39 um over more than 1 um, Metal3 needs 0.24 um (M3.e)
def test_wires_beside_a_wide_wire_keep_the_wider_space():
    wide = TRACKS[2]._replace(width=0.5)
    build(plan(tracks=(TRACKS[0]._replace(at=12.0 - 0.25 - 0.24 - 0.15), TRACKS[1], wide, middle())))
    with pytest.raises(ValueError, match=r"wires of VSS and A lie 0\.220 um apart on Metal3 near .*under its "
                                         r"0\.24 um space"):
        build(plan(tracks=(TRACKS[0]._replace(at=12.0 - 0.25 - 0.22 - 0.15), TRACKS[1], wide, middle())))


def test_tap_just_past_the_pin_end_is_refused():
    build(plan(taps={("first", "A"): Tap("a", 1.0)}))
    with pytest.raises(ValueError, match="from 0 to 1"):
        build(plan(taps={("first", "A"): Tap("a", 1.01)}))


# a tap's own width replaces its track's for the stub that it draws
def test_tap_width_sets_the_stub():
    widths = {}
    for width in (None, 1.0):
        taps = {("first", "A"): Tap("a", 0.5, width=width)}
        owner = layout()
        KEPT.append(owner)
        cell = assemble(owner, CHAIN, plan(taps=taps))
        metal4 = db.Region(cell.begin_shapes_rec(owner.layer(*pdk.LAYERS["Metal4"]))).merged()
        widths[width] = sorted(round(polygon.bbox().width() * pdk.DBU, 3) for polygon in metal4.each())
    assert widths[None] != widths[1.0]
    assert 1.0 in widths[1.0]


def test_unplaced_and_unknown_instances_are_refused():
    with pytest.raises(ValueError, match="places no second"):
        build(Floorplan(places=(Place("first", 0.0, 0.0),), tracks=TRACKS, edges=EDGES))
    places = (Place("first", 0.0, 0.0), Place("second", 10.0, 0.0), Place("third", 20.0, 0.0))
    with pytest.raises(ValueError, match="which the block does not hold"):
        build(Floorplan(places=places, tracks=TRACKS, edges=EDGES))


def test_core_floorplan_names_only_what_the_core_has():
    nets = set(tia.TIA_CORE.nets)
    assert {track.net for track in tia.CORE_FLOORPLAN.tracks} <= nets
    assert {place.instance for place in tia.CORE_FLOORPLAN.places} == {item.name for item in tia.TIA_CORE.instances}


# each output reaches the rest of its net through exactly one stub from the second pair's
# collector strap
def test_outputs_leave_the_second_pair_by_one_tap():
    for port, net in (("CB", "OUTP"), ("CA", "OUTN")):
        tracks = [track for track in tia.CORE_FLOORPLAN.tracks if track.net == net]
        assert len(tracks) == 1
        assert tia.CORE_FLOORPLAN.taps[("gain_pair", port)].track == tracks[0].name


# a place is where the array's own lower-left corner lands, whichever way it is turned
@pytest.mark.parametrize("orientation", ["R0", "MX", "R180", "R90"])
def test_place_is_the_arrays_own_corner(orientation):
    owner = layout()
    cells = {array.name: tiler.tile(owner, array) for array in (FIRST, SECOND)}
    places = (Place("first", 0.0, 0.0, orientation), Place("second", 40.0, 0.0))
    placed = _placements(CHAIN, Floorplan(places=places, tracks=TRACKS), cells)
    corner = placed["first"][0] * cells[FIRST.name].dbbox().p1
    assert (round(corner.x, 3), round(corner.y, 3)) == (0.0, 0.0)


# the chain inside an outer block, its middle net a port that only a label reaches one level up
PROBED = Block("chain_probed", ("A", "B", "M", "VSS"), CHAIN.instances)
OUTER = Block("outer", ("A", "B", "VSS"), (
    Instance("inner", PROBED, {"A": "A", "B": "B", "M": "M", "VSS": "VSS"}),
))


def outer_plan(**changes):
    """Tracks on the inner block's port pins, which lie as far up as the inner block is placed."""
    owner = layout()
    KEPT.append(owner)
    dy = 20.0 - assemble(owner, PROBED, plan()).dbbox().bottom
    tracks = (Track("a", "A", "Metal3", "h", -2.0 + dy), Track("b", "B", "Metal3", "h", 10.5 + dy),
              Track("vss", "VSS", "Metal3", "h", 12.0 + dy))
    return Floorplan(**{"places": (Place("inner", 0.0, 20.0),), "tracks": tracks, "edges": EDGES,
                        "labels": ("M",), **changes})


def build_outer(floorplan, plans):
    owner = layout()
    KEPT.append(owner)
    return assemble(owner, OUTER, floorplan, plans)


def test_block_inside_a_block_is_assembled_and_labelled():
    cell = build_outer(outer_plan(), {"chain_probed": plan()})
    assert {port for port, _, _ in pins(cell)} == {"A", "B", "VSS", "M"}
    assert {"A", "B", "M", "VSS"} <= set(nets(cell))
    assert {cell.layout().cell(index).name for index in cell.each_child_cell()} == {"chain_probed"}


def test_block_without_a_floorplan_is_refused():
    with pytest.raises(ValueError, match="chain_probed is a block with no floorplan"):
        build_outer(outer_plan(), {})


def test_label_of_a_port_or_unknown_net_is_refused():
    plans = {"chain_probed": plan()}
    with pytest.raises(ValueError, match="no inner net"):
        build_outer(outer_plan(labels=("nokit_net",)), plans)
    with pytest.raises(ValueError, match="no inner net"):
        build_outer(outer_plan(labels=("A",)), plans)


def test_array_that_two_levels_place_is_drawn_once():
    owner = layout()
    KEPT.append(owner)
    cells = {}
    assemble(owner, PROBED, plan(), {}, cells)
    first = cells[FIRST.name]
    assemble(owner, Block("chain_again", PROBED.ports, PROBED.instances), plan(), {}, cells)
    assert cells[FIRST.name] is first
    assert [cell.name for cell in owner.each_cell()].count(FIRST.name) == 1


def test_tia_floorplan_names_only_what_the_block_has():
    nets = set(tia.TIA.nets)
    assert {track.net for track in tia.TIA_FLOORPLAN.tracks} <= nets
    assert {place.instance for place in tia.TIA_FLOORPLAN.places} == {item.name for item in tia.TIA.instances}


# every inner net that a bench probes as xdut.NET is labelled in the block's top cell
def test_probed_nets_are_labelled():
    probed = set()
    for deck in (Path(__file__).parent.parent / "benches").glob("*.sp"):
        probed |= set(re.findall(r"xdut\.(\w+)", deck.read_text()))
    assert probed
    assert probed - set(tia.TIA.ports) <= set(tia.TIA_FLOORPLAN.labels)
