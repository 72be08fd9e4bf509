from thali import library, netlist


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
