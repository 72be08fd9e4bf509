import pytest

from thali import parasitics
from thali.parasitics import ExtractionError

CASE = "tests/cases/core_extracted.spice"


def rows():
    return {what: (value, budget, over) for what, value, budget, over in parasitics.table(parasitics.read(CASE))}


def test_reads_capacitors_in_fF():
    caps = parasitics.read(CASE)
    assert parasitics.coupling(caps, "INN", "INP") == pytest.approx(1.2)
    assert parasitics.coupling(caps, "INN", "VSS") == pytest.approx(3.5)


# a net's capacitance to ground counts every net but the fast ones
def test_ground_leaves_out_the_fast_nets():
    caps = parasitics.read(CASE)
    assert parasitics.ground(caps, "INP") == pytest.approx(4.5)
    assert parasitics.ground(caps, "c1b") == pytest.approx(7.0)


def test_table_against_the_budget():
    found = rows()
    assert found["INP to ground"] == (pytest.approx(4.5), 5.0, False)
    assert found["INP to OUTP"] == (pytest.approx(0.1), 0.3, False)
    assert found["INP to INN"] == (pytest.approx(1.2), None, False)


def capacitors(**values):
    return {frozenset(key.split("_")): value for key, value in values.items()}


FAST = dict(INP_VSS=1.0, INN_VSS=1.0, c1a_VSS=1.0, c1b_VSS=1.0, OUTP_VSS=1.0, OUTN_VSS=1.0)


# just inside and just past each kind of limit
@pytest.mark.parametrize("value,over", [(5.0, False), (5.01, True)])
def test_ground_limit(value, over):
    found = {what: flag for what, _, _, flag in parasitics.table(capacitors(**{**FAST, "INP_VSS": value}))}
    assert found["INP to ground"] is over


@pytest.mark.parametrize("value,over", [(0.3, False), (0.31, True)])
def test_coupling_limit(value, over):
    found = {what: flag for what, _, _, flag in parasitics.table(capacitors(**FAST, INN_c1a=value))}
    assert found["INN to c1a"] is over


# the worse side of a pair, whichever side it is
@pytest.mark.parametrize("first,second,name", [(2.0, 1.5, "OUTP"), (1.5, 2.0, "OUTN")])
def test_worse_side_in_both_orders(first, second, name):
    caps = capacitors(**{**FAST, "OUTP_VSS": first, "OUTN_VSS": second})
    found = {what: value for what, value, _, _ in parasitics.table(caps)}
    other = "OUTN" if name == "OUTP" else "OUTP"
    assert found[f"OUTP and OUTN to ground, {name} over {other}"] == pytest.approx(0.5)


def test_worse_picks_the_larger_in_both_orders():
    assert parasitics.worse({"INP": 1.0, "INN": 2.0}) == ("INN", 2.0)
    assert parasitics.worse({"INN": 2.0, "INP": 1.0}) == ("INN", 2.0)
    assert parasitics.worse({"INP": 2.0, "INN": 1.0}) == ("INP", 2.0)


def test_missing_netlist_fails():
    with pytest.raises(ExtractionError, match="no such file"):
        parasitics.read("tests/cases/no_such_extraction.spice")


def test_garbled_netlist_fails():
    with pytest.raises(ExtractionError, match="two nets and a value"):
        parasitics.read("tests/cases/core_garbled.spice")


def test_bad_value_fails():
    with pytest.raises(ExtractionError, match="not a capacitance"):
        parasitics.number("4.0x")


def test_netlist_without_a_fast_net_fails():
    with pytest.raises(ExtractionError, match="no capacitor on"):
        parasitics.table(capacitors(INP_VSS=1.0))


def test_command_exit_codes(capsys):
    assert parasitics.main([CASE]) == 0
    assert "| INP to ground | 4.50 | 5 |" in capsys.readouterr().out
    assert parasitics.main(["tests/cases/core_garbled.spice"]) == 2


def test_command_fails_over_budget(tmp_path, capsys):
    path = tmp_path / "over.spice"
    path.write_text(open(CASE).read().replace("Cw0 INP VSS 4.0f", "Cw0 INP VSS 4.6f"))
    assert parasitics.main([str(path)]) == 1
    assert "over budget: INP to ground" in capsys.readouterr().err
