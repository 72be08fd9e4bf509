from collections import namedtuple

from thali import pdk

Kind = namedtuple("Kind", "marker body dummy rings")

# extracted device class: the marker shape whose lower-left corner is the device's trans,
# the layers whose overlap inside that marker is the device body, the terminals a dummy
# ties to one net, and the bands it must lie in, innermost first
KINDS = {
    "npn13G2": Kind("TRANS", ("EmWind",), ("B", "E"), ("nbl", "substrate")),
    "rppd": Kind(None, ("PolyRes",), ("A", "B"), ("substrate",)),
    "cap_cmim": Kind(None, ("MIM",), None, ()),
    "sg13_lv_nmos": Kind(None, ("GatPoly", "Activ"), ("G", "S"), ("substrate",)),
}

# kit PCell name to the device class it extracts as
DEVICE_PCELLS = {pdk.PCELLS[model]: model for model in KINDS}

INDUCTOR_PCELLS = ("inductor2", "inductor3")
INDUCTOR_CLASSES = ("inductor", "inductor2", "inductor3")
INDUCTOR_LAYERS = ("IND", "IND.pin", "IND.text")


def is_dummy(kind, nets):
    terminals = KINDS[kind].dummy
    return terminals is not None and len({nets[terminal] for terminal in terminals}) == 1
