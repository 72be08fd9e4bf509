from collections import namedtuple

import klayout.db as db

from thali.invariants import InvariantError
from thali.invariants.devices import label
from thali.invariants.kinds import KINDS
from thali.invariants.layers import show
from thali.invariants.nets import CHAIN, TEXTS

Band = namedtuple("Band", "layer taps net over")

# a band is a merged polygon of layer with a hole around what it guards; it must carry
# contacts on taps that sit on net, and overlap the layers in over
BANDS = {
    "nbl": Band("nBuLay", "ntap", "VCC", ("NWell",)),
    "substrate": Band("ptap", "ptap", "VSS", ()),
}
TAPS = {"ntap": f"n+ Activ ({show('Activ')} without {show('pSD')})",
        "ptap": f"p+ Activ ({show('Activ')} with {show('pSD')})"}


def hull(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def holds(polygon, inner):
    """Whether one of polygon's holes contains inner."""
    for index in range(polygon.holes()):
        if (inner - db.Region(db.Polygon(list(polygon.each_point_hole(index))))).is_empty():
            return True
    return False


class Rings:
    def __init__(self, geometry, nets):
        self.geometry, self.nets = geometry, nets
        self.merged = {}

    def _carries(self, band, polygon):
        geometry = self.geometry
        area = db.Region(polygon)
        if any((area & geometry.region(name)).is_empty() for name in band.over):
            return False
        contacts = geometry.region("Cont") & geometry.region(band.taps) & area
        return not contacts.is_empty() and (contacts - self.nets.contacts_on(band.net)).is_empty()

    def band_around(self, kind, inner):
        band = BANDS[kind]
        if band.layer not in self.merged:
            self.merged[band.layer] = list(self.geometry.region(band.layer).merged().each())
        for polygon in self.merged[band.layer]:
            if holds(polygon, inner) and self._carries(band, polygon):
                return polygon
        return None

    def failure(self, device):
        """None where the device lies in every band its class needs, else the band it misses."""
        inner = db.Region(device.frame)
        for kind in KINDS[device.kind].rings:
            polygon = self.band_around(kind, inner)
            if polygon is None:
                return f"no closed {kind} band on {BANDS[kind].net} around it"
            inner = hull(polygon)
        return None


def describe(kind):
    band = BANDS[kind]
    layer = TAPS.get(band.layer) or show(band.layer)
    over = "".join(f" over {show(name)}" for name in band.over)
    taps = "" if band.taps == band.layer else f" {TAPS[band.taps]}"
    return f"{layer}{over}, its{taps} contacts ({show('Cont')}) on net {band.net}"


def figure(results):
    """results: (array, device, failure or None) for every device whose class needs bands."""
    if not results:
        raise InvariantError("no device needs a ring, so no ring was checked")
    kinds = sorted({device.kind for _, device, _ in results})
    lines = [f"devices: {len(results)} ({', '.join(kinds)}), arrays: {len({array for array, _, _ in results})}; "
             + "; ".join(f"{kind}: " + " inside ".join(KINDS[kind].rings) for kind in kinds)]
    for kind in sorted({name for kind in kinds for name in KINDS[kind].rings}):
        lines.append(f"{kind} band: closed {describe(kind)}")
    lines.append("nets by connectivity of the taps through " + ", ".join(show(name) for name in CHAIN)
                 + ", named by " + ", ".join(show(name) for name in TEXTS.values()))
    failed = [(array, device, reason) for array, device, reason in results if reason]
    for array, device, reason in failed:
        lines.append(f"{array}: {label(device)} has {reason}")
    return len(failed), lines
