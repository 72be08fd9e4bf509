import os
import re
import subprocess
import sys
import tomllib

import pytest
from spice import ROOT

from thali import assemble, build, library, netlist
from thali.blocks import tia
from thali.primitives import Array, Block, Device, Instance, Pattern

with open(ROOT / "tests" / "cases" / "library_inputs.toml", "rb") as handle:
    CASES = tomllib.load(handle)


# device sizes against the kit's ranges

@pytest.mark.parametrize("case", CASES["device"], ids=lambda case: case["case"])
def test_device_input_is_refused_by_name(case):
    with pytest.raises(ValueError) as caught:
        Device(case["model"], case["params"])
    assert case["words"] in str(caught.value)


@pytest.mark.parametrize("model, params, name, inside, outside", [
    ("rppd", {"w": 1e-6, "l": 2e-6, "b": 0}, "w", 0.5e-6, 0.499e-6),
    ("rppd", {"w": 1e-6, "l": 2e-6, "b": 0}, "l", 0.5e-6, 0.499e-6),
    ("rppd", {"w": 1e-6, "l": 2e-6, "b": 0}, "l", 1e-3, 1.001e-3),
    ("sg13_lv_nmos", {"w": 1e-6, "l": 1e-6, "ng": 1}, "l", 0.13e-6, 0.129e-6),
    ("sg13_lv_nmos", {"w": 1e-6, "l": 1e-6, "ng": 1}, "l", 10e-6, 10.01e-6),
    ("sg13_lv_nmos", {"w": 1e-6, "l": 1e-6, "ng": 1}, "w", 0.15e-6, 0.149e-6),
    ("sg13_lv_nmos", {"w": 1e-6, "l": 1e-6, "ng": 1}, "w", 10e-6, 10.01e-6),
    ("sg13_lv_nmos", {"w": 100e-6, "l": 1e-6, "ng": 1}, "ng", 100, 101),
    ("npn13G2", {"Nx": 1, "le": 0.9e-6, "we": 0.07e-6}, "Nx", 10, 11),
    ("npn13G2", {"Nx": 1, "le": 0.9e-6, "we": 0.07e-6}, "we", 0.07e-6, 0.08e-6),
    ("cap_cmim", {"w": 4e-6, "l": 4e-6}, "w", 1.14e-6, 1.13e-6),
    ("cap_cmim", {"w": 4e-6, "l": 4e-6}, "l", 1.14e-6, 1.13e-6),
])
def test_range_limit(model, params, name, inside, outside):
    assert Device(model, {**params, name: inside}).params[name] == inside
    with pytest.raises(ValueError, match=rf"Device\.{name}: "):
        Device(model, {**params, name: outside})


# patterns

@pytest.mark.parametrize("case", CASES["pattern"], ids=lambda case: case["case"])
def test_pattern_input_is_refused_by_name(case):
    with pytest.raises(ValueError) as caught:
        library.hbt_pair("pair", tuple(case["rows"]))
    assert case["words"] in str(caught.value)


def test_string_in_place_of_rows_is_refused():
    with pytest.raises(ValueError, match=r"Pattern\.rows: got the string 'DABBAD'; rows are a tuple"):
        Pattern("DABBAD")


def test_ratioed_array_names_its_reference():
    mirror = library.find("nmos_mirror_4")
    assert mirror.reference == "R"
    assert "ratioed about R" in library.describe(mirror)
    with pytest.raises(ValueError, match=r"Array\.pattern: nmos_mirror_4: a matched array needs equal sides"):
        Array(mirror.name, mirror.device, mirror.pattern, mirror.nets, mirror.rings)
    with pytest.raises(ValueError, match=r"Array\.reference: .* 'Q' is not in the pattern"):
        Array(mirror.name, mirror.device, mirror.pattern, mirror.nets, mirror.rings, reference="Q")


# one array drawn by command

def test_library_lists_every_array():
    result = subprocess.run([sys.executable, "-m", "thali.library", "--list"], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    names = [line.split(":")[0] for line in result.stdout.splitlines()]
    assert names == [array.name for array in build.arrays()]
    assert "nmos_mirror_4: sg13_lv_nmos (w 4 um, l 1 um, ng 4), DBABRBABD, ratioed about R" in result.stdout


def test_library_draws_one_array(tmp_path):
    result = subprocess.run([sys.executable, "-m", "thali.library", "rppd_pair_6", "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for path in ("gds/rppd_pair_6.gds", "netlist/rppd_pair_6.spice", "netlist/rppd_pair_6.cdl"):
        assert (tmp_path / path).stat().st_size > 0, path
    missing = subprocess.run([sys.executable, "-m", "thali.library", "rppd_pair_7", "--out", str(tmp_path)],
                             cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode == 2
    assert "no array rppd_pair_7" in missing.stderr


# the TIA placed inside a block of a designer's own, beside two arrays, through the project's
# KLayout LVS and layout invariants

def wiring(cell, prefix):
    return {port: port if port in ("VCC", "VSS") else f"{prefix}_{port.lower()}" for port in cell.ports}


def test_tia_inside_a_block(tmp_path):
    resistors, pair = library.find("rppd_pair_6"), library.find("nmos_pair_4")
    outer = Block("outer", ("VCC", "VSS"), (
        Instance("amp", tia.TIA, wiring(tia.TIA, "amp")),
        Instance("resistors", resistors, wiring(resistors, "resistors")),
        Instance("pair", pair, wiring(pair, "pair")),
    ))
    # the TIA's VCC and VSS pins lie one over the other at its right edge, so they leave at
    # two heights of it
    plan = assemble.Floorplan(
        places=(assemble.Place("amp", 0.0, 40.0), assemble.Place("resistors", 160.0, 545.0),
                assemble.Place("pair", 160.0, 520.0)),
        tracks=(assemble.Track("vss", "VSS", "Metal3", "v", 155.0, 2.0),
                assemble.Track("vcc", "VCC", "Metal5", "v", 151.0, 2.0)),
        taps={("resistors", "VSS"): assemble.Tap("vss", 0.0), ("pair", "VSS"): assemble.Tap("vss", 0.0),
              ("amp", "VSS"): assemble.Tap("vss", 0.85), ("amp", "VCC"): assemble.Tap("vcc", 0.15)},
        edges={"VCC": "bottom", "VSS": "bottom"},
    )
    for array in (resistors, pair):
        build.write_array(array, tmp_path)
    assemble.write(outer, plan, str(tmp_path / "gds" / "outer.gds"), dict(tia.FLOORPLANS, outer=plan))
    netlist.write_block(outer, str(tmp_path / "netlist" / "outer.cdl"), "klayout")
    (tmp_path / "cells.txt").write_text("rppd_pair_6\nnmos_pair_4\nouter\n")
    result = subprocess.run([sys.executable, "-m", "thali.invariants", "--build", str(tmp_path), "--run-dir",
                             str(tmp_path / "lvs"), "--judge"], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert "lvs_mismatches = 0" in result.stdout
    assert re.search(r"outer: (\d+) devices extracted, \1 in the \.cdl", result.stdout), result.stdout[-3000:]
