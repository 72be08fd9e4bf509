from collections import namedtuple

from thali import pdk

Kind = namedtuple("Kind", "marker anchor merged body dummy rings")

# extracted device class: the marker layer; where the device's trans lies on a marker shape
# (its lower-left corner moved by a number of nm, or its centre); whether a device's marker
# is the merged marker of one placement; the layers whose overlap inside that marker is the
# device body; the dummy rule; and the bands it must lie in, innermost first.
#
# A dummy rule is ("tied", terminals), all on one net, ("open", terminals), one of them on
# a net that reaches no port and no other terminal, or ("shorted", terminals), all on one
# net, which the deck extracts as no device, so that a marker with no device is the dummy.
KINDS = {
    "npn13G2": Kind("TRANS", ("lower-left", 0), False, ("EmWind",), ("tied", ("B", "E")), ("nbl", "substrate")),
    # the deck's rppd_sub is the body sized by 5 nm, and its corner is the device's trans
    "rppd": Kind("PolyRes", ("lower-left", -5), True, ("PolyRes",), ("open", ("rppd_1", "rppd_2")), ("substrate",)),
    "cap_cmim": Kind("MIM", ("lower-left", 0), False, ("MIM",), ("shorted", ("mim_top", "mim_btm")), ()),
    # one HeatTrans box per gate finger, centred on the finger's trans
    "sg13_lv_nmos": Kind("HeatTrans", ("centre", 0), False, ("GatPoly", "Activ"), ("tied", ("G", "B")),
                         ("substrate",)),
}

# kit PCell name to the device class it extracts as
DEVICE_PCELLS = {pdk.PCELLS[model]: model for model in KINDS}

INDUCTOR_PCELLS = ("inductor2", "inductor3")
INDUCTOR_CLASSES = ("inductor", "inductor2", "inductor3")
INDUCTOR_LAYERS = ("IND", "IND.pin", "IND.text")


def anchor(kind, box, dbu):
    """The trans, in database units, of the device whose marker box is box."""
    where, shift = KINDS[kind].anchor
    shift = round(shift / (dbu * 1000))
    if where == "centre":
        return (box.center().x + shift, box.center().y + shift)
    return (box.left + shift, box.bottom + shift)


def is_dummy(kind, nets, open_terminals):
    rule, terminals = KINDS[kind].dummy
    if rule in ("tied", "shorted"):
        return len({nets.get(terminal) for terminal in terminals}) == 1
    return any(terminal in open_terminals for terminal in terminals)


def describe_dummy(kind):
    rule, terminals = KINDS[kind].dummy
    if rule == "tied":
        return f"{kind} with {' and '.join(terminals)} on one net"
    if rule == "shorted":
        return f"{kind} with {' and '.join(terminals)} shorted, a marker that the deck extracts as no device"
    return f"{kind} with {' or '.join(terminals)} open"
