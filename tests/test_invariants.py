import dataclasses
import os
import shutil
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from thali import assemble, build, library, netlist, pdk, tiler
from thali.blocks import tia
from thali.invariants import InvariantError, bench, centroid, edges, layers, lvs
from thali.invariants.devices import Placed, body_position, place
from thali.invariants.gds import Geometry
from thali.invariants.kinds import is_dummy
from thali.invariants.lvs import Extracted
from thali.primitives import Device, Pattern

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(REPO, "tests", "cases")
FIGURES = ["lvs_mismatches", "centroid_offset_nm", "edges_without_dummy", "rings_missing", "inductors"]
PAIR = "hbt_pair_2"


# inputs

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("build"))
    build.build(folder)
    return folder


def variant(built, folder, name=PAIR):
    """A build folder holding one built cell, to be edited by the test."""
    for sub in ("gds", "netlist"):
        os.makedirs(os.path.join(folder, sub), exist_ok=True)
    shutil.copy(os.path.join(built, "gds", name + ".gds"), os.path.join(folder, "gds"))
    shutil.copy(os.path.join(built, "netlist", name + ".cdl"), os.path.join(folder, "netlist"))
    with open(os.path.join(folder, "cells.txt"), "w") as handle:
        handle.write(name + "\n")
    return os.path.join(folder, "gds", name + ".gds")


def edit(path, change):
    layout = db.Layout()
    layout.technology_name = pdk.TECHNOLOGY
    layout.read(path)
    change(layout, layout.top_cell())
    layout.write(path)


def instances_left_to_right(cell):
    return sorted(cell.each_inst(), key=lambda instance: instance.dcplx_trans.disp.x)


def run(folder):
    result = subprocess.run([sys.executable, "-m", "thali.invariants", "--build", folder,
                             "--run-dir", os.path.join(folder, "lvs")],
                            cwd=REPO, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=REPO))
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def failed(result, figures, words):
    assert result.returncode != 0
    assert figures == {}
    assert words in result.stderr


def device(name, x, y=0.0, nets=None, dummy=False, width=4900, kind="npn13G2", roles=None):
    nets = nets or {"C": "C" + name[0], "B": "B" + name[0], "E": "E", "S": "VSS"}
    roles = roles or {terminal: "port" for terminal in nets}
    left = round(x) - width // 2
    return Placed(name, kind, nets, db.Box(left, round(y), left + width, round(y) + 5310), (x, y), "a", dummy, roles)


def pair(offset):
    """ABBA in one row with the right-hand A moved by twice offset, so the centroids lie offset nm apart."""
    return [device("A1", 0), device("B1", 6700), device("B2", 13400), device("A2", 20100 + 2 * offset)]


# the built arrays

def test_built_arrays_meet_every_row(built):
    result, figures = run(built)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    printed = [line.split(" = ")[0] for line in lines if not line.startswith("#")]
    assert printed == FIGURES
    for name in FIGURES:
        index = next(i for i, line in enumerate(lines) if line.startswith(name + " = "))
        assert lines[index + 1].startswith("# ")
    assert figures == {name: 0 for name in FIGURES}
    assert "hbt_pair_2: sides BA,CA and BB,CB, 2 devices each" in result.stdout
    assert "hbt_pair_4: sides BA,CA and BB,CB, 4 devices each" in result.stdout
    assert "hbt_split_pair_2: sides BA,CA,EA and BB,CB,EB, 2 devices each" in result.stdout
    assert "tia_feedback: sides INN,OUTN and INP,OUTP, 4 devices each, 0.0 nm apart" in result.stdout
    assert "tia_loop_common: sides loop_gn and loop_gp, 8 devices each, 0.0 nm apart" in result.stdout
    assert "tia_mirror: sides e2a and e2b, 12 devices each, 0.0 nm apart" in result.stdout
    assert "tia_correction: sides DA,GA,loop_sp and DB,GB,loop_sn, 2 devices each, 0.0 nm apart" in result.stdout
    # each array on its own, where the core places it, and where the block places the core and
    # the rest; a turned array's rows are read in its own frame
    core = [instance.cell for instance in tia.TIA_CORE.instances]
    placed = build.arrays() + core + core + [instance.cell for instance in tia.TIA.instances if instance.name != "core"]
    rows = sum(len(array.pattern.rows) for array in placed)
    assert f"row ends: {2 * rows}, arrays: {len(placed)};" in result.stdout
    ringed = [array for array in placed if array.rings]
    assert f"(npn13G2, rppd, sg13_lv_nmos), arrays: {len(ringed)};" in result.stdout
    assert "lvs_mismatches = 0" in result.stdout
    assert result.stdout.count(" in the .cdl, ") == len(build.arrays()) + 2
    assert f"tia_core: 126 devices extracted, 126 in the .cdl, 0 device, {len(tia.TIA_CORE.instances)} subcircuit" in result.stdout
    assert f" in the .cdl, 0 device, {len(tia.TIA.instances)} subcircuit and" in result.stdout
    assert "tia/tia_loop_filter at r270" in result.stdout
    assert "tia_core/hbt_pair_2 at r0" in result.stdout
    assert "tia_core/tia_feedback at r180 *1 38170,34150: sides INN,OUTN and INP,OUTP, 4 devices each" in result.stdout


def test_signoff_lists_every_built_array():
    with open(os.path.join(REPO, "signoff", "tia.toml"), "rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    assert cells == [array.name for array in build.arrays()]


# centroid

def spec_limit(name):
    """The row's max from the block spec, following its include."""
    path, specs = os.path.join(REPO, "signoff", "tia.toml"), []
    while path:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        specs += table.get("spec", [])
        path = table.get("include") and os.path.join(REPO, table["include"])
    return next(spec["max"] for spec in specs if spec["name"] == name)


def test_centroid_limit_passes_1_nm_and_fails_2_nm():
    limit = spec_limit("centroid")
    one, _ = centroid.figure({"a": pair(1)})
    two, _ = centroid.figure({"a": pair(2)})
    assert (one, two) == (1, 2)
    assert one <= limit < two


def test_centroid_takes_the_largest_in_either_order():
    three, seven = pair(3), pair(7)
    assert centroid.figure({"x": three, "y": seven})[0] == 7
    assert centroid.figure({"x": seven, "y": three})[0] == 7


def test_centroid_without_matched_sides_fails():
    with pytest.raises(InvariantError):
        centroid.figure({"a": pair(0)[:3]})
    with pytest.raises(InvariantError):
        centroid.figure({})


# a ratioed mirror: every side is judged against its diode-connected reference R
MIRROR_PITCH = 6630


def mirror(pattern):
    nets = {"A": "OA", "B": "OB", "R": "GATE"}
    row = []
    for column, label in enumerate(pattern):
        if label == "D":
            row.append(device(f"D{column}", column * MIRROR_PITCH, kind="sg13_lv_nmos", dummy=True,
                              nets={"D": None, "G": "VSS", "S": "VSS", "B": "VSS"}))
        else:
            row.append(device(f"{label}{column}", column * MIRROR_PITCH, kind="sg13_lv_nmos",
                              nets={"D": nets[label], "G": "GATE", "S": "VSS", "B": "VSS"}))
    return row


def test_one_mirror_alone_is_judged_against_its_reference():
    assert library.find("nmos_mirror_4").pattern.rows == ("DBABRBABD",)
    value, lines = centroid.figure({"m": mirror("DBABRBABD")})
    assert value == 0
    assert any("from the centroid of the reference" in line for line in lines)


# the review's draw of seed 20261221: two units of nmos_mirror_4 with their wiring columns
# exchanged; side A then sits at columns 1 and 6 against R at 4, half a pitch off by hand
def test_exchanged_mirror_columns_move_a_side_off_its_reference():
    value, _ = centroid.figure({"m": mirror("DABBRBABD")})
    assert value == pytest.approx(MIRROR_PITCH / 2)
    assert value > spec_limit("centroid")


def test_two_diode_connected_sides_fail():
    row = mirror("DBABRBABD")
    row[1] = row[1]._replace(nets={"D": "OB", "G": "OB", "S": "VSS", "B": "VSS"})
    row[3] = row[3]._replace(nets={"D": "OB", "G": "OB", "S": "VSS", "B": "VSS"})
    row[5] = row[5]._replace(nets={"D": "OB", "G": "OB", "S": "VSS", "B": "VSS"})
    row[7] = row[7]._replace(nets={"D": "OB", "G": "OB", "S": "VSS", "B": "VSS"})
    with pytest.raises(InvariantError, match="each diode-connected"):
        centroid.figure({"m": row})


def test_moved_device_gives_the_hand_calculated_offset(built, tmp_path):
    # DABBAD: the second device from the left is on side A, whose other device is fourth;
    # moving it 100 nm right moves side A's centroid by 100 / 2 = 50 nm, side B stays
    path = variant(built, str(tmp_path))

    def move(layout, top):
        instance = instances_left_to_right(top)[1]
        instance.transform(db.DTrans(db.DVector(0.1, 0)))

    edit(path, move)
    result, figures = run(str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["centroid_offset_nm"] == pytest.approx(50, abs=0.01)


def segment(name, x, ends, roles=("port", "port")):
    nets = {"rppd_1": ends[0], "rppd_2": ends[1], "rppd_sub": "VSS"}
    roles = {"rppd_1": roles[0], "rppd_2": roles[1], "rppd_sub": "port"}
    return device(name, x, nets=nets, width=2000, kind="rppd", roles=roles)


def test_series_sides_follow_the_inner_nets():
    # ABBA: A runs P, a, Q and B runs R, b, S; the heads of both sides' outer segments are ports
    row = [segment("A1", 0, ("P", "a"), ("port", "inner")), segment("B1", 2400, ("R", "b"), ("port", "inner")),
           segment("B2", 4800, ("b", "S"), ("inner", "port")), segment("A2", 7200, ("a", "Q"), ("inner", "port"))]
    groups = centroid.sides(row)
    assert groups == {"P,Q": [(0, 0.0), (7200, 0.0)], "R,S": [(2400, 0.0), (4800, 0.0)]}
    assert centroid.figure({"a": row})[0] == 0


# in a block, a string's end may be an unlabelled net that goes on to another device
def test_inner_net_of_one_head_ends_a_side():
    row = [segment("A1", 0, ("P", "a"), ("port", "inner")), segment("B1", 2400, ("R", "z"), ("port", "inner")),
           segment("B2", 4800, ("z", "S"), ("inner", "port")), segment("A2", 7200, ("a", "q"), ("inner", "inner"))]
    assert centroid.sides(row) == {"P,q": [(0, 0.0), (7200, 0.0)], "R,S": [(2400, 0.0), (4800, 0.0)]}


def test_series_net_of_three_heads_fails():
    row = [segment("A1", 0, ("P", "a"), ("port", "inner")), segment("A2", 2400, ("a", "Q"), ("inner", "port")),
           segment("A3", 4800, ("a", "R"), ("inner", "port"))]
    with pytest.raises(InvariantError, match="joins 3 segment ends"):
        centroid.sides(row)


def test_broken_rppd_order_gives_the_hand_calculated_offset(tmp_path):
    # DAABBD: side A at columns 1 and 2, side B at 3 and 4, so the centroids lie two column
    # pitches apart; the pitch is the rppd PCell's width of 2.4 um at w = 2 um
    unit = Device("rppd", {"w": 2e-6, "l": 3.2e-6, "b": 0})
    pair = library.rppd_pair("broken_pair", 2, unit, ("P", "Q"), ("R", "S"))
    broken = dataclasses.replace(pair, pattern=Pattern(("DAABBD",)))
    for sub in ("gds", "netlist"):
        os.makedirs(tmp_path / sub)
    layout = db.Layout()
    layout.dbu = pdk.DBU
    layout.technology_name = pdk.TECHNOLOGY
    tiler.tile(layout, broken)
    layout.write(str(tmp_path / "gds" / "broken_pair.gds"))
    netlist.write(broken, str(tmp_path / "netlist" / "broken_pair.cdl"), "klayout")
    (tmp_path / "cells.txt").write_text("broken_pair\n")
    result, figures = run(str(tmp_path))
    assert result.returncode == 0, result.stderr
    pitch = tiler.device_cell(layout, unit).dbbox().width()
    assert pitch == pytest.approx(2.4)
    assert figures["centroid_offset_nm"] == pytest.approx(2 * pitch * 1000, abs=0.01)
    assert figures["lvs_mismatches"] == 0


def test_merged_series_segments_fail(built, tmp_path, monkeypatch):
    # without --no_simplify the deck joins each side's four segments into one device, so
    # four devices stand for ten PCells
    variant(built, str(tmp_path), "tia_feedback")
    monkeypatch.setattr(lvs, "OPTIONS", [option for option in lvs.OPTIONS if option != "--no_simplify"])
    with pytest.raises(InvariantError, match="4 devices recognised, 10 marker shapes"):
        bench.inspect(str(tmp_path), ["tia_feedback"], str(tmp_path / "lvs"))


# dummies at the row ends

def test_rows_and_bare_ends():
    row = [device("D1", 0, dummy=True), device("A1", 6700), device("B1", 13400), device("D2", 20100, dummy=True)]
    assert edges.figure({"a": row})[0] == 0
    assert edges.figure({"a": row[:-1]})[0] == 1
    assert edges.figure({"a": row[1:-1]})[0] == 2
    second = [device(item.name + "r", item.position[0], 9000, dummy=item.dummy) for item in row]
    assert [len(found) for found in edges.rows(row + second)] == [4, 4]


# the same row placed a quarter turn round runs along y, with its boxes turned too
def quarter(item):
    frame = db.Box(item.frame.bottom, item.frame.left, item.frame.top, item.frame.right)
    return item._replace(frame=frame, position=(item.position[1], item.position[0]), turned=True)


def test_turned_row_is_read_along_y():
    row = [device("D1", 0, dummy=True), device("A1", 6700), device("B1", 13400), device("D2", 20100, dummy=True)]
    turned = [quarter(item) for item in row]
    assert [len(found) for found in edges.rows(turned)] == [4]
    assert edges.figure({"a": turned})[0] == 0
    assert edges.figure({"a": turned[:-1]})[0] == 1
    assert edges.figure({"a": turned[::-1][1:]})[0] == 1
    # read as if it were not turned, each device would be a row of its own
    unturned = [item._replace(turned=False) for item in turned]
    assert [len(found) for found in edges.rows(unturned)] == [1, 1, 1, 1]


def test_row_end_without_dummy_is_counted(built, tmp_path):
    path = variant(built, str(tmp_path))
    edit(path, lambda layout, top: instances_left_to_right(top)[-1].delete())
    result, figures = run(str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["edges_without_dummy"] == 1
    assert figures["lvs_mismatches"] == 1



# the two draws of the review that the edge check missed before it judged the pitch
@pytest.mark.parametrize("moved", [0.1, 0.5])
def test_end_dummy_off_pitch_is_counted(built, tmp_path, moved):
    path = variant(built, str(tmp_path), "hbt_pair_4")
    edit(path, lambda layout, top: instances_left_to_right(top)[-1].transform(db.DTrans(moved, 0)))
    result, figures = run(str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["edges_without_dummy"] == 1
    assert "a step that no two neighbours in the row keep" in result.stdout


# the review's draw that moved an end dummy across its row: the upper row's right end dummy of
# hbt_pair_4, 0.5 um in y
def test_end_dummy_off_its_row_is_counted(built, tmp_path):
    path = variant(built, str(tmp_path), "hbt_pair_4")

    def move(layout, top):
        upper_right = max(top.each_inst(), key=lambda instance: (instance.dcplx_trans.disp.x,
                                                                  instance.dcplx_trans.disp.y))
        upper_right.transform(db.DTrans(0, 0.5))

    edit(path, move)
    result, figures = run(str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["edges_without_dummy"] == 1
    assert "a dummy +0.500 um across the row from its non-dummy neighbour" in result.stdout


@pytest.mark.parametrize("moved, counted", [(0.5, 0), (1.5, 1), (-1.5, 1)])
def test_end_dummy_across_the_row_against_the_tolerance(moved, counted):
    row = [device("D1", 0, dummy=True), device("A1", 6700), device("B1", 13400), device("D2", 20100, dummy=True)]
    row[-1] = row[-1]._replace(position=(20100, moved))
    assert edges.figure({"a": row})[0] == counted


@pytest.mark.parametrize("moved, counted", [(0.5, 0), (1.5, 1), (-1.5, 1)])
@pytest.mark.parametrize("end", ["left", "right"])
def test_end_dummy_step_against_the_tolerance(end, moved, counted):
    pitch = 6700
    row = [device("D1", 0, dummy=True), device("A1", pitch), device("B1", 2 * pitch), device("B2", 3 * pitch),
           device("A2", 4 * pitch), device("D2", 5 * pitch, dummy=True)]
    index, sign = (0, -1) if end == "left" else (-1, 1)
    row[index] = row[index]._replace(position=(row[index].position[0] + sign * moved, 0.0))
    assert edges.PITCH_TOLERANCE == 1.0
    assert edges.figure({"a": row})[0] == counted


def test_border_dummy_missing_from_a_cmim_array_is_counted(built, tmp_path):
    # a ringed pair beside it, so that the rings figure has a device to judge
    variant(built, str(tmp_path))
    path = variant(built, str(tmp_path), "tia_compensation")
    (tmp_path / "cells.txt").write_text(f"{PAIR}\ntia_compensation\n")

    def remove(layout, top):
        highest = max(instance.dcplx_trans.disp.y for instance in top.each_inst())
        border = [instance for instance in instances_left_to_right(top)
                  if abs(instance.dcplx_trans.disp.y - highest) < 1e-6]
        border[len(border) // 2].delete()

    edit(path, remove)
    result, figures = run(str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["edges_without_dummy"] == 1
    assert "in a border row of 5 dummies, where the longest row holds 6 devices" in result.stdout


def test_border_rows_shorter_than_the_longest_are_counted():
    full = [device(f"D{index}", index * 6700, dummy=True) for index in range(6)]
    middle = [device("D6", 0, 9000, dummy=True), device("A1", 6700, 9000), device("D7", 13400, 9000, dummy=True)]
    assert edges.figure({"a": full + middle})[0] == 0
    assert edges.figure({"a": full[:4] + middle})[0] == 0
    assert edges.figure({"a": full[:2] + middle})[0] == 1
    # one dummy short of a border row of four
    rows = full[:4] + [device(f"E{index}", index * 6700, 9000, dummy=True) for index in range(3)]
    assert edges.figure({"a": rows})[0] == 1


def test_rows_of_dummies_alone_are_not_judged_for_pitch():
    row = [device("D1", 0, dummy=True), device("D2", 6700, dummy=True), device("D3", 20000, dummy=True)]
    assert edges.figure({"a": row})[0] == 0


# rings

def remove_nbl_band(layout, top):
    for name in ("nBuLay", "NWell"):
        top.shapes(layout.layer(*pdk.LAYERS[name])).clear()


def remove_outer_substrate_band(layout, top):
    wells = db.Region(top.shapes(layout.layer(*pdk.LAYERS["nBuLay"]))).bbox()
    for name in ("Activ", "pSD"):
        shapes = top.shapes(layout.layer(*pdk.LAYERS[name]))
        for shape in [shape for shape in shapes.each() if not wells.contains(shape.bbox().center())]:
            shapes.erase(shape)


@pytest.mark.parametrize("remove, words", [
    (remove_nbl_band, "has no closed nbl band on VCC around it"),
    (remove_outer_substrate_band, "has no closed substrate band on VSS around it"),
])
def test_pair_without_one_ring_counts_every_device(built, tmp_path, remove, words):
    edit(variant(built, str(tmp_path)), remove)
    result, figures = run(str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["rings_missing"] == 6
    assert words in result.stdout


# inductors

def test_placed_inductor2_is_counted(built, tmp_path):
    path = variant(built, str(tmp_path))
    pdk.load_pcells()
    shapes = []

    def plant(layout, top):
        inductor = layout.create_cell("inductor2", pdk.PCELL_LIBRARY, {})
        for name in ("IND", "IND.pin", "IND.text"):
            shapes.append(inductor.shapes(layout.layer(*pdk.LAYERS[name])).size())
        top.insert(db.DCellInstArray(inductor.cell_index(), db.DTrans(db.DVector(150, 0))))

    edit(path, plant)
    result, figures = run(str(tmp_path))
    assert result.returncode == 0, result.stderr

    # one extracted inductor, the PCell's own marker, pin and text shapes, one placement
    assert sum(shapes) > 0
    assert figures["inductors"] == 1 + sum(shapes) + 1
    assert "1 inductor devices" in result.stdout


# lvs

def test_dropped_netlist_device_is_a_mismatch(built, tmp_path):
    variant(built, str(tmp_path))
    netlist = os.path.join(str(tmp_path), "netlist", PAIR + ".cdl")
    with open(netlist) as handle:
        cards = [line for line in handle if not line.startswith("Q3 ")]
    with open(netlist, "w") as handle:
        handle.writelines(cards)
    result, figures = run(str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["lvs_mismatches"] == 1
    assert "# hbt_pair_2: circuit hbt_pair_2/HBT_PAIR_2: NoMatch" in result.stdout

    # standing alone and judging, the command fails on it
    judged = subprocess.run([sys.executable, "-m", "thali.invariants", "--build", str(tmp_path), "--run-dir",
                             os.path.join(str(tmp_path), "lvs"), "--judge"], cwd=REPO, capture_output=True,
                            text=True, env=dict(os.environ, PYTHONPATH=REPO))
    assert judged.returncode == 1
    assert "lvs_mismatches = 1, over its limit of 0" in judged.stderr


def test_judge_with_garbled_limits_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "centroid"\nfigure = "invariants.centroid_offset_nm"\nmax = 1\n')
    result = subprocess.run([sys.executable, "-m", "thali.invariants", "--build", str(tmp_path), "--judge",
                             "--limits", str(limits)], cwd=REPO, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=REPO))
    assert result.returncode == 2
    assert "no row with a max for" in result.stderr


def test_garbled_resistor_card_fails():
    with pytest.raises(InvariantError, match="unreadable netlist"):
        lvs.schematic(os.path.join(CASES, "garbled_rppd.cdl"), "tia_feedback")


def test_garbled_lvsdb_fails():
    with pytest.raises(InvariantError, match="unreadable lvsdb"):
        lvs.read(os.path.join(CASES, "garbled.lvsdb"), PAIR)


def test_failed_tool_run_fails(built, tmp_path):
    variant(built, str(tmp_path))
    env = dict(os.environ, PYTHONPATH=REPO, PYTHON_EXE="false")
    result = subprocess.run([sys.executable, "-m", "thali.invariants", "--build", str(tmp_path),
                             "--run-dir", str(tmp_path / "lvs")], cwd=REPO, capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "run_lvs.py exited" in result.stderr
    assert " = " not in result.stdout


def test_hung_tool_run_fails(built, tmp_path, monkeypatch):
    gds = variant(built, str(tmp_path))
    sleeper = tmp_path / "sleeper"
    sleeper.write_text("#!/bin/sh\nsleep 30\n")
    sleeper.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(sleeper))
    monkeypatch.setattr(lvs, "HANG_GUARD", 1)
    with pytest.raises(InvariantError, match="still running"):
        lvs.run(gds, os.path.join(str(tmp_path), "netlist", PAIR + ".cdl"), PAIR, str(tmp_path / "lvs"))


# inputs that must fail

@pytest.mark.parametrize("broken, words", [
    ("missing gds", "no such file"),
    ("garbled gds", "unreadable GDS"),
    ("missing cdl", "no such file"),
    ("garbled cdl", "unreadable netlist"),
])
def test_missing_or_garbled_input_fails(built, tmp_path, broken, words):
    gds = variant(built, str(tmp_path))
    cdl = os.path.join(str(tmp_path), "netlist", PAIR + ".cdl")
    target = gds if "gds" in broken else cdl
    os.remove(target)
    if broken.startswith("garbled"):
        shutil.copy(os.path.join(CASES, "garbled." + target.rsplit(".", 1)[1]), target)
    failed(*run(str(tmp_path)), words)


def test_empty_cell_list_fails(built, tmp_path):
    variant(built, str(tmp_path))
    (tmp_path / "cells.txt").write_text("\n")
    failed(*run(str(tmp_path)), "lists no cell")


def test_cell_without_devices_fails(built, tmp_path):
    path = variant(built, str(tmp_path))

    def strip(layout, top):
        for instance in list(top.each_inst()):
            instance.delete()

    edit(path, strip)
    failed(*run(str(tmp_path)), "holds a kit device PCell")


# hierarchy

def test_renamed_top_cell_fails(built, tmp_path):
    path = variant(built, str(tmp_path))
    edit(path, lambda layout, top: setattr(top, "name", "pair_renamed"))
    failed(*run(str(tmp_path)), "no cell hbt_pair_2")


def test_renamed_array_cell_placed_mirrored_is_inspected_fully(built, tmp_path):
    path = variant(built, str(tmp_path))

    # the wrapper labels the pair's ports at its own level, as a block does, because only the top
    # cell's labels name nets
    def wrap(layout, top):
        top.name = "pair_core"
        wrapper = layout.create_cell(PAIR)
        trans = db.DTrans(db.DTrans.M90, db.DVector(10, 20))
        wrapper.insert(db.DCellInstArray(top.cell_index(), trans))
        for name in ("Metal1.text", "Metal2.text", "Metal3.text"):
            index = layout.layer(*pdk.LAYERS[name])
            wrapper.shapes(index).insert(top.shapes(index), trans.to_itype(layout.dbu))

    edit(path, wrap)
    result, figures = run(str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures == {name: 0 for name in FIGURES}
    assert "hbt_pair_2/pair_core at m90 *1 10000,20000: sides BA,CA and BB,CB, 2 devices each" in result.stdout
    assert "devices: 6 (npn13G2), arrays: 1" in result.stdout


def test_flattened_array_is_inspected_fully(built, tmp_path):
    path = variant(built, str(tmp_path))
    edit(path, lambda layout, top: top.flatten(True))
    result, figures = run(str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures == {name: 0 for name in FIGURES}
    assert "hbt_pair_2: sides BA,CA and BB,CB, 2 devices each" in result.stdout
    assert "hbt_pair_2: row lengths 6, dummies: 2" in result.stdout


# device classes and layers

def test_unknown_device_class_fails():
    nets = {"C": "C", "B": "B", "E": "E", "S": "VSS"}
    roles = dict.fromkeys(nets, "port")
    with pytest.raises(InvariantError, match="do not know"):
        place([Extracted("$1", "nokit_npn", nets, (0, 0), roles)], {}, None)
    with pytest.raises(InvariantError, match="gives its trans"):
        place([Extracted("$1", "rppd", {"rppd_1": "A", "rppd_2": "B"}, (0, 0), roles)], {"rppd": {}}, None)


@pytest.mark.parametrize("kind, nets, roles, dummy", [
    ("sg13_lv_nmos", {"D": "X", "G": "VSS", "S": "VSS", "B": "VSS"}, {}, True),
    ("sg13_lv_nmos", {"D": "X", "G": "bias", "S": "VSS", "B": "VSS"}, {}, False),
    ("rppd", {"rppd_1": "VSS", "rppd_2": "$3"}, {"rppd_2": "open"}, True),
    ("rppd", {"rppd_1": "$3", "rppd_2": "VSS"}, {"rppd_1": "open"}, True),
    ("rppd", {"rppd_1": "A", "rppd_2": "$3"}, {"rppd_2": "inner"}, False),
    ("cap_cmim", {"mim_top": "VSS", "mim_btm": "VSS"}, {}, True),
    ("cap_cmim", {"mim_top": "P", "mim_btm": "VSS"}, {}, False),
])
def test_dummy_rules(kind, nets, roles, dummy):
    assert is_dummy(kind, nets, {terminal for terminal, role in roles.items() if role == "open"}) == dummy


def test_missing_emitter_window_fails():
    layout = db.Layout()
    cell = layout.create_cell("lone")
    frame = db.Box(0, 0, 4900, 5310)
    cell.shapes(layout.layer(*pdk.LAYERS["TRANS"])).insert(frame)
    cell.shapes(layout.layer(*pdk.LAYERS["EmWind"])).insert(db.Box(6000, 0, 6070, 900))
    with pytest.raises(InvariantError, match="no EmWind 33/0 inside"):
        body_position("npn13G2", frame, Geometry(cell))
    cell.shapes(layout.layer(*pdk.LAYERS["EmWind"])).insert(db.Box(2415, 1980, 2485, 2880))
    assert body_position("npn13G2", frame, Geometry(cell)) == (2450, 2430)


def test_layer_numbers_agree_with_the_kit():
    assert layers.check().endswith("sg13g2.lyp")
    with pytest.raises(InvariantError, match="EmWind is \\(33, 0\\) here and \\(34, 0\\) in the kit"):
        layers.check(os.path.join(CASES, "nokit.lyp"))


def test_cell_named_as_the_merged_top_fails(built, tmp_path):
    gds = variant(built, str(tmp_path))
    with pytest.raises(InvariantError, match="name of the merged top cell"):
        lvs.merge([(lvs.TOP, gds, os.path.join(str(tmp_path), "netlist", PAIR + ".cdl"), [])], str(tmp_path / "lvs"))


# the core with its OUTP strap left out, as the fault patch draws it: the block's own kit LVS
# run must fail
def test_block_with_an_open_output_strap_is_a_mismatch(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(REPO, copy, ignore=shutil.ignore_patterns("build", ".git", "*.pyc", "__pycache__"))
    patch = os.path.join(REPO, "tests", "faults", "open_output_strap.patch")
    subprocess.run(["patch", "-p1", "-s", "-i", patch], cwd=copy, check=True)
    env = dict(os.environ, PYTHONPATH=str(copy))
    subprocess.run([sys.executable, "-m", "thali.build", "--out", "build"], cwd=copy, env=env, check=True,
                   capture_output=True)
    build_dir = copy / "build"
    with open(build_dir / "cells.txt") as handle:
        names = [line.strip() for line in handle if line.strip()]
    # the core and the one array that its LVS run needs beside it
    with open(build_dir / "cells.txt", "w") as handle:
        handle.write("hbt_pair_2\ntia_core\n")
    assert "tia_core" in names
    result, figures = run(str(build_dir))
    assert result.returncode == 0, result.stderr
    assert figures["lvs_mismatches"] == 1
    assert "# tia_core: " in result.stdout and "OUTP" in result.stdout


# the core with the vias of its tie to the input pair's NBL ring taken out: the kit's deck
# extracts no net for that ring, so the ring rule must see it off VCC
def test_block_with_an_untied_nbl_ring_misses_rings(built, tmp_path):
    variant(built, str(tmp_path), "tia_core")
    variant(built, str(tmp_path), PAIR)
    with open(tmp_path / "cells.txt", "w") as handle:
        handle.write(f"{PAIR}\ntia_core\n")

    def untie(layout, cell):
        pair = next(instance for instance in cell.each_inst() if instance.cell.name == PAIR)
        ring = next(area for port, _, area in assemble.pins(pair.cell) if port == "VCC")
        band = db.Region(ring.transformed(pair.dcplx_trans).to_itype(layout.dbu))
        vias = cell.shapes(layout.layer(*pdk.LAYERS["Via1"]))
        for shape in [shape for shape in vias.each() if not band.interacting(db.Region(shape.polygon)).is_empty()]:
            vias.erase(shape)

    edit(os.path.join(str(tmp_path), "gds", "tia_core.gds"), untie)
    result, figures = run(str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["rings_missing"] == 6
    assert figures["lvs_mismatches"] == 0
