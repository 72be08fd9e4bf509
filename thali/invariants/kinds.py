from collections import namedtuple

import klayout.db as db

from thali import pdk

Kind = namedtuple("Kind", "marker anchor merged body dummy rings")

# extracted device class: the marker layer; where the device's trans lies on a marker shape
# (its lower-left corner moved by a number of nm, or its centre); whether a device's marker
# is the merged marker of one placement; the layers whose overlap inside that marker is the
# device body; the dummy rule; and the bands it must lie in, innermost first.
#
# A dummy rule is ("tied", terminals), all on one net, or ("open", terminals), one of them on
# a net that reaches no port and no other terminal.
KINDS = {
    "npn13G2": Kind("TRANS", ("lower-left", 0), False, ("EmWind",), ("tied", ("B", "E")), ("nbl", "substrate")),
    # the deck's rppd_sub is the body sized by 5 nm, and its corner is the device's trans
    "rppd": Kind("PolyRes", ("lower-left", -5), True, ("PolyRes",), ("open", ("rppd_1", "rppd_2")), ("substrate",)),
    "cap_cmim": Kind("MIM", ("lower-left", 0), False, ("MIM",), ("tied", ("mim_top", "mim_btm")), ()),
    # one HeatTrans box per gate finger, centred on the finger's trans
    "sg13_lv_nmos": Kind("HeatTrans", ("centre", 0), False, ("GatPoly", "Activ"), ("tied", ("G", "B")),
                         ("substrate",)),
}

# kit PCell name to the device class it extracts as
DEVICE_PCELLS = {pdk.PCELLS[model]: model for model in KINDS}

INDUCTOR_PCELLS = ("inductor2", "inductor3")
INDUCTOR_CLASSES = ("inductor", "inductor2", "inductor3")
INDUCTOR_LAYERS = ("IND", "IND.pin", "IND.text")


def anchor(kind, box, dbu, orientation=0):
    """The trans, in database units, of the device whose marker box is box, for a device
    placed with a rotation and mirror code (0 to 7) of klayout.db.Trans."""
    where, shift = KINDS[kind].anchor
    turn = db.Trans(orientation % 4, orientation >= 4, 0, 0)
    step = turn * db.Vector(1, 1) * round(shift / (dbu * 1000))
    if where == "centre":
        return (box.center().x + step.x, box.center().y + step.y)

    # the corner of box that the marker's own lower-left corner went to
    width, height = (box.width(), box.height()) if orientation % 2 == 0 else (box.height(), box.width())
    image = db.Box(0, 0, width, height).transformed(turn)
    return (box.left - image.left + step.x, box.bottom - image.bottom + step.y)


def is_dummy(kind, nets, open_terminals):
    rule, terminals = KINDS[kind].dummy
    if rule == "tied":
        return len({nets[terminal] for terminal in terminals}) == 1
    return any(terminal in open_terminals for terminal in terminals)


def describe_dummy(kind):
    rule, terminals = KINDS[kind].dummy
    if rule == "tied":
        return f"{kind} with {' and '.join(terminals)} on one net"
    return f"{kind} with {' or '.join(terminals)} open"
