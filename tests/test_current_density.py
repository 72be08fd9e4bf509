import pytest
from own import layout_with
from spice import ROOT, kit_header, ngspice

from thali import current_density
from thali.current_density import DensityError, Wire

WIRES = ROOT / "build" / "own" / "tia.wires.csv"
OWN = ROOT / "build" / "own" / "tia.spice"
DECK = ROOT / "benches" / "current_density.sp"
HEADER = "# wiring resistors of tia.spice\ncard,net,layer,width_um,cuts,x_um,y_um\n"


def wire(layer, width=0.0, cuts=0, net="VCC"):
    return Wire(net, layer, width, cuts, 1.0, 2.0)


# limits of the Process Specification, section 2.15

@pytest.mark.parametrize("layer, width, milliamps", [
    ("Metal1", 0.30, 0.36), ("Metal1", 0.36, 0.36), ("Metal1", 0.37, 0.37), ("Metal1", 2.0, 2.0),
    ("Metal2", 0.20, 0.6), ("Metal2", 0.30, 0.6), ("Metal2", 0.31, 0.62), ("Metal5", 5.0, 10.0),
    ("TopMetal1", 2.0, 30.0), ("TopMetal2", 2.0, 32.0),
])
def test_metal_limit(layer, width, milliamps):
    assert current_density.limit(layer, width, 0) == pytest.approx(milliamps)


@pytest.mark.parametrize("layer, cuts, milliamps", [("Via1", 1, 0.4), ("Via4", 3, 1.2), ("TopVia1", 2, 2.8),
                                                    ("TopVia2", 1, 10.0)])
def test_via_limit(layer, cuts, milliamps):
    assert current_density.limit(layer, 0.0, cuts) == pytest.approx(milliamps)


@pytest.mark.parametrize("layer, width, cuts", [("Metal1", 0.0, 0), ("Via1", 0.0, 0), ("GatPoly", 1.0, 0)])
def test_limit_refuses(layer, width, cuts):
    with pytest.raises(DensityError):
        current_density.limit(layer, width, cuts)


# the worst element

def test_element_just_past_its_limit():
    wires = {"Rw0": wire("Metal2", 1.0), "Rw1": wire("Via1", cuts=2)}
    loads = current_density.judge({"Rw0": 2.002e-3, "Rw1": 0.5e-3}, wires)
    assert loads[0].card == "Rw0"
    assert loads[0].ratio == pytest.approx(1.001)
    loads = current_density.judge({"Rw0": 1.998e-3, "Rw1": -0.5e-3}, wires)
    assert loads[0].ratio == pytest.approx(0.999)


@pytest.mark.parametrize("order", [("Rw0", "Rw1"), ("Rw1", "Rw0")])
def test_two_over_in_both_orders(order):
    wires = {"Rw0": wire("Metal1", 1.0, net="VSS"), "Rw1": wire("Via2", cuts=1, net="e1")}
    amps = {"Rw0": 1.5e-3, "Rw1": -0.8e-3}
    loads = current_density.judge({card: amps[card] for card in order}, {card: wires[card] for card in order})
    assert [load.card for load in loads] == ["Rw1", "Rw0"]
    assert [load.ratio for load in loads] == pytest.approx([2.0, 1.5])
    assert "Rw1 on e1, Via2 1 cuts" in current_density.describe(loads[0])


def test_resistor_not_in_the_side_table():
    with pytest.raises(DensityError, match="Rw7 is not in the side table"):
        current_density.judge({"Rw0": 1e-3, "Rw7": 1e-3}, {"Rw0": wire("Metal3", 1.0)})


def test_side_table_card_without_current():
    vectors = {"i(@r.xdut.rw0[i])": 1e-3}
    with pytest.raises(DensityError, match="no current for 1 wiring resistors, Rw1"):
        current_density.currents(vectors, {"Rw0": wire("Metal3", 1.0), "Rw1": wire("Metal3", 1.0)})


def test_raw_card_not_in_side_table():
    vectors = {"i(@r.xdut.rw0[i])": 1e-3, "i(@r.xdut.rw9[i])": 1e-3}
    with pytest.raises(DensityError, match="rw9 is not in the side table"):
        current_density.currents(vectors, {"Rw0": wire("Metal3", 1.0)})


# side table

def test_read_wires(tmp_path):
    path = tmp_path / "wires.csv"
    path.write_text(HEADER + "Rw0,VCC,Metal3,5.000,,1.000,2.000\nRw1,VSS,Via2,,4,1.5,2\n")
    wires = current_density.read_wires(path)
    assert wires == {"Rw0": Wire("VCC", "Metal3", 5.0, 0, 1.0, 2.0), "Rw1": Wire("VSS", "Via2", 0.0, 4, 1.5, 2.0)}


@pytest.mark.parametrize("body", [
    "Rw0,VCC,Metal3,wide,,1,2\n",
    "Rw0,VCC,Metal3,5.0,,1\n",
    "Rw0,VCC,Via2,1.0,,1,2\n",
    "Rw0,VCC,Metal3,,2,1,2\n",
    "Rw0,VCC,Metal3,1.0,,1,2\nRw0,VCC,Metal3,1.0,,1,2\n",
    "",
])
def test_read_wires_garbled(tmp_path, body):
    path = tmp_path / "wires.csv"
    path.write_text(HEADER + body)
    with pytest.raises(DensityError):
        current_density.read_wires(path)


def test_read_wires_missing(tmp_path):
    with pytest.raises(DensityError, match="cannot read"):
        current_density.read_wires(tmp_path / "absent.csv")


# the operating point's raw file

RAW = """Title: test
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ti(i-sweep)\tcurrent
\t1\ti(@r.xdut.rw0[i])\tcurrent
\t2\ti(@r.xdut.rw1[i])\tcurrent
Values:
 0\t0.0
\t1.0e-3
\t-2.0e-3
 1\t6.7e-5
\t1.1e-3
\t-2.1e-3
"""


def test_read_raw_last_point(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    vectors = current_density.read_raw(path)
    assert vectors["i(@r.xdut.rw1[i])"] == pytest.approx(-2.1e-3)
    amps = current_density.currents(vectors, {"Rw0": wire("Metal3", 1.0), "Rw1": wire("Metal3", 1.0)})
    assert amps == {"Rw0": pytest.approx(1.1e-3), "Rw1": pytest.approx(-2.1e-3)}


@pytest.mark.parametrize("text", [RAW.replace("\t-2.1e-3\n", ""), RAW.replace("-2.1e-3", "nan"),
                                  RAW.replace("-2.1e-3", "x"), RAW.replace("Values:", "Points:"), ""])
def test_read_raw_garbled(tmp_path, text):
    path = tmp_path / "op.raw"
    path.write_text(text)
    with pytest.raises(DensityError):
        current_density.read_raw(path)


def test_missing_operating_point(tmp_path):
    with pytest.raises(DensityError, match="cannot read"):
        current_density.read_raw(tmp_path / "absent.raw")


def test_failed_simulation_fails(tmp_path, monkeypatch, capsys):
    # a netlist that ngspice cannot read leaves no operating point, and the command exits non-zero
    (tmp_path / "cells.spice").write_text(".subckt tia INP INN OUTP OUTN VCC VSS\nRw0 VCC VSS\n.ends tia\n")
    (tmp_path / "header.spice").write_text("* empty\n")
    wires = tmp_path / "wires.csv"
    wires.write_text(HEADER + "Rw0,VCC,Metal3,5.000,,1.000,2.000\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert current_density.main(["--wires", str(wires), "--deck", str(DECK)]) == 2
    assert "current_density:" in capsys.readouterr().err


# the block

def run_check(folder, netlist, wires, corner="tt", extra=()):
    """The check's deck on an own netlist at a corner, with more vectors saved; the last point of
    every vector."""
    header = folder / "header.spice"
    header.write_text(kit_header(corner) + "".join(f".include {ROOT / 'models' / name}\n" for name in
                                                   ("photodiode.spice", "photocurrent.spice")))
    text = current_density.deck(DECK, header, netlist, current_density.read_wires(wires))
    title, rest = text.split("\n", 1)
    ngspice(folder, "\n".join([title, *extra, rest]))
    return current_density.read_raw(folder / "current_density.raw")


# The VCC port strap carries the whole supply current, so by hand its current is the op's
# supply current and its limit 2 mA a um of its Metal3 width.
def test_port_strap_against_hand(tmp_path):
    assert WIRES.exists() and OWN.exists(), "run make layout first"
    wires = current_density.read_wires(WIRES)
    vectors = run_check(tmp_path, OWN, WIRES, extra=[".save @vvcc[i]"])
    supply = -vectors["i(@vvcc[i])"] if "i(@vvcc[i])" in vectors else -vectors["@vvcc[i]"]
    assert 4e-3 < supply < 8e-3, f"supply current {supply}"
    loads = current_density.judge(current_density.currents(vectors, wires), wires)
    port = [load for load in loads if load.wire.net == "VCC" and load.wire.layer == "Metal3"
            and load.current == pytest.approx(supply * 1e3, rel=0.01)]
    assert port, "no VCC Metal3 element carries the supply current"
    hand = supply * 1e3 / (2.0 * port[0].wire.width)
    assert port[0].ratio == pytest.approx(hand, rel=0.01)


NARROW_PORT = 'Track("vcc_port", "VCC", "Metal3", "h", SUPPLY_PORTS, 5.0)'


def test_narrowed_vcc_strap_fails(tmp_path):
    build = layout_with(tmp_path, NARROW_PORT, NARROW_PORT.replace("5.0)", "1.0)"))

    folder = tmp_path / "run"
    folder.mkdir()
    copy, wires = build / "own" / "tia.spice", build / "own" / "tia.wires.csv"
    table = current_density.read_wires(wires)
    loads = current_density.judge(current_density.currents(run_check(folder, copy, wires), table), table)
    narrowed = [load for load in loads if load.wire.net == "VCC" and load.wire.layer == "Metal3"
                and load.wire.width == pytest.approx(1.0) and load.current > 4.0]
    assert narrowed, "no VCC Metal3 element 1 um wide carries the supply current"
    assert narrowed[0].ratio > 1
