from collections import namedtuple

import klayout.db as db

from thali.pdk import RULES
from thali.route import box, snap, via

# metals of a stub, the track it lands on and the spine that joins a net's tracks, with the
# width of all three, the track pitch and the space between the device frame and its tracks
Metals = namedtuple("Metals", "stub track spine width pitch margin")

# a terminal's landing in unit coordinates, left by a stub above or below the row
Pin = namedtuple("Pin", "terminal metal area side")


def pack(intervals, space):
    """Slot of each (key, left, right), first fit by left end, keeping space between neighbours in a slot."""
    ends, slots = [], {}
    for key, left, right in sorted(intervals, key=lambda item: (item[1], item[2], str(item[0]))):
        for index, end in enumerate(ends):
            if left >= end + space:
                ends[index], slots[key] = right, index
                break
        else:
            slots[key] = len(ends)
            ends.append(right)
    return slots, len(ends)


class Grid:
    """Stubs from the device pins to tracks above and below each row. A track spans only its
    net's stubs, so tracks of nets that do not overlap share a slot. A net with tracks in more
    than one channel is joined by a spine at the left side."""

    def __init__(self, layout, unit, array, positions, style):
        self.array, self.style, self.unit = array, style, unit
        metals = style.METALS
        if array.track_width:
            metals = metals._replace(width=array.track_width, pitch=metals.pitch - metals.width + array.track_width)
        self.metals = metals
        self.frame = frame = style.frame(unit, array.device)
        self.column_pitch = frame.width() + style.gap(array.device)
        rings = {ring.net for ring in array.rings}

        # every pin of every position, sorted into stubs, ring ties and what the style draws itself
        self.stubs, self.ties = [], []
        for index, label_name, column, row, wiring in positions:
            x0 = column * self.column_pitch - frame.left
            found = style.pins(layout, unit, array, label_name, index, wiring)
            for pin, net in found:
                area = pin.area.moved(db.DVector(x0, 0))
                # an open terminal with several pins (the drains of a multi-finger dummy) is
                # still one net, joined by a track of its own
                if net is None and sum(other.terminal == pin.terminal for other, _ in found) > 1:
                    self.stubs.append((index, row, pin._replace(area=area), f"open_{index}_{pin.terminal}"))
                    continue
                if net is None or net in style.shared(array):
                    continue
                if net in rings:
                    outward = {"below": 0, "above": len(array.pattern.rows) - 1}[pin.side]
                    if row != outward:
                        raise ValueError(f"{array.name}: {pin.terminal} of row {row + 1} is on the ring net {net}, "
                                         f"and its way {pin.side} to the ring crosses another row")
                    self.ties.append((index, pin._replace(area=area), net))
                elif label_name == array.pattern.dummy:
                    raise ValueError(f"{array.name}: a dummy terminal {pin.terminal} on {net} has no ring to go to")
                else:
                    self.stubs.append((index, row, pin._replace(area=area), net))

        # tracks packed in each channel; a spine net's tracks run out to the left side
        half = metals.width / 2
        channels = {}
        for _, row, pin, net in self.stubs:
            across = snap(pin.area.width() / 2) if array.wide_stubs else half
            centre = snap(pin.area.center().x)
            channels.setdefault((row, pin.side, net), []).append((centre - across, centre + across))
        nets = list(dict.fromkeys(net for (_, _, net) in channels))
        spines = [net for net in nets if sum(1 for key in channels if key[2] == net) > 1]
        self.spine_x = {net: -metals.margin - half - index * metals.pitch for index, net in enumerate(spines)}
        self.extent = {}
        shortest = RULES["Mn.d"] / metals.width
        for key, spans in channels.items():
            left = self.spine_x[key[2]] - half if key[2] in self.spine_x else min(low for low, _ in spans)
            right = max(high for _, high in spans)
            grow = max(0.0, shortest - (right - left)) / 2
            self.extent[key] = (snap(left - grow), snap(right + grow))
        self.slot, self.count = {}, {}
        for side in ("above", "below"):
            self.count[side] = 0
            for row in range(len(array.pattern.rows)):
                intervals = [(key, left, right) for key, (left, right) in self.extent.items()
                             if key[:2] == (row, side)]
                slots, count = pack(intervals, metals.pitch - metals.width)
                self.slot.update(slots)
                self.count[side] = max(self.count[side], count)
        self.row_pitch = (frame.height() + 2 * metals.margin
                          + (self.count["above"] + self.count["below"]) * metals.pitch)

    def origin(self, column, row):
        metals = self.metals
        return db.DVector(column * self.column_pitch - self.frame.left,
                          row * self.row_pitch + metals.margin + self.count["below"] * metals.pitch - self.frame.bottom)

    def track_y(self, row, side, net):
        metals, y0 = self.metals, self.origin(0, row).y
        slot = self.slot[(row, side, net)]
        if side == "above":
            return y0 + self.frame.top + metals.margin + metals.width / 2 + slot * metals.pitch
        return y0 + self.frame.bottom - metals.margin - metals.width / 2 - slot * metals.pitch

    def wire(self, cell, sites):
        metals, half = self.metals, self.metals.width / 2
        rows = {site.index: site.origin.y for site in sites}
        for site in sites:
            self.style.decorate(cell, self.unit, self.array, site)

        # stubs and their vias
        for index, row, pin, net in self.stubs:
            area = pin.area.moved(db.DVector(0, rows[index]))
            x, y = snap(area.center().x), self.track_y(row, pin.side, net)
            across = snap(area.width() / 2) if self.array.wide_stubs else half
            if pin.side == "above":
                box(cell, metals.stub, x - across, area.bottom, x + across, y + half)
            else:
                box(cell, metals.stub, x - across, y - half, x + across, area.top)
            via(cell, metals.stub, metals.track, db.DBox(x - across, y - half, x + across, y + half))

        # tracks, then spines
        ports = {}
        for (row, side, net), (left, right) in self.extent.items():
            y = self.track_y(row, side, net)
            area = db.DBox(left, y - half, right, y + half)
            box(cell, metals.track, area.left, area.bottom, area.right, area.top)
            ports.setdefault(net, (metals.track, area))
            if net in self.spine_x:
                x = self.spine_x[net]
                via(cell, metals.track, metals.spine, db.DBox(x - half, y - half, x + half, y + half))
        for net, x in self.spine_x.items():
            ys = [self.track_y(*key) for key in self.extent if key[2] == net]
            box(cell, metals.spine, x - half, min(ys) - half, x + half, max(ys) + half)
        ports.update(self.style.finish(cell, self.unit, self.array, sites))
        return ports

    def tie(self, cell, sites, bands):
        """Terminals on a ring's net run straight out to the innermost ring on that net."""
        rows = {site.index: site.origin.y for site in sites}
        half = self.metals.width / 2
        for index, pin, net in self.ties:
            rings = [outer for ring, outer, _ in bands if ring.net == net]
            if not rings:
                raise ValueError(f"{self.array.name}: no ring carries {net}")
            area = pin.area.moved(db.DVector(0, rows[index]))
            x = snap(area.center().x)
            if pin.side == "above":
                box(cell, pin.metal, x - half, area.bottom, x + half, rings[0].top)
            else:
                box(cell, pin.metal, x - half, rings[0].bottom, x + half, area.top)
