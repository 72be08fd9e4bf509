import argparse
import os

import klayout.db as db

from thali import assemble, library, netlist, pdk, tiler
from thali.blocks import tia


def arrays():
    """The library's arrays, then every other array that a block places, each once."""
    found = {array.name: array for array in library.ARRAYS}
    for array in tia.TIA.arrays:
        other = found.setdefault(array.name, array)
        if other != array:
            raise ValueError(f"two different arrays are named {array.name}")
    return list(found.values())


def tile(array):
    """A layout of the kit's technology holding the array's drawn cell, and that cell."""
    layout = db.Layout()
    layout.dbu = pdk.DBU
    layout.technology_name = pdk.TECHNOLOGY
    return layout, tiler.tile(layout, array)


def write_array(array, out):
    """One array's GDS, its netlist for ngspice and its netlist for the kit's KLayout LVS, under
    out/gds and out/netlist; returns its outline in um."""
    os.makedirs(os.path.join(out, "gds"), exist_ok=True)
    os.makedirs(os.path.join(out, "netlist"), exist_ok=True)
    layout, cell = tile(array)
    layout.write(os.path.join(out, "gds", array.name + ".gds"))
    netlist.write(array, os.path.join(out, "netlist", array.name + ".spice"), "kit")
    netlist.write(array, os.path.join(out, "netlist", array.name + ".cdl"), "klayout")
    return cell.dbbox()


def build(out):
    os.makedirs(os.path.join(out, "gds"), exist_ok=True)
    os.makedirs(os.path.join(out, "netlist"), exist_ok=True)
    names = []
    for array in arrays():
        write_array(array, out)
        names.append(array.name)

    # assembled blocks, each after the blocks it places
    for block in tia.TIA.blocks + [tia.TIA]:
        assemble.write(block, tia.FLOORPLANS[block.name], os.path.join(out, "gds", block.name + ".gds"), tia.FLOORPLANS)
        names.append(block.name)
        netlist.write_block(block, os.path.join(out, "netlist", block.name + ".spice"), "kit")
        netlist.write_block(block, os.path.join(out, "netlist", block.name + ".cdl"), "klayout")
    with open(os.path.join(out, "cells.txt"), "w") as handle:
        handle.write("\n".join(names) + "\n")


def main():
    parser = argparse.ArgumentParser(description="writes the GDS and netlists of every array and block")
    parser.add_argument("--out", default="build")
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
