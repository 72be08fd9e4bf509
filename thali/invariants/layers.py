import re
import xml.etree.ElementTree as ElementTree

from thali import pdk
from thali.invariants import InvariantError, kit_file

USED = ("Activ", "GatPoly", "Cont", "pSD", "Metal1", "Metal1.text", "Via1", "Metal2", "Metal2.text",
        "Via2", "Metal3", "Metal3.text", "Via3", "Metal4", "Metal4.text", "Via4", "Metal5", "Metal5.text",
        "TopVia1", "TopMetal1", "TopMetal1.text", "TopVia2", "TopMetal2", "TopMetal2.text",
        "NWell", "nBuLay", "TRANS", "EmWind", "MIM", "PolyRes", "IND", "IND.pin", "IND.text")


def show(name):
    layer, datatype = pdk.LAYERS[name]
    return f"{name} {layer}/{datatype}"


def find(layout, name):
    """Layer index in layout, or None where the file has no such layer."""
    return layout.find_layer(*pdk.LAYERS[name])


def read_kit(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise InvariantError(f"{path}: unreadable layer table ({error})")
    table = {}
    for item in root.iter("properties"):
        name, source = item.findtext("name"), item.findtext("source") or ""
        match = re.match(r"(\d+)/(\d+)", source)
        if name and match:
            table[name] = (int(match.group(1)), int(match.group(2)))
    return table


def check(path=None):
    """Compares the layer numbers used here with the kit's own layer table."""
    path = path or kit_file("sg13g2.lyp")
    table = read_kit(path)
    wrong = []
    for name in USED:
        kit_name = name if "." in name else name + ".drawing"
        if table.get(kit_name) != pdk.LAYERS[name]:
            wrong.append(f"{name} is {pdk.LAYERS[name]} here and {table.get(kit_name)} in the kit")
    if wrong:
        raise InvariantError(f"layer numbers disagree with {path}: " + "; ".join(wrong))
    return path
