from collections import namedtuple

import klayout.db as db

from thali import netlist, pdk
from thali.rings import draw as draw_ring
from thali.route import label
from thali.wiring import cmim, hbt, nmos, rppd, tracks

# wiring of each device kind: its own grid for the pair HBTs, stubs and packed tracks for the rest
STYLES = {"npn13G2": None, "rppd": rppd, "cap_cmim": cmim, "sg13_lv_nmos": nmos}

Site = namedtuple("Site", "index label column row origin dummy")


def device_cell(layout, device):
    pdk.load_pcells()
    params = {}
    for name, value in device.params.items():
        params[name] = int(value) if name in ("Nx", "b", "ng") else pdk.um(value)
    cell = layout.create_cell(pdk.PCELLS[device.model], pdk.PCELL_LIBRARY, params)
    if cell is None:
        raise RuntimeError(f"the kit's PCell library gave no {device.model}")
    return cell


def grid(layout, unit, array, positions):
    style = STYLES[array.device.model]
    if style is None:
        return hbt.Grid(layout, unit, array)
    return tracks.Grid(layout, unit, array, positions, style)


def tile(layout, array):
    cell = layout.create_cell(array.name)
    unit = device_cell(layout, array.device)
    dummy = array.pattern.dummy

    # pattern positions with the netlister's nets, so that layout and netlist name one device alike
    wirings = netlist.devices(array)
    positions = []
    for row_index, row in enumerate(array.pattern.rows):
        for column, label_name in enumerate(row):
            index, _, wiring = next(wirings)
            positions.append((index, label_name, column, row_index, wiring))
    plan = grid(layout, unit, array, positions)

    # one PCell instance per position on a fixed pitch
    sites = []
    for index, label_name, column, row_index, _ in positions:
        origin = plan.origin(column, row_index)
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(origin)))
        sites.append(Site(index, label_name, column, row_index, origin, label_name == dummy))
    ports = plan.wire(cell, sites)

    # rings around everything drawn so far
    content = cell.dbbox()
    bands = []
    for ring in array.rings:
        content, (tap_outer, tap_inner) = draw_ring(cell, ring, content)
        bands.append((ring, tap_outer, tap_inner))
        top_side = db.DBox(tap_outer.left, tap_outer.top - 0.5, tap_outer.right, tap_outer.top)
        ports[ring.net] = ("Metal1", top_side)
    plan.tie(cell, sites, bands)

    for net in array.ports:
        if net not in ports:
            raise ValueError(f"{array.name}: port {net} reaches no shape to label")
        metal, area = ports[net]
        label(cell, metal, net, area)
    return cell
