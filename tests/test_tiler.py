import klayout.db as db
import pytest

from thali import library, pdk, tiler


@pytest.fixture(scope="module")
def built():
    cells = {}
    for array in library.ARRAYS:
        layout = db.Layout()
        layout.dbu = pdk.DBU
        layout.technology_name = pdk.TECHNOLOGY
        cells[array.name] = (array, layout, tiler.tile(layout, array))
    return cells


def texts(layout, cell):
    found = {}
    for name in ("Metal1.text", "Metal2.text", "Metal3.text"):
        for shape in cell.shapes(layout.layer(*pdk.LAYERS[name])).each():
            found[shape.text_string] = name
    return found


def test_one_instance_per_position(built):
    for array, layout, cell in built.values():
        positions = sum(len(row) for row in array.pattern.rows)
        instances = list(cell.each_inst())
        assert len(instances) == positions
        assert {inst.cell.name.split("$")[0] for inst in instances} == {"npn13G2"}
        pitches = sorted({round(inst.dcplx_trans.disp.x, 3) for inst in instances})
        steps = {round(b - a, 3) for a, b in zip(pitches, pitches[1:])}
        assert len(steps) == 1


def test_ports_labelled_in_top_cell(built):
    for array, layout, cell in built.values():
        assert set(texts(layout, cell)) == set(array.ports)


def test_rings_are_closed_bands(built):
    for array, layout, cell in built.values():
        for name in ("nBuLay", "NWell", "pSD"):
            region = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.LAYERS[name])))
            region.merge()
            assert any(polygon.holes() > 0 for polygon in region.each()), name


def test_pins_found_from_pcell_labels(built):
    array, layout, cell = built["hbt_pair_2"]
    unit = tiler.device_cell(layout, array.device)
    found = tiler.pins(layout, unit, ("C", "B", "E"))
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
    from thali.primitives import Ring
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
