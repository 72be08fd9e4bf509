import pytest

from thali import parasitics, predict
from thali.predict import PredictionError

CELLS = """.subckt tia_core INP INN OUTP OUTN VCC VSS
r1 INP OUTP 1k
.ends tia_core

.subckt tia INP INN OUTP OUTN VCC VSS
xcore INP INN OUTP OUTN VCC VSS tia_core
.ends tia
"""

EXTRACTED = """* extracted
.subckt tia_core INP INN OUTP OUTN VCC VSS
r1 INP OUTP 1.1k
c1 INP VSS 4f
.ends tia_core
"""


def test_capacitors_go_inside_the_block():
    text = predict.with_capacitors(CELLS, [("INP", "VSS", 2.5), ("c1a", "c1b", 0.0)])
    block = text[text.index(".subckt tia "):]
    assert "cadded0 INP VSS 2.5f\n.ends tia" in block
    assert "c1a c1b" not in text


def test_block_must_end_once():
    with pytest.raises(PredictionError, match="0 times"):
        predict.with_capacitors(CELLS.replace(".ends tia\n", ""), [("INP", "VSS", 1.0)])


def test_core_is_replaced_by_its_extraction():
    text = predict.with_core(CELLS, EXTRACTED)
    assert "r1 INP OUTP 1.1k" in text and "r1 INP OUTP 1k\n" not in text
    assert text.count(".subckt tia_core") == 1


def test_missing_core_fails():
    with pytest.raises(PredictionError, match="defined 0 times in the netlist"):
        predict.with_core(CELLS.replace("tia_core", "nokit_core"), EXTRACTED)


def test_figures_are_read_and_a_garbled_one_fails():
    assert predict.figures("bw_ghz = 9.10\nnoise\npeaking_db = 2.98\n") == {"bw_ghz": 9.10, "peaking_db": 2.98}
    with pytest.raises(PredictionError, match="unreadable"):
        predict.figures("bw_ghz = 9.1x\n")
    with pytest.raises(PredictionError, match="no figure"):
        predict.figures("ngspice finished\n")


def test_items_pair_both_sides():
    caps = parasitics.read("tests/cases/core_extracted.spice")
    found = dict(predict.items(caps))
    assert found["INP and INN to ground"] == [("INP", "VSS", pytest.approx(4.5)), ("INN", "VSS", pytest.approx(3.5))]
    assert found["INP to OUTP and INN to OUTN"][0] == ("INP", "OUTP", pytest.approx(0.1))
    assert predict.mean(found["INP and INN to ground"]) == pytest.approx(4.0)


# two items of 4 fF and 1 fF a side at -0.1 and +0.2 GHz per fF: 9.1 - 0.4 + 0.2
def test_estimate_by_hand():
    found = [("one", [("a", "b", 4.0), ("c", "d", 4.0)]), ("two", [("a", "c", 0.5), ("b", "d", 1.5)])]
    assert predict.estimate(9.1, {"one": -0.1, "two": 0.2}, found) == pytest.approx(8.9)
