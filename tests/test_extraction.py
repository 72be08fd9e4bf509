import subprocess
import sys

import klayout.db as db
import pytest
from own import cards, layout_with, net_of, resistance
from spice import ROOT, figure, ngspice

from thali import extraction, pdk
from thali.extraction import Device, ExtractionError, Located

CASE = ROOT / "tests" / "cases" / "magic_cell.spice"
OWN = ROOT / "build" / "own" / "tia_core.spice"
MAGIC = ROOT / "build" / "extracted" / "tia_core.spice"
WIDE_LINK = 'Track("e2a_link", "e2a", "Metal3", "h", E2A_STRAP, 3.0)'


def box(left, bottom, right, top):
    return db.Region(db.DBox(left, bottom, right, top).to_itype(pdk.DBU))


def coefficient(elements, first, second):
    hot = resistance(elements, first, second, extraction.HOT)
    return (hot / resistance(elements, first, second) - 1) / extraction.HOT


# via cuts

LOWER_LENGTH, LOWER_WIDTH = 10.0, 2.0
UPPER_LENGTH, UPPER_WIDTH = 8.0, 1.6
PORTS = (("vertex", 0), ("vertex", 1))


def two_metals(cuts):
    """Metal1 from x 0 and Metal2 on to the far end, joined by a column of Via1 cuts at x LOWER_LENGTH,
    with a port at each end."""
    side, space = pdk.RULES["V1.a"], pdk.RULES["V1.b"]
    column = cuts * side + (cuts - 1) * space
    vias = db.Region()
    for cut in range(cuts):
        bottom = -column / 2 + cut * (side + space)
        vias += box(LOWER_LENGTH - side / 2, bottom, LOWER_LENGTH + side / 2, bottom + side)
    geometry = {
        "Metal1": box(0, -LOWER_WIDTH / 2, LOWER_LENGTH + 0.5, LOWER_WIDTH / 2),
        "Metal2": box(LOWER_LENGTH - 0.5, -UPPER_WIDTH / 2, LOWER_LENGTH + UPPER_LENGTH, UPPER_WIDTH / 2),
        "Via1": vias,
    }
    ends = [("Metal1", db.DPoint(0, 0)), ("Metal2", db.DPoint(LOWER_LENGTH + UPPER_LENGTH, 0))]
    vertex = [(metal, point.to_itype(pdk.DBU)) for metal, point in ends]
    elements, ports, _ = extraction.network(geometry, vertex, [], pdk.DBU)
    assert set(PORTS) <= ports, f"ports reached: {ports}"
    return elements


def metal_ohms():
    return (extraction.METALS["Metal1"][0] * LOWER_LENGTH / LOWER_WIDTH
            + extraction.METALS["Metal2"][0] * UPPER_LENGTH / UPPER_WIDTH)


@pytest.mark.parametrize("cuts", [1, 2, 4])
def test_via_cuts_in_parallel(cuts):
    assert resistance(two_metals(cuts), *PORTS) == pytest.approx(metal_ohms() + 9.0 / cuts, rel=0.02)


def test_metal_alone_keeps_its_coefficient():
    geometry = {"Metal1": box(0, -LOWER_WIDTH / 2, LOWER_LENGTH, LOWER_WIDTH / 2)}
    vertex = [("Metal1", db.Point(0, 0)), ("Metal1", db.DPoint(LOWER_LENGTH, 0).to_itype(pdk.DBU))]
    elements, _, _ = extraction.network(geometry, vertex, [], pdk.DBU)
    sheet, tc = extraction.METALS["Metal1"]
    assert resistance(elements, *PORTS) == pytest.approx(sheet * LOWER_LENGTH / LOWER_WIDTH, rel=0.02)
    assert coefficient(elements, *PORTS) == pytest.approx(tc, rel=1e-3)


def test_via_dominated_path_coefficient():
    elements = two_metals(1)
    lower = extraction.METALS["Metal1"][0] * LOWER_LENGTH / LOWER_WIDTH
    upper = extraction.METALS["Metal2"][0] * UPPER_LENGTH / UPPER_WIDTH
    hand = (lower * extraction.METALS["Metal1"][1] + upper * extraction.METALS["Metal2"][1]) / (lower + upper + 9.0)
    found = coefficient(elements, *PORTS)
    assert 0 < found < extraction.METALS["Metal1"][1]
    assert found == pytest.approx(hand, rel=0.02)


# Magic's netlist

def test_read_magic_cell():
    header, subckt, devices, others = extraction.read_magic(str(CASE))
    assert header == ["* cell, extracted by Magic"]
    assert subckt == [".subckt", "cell", "IN", "OUT", "VCC", "VSS"]
    assert [device.kind for device in devices] == ["npn13g2", "rppd", "cap_cmim", "sg13_lv_nmos"]
    assert devices[1] == Device("X1", "rppd", ("net_1", "OUT", "VSS"), ["rppd", "l=3.2u", "w=2u", "b=0"])
    assert others == ["Cw0 IN VSS 1.2e-15", "Cw1 OUT net_1 3.4e-16", "Rfloat0 net_1 0 1e15"]


def test_read_magic_missing_file(tmp_path):
    with pytest.raises(ExtractionError, match="no such file"):
        extraction.read_magic(str(tmp_path / "absent.spice"))


GOOD = [".subckt cell A B VSS", "X0 A B VSS rppd l=1u w=1u b=0", ".ends cell"]
GARBLED = {
    "unknown_model": [GOOD[0], "X0 A B VSS rppd_x l=1u w=1u", GOOD[2]],
    "card_before_subckt": ["Cw0 A B 1e-15"] + GOOD,
    "card_after_ends": GOOD + ["X1 A B VSS rppd l=1u w=1u b=0"],
    "no_ends": GOOD[:2],
    "terminal_count": [GOOD[0], "X0 A B VSS VSS rppd l=1u w=1u b=0", GOOD[2]],
    "second_subckt": GOOD[:2] + GOOD,
    "capacitor_with_a_model": GOOD[:2] + ["Cw0 A B 1e-15 cmim"] + GOOD[2:],
    "no_device": [GOOD[0], "Cw0 A B 1e-15", GOOD[2]],
    "empty": [],
}


@pytest.mark.parametrize("name", GARBLED)
def test_read_magic_garbled(tmp_path, name):
    path = tmp_path / "garbled.spice"
    path.write_text("\n".join(["* cell, extracted by Magic"] + GARBLED[name]) + "\n")
    with pytest.raises(ExtractionError):
        extraction.read_magic(str(path))


def test_read_magic_binary(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(b"\xff\xfe\x00\x01.subckt cell\n")
    with pytest.raises(ExtractionError):
        extraction.read_magic(str(path))


@pytest.mark.parametrize("name", ["absent.lvsdb", "garbled.lvsdb"])
def test_kit_devices_unreadable_report(name):
    with pytest.raises(ExtractionError):
        extraction.kit_devices(str(ROOT / "tests" / "cases" / name), "hbt_pair_2")


@pytest.mark.parametrize("name", ["absent.gds", "garbled.gds"])
def test_flat_metal_unreadable_layout(name):
    with pytest.raises(ExtractionError):
        extraction.flat_metal(str(ROOT / "tests" / "cases" / name), "tia_core")


# terminal landings

def test_landing_out_of_reach():
    metal = box(0, 0, 4, 0.5)
    reach = extraction.REACH[-1]
    assert extraction.landing(metal, box(0, 0.5 + reach + 0.05, 1, 3)) == []
    assert extraction.landing(metal, box(0, 0.5 + reach - 0.05, 1, 3))


def write_cell(folder):
    """One npn13G2 whose C, B and E land on labelled Metal1 bars, 2 um apart."""
    layout = db.Layout()
    layout.dbu = pdk.DBU
    cell = layout.create_cell("cell")
    metal, text = layout.layer(*pdk.LAYERS["Metal1"]), layout.layer(*pdk.LAYERS["Metal1.text"])
    for row, net in enumerate("CBE"):
        cell.shapes(metal).insert(db.DBox(0, 2 * row, 4, 2 * row + 0.5))
        cell.shapes(text).insert(db.DText(net, 0.2, 2 * row + 0.25))
    gds = folder / "cell.gds"
    layout.write(str(gds))
    netlist = folder / "cell.spice"
    netlist.write_text("* cell, extracted by Magic\n.subckt cell C B E\nX0 C B E net_9 npn13g2 nx=1\n.ends cell\n")
    return str(gds), str(netlist)


def kit_npn(base):
    nets = {name: (frozenset({name}), name) for name in "CBE"}
    nets["S"] = (frozenset(), "$9")
    regions = {"C": box(3, 0, 3.5, 0.5), "B": base, "E": box(3, 4, 3.5, 4.5), "S": box(0, 0, 4, 4.5)}
    return [Located("npn13g2", nets, regions)]


def test_extract_tiny_cell(tmp_path, monkeypatch):
    gds, netlist = write_cell(tmp_path)
    monkeypatch.setattr(extraction, "kit_devices", lambda report, cell: kit_npn(box(3, 2, 3.5, 2.5)))
    text, parts = extraction.extract("cell", gds, netlist, "unused")
    assert "X0 C__1 B__1 E__1 net_9 npn13g2 nx=1" in text
    assert sum(line.startswith("Rw") for line in text.splitlines()) == 3
    assert [(card, net, part.layer, part.width) for card, net, part in parts] == [
        ("Rw0", "B", "Metal1", 0.5), ("Rw1", "C", "Metal1", 0.5), ("Rw2", "E", "Metal1", 0.5)]


def test_extract_terminal_off_its_net(tmp_path, monkeypatch):
    gds, netlist = write_cell(tmp_path)
    monkeypatch.setattr(extraction, "kit_devices", lambda report, cell: kit_npn(box(3, 20, 3.5, 20.5)))
    with pytest.raises(ExtractionError, match="X0 B on B: no Metal1 of B"):
        extraction.extract("cell", gds, netlist, "unused")


# a string of two rppd segments from A to B, whose join is a Metal1 bar with no label

def write_string(folder, gap=0.0):
    """Bars A, the join and B, 2 um apart; the join is cut in two pieces gap um apart where gap
    is given."""
    layout = db.Layout()
    layout.dbu = pdk.DBU
    cell = layout.create_cell("cell")
    metal, text = layout.layer(*pdk.LAYERS["Metal1"]), layout.layer(*pdk.LAYERS["Metal1.text"])
    cell.shapes(metal).insert(db.DBox(0, 0, 4, 0.5))
    cell.shapes(text).insert(db.DText("A", 0.2, 0.25))
    if gap:
        cell.shapes(metal).insert(db.DBox(0, 2, 2 - gap / 2, 2.5))
        cell.shapes(metal).insert(db.DBox(2 + gap / 2, 2, 4, 2.5))
    else:
        cell.shapes(metal).insert(db.DBox(0, 2, 4, 2.5))
    cell.shapes(metal).insert(db.DBox(0, 4, 4, 4.5))
    cell.shapes(text).insert(db.DText("B", 0.2, 4.25))
    gds = folder / "cell.gds"
    layout.write(str(gds))
    netlist = folder / "cell.spice"
    netlist.write_text("* cell, extracted by Magic\n.subckt cell A B\nX0 A net_5 VSS rppd l=1u w=1u b=0\n"
                       "X1 net_5 B VSS rppd l=1u w=1u b=0\n.ends cell\n")
    return str(gds), str(netlist)


def kit_string():
    # the second segment is turned round on the kit's side
    first = Located("rppd", {"rppd_1": (frozenset({"A"}), "A"), "rppd_2": (frozenset(), "$5"),
                             "rppd_sub": (frozenset(), "$9")},
                    {"rppd_1": box(0.5, 0, 1, 0.5), "rppd_2": box(0.5, 2, 1, 2.5), "rppd_sub": box(0, 0, 4, 4.5)})
    second = Located("rppd", {"rppd_1": (frozenset({"B"}), "B"), "rppd_2": (frozenset(), "$5"),
                              "rppd_sub": (frozenset(), "$9")},
                     {"rppd_1": box(3, 4, 3.5, 4.5), "rppd_2": box(3, 2, 3.5, 2.5), "rppd_sub": box(0, 0, 4, 4.5)})
    return [first, second]


def test_extract_unlabelled_join(tmp_path, monkeypatch):
    gds, netlist = write_string(tmp_path)
    monkeypatch.setattr(extraction, "kit_devices", lambda report, cell: kit_string())
    text, parts = extraction.extract("cell", gds, netlist, "unused")
    devices, resistors = cards_of(text)
    assert devices["X0"][1:3] == ["A__1", "net_5"]
    assert devices["X1"][1:3] == ["net_5__1", "B__1"]
    join = [resistor for resistor in resistors if net_of(resistor[0]) == "net_5"]
    # 2.5 um of a 0.5 um bar between the two heads' landings
    assert resistance(join, "net_5", "net_5__1") == pytest.approx(0.110 * 2.5 / 0.5, rel=0.05)
    assert {net for _, net, _ in parts} == {"A", "B", "net_5"}


def test_extract_unlabelled_join_in_two_pieces(tmp_path, monkeypatch):
    gds, netlist = write_string(tmp_path, gap=0.5)
    monkeypatch.setattr(extraction, "kit_devices", lambda report, cell: kit_string())
    with pytest.raises(ExtractionError, match="net_5 carries no label and its terminals lie under 0 common"):
        extraction.extract("cell", gds, netlist, "unused")


def cards_of(text):
    devices, resistors = {}, []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            devices[fields[0]] = fields
        elif fields and fields[0].startswith("Rw"):
            resistors.append((fields[1], fields[2], float(fields[3]), float(fields[4][4:])))
    return devices, resistors


# which nets get a network

def nmos(name, drain, gate, source):
    return Device(name, "sg13_lv_nmos", (drain, gate, source, "VSS"), ["sg13_lv_nmos", "w=1u", "l=0.13u"])


def rppd(name, first, second):
    return Device(name, "rppd", (first, second, "VSS"), ["rppd", "l=1u", "w=1u", "b=0"])


def test_networked_nets():
    magic = [
        rppd("X0", "VCC", "net_1"), rppd("X1", "net_1", "out"),
        nmos("X2", "out", "gate", "VSS"),
        # a dummy finger, off because its gate lies on its body
        nmos("X3", "net_2", "VSS", "VSS"), nmos("X4", "VSS", "VSS", "net_2"),
        # one terminal that passes DC and a port
        rppd("X5", "IN", "net_3"), Device("X6", "cap_cmim", ("net_3", "VSS"), ["cap_cmim", "w=1u", "l=1u"]),
    ]
    assert extraction.networked(magic, {"VCC", "VSS", "IN"}) == {"VCC", "net_1", "out", "VSS", "IN"}


# drawn width of an element

def test_width_along_and_across_a_strap():
    strap = box(0, 0, 20, 2) + box(9, 2, 10, 12)
    point = lambda x, y: db.DPoint(x, y).to_itype(pdk.DBU)
    assert extraction.width(strap, point(1, 1), point(8, 1)) * pdk.DBU == pytest.approx(2.0)
    assert extraction.width(strap, point(9.5, 4), point(9.5, 11)) * pdk.DBU == pytest.approx(1.0)
    with pytest.raises(ExtractionError, match="lies off its metal"):
        extraction.width(strap, point(30, 30), point(31, 30))


# merging elements so that each keeps one current

def part(layer, width=0.0, cuts=0):
    return extraction.Part(layer, width, cuts, 0.0, 0.0)


def test_merge_series_of_one_layer_keeps_the_narrowest():
    elements = [("a", "n", 1.0, 1.0, part("Metal1", 2.0)), ("n", "b", 1.0, 1.0, part("Metal1", 0.5))]
    merged = extraction.merge(elements, {"a", "b"})
    assert len(merged) == 1
    assert merged[0][2] == pytest.approx(0.5)
    assert merged[0][4].width == 0.5


def test_merge_keeps_a_layer_change_and_drops_a_dead_end():
    elements = [("a", "n", 1.0, 1.0, part("Metal1", 1.0)), ("n", "b", 1.0, 1.0, part("Metal2", 1.0)),
                ("n", "stub", 1.0, 1.0, part("Metal1", 1.0))]
    merged = extraction.merge(elements, {"a", "b"})
    assert sorted(element[4].layer for element in merged) == ["Metal1", "Metal2"]


def test_merge_sums_parallel_cuts():
    elements = [("a", "b", 1 / 9, 1 / 9, part("Via1", cuts=1)), ("b", "a", 1 / 9, 1 / 9, part("Via1", cuts=1)),
                ("a", "b", 1 / 9, 1 / 9, part("Via2", cuts=1))]
    merged = sorted(extraction.merge(elements, {"a", "b"}), key=lambda element: element[4].layer)
    assert [(element[4].layer, element[4].cuts) for element in merged] == [("Via1", 2), ("Via2", 1)]
    assert merged[0][2] == pytest.approx(2 / 9)


def test_side_table_lists_every_card():
    parts = [("Rw0", "VCC", extraction.Part("Metal3", 5.0, 0, 1.0, 2.0)),
             ("Rw1", "VCC", extraction.Part("Via2", 0.0, 4, 1.5, 2.0))]
    lines = extraction.side_table("tia", parts).splitlines()
    assert lines[0].startswith("# ")
    assert lines[1:] == ["card,net,layer,width_um,cuts,x_um,y_um", "Rw0,VCC,Metal3,5.000,,1.000,2.000",
                         "Rw1,VCC,Via2,,4,1.500,2.000"]


# devices of the two sides

# a string of four rppd segments from A to B, its inner nets unnamed; the kit side names them
# differently and lists some segments turned round
STRING = [("A", "net_1"), ("net_1", "net_2"), ("net_2", "net_3"), ("net_3", "B")]
KIT_NET = {"A": "A", "B": "B", "net_1": "$7", "net_2": "$3", "net_3": "$5"}


def magic_segment(number, ends):
    return Device(f"X{number}", "rppd", (*ends, "VSS"), ["rppd", "l=1u", "w=1u", "b=0"])


def kit_segment(ends, turned=False):
    first, second = (ends[1], ends[0]) if turned else ends
    label = {"A": frozenset({"A"}), "B": frozenset({"B"})}
    nets = {"rppd_1": (label.get(first, frozenset()), KIT_NET[first]),
            "rppd_2": (label.get(second, frozenset()), KIT_NET[second]),
            "rppd_sub": (frozenset({"VSS"}), "VSS")}
    return Located("rppd", nets, {})


def string_sides():
    magic = [magic_segment(number, ends) for number, ends in enumerate(STRING)]
    kit = [kit_segment(ends, number % 2 == 1) for number, ends in enumerate(STRING)]
    return magic, kit


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_match_places_a_string(order):
    magic, kit = string_sides()
    if order == "reversed":
        kit.reverse()
    placed = extraction.match(magic, kit)
    for device, found in zip(magic, placed):
        own = {found.nets[name][1] for name in ("rppd_1", "rppd_2")}
        assert own == {KIT_NET[net] for net in device.nets[:2]}, device.name


def test_match_kit_lacks_a_device():
    magic, kit = string_sides()
    del kit[2]
    with pytest.raises(ExtractionError, match="no device in its place"):
        extraction.match(magic, kit)


def test_match_extra_kit_device():
    magic, kit = string_sides()
    kit.append(kit_segment(("A", "B")))
    with pytest.raises(ExtractionError, match="1 devices"):
        extraction.match(magic, kit)


def test_match_shorted_device():
    magic, kit = string_sides()
    magic.append(magic_segment(4, ("A", "A")))
    placed = extraction.match(magic, kit)
    assert placed[-1] is None
    assert all(placed[:-1])


# the built core

@pytest.fixture(scope="module")
def core():
    for path in (MAGIC, OWN):
        assert path.exists(), f"{path} is missing: run make layout first"
    _, _, magic, others = extraction.read_magic(str(MAGIC))
    return magic, others, cards(OWN), OWN.read_text().splitlines()


def test_own_core_keeps_magic_devices(core):
    magic, _, (devices, _), _ = core
    assert len(devices) == len(magic)
    for device in magic:
        assert device.name in devices, f"{device.name} is missing"
        fields = devices[device.name]
        terminals = len(device.nets)
        assert [net_of(node) for node in fields[1:terminals + 1]] == list(device.nets), device.name
        assert fields[terminals + 1:] == device.rest, device.name


def test_own_core_keeps_magic_cards(core):
    _, others, _, lines = core
    cards = [line for line in others if line[:1] in "CcRr"]
    assert any(line.startswith("C") for line in cards)
    missing = set(cards) - set(lines)
    assert not missing, f"{len(missing)} of Magic's cards are missing, such as {sorted(missing)[0]}"


def test_own_core_resistors(core):
    _, _, (_, resistors), _ = core
    for net in ("e1", "e2a", "e2b", "VSS"):
        assert any(net_of(a) == net for a, _, _, _ in resistors), f"no Rw card on {net}"
    for a, b, ohms, _ in resistors:
        assert net_of(a) == net_of(b), f"{a} {b}"
        assert ohms > 0, f"{a} {b} {ohms}"


def test_own_core_resistor_coefficients(core):
    _, _, (_, resistors), _ = core
    outside = [(a, b, tc) for a, b, _, tc in resistors if not 0 <= tc <= 0.004]
    assert not outside, f"{len(outside)} Rw cards with tc1 outside 0 to 0.004, such as {outside[0]}"


# a narrower wire in a copy

def emitter_to_degeneration(path):
    """Resistance from each e2a emitter to the degeneration's e2a end."""
    devices, resistors = cards(path)
    emitters = sorted(fields[3] for fields in devices.values()
                      if fields[5] == "npn13g2" and net_of(fields[3]) == "e2a")
    ends = [node for fields in devices.values() if "rppd" in fields for node in fields[1:3] if net_of(node) == "e2a"]
    assert emitters and len(ends) == 1, f"{path}: emitters {emitters}, degeneration ends {ends}"
    network = [resistor for resistor in resistors if net_of(resistor[0]) == "e2a"]
    return [resistance(network, emitter, ends[0]) for emitter in emitters]


def test_narrower_link_changes_the_own_netlist(tmp_path):
    assert OWN.exists(), f"{OWN} is missing: run make layout first"
    build = layout_with(tmp_path, WIDE_LINK, WIDE_LINK.replace("3.0)", "1.0)"))

    copy = build / "own" / "tia_core.spice"
    assert cards(copy)[0] == cards(OWN)[0]
    before, after = emitter_to_degeneration(OWN), emitter_to_degeneration(copy)
    assert len(before) == len(after)
    for wide, narrow in zip(before, after):
        assert narrow > wide * 1.02, f"{wide:.3f} ohm with the 3 um link, {narrow:.3f} ohm with 1 um"


# the wiring resistors carry tc1 about ngspice's default nominal temperature of 27 C, so at the
# hot corners' 85 C a 100 ohm resistor of Metal2's coefficient must read 100 (1 + 0.0035 x 58)
def test_resistor_coefficient_in_ngspice(tmp_path):
    tc = extraction.METALS["Metal2"][1]
    deck = "\n".join(["* wiring resistor at 85 C", ".temp 85", "iforce 0 node dc 1m",
                      f"rwire node 0 100 tc1={tc}", ".control", "op", "echo \"volts = $&v(node)\"", ".endc",
                      ".end"]) + "\n"
    assert figure(ngspice(tmp_path, deck), "volts") == pytest.approx(0.1 * (1 + tc * 58), rel=1e-4)


# a layout that Magic's match refuses gets no own netlist, and one left by an earlier build goes,
# while the build goes on; any other failure of signoff extract fails it
def refused_run(tmp_path, monkeypatch, returncode, stdout):
    stale = tmp_path / "own" / "tia_core.spice"
    stale.parent.mkdir()
    stale.write_text("* an earlier build's netlist\n")
    result = subprocess.CompletedProcess([], returncode, stdout=stdout, stderr="")
    monkeypatch.setattr(extraction.subprocess, "run", lambda *args, **kwargs: result)
    monkeypatch.setattr(sys, "argv", ["extraction", "--build", str(tmp_path), "tia_core"])
    return stale


def test_refused_match_leaves_no_netlist(tmp_path, monkeypatch, capsys):
    stale = refused_run(tmp_path, monkeypatch, 1, f"FAIL  tia_core: {extraction.REFUSED}: 43 nets in the layout\n")
    extraction.main()
    assert not stale.exists()
    assert extraction.REFUSED in capsys.readouterr().err


@pytest.mark.parametrize("returncode,stdout", [(1, "FAIL  tia_core: no such cell\n"), (2, "SIGNOFF ERROR\n")])
def test_other_extract_failure_fails(tmp_path, monkeypatch, returncode, stdout):
    stale = refused_run(tmp_path, monkeypatch, returncode, stdout)
    with pytest.raises(SystemExit) as exit:
        extraction.main()
    assert exit.value.code and "exited with" in str(exit.value.code)
    assert not stale.exists()
