from collections import namedtuple
from pathlib import Path

import pytest

from thali.invariants import InvariantError, extracted

CASE = Path(__file__).parent / "cases" / "extracted_pair.spice"
Report = namedtuple("Report", "name extracted")
Device = namedtuple("Device", "kind")


def reports(count):
    return [Report("pair", [Device("npn13G2")] * count)]


def test_counts_only_the_named_subcircuit():
    assert extracted.count(CASE, "pair") == {"npn13G2": 3}
    assert extracted.count(CASE, "other") == {"npn13G2": 1}


def test_agreement():
    assert "pair" in extracted.compare(CASE, "pair", reports(3))


@pytest.mark.parametrize("count", [2, 4])
def test_one_device_more_or_less_fails(count):
    with pytest.raises(InvariantError, match="holds"):
        extracted.compare(CASE, "pair", reports(count))


def test_missing_or_garbled(tmp_path):
    with pytest.raises(InvariantError, match="unreadable"):
        extracted.count(tmp_path / "none.spice", "pair")
    cut = tmp_path / "cut.spice"
    cut.write_text(CASE.read_text().split(".ends")[0])
    with pytest.raises(InvariantError, match="no complete subcircuit"):
        extracted.count(cut, "pair")
    with pytest.raises(InvariantError, match="not in the build list"):
        extracted.compare(CASE, "nokit_cell", reports(3))
