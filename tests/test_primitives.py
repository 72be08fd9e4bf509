import pytest

from thali.primitives import Array, Block, Device, Instance, Pattern, Ring

UNIT = {"Nx": 1, "le": 0.9e-6, "we": 0.07e-6}
NETS = {
    "A": {"C": "CA", "B": "BA", "E": "E", "S": "VSS"},
    "B": {"C": "CB", "B": "BB", "E": "E", "S": "VSS"},
    "D": {"C": None, "B": "VSS", "E": "VSS", "S": "VSS"},
}
RINGS = (Ring("nbl", "VCC", 1.6, 1.0), Ring("substrate", "VSS", 1.0, 1.0))


def pair(**changes):
    fields = {"name": "pair", "device": Device("npn13G2", UNIT), "pattern": Pattern(("DABBAD",)),
              "nets": NETS, "rings": RINGS}
    fields.update(changes)
    return Array(**fields)


def test_good_pair():
    array = pair()
    assert array.pattern.labels == ["A", "B"]
    assert array.ports == ["CA", "BA", "E", "CB", "BB", "VCC", "VSS"]


@pytest.mark.parametrize("model, params, field", [
    ("nokit_npn", UNIT, "Device.model"),
    ("npn13G2", {"Nx": 1, "le": -0.9e-6, "we": 0.07e-6}, "Device.le"),
    ("npn13G2", {"Nx": 0, "le": 0.9e-6, "we": 0.07e-6}, "Device.Nx"),
    ("npn13G2", {"Nx": 1.5, "le": 0.9e-6, "we": 0.07e-6}, "Device.Nx"),
    ("npn13G2", {"Nx": 1, "le": 0.9e-6}, "Device.params"),
    ("npn13G2", {"Nx": 1, "le": 0.9e-6, "we": 0.07e-6, "w": 1e-6}, "Device.params"),
    ("rppd", {"w": 0.5e-6, "l": 2e-6, "b": "0"}, "Device.b"),
])
def test_bad_device(model, params, field):
    with pytest.raises(ValueError, match=field.replace(".", r"\.")):
        Device(model, params)


@pytest.mark.parametrize("rows, message", [
    (("DABBAD", "DBAAD"), "differ in length"),
    (("ABBAD",), "start and end"),
    (("DABBA",), "start and end"),
    (("DDDD",), "only dummies"),
    ((), "at least one"),
])
def test_bad_pattern(rows, message):
    with pytest.raises(ValueError, match=f"Pattern.rows: .*{message}"):
        Pattern(rows)


def test_bad_array():
    with pytest.raises(ValueError, match=r"Array\.nets: labels"):
        pair(nets={label: NETS[label] for label in "AD"})
    with pytest.raises(ValueError, match=r"Array\.nets: label A leaves"):
        pair(nets={**NETS, "A": {**NETS["A"], "C": None}})
    with pytest.raises(ValueError, match=r"Array\.nets: label B wires"):
        pair(nets={**NETS, "B": {"C": "CB", "B": "BB", "E": "E"}})
    with pytest.raises(ValueError, match=r"Array\.rings: an npn13G2 array needs"):
        pair(rings=(Ring("substrate", "VSS", 1.0, 1.0),))
    with pytest.raises(ValueError, match=r"Array\.rings: an npn13G2 array needs"):
        pair(rings=(Ring("substrate", "VSS", 1.0, 1.0), Ring("nbl", "VCC", 1.6, 1.0)))
    with pytest.raises(ValueError, match=r"Array\.name"):
        pair(name="pair 2")
    with pytest.raises(ValueError, match=r"Array\.track_width: must not be negative, got -0.1"):
        pair(track_width=-0.1)


def test_bad_ring():
    with pytest.raises(ValueError, match=r"Ring\.kind"):
        Ring("nokit", "VSS", 1.0, 1.0)
    with pytest.raises(ValueError, match=r"Ring\.width"):
        Ring("nbl", "VCC", 0, 1.0)
    with pytest.raises(ValueError, match=r"Ring\.clearance"):
        Ring("nbl", "VCC", 1.0, -0.1)
    with pytest.raises(ValueError, match=r"Ring\.net"):
        Ring("nbl", "", 1.0, 1.0)


def test_common_centroid_positions():
    pattern = Pattern(("DABBAD", "DBAABD"))
    for label in "AB":
        columns = [column for column, _ in pattern.positions(label)]
        rows = [row for _, row in pattern.positions(label)]
        assert sum(columns) / len(columns) == 2.5
        assert sum(rows) / len(rows) == 0.5


def test_series_only_for_rppd():
    with pytest.raises(ValueError, match=r"Array\.series: only rppd"):
        pair(series=True)


def resistor():
    nets = {"A": {"A": "P", "B": "N", "S": "VSS"}, "D": {"A": "VSS", "B": None, "S": "VSS"}}
    return Array("string", Device("rppd", {"w": 1e-6, "l": 2e-6, "b": 0}), Pattern(("DAAD",)), nets,
                 (Ring("substrate", "VSS", 1.0, 1.0),), series=True)


def test_instance_must_wire_every_port():
    array = resistor()
    assert array.ports == ["P", "N", "VSS"]
    Instance("x", array, {"P": "IN", "N": "OUT", "VSS": "VSS"})
    with pytest.raises(ValueError, match=r"Instance\.nets: x wires"):
        Instance("x", array, {"P": "IN", "VSS": "VSS"})
    with pytest.raises(ValueError, match=r"Instance\.nets: x has an empty"):
        Instance("x", array, {"P": "IN", "N": "", "VSS": "VSS"})
    with pytest.raises(ValueError, match=r"Instance\.name"):
        Instance("x 1", array, {"P": "IN", "N": "OUT", "VSS": "VSS"})


def test_bad_block():
    array = resistor()
    first = Instance("first", array, {"P": "IN", "N": "MID", "VSS": "VSS"})
    second = Instance("second", array, {"P": "MID", "N": "OUT", "VSS": "VSS"})
    block = Block("chain", ("IN", "OUT", "VSS"), (first, second))
    assert block.arrays == [array]
    assert block.nets == ["IN", "MID", "OUT", "VSS"]
    with pytest.raises(ValueError, match=r"Block\.instances: instance names used twice"):
        Block("chain", ("IN", "VSS"), (first, first))
    with pytest.raises(ValueError, match=r"Block\.ports: ports \['SPARE'\] reach no instance"):
        Block("chain", ("IN", "OUT", "VSS", "SPARE"), (first, second))
    other = Array("string", Device("rppd", {"w": 2e-6, "l": 2e-6, "b": 0}), array.pattern, array.nets,
                  array.rings, series=True)
    with pytest.raises(ValueError, match=r"Block\.instances: two different cells are named string"):
        Block("chain", ("IN", "OUT", "VSS"), (first, Instance("second", other, second.nets)))
