from thali import library, netlist
from thali.primitives import Block, Device, Instance


def pair():
    return next(array for array in library.ARRAYS if array.name == "hbt_pair_2")


def test_kit_syntax():
    text = netlist.subcircuit(pair(), "kit").splitlines()
    assert text[0] == ".subckt hbt_pair_2 CA BA E CB BB VCC VSS"
    assert text[1] == "XQ1 Q1_C VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u"
    assert text[2] == "XQ2 CA BA E VSS npn13G2 Nx=1 le=0.9u we=0.07u"
    assert text[3].startswith("XQ3 CB BB E VSS ")
    assert text[-1] == ".ends hbt_pair_2"
    assert len(text) == 8


def test_klayout_syntax_has_the_same_devices():
    kit = netlist.subcircuit(pair(), "kit").splitlines()
    deck = netlist.subcircuit(pair(), "klayout").splitlines()
    assert len(kit) == len(deck)
    for kit_line, deck_line in zip(kit[1:-1], deck[1:-1]):
        assert deck_line.startswith("Q")
        assert kit_line[1:] == deck_line


def test_every_position_is_a_device():
    for array in library.ARRAYS:
        cards = [line for line in netlist.subcircuit(array).splitlines() if line.startswith("X")]
        assert len(cards) == sum(len(row) for row in array.pattern.rows)


def test_values():
    assert netlist.value("le", 0.9e-6) == "0.9u"
    assert netlist.value("Nx", 2.0) == "2"
    assert netlist.value("w", 10e-6) == "10u"


def feedback(segments=4):
    unit = Device("rppd", {"w": 2e-6, "l": 3.2e-6, "b": 0})
    return library.rppd_pair("feedback", segments, unit, ("OUTP", "INP"), ("OUTN", "INN"))


def path(cards, start, end):
    """Nets visited from start to end through two-terminal cards, or None if there is no single path."""
    links = {}
    for card in cards:
        words = card.split()
        links.setdefault(words[1], []).append(words[2])
    visited = [start]
    while visited[-1] != end:
        following = links.get(visited[-1], [])
        if len(following) != 1:
            return None
        visited.append(following[0])
    return visited


def test_series_sides_run_port_to_port():
    cards = netlist.subcircuit(feedback()).splitlines()[1:-1]
    assert len(cards) == 10
    assert path(cards, "OUTP", "INP") == ["OUTP", "A_1", "A_2", "A_3", "INP"]
    assert path(cards, "OUTN", "INN") == ["OUTN", "B_1", "B_2", "B_3", "INN"]
    assert cards[0].startswith("XR1 VSS R1_B VSS rppd")
    assert cards[-1].startswith("XR10 VSS R10_B VSS rppd")


def test_halved_series_pair():
    cards = netlist.subcircuit(feedback(2)).splitlines()[1:-1]
    assert path(cards, "OUTP", "INP") == ["OUTP", "A_1", "INP"]
    assert len(cards) == 6


def test_block_writes_each_array_once(tmp_path):
    array = feedback()
    block = Block("two", ("OUTP", "INP", "OUTN", "INN", "VSS"), (
        Instance("left", array, {port: port for port in array.ports}),
        Instance("right", array, {port: port for port in array.ports}),
    ))
    target = tmp_path / "two.spice"
    netlist.write_block(block, target)
    text = target.read_text()
    assert text.count(".subckt feedback ") == 1
    assert "xleft OUTP INP OUTN INN VSS feedback" in text
    assert text.rstrip().endswith(".ends two")


def test_klayout_syntax_writes_each_gate_finger():
    unit = Device("sg13_lv_nmos", {"w": 10e-6, "l": 0.5e-6, "ng": 2})
    array = library.nmos_mirror("mirror", unit, "bias", {"A": ("out", 2)})
    kit = [line for line in netlist.subcircuit(array, "kit").splitlines() if line.startswith("X")]
    deck = [line for line in netlist.subcircuit(array, "klayout").splitlines() if line.startswith("M")]
    assert len(deck) == 2 * len(kit)
    assert kit[1] == "XM2 out bias VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2"
    assert deck[2:4] == ["M2_1 out bias VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1",
                         "M2_2 out bias VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1"]
