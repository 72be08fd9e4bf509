import re
import shutil
import subprocess
import sys

import pytest
from spice import ROOT, figure, kit_header, ngspice

from thali.blocks import tia
from thali.views import datasheet, lef, symbol
from thali.views.lef import LefError

BUILT = ROOT / "build" / "views" / "tia.lef"
COMMITTED = ROOT / "views" / "tia.lef"
CASES = ROOT / "tests" / "cases"
SUPPLIES = lef.supplies(datasheet.PORTS)


def test_lef_holds_the_ports_alone():
    assert BUILT.exists(), "run make first"
    assert sorted(lef.pins(BUILT)) == sorted(tia.TIA.ports)
    text = BUILT.read_text()
    assert "CLASS BLOCK" in text and "OBS" in text


def test_inner_labels_are_dropped(tmp_path):
    copy = tmp_path / "tia_ports.gds"
    lef.ports_only(str(ROOT / "build" / "gds" / "tia.gds"), "tia", list(tia.TIA.ports), str(copy))
    import klayout.db as db

    from thali import pdk
    layout = db.Layout()
    layout.read(str(copy))
    top = layout.cell("tia")
    labels = {shape.text_string for metal in pdk.PIN_METALS
              for shape in top.shapes(layout.layer(*pdk.LAYERS[metal + ".text"])).each() if shape.is_text()}
    assert labels == set(tia.TIA.ports)


def test_port_without_a_label_fails(tmp_path):
    with pytest.raises(LefError, match="ports NOPE carry no label in tia"):
        lef.ports_only(str(ROOT / "build" / "gds" / "tia.gds"), "tia", list(tia.TIA.ports) + ["NOPE"],
                       str(tmp_path / "copy.gds"))


@pytest.mark.parametrize("name", ["garbled.gds"])
def test_unreadable_layout_fails(tmp_path, name):
    with pytest.raises(LefError, match="unreadable GDS"):
        lef.ports_only(str(ROOT / "tests" / "cases" / name), "tia", ["INP"], str(tmp_path / "copy.gds"))


def test_missing_lef_fails(tmp_path):
    with pytest.raises(LefError):
        lef.pins(tmp_path / "absent.lef")


# a placer's power grid reaches only the pins typed POWER or GROUND
@pytest.mark.parametrize("path", [COMMITTED, BUILT], ids=["committed", "built"])
def test_supply_pins_carry_their_use(path):
    assert path.exists(), "run make first"
    lef.check_uses(path, SUPPLIES)
    uses = lef.pin_uses(path)
    assert [uses[pin] for pin in ("INP", "INN", "OUTP", "OUTN")] == [None] * 4


def test_typed_supplies_pass():
    assert SUPPLIES == {"VCC": "POWER", "VSS": "GROUND"}
    lef.check_uses(CASES / "lef_supplies_typed.lef", SUPPLIES)


# lef_vcc_untyped.lef holds the supply pins of the abstract as Magic wrote it before each
# supply's use was set
@pytest.mark.parametrize("name, message", [
    ("lef_vcc_untyped.lef", "VCC is None, not POWER"),
    ("lef_vss_untyped.lef", "VSS is None, not GROUND"),
    ("lef_supplies_swapped.lef", "VCC is GROUND, not POWER; VSS is POWER, not GROUND"),
], ids=["vcc_untyped", "vss_untyped", "swapped"])
def test_untyped_supply_fails(name, message):
    with pytest.raises(LefError, match=re.escape(message)):
        lef.check_uses(CASES / name, SUPPLIES)


def test_absent_supply_fails():
    with pytest.raises(LefError, match="VDD is absent, not POWER"):
        lef.check_uses(CASES / "lef_supplies_typed.lef", {"VDD": "POWER", "VSS": "GROUND"})


@pytest.mark.parametrize("name, message", [
    ("lef_garbled_use.lef", "line 18: unreadable USE of PIN VCC"),
    ("lef_unclosed_pin.lef", "line 16: unreadable PIN"),
    ("lef_pin_twice.lef", "line 24: PIN VCC given twice"),
    ("lef_truncated.lef", "PIN VCC has no END"),
    ("eye_header.txt", "no PIN"),
], ids=["unknown_use", "unclosed_pin", "pin_twice", "truncated", "not_lef"])
def test_garbled_lef_fails(name, message):
    with pytest.raises(LefError, match=message):
        lef.pin_uses(CASES / name)


# the symbol's testbench, netlisted by xschem without a display, against the ac bench at tt on
# the same schematic netlist
XSCHEM_DEVICES = "/usr/local/share/xschem/xschem_library"


def netlist_testbench(folder):
    subprocess.run([sys.executable, "-m", "thali.views.symbol", "--out", str(folder)], cwd=ROOT, check=True,
                   capture_output=True)
    netlist = folder / "tia_tb.spice"
    # xschem's exit status says nothing of the netlist, and its check reports the nets that only
    # the code block drives as undriven, so the netlist itself is judged
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-o", str(folder), "-N", netlist.name, "--preinit",
                             f"set XSCHEM_LIBRARY_PATH {{{XSCHEM_DEVICES}:{folder}}}", str(folder / "tia_tb.sch")],
                            cwd=folder, capture_output=True, text=True, timeout=120)
    assert netlist.exists(), result.stdout + result.stderr
    text = netlist.read_text()
    assert "xdut INP INN OUTP OUTN VCC 0 tia" in text, text
    assert "print zt_dbohm" in text, text
    return text


def includes():
    return "".join(f".include {path}\n" for path in (ROOT / "models" / "photodiode.spice",
                                                    ROOT / "models" / "photocurrent.spice",
                                                    ROOT / "build" / "netlist" / "tia.spice"))


def test_symbol_testbench_against_the_ac_bench(tmp_path):
    assert shutil.which("xschem"), "xschem is not installed"
    text = netlist_testbench(tmp_path)
    body = "\n".join(line for line in text.splitlines() if line.strip().lower() != ".end")
    symbol_run = tmp_path / "symbol"
    symbol_run.mkdir()
    output = ngspice(symbol_run, "* symbol testbench\n" + kit_header("tt") + includes() + body + "\n.end\n")
    match = re.search(r"^zt_dbohm\s*=\s*(\S+)", output, re.MULTILINE)
    assert match, output[-2000:]
    through_symbol = float(match.group(1))

    bench = (ROOT / "benches" / "ac.sp").read_text()
    title, rest = bench.split("\n", 1)
    ac_run = tmp_path / "ac"
    ac_run.mkdir()
    output = ngspice(ac_run, title + "\n" + kit_header("tt") + includes() + rest)
    assert through_symbol == pytest.approx(figure(output, "zt_dbohm"), abs=0.1)


def test_symbol_holds_every_port_once(tmp_path):
    subprocess.run([sys.executable, "-m", "thali.views.symbol", "--out", str(tmp_path)], cwd=ROOT, check=True,
                   capture_output=True)
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=\w+\}$", (tmp_path / "tia.sym").read_text(), re.MULTILINE)
    assert pins == list(tia.TIA.ports)


def test_symbol_refuses_other_ports():
    with pytest.raises(ValueError, match="symbol: ports"):
        symbol.symbol("tia", ["INP", "INN", "OUT", "VCC", "VSS"], "note")
