import os
import shutil
import sys
import tempfile

KIT = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU = 0.001
GRID = 0.005

# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "TRANS": (26, 0),
    "IND": (27, 0),
    "IND.pin": (27, 2),
    "IND.text": (27, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "EmWind": (33, 0),
    "MIM": (36, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "TopVia1": (125, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
    "HeatTrans": (51, 0),
}

# metals that carry pins and labels, from the bottom
PIN_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# rule values in um, kit rule name beside each
RULES = {
    "Cnt.a": 0.16,     # contact size
    "Cnt.b": 0.18,     # contact space
    "Cnt.b1": 0.20,    # contact space in an array of more than four rows and columns
    "Cnt.c": 0.07,     # Activ enclosure of Cont
    "V1.a": 0.19,      # via size, Via1 and Vian
    "V1.b": 0.22,
    "V1.c1": 0.05,     # metal end enclosure of a via
    "Vn.b1": 0.29,     # via space in an array of more than three rows and columns
    "pSD.c1": 0.03,
    "NW.c": 0.31,      # NWell enclosure of N+Activ
    "NBL.a": 1.00,
    "Cnt.d": 0.07,     # GatPoly enclosure of Cont
    "Mn.d": 0.144,     # Metal2 to Metal5 area
    "M1.b": 0.18,      # Metal1 space
    "Mn.b": 0.21,      # Metal2 to Metal5 space
    "MIM.b": 0.60,     # MIM space
    "MIM.c": 0.60,     # Metal5 enclosure of MIM
    "TV1.a": 0.42,     # TopVia1 size
    "TV1.b": 0.42,
    "TV1.d": 0.42,     # TopMetal1 enclosure of TopVia1
    "TM1.a": 1.64,     # TopMetal1 width
    "TM1.b": 1.64,
    "TV2.a": 0.90,     # TopVia2 size
    "TV2.b": 1.06,
    "TV2.c": 0.50,     # TopMetal1 enclosure of TopVia2
    "TM2.a": 2.00,
    "TM2.b": 2.00,
}

# kit model name to SG13_dev PCell name
PCELLS = {
    "npn13G2": "npn13G2",
    "rppd": "rppd",
    "cap_cmim": "cmim",
    "sg13_lv_nmos": "nmos",
}

_loaded = False


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = os.path.join(root, KIT)
    if not os.path.isdir(path):
        raise RuntimeError(f"no {KIT} under PDK_ROOT ({root})")
    return path


def load_pcells():
    global _loaded
    if _loaded:
        return
    base = os.path.join(kit_root(), "libs.tech", "klayout", "python")
    sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api", "source", "python")]

    # the kit's library writes preprocessed modules under fixed names in the temp
    # folder and deletes them, so two builds at once collide; each gets its own folder
    private = tempfile.mkdtemp(prefix="thali-pcells-")
    saved = tempfile.tempdir
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)
    _loaded = True


def um(value):
    """PCell parameter string for a length in metres."""
    return f"{round(value * 1e6, 4):g}u"
