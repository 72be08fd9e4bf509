import klayout.db as db

from thali.route import box, layer, snap, via

TRACK_WIDTH = 0.3
TRACK_PITCH = 0.8
CHANNEL_MARGIN = 0.5
SPINE_PITCH = 0.8
BUS_WIDTH = 0.6
BUS_PITCH = 0.9
STRAP_WIDTH = 0.7
COLUMN_GAP = 0.0

# an emitter's Via2 landing runs 1.6 um along its bus, inside the PCell's 1.85 um Metal2, so
# that it holds four cuts and each carries under the 0.4 mA of the SG13G2 Process Specification,
# section 2.15
EMITTER_LANDING = 1.6

# how each terminal leaves its device: a stub to a track above or below the row,
# or a bus along the row on the next metal up
PLANS = {"npn13G2": {"C": "above", "B": "below", "E": "along"}}

# A collector's current, up to 0.75 mA, would run along the PCell's 0.24 um Metal1 bar to a
# narrow stub and through one cut, so its stub is as wide as the bar, with a row of cuts, and
# its track 0.6 um.
WIDE = {"C": 0.6}

PIN_LAYERS = ("Metal1.pin", "Metal2.pin")
NEXT_METAL = {"Metal1": "Metal2", "Metal2": "Metal3"}
TEXT = (63, 0)


def pins(layout, cell, terminals):
    """Terminal to (metal, box), found from the PCell's own terminal labels."""
    texts = {}
    for shape in cell.shapes(layout.layer(*TEXT)).each():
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


def _nets(array, terminal):
    """Distinct nets of one terminal over the non-dummy labels, in label order."""
    nets = []
    for label_name in array.pattern.labels:
        net = array.nets[label_name][terminal]
        if net not in nets:
            nets.append(net)
    return nets


class Grid:
    def __init__(self, layout, unit, array):
        self.array = array
        self.frame = frame = unit.dbbox()
        self.plan = plan = PLANS[array.device.model]
        self.pins = pins(layout, unit, plan)

        # one track per net for each stubbed terminal
        self.tracks = {terminal: _nets(array, terminal) for terminal, way in plan.items() if way != "along"}
        self.above = sum(len(nets) for terminal, nets in self.tracks.items() if plan[terminal] == "above")
        self.below = sum(len(nets) for terminal, nets in self.tracks.items() if plan[terminal] == "below")
        self.column_pitch = frame.width() + COLUMN_GAP
        self.row_pitch = frame.height() + 2 * CHANNEL_MARGIN + sum(
            len(nets) * _pitch(terminal) for terminal, nets in self.tracks.items())

        # spines join the buses and tracks of several rows at the left side, buses innermost
        spine_nets = []
        if len(array.pattern.rows) > 1:
            for terminal in [t for t, way in plan.items() if way == "along"] + list(self.tracks):
                spine_nets += [net for net in _nets(array, terminal) if net not in spine_nets]
        self.spine_x = {net: -CHANNEL_MARGIN - TRACK_WIDTH / 2 - index * SPINE_PITCH
                        for index, net in enumerate(spine_nets)}

    def origin(self, column, row_index):
        below = sum(len(nets) * _pitch(terminal) for terminal, nets in self.tracks.items()
                    if self.plan[terminal] == "below")
        return db.DVector(column * self.column_pitch - self.frame.left,
                          row_index * self.row_pitch + CHANNEL_MARGIN + below - self.frame.bottom)

    def _track_rows(self, y0):
        """Centre line of each (terminal, net) track of the row whose devices sit at y0."""
        edge = {"above": y0 + self.frame.top + CHANNEL_MARGIN, "below": y0 + self.frame.bottom - CHANNEL_MARGIN}
        sign = {"above": 1, "below": -1}
        found = {}
        for terminal, nets in self.tracks.items():
            way, width = self.plan[terminal], WIDE.get(terminal, TRACK_WIDTH)
            for net in nets:
                found[(terminal, net)] = edge[way] + sign[way] * width / 2
                edge[way] += sign[way] * _pitch(terminal)
        return found

    def _bus_offsets(self):
        """Where a bus terminal has several nets (split emitters), each net's bus sits at its own
        height across the pin, so that the buses run side by side."""
        offsets = {}
        for terminal, way in self.plan.items():
            if way == "along":
                nets = _nets(self.array, terminal)
                for index, net in enumerate(nets):
                    offsets[(terminal, net)] = (index - (len(nets) - 1) / 2) * BUS_PITCH
        return offsets

    def placed(self, site):
        return {terminal: (metal, area.moved(site.origin)) for terminal, (metal, area) in self.pins.items()}

    def wire(self, cell, sites):
        """Stubs, vias, tracks and buses of every device; returns a shape per net."""
        offsets = self._bus_offsets()
        segments = {}
        for site in sites:
            if site.dummy:
                continue
            track_y = self._track_rows(site.origin.y)
            _connect(cell, self.plan, self.array.nets[site.label], self.placed(site), track_y, site.row,
                     segments, offsets)
        return _run_tracks(cell, segments, self.spine_x)

    def tie(self, cell, sites, bands):
        """Dummies: the terminals on the substrate net strapped and run out to the rings on that net."""
        dummy = self.array.pattern.dummy
        net = self.array.nets[dummy].get("S")
        for site in sites:
            if site.dummy:
                placed = self.placed(site)
                tied = {terminal: placed[terminal] for terminal in placed if self.array.nets[dummy][terminal] == net}
                _tie_dummy(cell, self.array, tied, net, site.column == 0, bands)


def _pitch(terminal):
    return TRACK_PITCH - TRACK_WIDTH + WIDE.get(terminal, TRACK_WIDTH)


def _span(cell, name, left, right, y, width):
    box(cell, name, left, y - width / 2, right, y + width / 2)


def _connect(cell, plan, wiring, placed, track_y, row_index, segments, offsets):
    """Stubs and vias from one device's pins to its tracks and bus."""
    for terminal, (metal, area) in placed.items():
        net = wiring[terminal]
        upper = NEXT_METAL[metal]
        x, centre_y = snap(area.center().x), snap(area.center().y)
        if plan[terminal] == "along":
            centre_y = snap(centre_y + offsets[(terminal, net)])
            half, reach = BUS_WIDTH / 2, EMITTER_LANDING / 2
            via(cell, metal, upper, db.DBox(x - reach, centre_y - half, x + reach, centre_y + half))
            segments.setdefault((upper, net, row_index, centre_y, BUS_WIDTH), []).append(x)
            continue
        y = track_y[(terminal, net)]
        width = WIDE.get(terminal)
        half = (width or TRACK_WIDTH) / 2
        across = snap(area.width() / 2) if width else half
        if plan[terminal] == "above":
            box(cell, metal, x - across, area.bottom, x + across, y + half)
        else:
            box(cell, metal, x - across, y - half, x + across, area.top)
        via(cell, metal, upper, db.DBox(x - across, y - half, x + across, y + half))
        segments.setdefault((upper, net, row_index, y, width or TRACK_WIDTH), []).append(x)


def _run_tracks(cell, segments, spine_x):
    """Tracks and buses, run out to their spine where there is one; returns a shape per net."""
    ports = {}
    half = TRACK_WIDTH / 2
    for (metal, net, row_index, y, width), xs in segments.items():
        left, right = min(xs) - width / 2, max(xs) + width / 2
        if net in spine_x:
            x = spine_x[net]
            left = min(left, x - half)
            if metal == "Metal2":
                via(cell, "Metal2", "Metal3", db.DBox(x - half, y - half, x + half, y + half))
        _span(cell, metal, left, right, y, width)
        ports.setdefault(net, (metal, db.DBox(left, y - width / 2, right, y + width / 2)))
    for net, x in spine_x.items():
        ys = [y for (_, other, _, y, _) in segments if other == net]
        area = db.DBox(x - half, min(ys) - half, x + half, max(ys) + half)
        box(cell, "Metal3", area.left, area.bottom, area.right, area.top)
        ports[net] = ("Metal3", area)
    return ports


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
