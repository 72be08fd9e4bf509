import argparse
import os

import klayout.db as db

from thali import library, netlist, pdk, tiler
from thali.blocks import tia


def build(out):
    os.makedirs(os.path.join(out, "gds"), exist_ok=True)
    os.makedirs(os.path.join(out, "netlist"), exist_ok=True)
    names = []
    for array in library.ARRAYS:
        layout = db.Layout()
        layout.dbu = pdk.DBU
        layout.technology_name = pdk.TECHNOLOGY
        cell = tiler.tile(layout, array)
        layout.write(os.path.join(out, "gds", array.name + ".gds"))
        netlist.write(array, os.path.join(out, "netlist", array.name + ".spice"), "kit")
        netlist.write(array, os.path.join(out, "netlist", array.name + ".cdl"), "klayout")
        names.append(cell.name)

    # blocks are schematics only until their layout is assembled
    netlist.write_block(tia.TIA, os.path.join(out, "netlist", "tia.spice"), "kit")
    with open(os.path.join(out, "cells.txt"), "w") as handle:
        handle.write("\n".join(names) + "\n")


def main():
    parser = argparse.ArgumentParser(description="writes the GDS and netlists of every array, and the netlists of the blocks")
    parser.add_argument("--out", default="build")
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
