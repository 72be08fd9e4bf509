import klayout.db as db

from thali import pdk
from thali.rings import draw as draw_ring
from thali.route import box, label, layer, snap, via

TRACK_WIDTH = 0.3
TRACK_PITCH = 0.8
CHANNEL_MARGIN = 0.5
SPINE_PITCH = 0.8
BUS_WIDTH = 0.6
BUS_PITCH = 0.9
STRAP_WIDTH = 0.7
COLUMN_GAP = 0.0

# how each terminal leaves its device: a stub to a track above or below the row,
# or a bus along the row on the next metal up
PLANS = {"npn13G2": {"C": "above", "B": "below", "E": "along"}}

PIN_LAYERS = ("Metal1.pin", "Metal2.pin")
NEXT_METAL = {"Metal1": "Metal2", "Metal2": "Metal3"}


def device_cell(layout, device):
    pdk.load_pcells()
    params = {}
    for name, value in device.params.items():
        params[name] = int(value) if name in ("Nx", "b", "ng") else pdk.um(value)
    cell = layout.create_cell(pdk.PCELLS[device.model], pdk.PCELL_LIBRARY, params)
    if cell is None:
        raise RuntimeError(f"the kit's PCell library gave no {device.model}")
    return cell


def pins(layout, cell, terminals):
    """Terminal to (metal, box), found from the PCell's own terminal labels."""
    texts = {}
    for shape in cell.shapes(layout.layer(63, 0)).each():
        if shape.is_text():
            texts[shape.text_string] = shape.dtext.position()
    found = {}
    for terminal in terminals:
        if terminal not in texts:
            continue
        point = texts[terminal]
        hits = []
        for name in PIN_LAYERS:
            for shape in cell.shapes(layer(layout, name)).each():
                area = shape.dbbox()
                if area.contains(point):
                    hits.append((name.split(".")[0], area))
        if len(hits) != 1:
            raise RuntimeError(f"{cell.name}: terminal {terminal} sits on {len(hits)} pin shapes")
        found[terminal] = hits[0]
    return found


def _span(cell, name, left, right, y, width):
    box(cell, name, left, y - width / 2, right, y + width / 2)


def _nets(array, terminal):
    """Distinct nets of one terminal over the non-dummy labels, in label order."""
    nets = []
    for label_name in array.pattern.labels:
        net = array.nets[label_name][terminal]
        if net not in nets:
            nets.append(net)
    return nets


def _track_rows(plan, tracks, frame, y0):
    """Centre line of each (terminal, net) track of the row whose devices sit at y0."""
    start = {"above": y0 + frame.top + CHANNEL_MARGIN + TRACK_WIDTH / 2,
             "below": y0 + frame.bottom - CHANNEL_MARGIN - TRACK_WIDTH / 2}
    step = {"above": TRACK_PITCH, "below": -TRACK_PITCH}
    count = {"above": 0, "below": 0}
    found = {}
    for terminal, nets in tracks.items():
        way = plan[terminal]
        for net in nets:
            found[(terminal, net)] = start[way] + count[way] * step[way]
            count[way] += 1
    return found


def _bus_offsets(array, plan):
    """Where a bus terminal has several nets (split emitters), each net's bus sits at its own
    height across the pin, so that the buses run side by side."""
    offsets = {}
    for terminal, way in plan.items():
        if way == "along":
            nets = _nets(array, terminal)
            for index, net in enumerate(nets):
                offsets[(terminal, net)] = (index - (len(nets) - 1) / 2) * BUS_PITCH
    return offsets


def _connect(cell, plan, wiring, placed, track_y, row_index, segments, offsets):
    """Stubs and vias from one device's pins to its tracks and bus."""
    for terminal, (metal, area) in placed.items():
        net = wiring[terminal]
        upper = NEXT_METAL[metal]
        x, centre_y = snap(area.center().x), snap(area.center().y)
        if plan[terminal] == "along":
            centre_y = snap(centre_y + offsets[(terminal, net)])
            half = BUS_WIDTH / 2
            via(cell, metal, upper, db.DBox(x - half, centre_y - half, x + half, centre_y + half))
            segments.setdefault((upper, net, row_index, centre_y), []).append(x)
            continue
        y = track_y[(terminal, net)]
        half = TRACK_WIDTH / 2
        if plan[terminal] == "above":
            box(cell, metal, x - half, area.bottom, x + half, y + half)
        else:
            box(cell, metal, x - half, y - half, x + half, area.top)
        via(cell, metal, upper, db.DBox(x - half, y - half, x + half, y + half))
        segments.setdefault((upper, net, row_index, y), []).append(x)


def _run_tracks(cell, segments, spine_x):
    """Tracks and buses, run out to their spine where there is one; returns a shape per net."""
    ports = {}
    half = TRACK_WIDTH / 2
    for (metal, net, row_index, y), xs in segments.items():
        width = BUS_WIDTH if metal == "Metal3" else TRACK_WIDTH
        left, right = min(xs) - width / 2, max(xs) + width / 2
        if net in spine_x:
            x = spine_x[net]
            left = min(left, x - half)
            if metal == "Metal2":
                via(cell, "Metal2", "Metal3", db.DBox(x - half, y - half, x + half, y + half))
        _span(cell, metal, left, right, y, width)
        ports.setdefault(net, (metal, db.DBox(left, y - width / 2, right, y + width / 2)))
    for net, x in spine_x.items():
        ys = [y for (_, other, _, y) in segments if other == net]
        area = db.DBox(x - half, min(ys) - half, x + half, max(ys) + half)
        box(cell, "Metal3", area.left, area.bottom, area.right, area.top)
        ports[net] = ("Metal3", area)
    return ports


def tile(layout, array):
    cell = layout.create_cell(array.name)
    unit = device_cell(layout, array.device)
    frame = unit.dbbox()
    plan = PLANS[array.device.model]
    terminal_pins = pins(layout, unit, plan)
    dummy = array.pattern.dummy
    rows = array.pattern.rows

    # one track per net for each stubbed terminal
    tracks = {terminal: _nets(array, terminal) for terminal, way in plan.items() if way != "along"}
    above = sum(len(nets) for terminal, nets in tracks.items() if plan[terminal] == "above")
    below = sum(len(nets) for terminal, nets in tracks.items() if plan[terminal] == "below")
    column_pitch = frame.width() + COLUMN_GAP
    row_pitch = frame.height() + 2 * CHANNEL_MARGIN + (above + below) * TRACK_PITCH

    # spines join the buses and tracks of several rows at the left side, buses innermost
    spine_nets = []
    if len(rows) > 1:
        for terminal in [t for t, way in plan.items() if way == "along"] + list(tracks):
            spine_nets += [net for net in _nets(array, terminal) if net not in spine_nets]
    spine_x = {net: -CHANNEL_MARGIN - TRACK_WIDTH / 2 - index * SPINE_PITCH
               for index, net in enumerate(spine_nets)}

    # devices, stubs and vias, row by row
    offsets = _bus_offsets(array, plan)
    segments, dummies = {}, []
    for row_index, row in enumerate(rows):
        y0 = row_index * row_pitch + CHANNEL_MARGIN + below * TRACK_PITCH - frame.bottom
        track_y = _track_rows(plan, tracks, frame, y0)
        for column, label_name in enumerate(row):
            x0 = column * column_pitch - frame.left
            cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x0, y0)))
            placed = {terminal: (metal, area.moved(db.DVector(x0, y0)))
                      for terminal, (metal, area) in terminal_pins.items()}
            if label_name == dummy:
                dummies.append((column, placed))
            else:
                _connect(cell, plan, array.nets[label_name], placed, track_y, row_index, segments, offsets)
    ports = _run_tracks(cell, segments, spine_x)

    # rings around everything drawn so far
    content = cell.dbbox()
    bands = []
    for ring in array.rings:
        content, (tap_outer, tap_inner) = draw_ring(cell, ring, content)
        bands.append((ring, tap_outer, tap_inner))
        top_side = db.DBox(tap_outer.left, tap_outer.top - 0.5, tap_outer.right, tap_outer.top)
        ports[ring.net] = ("Metal1", top_side)

    # dummies: the terminals on the substrate net strapped and run out to the rings on that net
    net = array.nets[dummy].get("S")
    for column, placed in dummies:
        tied = {terminal: placed[terminal] for terminal in placed if array.nets[dummy][terminal] == net}
        _tie_dummy(cell, array, tied, net, column == 0, bands)

    for net, (metal, area) in ports.items():
        label(cell, metal, net, area)
    return cell


def _tie_dummy(cell, array, tied, net, left_end, bands):
    rings = [(outer, inner) for ring, outer, inner in bands if ring.net == net]
    if not rings:
        raise ValueError(f"{array.name}: no ring carries the dummy net {net}")
    metal1 = [area for metal, area in tied.values() if metal == "Metal1"]
    metal2 = [area for metal, area in tied.values() if metal == "Metal2"]
    if len(metal2) != 1:
        raise ValueError(f"{array.name}: a dummy needs exactly one Metal2 pin on {net} to leave by")
    pad = metal2[0]
    x, y = snap(pad.center().x), snap(pad.center().y)
    if metal1:
        box(cell, "Metal1", x - STRAP_WIDTH / 2, min([a.bottom for a in metal1] + [y]),
            x + STRAP_WIDTH / 2, max([a.top for a in metal1] + [y]))

    # one Metal2 jumper out through every ring, landing on those of the dummy net
    half = BUS_WIDTH / 2
    outer = rings[-1][0]
    if left_end:
        box(cell, "Metal2", outer.left, y - half, x, y + half)
    else:
        box(cell, "Metal2", x, y - half, outer.right, y + half)
    for tap_outer, tap_inner in rings:
        if left_end:
            landing = db.DBox(tap_outer.left, y - half, tap_inner.left, y + half)
        else:
            landing = db.DBox(tap_inner.right, y - half, tap_outer.right, y + half)
        via(cell, "Metal1", "Metal2", landing)
