import pytest

from thali import library
from thali.primitives import Device

RPPD = Device("rppd", {"w": 2e-6, "l": 3.2e-6, "b": 0})
CMIM = Device("cap_cmim", {"w": 5.6e-6, "l": 5.6e-6})
NMOS = Device("sg13_lv_nmos", {"w": 10e-6, "l": 0.5e-6, "ng": 2})


def centroid(pattern, label):
    positions = pattern.positions(label)
    return (sum(column for column, _ in positions) / len(positions), sum(row for _, row in positions) / len(positions))


@pytest.mark.parametrize("segments, row", [(2, "DABBAD"), (4, "DABBAABBAD")])
def test_rppd_pair_order(segments, row):
    array = library.rppd_pair("pair", segments, RPPD, ("P", "Q"), ("R", "S"))
    assert array.pattern.rows == (row,)
    assert array.series
    assert centroid(array.pattern, "A") == centroid(array.pattern, "B")


@pytest.mark.parametrize("segments", [0, 1, 3])
def test_rppd_pair_needs_an_even_count(segments):
    with pytest.raises(ValueError, match=r"rppd_pair\.segments"):
        library.rppd_pair("pair", segments, RPPD, ("P", "Q"), ("R", "S"))


def test_rppd_string():
    array = library.rppd_string("bias", 4, RPPD, ("VCC", "bias"))
    assert array.pattern.rows == ("DAAAAD",)
    assert array.ports == ["VCC", "bias", "VSS"]
    with pytest.raises(ValueError, match=r"rppd_string\.segments"):
        library.rppd_string("bias", 0, RPPD, ("VCC", "bias"))


def test_cmim_pair_has_a_dummy_border_and_one_centroid():
    array = library.cmim_array("caps", 2, 4, CMIM, {"A": ("P", "VCC"), "B": ("N", "VCC")})
    rows = array.pattern.rows
    assert rows == ("DDDDDD", "DABBAD", "DBAABD", "DDDDDD")
    assert centroid(array.pattern, "A") == centroid(array.pattern, "B")


def test_cmim_parallel():
    array = library.cmim_array("decoupling", 1, 3, CMIM, {"A": ("VCC", "VSS")})
    assert array.pattern.rows == ("DDDDD", "DAAAD", "DDDDD")
    assert array.ports == ["VCC", "VSS"]


@pytest.mark.parametrize("rows, columns, sides, field", [
    (1, 6, {"A": ("P", "VCC"), "B": ("N", "VCC")}, "columns"),
    (1, 4, {"B": ("P", "VCC")}, "sides"),
    (1, 4, {"A": ("P", "VCC"), "C": ("N", "VCC")}, "sides"),
    (0, 4, {"A": ("P", "VCC")}, "rows"),
])
def test_bad_cmim_array(rows, columns, sides, field):
    with pytest.raises(ValueError, match=rf"cmim_array\.{field}"):
        library.cmim_array("caps", rows, columns, CMIM, sides)


def test_mirror_is_symmetric_about_the_reference():
    array = library.nmos_mirror("mirror", NMOS, "bias", {"A": ("e1", 8), "B": ("e2", 12)})
    row = array.pattern.rows[0]
    assert row == row[::-1]
    assert row[len(row) // 2] == "R"
    assert (row.count("A"), row.count("B"), row.count("R"), row.count("D")) == (8, 12, 1, 2)
    assert "AA" not in row
    assert array.nets["R"]["D"] == array.nets["R"]["G"] == "bias"


@pytest.mark.parametrize("label, count", [("A", 0), ("A", 3), ("R", 2), ("D", 2)])
def test_bad_mirror_output(label, count):
    with pytest.raises(ValueError, match=r"nmos_mirror\.outputs"):
        library.nmos_mirror("mirror", NMOS, "bias", {label: ("e1", count)})


def test_nmos_pair_sides_and_dummies():
    array = library.nmos_pair("pair", ("DABBAD",), NMOS, sources=("SP", "SN"))
    assert centroid(array.pattern, "A") == centroid(array.pattern, "B")
    assert array.nets["A"]["S"] == "SP" and array.nets["B"]["S"] == "SN"
    assert array.nets["D"] == {"D": None, "G": "VSS", "S": "VSS", "B": "VSS"}
    assert array.ports == ["DA", "GA", "SP", "DB", "GB", "SN", "VSS"]
    assert [ring.kind for ring in array.rings] == ["substrate"]


def test_nmos_pair_needs_dummy_ends():
    with pytest.raises(ValueError, match=r"Pattern\.rows"):
        library.nmos_pair("pair", ("ABBA",), NMOS)


def test_cmim_dummy_is_shorted_to_the_shared_bottom():
    array = library.cmim_array("caps", 1, 4, CMIM, {"A": ("P", "VCC"), "B": ("N", "VCC")})
    assert array.nets["D"] == {"T": "VCC", "B": "VCC"}
