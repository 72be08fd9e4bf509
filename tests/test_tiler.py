import klayout.db as db
import pytest

from thali import build, library, pdk, tiler
from thali.primitives import Device, Ring
from thali.wiring import cmim, hbt
from thali.wiring.tracks import pack

TEXTS = ("Metal1.text", "Metal2.text", "Metal3.text", "Metal5.text", "TopMetal1.text", "TopMetal2.text")


def tile(array):
    layout = db.Layout()
    layout.dbu = pdk.DBU
    layout.technology_name = pdk.TECHNOLOGY
    return layout, tiler.tile(layout, array)


@pytest.fixture(scope="module")
def built():
    cells = {}
    for array in build.arrays():
        cells[array.name] = (array,) + tile(array)
    return cells


def texts(layout, cell):
    found = {}
    for name in TEXTS:
        for shape in cell.shapes(layout.layer(*pdk.LAYERS[name])).each():
            found[shape.text_string] = name
    return found


def test_every_kind_is_built(built):
    models = {array.device.model for array, _, _ in built.values()}
    assert models == {"npn13G2", "rppd", "cap_cmim", "sg13_lv_nmos"}


def test_one_instance_per_position(built):
    for array, layout, cell in built.values():
        positions = sum(len(row) for row in array.pattern.rows)
        instances = list(cell.each_inst())
        assert len(instances) == positions, array.name
        assert {inst.cell.name.split("$")[0] for inst in instances} == {pdk.PCELLS[array.device.model]}
        for axis in (lambda inst: inst.dcplx_trans.disp.x, lambda inst: inst.dcplx_trans.disp.y):
            places = sorted({round(axis(inst), 3) for inst in instances})
            steps = {round(b - a, 3) for a, b in zip(places, places[1:])}
            assert len(steps) <= 1, array.name


def test_ports_labelled_in_top_cell(built):
    for array, layout, cell in built.values():
        assert set(texts(layout, cell)) == set(array.ports), array.name


def test_rings_are_closed_bands(built):
    for array, layout, cell in built.values():
        kinds = {ring.kind for ring in array.rings}
        names = (["nBuLay", "NWell"] if "nbl" in kinds else []) + (["pSD"] if "substrate" in kinds else [])
        for name in names:
            region = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.LAYERS[name])))
            region.merge()
            assert any(polygon.holes() > 0 for polygon in region.each()), (array.name, name)


def test_pins_found_from_pcell_labels(built):
    array, layout, cell = built["hbt_pair_2"]
    unit = tiler.device_cell(layout, array.device)
    found = hbt.pins(layout, unit, ("C", "B", "E"))
    assert found["E"][0] == "Metal2"
    assert found["C"][0] == found["B"][0] == "Metal1"
    assert found["C"][1].center().y > found["E"][1].center().y > found["B"][1].center().y


def test_snap_breaks_ties_upward():
    from thali.route import snap
    assert snap(-0.0075) == -0.005
    assert snap(0.0075) == 0.01
    assert snap(16.6325 - 1e-12) == snap(16.6325 + 1e-12) == 16.635
    assert snap(1.2349) == 1.235
    assert snap(1.2324) == 1.23


def test_nbl_ring_narrower_than_nbl_a_is_refused():
    from thali.rings import draw
    layout = db.Layout()
    cell = layout.create_cell("ring")
    content = db.DBox(0, 0, 10, 10)
    draw(cell, Ring("nbl", "VCC", 1.0, 1.0), content)
    with pytest.raises(ValueError, match="NBL.a"):
        draw(cell, Ring("nbl", "VCC", 0.99, 1.0), content)


# the split pair's two emitter buses run side by side on Metal3 and must not touch
def test_split_emitter_buses_are_apart(built):
    array, layout, cell = built["hbt_split_pair_2"]
    metal3 = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.LAYERS["Metal3"])))
    metal3.merge()
    labels = {}
    for shape in cell.shapes(layout.layer(*pdk.LAYERS["Metal3.text"])).each():
        labels[shape.text_string] = shape.text.position()
    assert {"EA", "EB"} <= set(labels)
    owners = [polygon for polygon in metal3.each() if any(polygon.inside(labels[net]) for net in ("EA", "EB"))]
    assert len(owners) == 2


# a collector carries up to 0.75 mA, so it leaves the PCell's 0.24 um bar by a stub as wide as
# the bar, with three cuts or more to its 0.6 um track
def test_collectors_leave_by_wide_stubs(built):
    array, layout, cell = built["hbt_pair_2"]
    cuts = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.LAYERS["Via1"])))
    metal2 = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.LAYERS["Metal2"]))).merged()
    height = round(hbt.WIDE["C"] / pdk.DBU)
    tracks = db.Region([polygon for polygon in metal2.each() if polygon.bbox().height() == height])
    on_tracks = cuts & tracks
    groups = list(on_tracks.sized(round(0.12 / pdk.DBU)).merged().each())
    devices = sum(label != array.pattern.dummy for row in array.pattern.rows for label in row)
    assert len(groups) == devices
    for group in groups:
        assert len(list((on_tracks & db.Region(group)).each())) >= 3


def test_wider_tracks_of_an_rppd_pair():
    unit = Device("rppd", {"w": 4e-6, "l": 1e-6, "b": 0})
    narrow = library.rppd_pair("narrow", 2, unit, side_a=("VCC", "A"), side_b=("VCC", "B"))
    wide = library.rppd_pair("wide", 2, unit, side_a=("VCC", "A"), side_b=("VCC", "B"), wide_stubs=True,
                             track_width=1.0)
    heights = {}
    for array in (narrow, wide):
        layout, cell = tile(array)
        metal2 = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.LAYERS["Metal2"]))).merged()
        heights[array.name] = min(polygon.bbox().height() for polygon in metal2.each()) * pdk.DBU
    assert heights == {"narrow": pytest.approx(0.3), "wide": pytest.approx(1.0)}


# track packing

def test_packing_shares_a_slot_from_the_space_on():
    space = 0.5
    slots, count = pack([("a", 0.0, 1.0), ("b", 1.5, 2.0)], space)
    assert count == 1 and slots["a"] == slots["b"]
    slots, count = pack([("a", 0.0, 1.0), ("b", 1.495, 2.0)], space)
    assert count == 2 and slots["a"] != slots["b"]


def test_packing_does_not_depend_on_the_order_given():
    intervals = [("long", 0.0, 9.0), ("left", 0.0, 2.0), ("right", 5.0, 7.0)]
    assert pack(intervals, 0.5) == pack(intervals[::-1], 0.5)
    slots, count = pack(intervals, 0.5)
    assert count == 2 and slots["left"] == slots["right"] != slots["long"]


# device kinds

def test_cmim_units_keep_their_space(built):
    for name in ("tia_compensation", "tia_decoupling", "cmim_pair_2x4"):
        array, layout, cell = built[name]
        mim = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.LAYERS["MIM"])))
        assert mim.space_check(round(cmim.SPACE / pdk.DBU)).is_empty(), name
        assert not mim.space_check(round(cmim.SPACE / pdk.DBU) + 1).is_empty(), name
        assert cmim.SPACE >= pdk.RULES["MIM.b"]


def test_cmim_sides_need_one_bottom_net():
    with pytest.raises(ValueError, match=r"cmim_array\.sides"):
        library.cmim_array("caps", 1, 4, Device("cap_cmim", {"w": 4e-6, "l": 4e-6}),
                           {"A": ("P", "VCC"), "B": ("N", "VSS")})


def test_rppd_series_heads_share_a_side(built):
    # each inner net of a series side joins two heads on the same side of the row, so one
    # Metal2 track, not a track on each side, carries it
    array, layout, cell = built["tia_feedback"]
    metal2 = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.LAYERS["Metal2"]))).merged()
    tracks = [polygon.bbox() for polygon in metal2.each() if polygon.bbox().width() > polygon.bbox().height()]
    frame = cell.dbbox()
    middle = (frame.bottom + frame.top) / 2 / pdk.DBU
    above = [area for area in tracks if area.center().y > middle]
    below = [area for area in tracks if area.center().y < middle]
    # three inner nets a side: A_1 and A_3 above, A_2 below, and the same for B
    assert (len(above), len(below)) == (4, 2 + 4)


def test_inner_row_tied_to_the_ring_is_refused():
    unit = Device("sg13_lv_nmos", {"w": 1e-6, "l": 0.5e-6, "ng": 1})
    array = library.nmos_pair("two_rows", ("DABBAD", "DBAABD"), unit)
    with pytest.raises(ValueError, match="crosses another row"):
        tile(array)
