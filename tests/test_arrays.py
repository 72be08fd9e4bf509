import pytest
from hand import side_capacitance, side_resistance
from spice import figure, kit_header, ngspice

from thali import build, library
from thali.blocks import tia


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    build.build(str(folder))
    return folder


def instance(array, nets):
    return f"xdut {' '.join(nets.get(port, port) for port in array.ports)} {array.name}"


@pytest.mark.parametrize("array", [tia.feedback, library.find("rppd_pair_6")], ids=lambda array: array.name)
def test_side_resistance_against_hand(built, tmp_path, array):
    # 1 V across side A and 0.5 V across side B of the built netlist, each side's far end
    # grounded through a 0 V source that reads its current
    (first_a, last_a), (first_b, last_b) = (
        [array.nets[label][terminal] for terminal in ("A", "B")] for label in ("A", "B"))
    deck = "\n".join([
        f"* {array.name} resistance per side",
        kit_header("tt"),
        f".include {built / 'netlist' / (array.name + '.spice')}",
        instance(array, {first_a: "a", last_a: "a0", first_b: "b", last_b: "b0", "VSS": "0"}),
        "va a 0 1", "vsa a0 0 0", "vb b 0 0.5", "vsb b0 0 0",
        ".control", "op", "let side_a = 1 / i(vsa)", "let side_b = 0.5 / i(vsb)",
        "print side_a side_b", ".endc", ".end", ""])
    output = ngspice(tmp_path, deck)
    hand = side_resistance(array, "tt")
    assert figure(output, "side_a") == pytest.approx(hand, rel=0.02)
    assert figure(output, "side_b") == pytest.approx(hand, rel=0.02)


def test_feedback_side_by_hand():
    # four segments of 1.7 um by 2 um at 260 ohm/sq, and 35 ohm um at each of the eight heads
    assert side_resistance(tia.feedback, "tt") == pytest.approx(4 * (260 * 1.7 / 2 + 2 * 35 / 2), rel=0.01)


@pytest.mark.parametrize("array", [tia.compensation, library.find("cmim_pair_2x4")], ids=lambda array: array.name)
def test_side_capacitance_against_hand(built, tmp_path, array):
    # 1 V at 1 MHz on side A's top plate, the bottom plate grounded through a source that reads its current
    top, bottom = array.nets["A"]["T"], array.nets["A"]["B"]
    others = {port: "0" for port in array.ports if port not in (top, bottom)}
    deck = "\n".join([
        f"* {array.name} capacitance of side A",
        kit_header("tt"),
        f".include {built / 'netlist' / (array.name + '.spice')}",
        instance(array, {**others, top: "t", bottom: "b"}),
        "vt t 0 dc 0 ac 1", "vb b 0 0",
        ".control", "ac lin 1 1meg 1meg", "let side_a = mag(i(vb)) / (2 * pi * 1e6)",
        "print side_a", ".endc", ".end", ""])
    output = ngspice(tmp_path, deck)
    assert figure(output, "side_a") == pytest.approx(side_capacitance(array, "tt"), rel=0.02)


def test_compensation_side_by_hand():
    # two 4 um by 4 um units at 1.5 fF/um2 and 0.04 fF/um of edge
    assert side_capacitance(tia.compensation, "tt") == pytest.approx(2 * (1.5e-15 * 16 + 0.04e-15 * 16), rel=0.01)
