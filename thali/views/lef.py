import argparse
import os
import subprocess
import sys

import klayout.db as db

from thali import pdk

MAGIC_HANG_GUARD = 300

# Magic reads a label with a pin shape under it as a port, and the block labels the inner nets
# that its benches probe in the same way, so the abstract is written from a copy that keeps
# the labels of the block's own ports alone.
SCRIPT = """drc off
gds read {gds}
load {cell}
select top cell
expand
{uses}lef write {lef} -hide
quit -noprompt
"""

USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")
SUPPLY_USES = {"supply": "POWER", "ground": "GROUND"}


class LefError(RuntimeError):
    pass


def ports_only(gds, cell_name, ports, path):
    """A copy of the cell whose pin shapes and labels are those of its ports alone."""
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise LefError(f"{gds}: unreadable GDS ({error})")
    if not layout.has_cell(cell_name):
        raise LefError(f"{gds}: no cell {cell_name}")
    top = layout.cell(cell_name)
    kept = set()
    for metal in pdk.PIN_METALS:
        texts = top.shapes(layout.layer(*pdk.LAYERS[metal + ".text"]))
        pins = top.shapes(layout.layer(*pdk.LAYERS[metal + ".pin"]))
        inner = [shape for shape in texts.each() if shape.is_text() and shape.text_string not in ports]
        kept |= {shape.text_string for shape in texts.each() if shape.is_text() and shape.text_string in ports}
        for shape in inner:
            position = shape.text.trans.disp
            for pin in list(pins.each()):
                if pin.bbox().contains(position):
                    pins.erase(pin)
            texts.erase(shape)
    missing = sorted(set(ports) - kept)
    if missing:
        raise LefError(f"{gds}: ports {', '.join(missing)} carry no label in {cell_name}")
    layout.write(path)


def pin_uses(lef):
    """The USE of each PIN of a LEF file in the file's order, None where a pin states none."""
    try:
        with open(lef) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LefError(f"{lef}: {error.strerror}")
    uses, pin = {}, None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "PIN":
            if pin is not None or len(words) != 2:
                raise LefError(f"{lef}, line {number}: unreadable PIN: {line.strip()}")
            pin = words[1]
            if pin in uses:
                raise LefError(f"{lef}, line {number}: PIN {pin} given twice")
            uses[pin] = None
        elif pin is not None and words == ["END", pin]:
            pin = None
        elif pin is not None and words[0] == "USE":
            if words[2:] != [";"] or words[1] not in USES or uses[pin] is not None:
                raise LefError(f"{lef}, line {number}: unreadable USE of PIN {pin}: {line.strip()}")
            uses[pin] = words[1]
    if pin is not None:
        raise LefError(f"{lef}: PIN {pin} has no END")
    if not uses:
        raise LefError(f"{lef}: no PIN")
    return uses


def pins(lef):
    """Names of the PIN entries of a LEF file."""
    return list(pin_uses(lef))


def supplies(ports):
    """The LEF use of each supply and ground port of a port table of name, kind and description."""
    return {name: SUPPLY_USES[kind] for name, kind, _ in ports if kind in SUPPLY_USES}


def check_uses(lef, wanted):
    """Refuses an abstract in which a supply pin lacks its use, or is absent."""
    uses = pin_uses(lef)
    wrong = [f"{pin} is {uses.get(pin, 'absent')}, not {use}" for pin, use in wanted.items()
             if uses.get(pin) != use]
    if wrong:
        raise LefError(f"{lef}: supply pins without their use: {'; '.join(wrong)}")


def write(gds, cell, ports, out, uses):
    os.makedirs(out, exist_ok=True)
    copy = os.path.abspath(os.path.join(out, cell + "_ports.gds"))
    lef = os.path.abspath(os.path.join(out, cell + ".lef"))
    if os.path.exists(lef):
        os.remove(lef)
    ports_only(gds, cell, ports, copy)
    script = os.path.abspath(os.path.join(out, cell + "_lef.tcl"))
    with open(script, "w") as handle:
        # LEF's default use is SIGNAL, and Magic types by itself only the nets that the kit's
        # magicrc names as supply and ground (VDD and VSS), so each supply's use is set here
        settings = "".join(f"port {pin} use {use.lower()}\n" for pin, use in uses.items())
        handle.write(SCRIPT.format(gds=copy, cell=cell, lef=lef, uses=settings))
    rcfile = os.path.join(pdk.kit_root(), "libs.tech", "magic", "ihp-sg13g2.magicrc")
    log = os.path.join(out, cell + "_lef.log")
    with open(log, "w") as handle:
        try:
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script], stdout=handle,
                           stderr=subprocess.STDOUT, cwd=out, timeout=MAGIC_HANG_GUARD)
        except subprocess.TimeoutExpired:
            raise LefError(f"magic still running after {MAGIC_HANG_GUARD} s, see {log}")
    if not os.path.isfile(lef):
        raise LefError(f"magic wrote no {lef}, see {log}")
    written = pins(lef)
    if sorted(written) != sorted(ports):
        raise LefError(f"{lef}: pins {sorted(written)}, the block's ports are {sorted(ports)}")
    check_uses(lef, uses)
    return lef


def main(argv=None):
    from thali.blocks import tia
    from thali.views.datasheet import PORTS

    parser = argparse.ArgumentParser(prog="python3 -m thali.views.lef",
                                     description="LEF abstract of the TIA by Magic, pins on their own metal and the "
                                                 "rest as obstruction")
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default="build/views")
    args = parser.parse_args(argv)
    try:
        path = write(os.path.join(args.build, "gds", "tia.gds"), "tia", list(tia.TIA.ports), args.out,
                     supplies(PORTS))
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 2
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
