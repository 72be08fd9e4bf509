import argparse
import sys

from thali.primitives import COUNTS, Array, Device, Pattern, Ring

HBT_UNIT = Device("npn13G2", {"Nx": 1, "le": 0.9e-6, "we": 0.07e-6})


def hbt_pair(name, rows, unit=HBT_UNIT, emitters=("E", "E")):
    """Common-centroid npn13G2 pair with a dummy at each row end, sides A and B on a shared
    emitter, or each on its own where the two emitters differ (for a degenerated pair).

    A dummy has its base and emitter on VSS and its collector open. The kit's KLayout
    extraction in its flat mode drops a device whose terminals are all on one net, so a
    fully shorted dummy would be invisible to LVS there.
    """
    nets = {
        "A": {"C": "CA", "B": "BA", "E": emitters[0], "S": "VSS"},
        "B": {"C": "CB", "B": "BB", "E": emitters[1], "S": "VSS"},
        "D": {"C": None, "B": "VSS", "E": "VSS", "S": "VSS"},
    }
    # the inner p+ ring ties the HBTs' own substrate, which the NBL band cuts off in extraction
    rings = (Ring("substrate", "VSS", width=0.6, clearance=0.6),
             Ring("nbl", "VCC", width=1.6, clearance=1.0),
             Ring("substrate", "VSS", width=1.0, clearance=1.0))
    return Array(name, unit, Pattern(rows), nets, rings)


def rppd_pair(name, segments, unit, side_a, side_b, wide_stubs=False, track_width=0.0):
    """Two matched rppd strings, each a series of equal segments between its two nets.

    The segments of both sides alternate in ABBA groups along one row, so a side's
    centroid is the row's centre. A dummy segment at each end has one end on VSS and
    the other open, as the HBT dummies have, so that LVS keeps it.
    """
    if segments < 2 or segments % 2:
        raise ValueError(f"rppd_pair.segments: {name} needs an even count of 2 or more, got {segments}")
    nets = {
        "A": {"A": side_a[0], "B": side_a[1], "S": "VSS"},
        "B": {"A": side_b[0], "B": side_b[1], "S": "VSS"},
        "D": {"A": "VSS", "B": None, "S": "VSS"},
    }
    row = "D" + "ABBA" * (segments // 2) + "D"
    return Array(name, unit, Pattern((row,)), nets, (Ring("substrate", "VSS", width=1.0, clearance=1.0),),
                 series=True, wide_stubs=wide_stubs, track_width=track_width)


def rppd_string(name, segments, unit, ends, wide_stubs=False):
    """One rppd string of equal segments in series, with a dummy segment at each end."""
    if segments < 1:
        raise ValueError(f"rppd_string.segments: {name} needs at least one segment, got {segments}")
    nets = {"A": {"A": ends[0], "B": ends[1], "S": "VSS"}, "D": {"A": "VSS", "B": None, "S": "VSS"}}
    return Array(name, unit, Pattern(("D" + "A" * segments + "D",)), nets,
                 (Ring("substrate", "VSS", width=1.0, clearance=1.0),), series=True, wide_stubs=wide_stubs)


def cmim_array(name, rows, columns, unit, sides):
    """cap_cmim units inside a border of dummy units.

    sides maps a label to its (top plate, bottom plate) nets. One side puts every unit in
    parallel. Two sides, A and B, alternate as ABBA in even rows and BAAB in odd rows, so
    both centroids are the array's centre when the columns are a multiple of four. Every
    unit's bottom plate lies on one Metal5 sheet, so the sides share their bottom net. A
    dummy's top plate is tied to that sheet, because a floating plate leaves ngspice's
    operating point ill-defined, and a dummy on another net would load it.
    """
    labels = sorted(sides)
    if labels not in (["A"], ["A", "B"]):
        raise ValueError(f"cmim_array.sides: {name} takes side A, or sides A and B, got {labels}")
    if len({bottom for _, bottom in sides.values()}) != 1:
        raise ValueError(f"cmim_array.sides: {name} needs one bottom net for every side, got {sides}")
    if len(labels) == 2 and columns % 4:
        raise ValueError(f"cmim_array.columns: {name} needs a multiple of four for two sides, got {columns}")
    if rows < 1 or columns < 1:
        raise ValueError(f"cmim_array.rows: {name} needs at least one row and column")
    inner = []
    for row in range(rows):
        order = "ABBA" if row % 2 == 0 else "BAAB"
        inner.append("".join(order[column % 4] if len(labels) == 2 else "A" for column in range(columns)))
    border = "D" * (columns + 2)
    pattern = Pattern((border, *("D" + text + "D" for text in inner), border))
    nets = {label: {"T": top, "B": bottom} for label, (top, bottom) in sides.items()}
    nets["D"] = {"T": sides["A"][1], "B": sides["A"][1]}
    return Array(name, unit, pattern, nets)


def nmos_mirror(name, unit, gate, outputs, ring_width=1.0, track_width=0.0):
    """sg13_lv_nmos mirror: one diode-connected reference unit R in the middle of one row.

    outputs maps a label to its (drain net, unit count); every count must be even. Half of
    each output's units lie on either side of R, mirrored about it, and the labels are
    interleaved. A dummy unit at each end has gate, source and bulk on VSS and an open drain.
    """
    half = {}
    for label, (_, count) in outputs.items():
        if label in ("R", "D"):
            raise ValueError(f"nmos_mirror.outputs: {name} keeps R for the reference and D for dummies, got {label}")
        if count < 2 or count % 2:
            raise ValueError(f"nmos_mirror.outputs: {name} needs an even count for {label}, got {count}")
        half[label] = count // 2
    left = dict(half)
    right = []
    while any(left.values()):
        label = max(left, key=lambda key: (left[key] / half[key], key))
        right.append(label)
        left[label] -= 1
    row = "D" + "".join(reversed(right)) + "R" + "".join(right) + "D"
    nets = {label: {"D": drain, "G": gate, "S": "VSS", "B": "VSS"} for label, (drain, _) in outputs.items()}
    nets["R"] = {"D": gate, "G": gate, "S": "VSS", "B": "VSS"}
    nets["D"] = {"D": None, "G": "VSS", "S": "VSS", "B": "VSS"}
    return Array(name, unit, Pattern((row,)), nets, (Ring("substrate", "VSS", width=ring_width, clearance=1.0),),
                 track_width=track_width, reference="R")


def nmos_pair(name, rows, unit, sources=("SA", "SB")):
    """Common-centroid sg13_lv_nmos pair with a dummy at each row end, each side on its own
    source so that it can be degenerated. A dummy has gate, source and bulk on VSS and an
    open drain, as in the mirror.
    """
    nets = {
        "A": {"D": "DA", "G": "GA", "S": sources[0], "B": "VSS"},
        "B": {"D": "DB", "G": "GB", "S": sources[1], "B": "VSS"},
        "D": {"D": None, "G": "VSS", "S": "VSS", "B": "VSS"},
    }
    return Array(name, unit, Pattern(rows), nets, (Ring("substrate", "VSS", width=1.0, clearance=1.0),))


def find(name):
    return next(array for array in ARRAYS if array.name == name)


# every array of the library that make layout builds; the blocks add their own. The last four
# are sizes that no block uses: six segments a side, two rows of matched capacitors, four
# fingers a unit and four units a side of an NMOS pair.
ARRAYS = [
    hbt_pair("hbt_pair_2", ("DABBAD",)),
    hbt_pair("hbt_pair_4", ("DABBAD", "DBAABD")),
    hbt_pair("hbt_split_pair_2", ("DABBAD",), emitters=("EA", "EB")),
    rppd_pair("rppd_pair_6", 6, Device("rppd", {"w": 1e-6, "l": 4e-6, "b": 0}), ("PA", "NA"), ("PB", "NB")),
    cmim_array("cmim_pair_2x4", 2, 4, Device("cap_cmim", {"w": 6e-6, "l": 6e-6}), {"A": ("TA", "BOT"), "B": ("TB", "BOT")}),
    nmos_mirror("nmos_mirror_4", Device("sg13_lv_nmos", {"w": 4e-6, "l": 1e-6, "ng": 4}), "GATE",
                {"A": ("OA", 2), "B": ("OB", 4)}),
    nmos_pair("nmos_pair_4", ("DABBAABBAD",), Device("sg13_lv_nmos", {"w": 2e-6, "l": 0.5e-6, "ng": 2})),
]


def describe(array):
    device = ", ".join(f"{name} {value * 1e6:g} um" if name not in COUNTS else f"{name} {value:g}"
                       for name, value in array.device.params.items())
    rows = "/".join(array.pattern.rows)
    kind = f"ratioed about {array.reference}" if array.reference else "matched" if len(array.pattern.labels) > 1 \
        else "one side"
    return f"{array.device.model} ({device}), {rows}, {kind}"


def main(argv=None):
    from thali import build

    parser = argparse.ArgumentParser(prog="python3 -m thali.library",
                                     description="lists the arrays of the library and of its blocks, or draws one")
    parser.add_argument("name", nargs="?", help="the array to draw")
    parser.add_argument("--list", action="store_true", help="every array with its device, pattern and outline")
    parser.add_argument("--out", default="build", help="folder of the drawn array's gds and netlist folders")
    args = parser.parse_args(argv)
    arrays = {array.name: array for array in build.arrays()}
    if args.list:
        for array in arrays.values():
            layout, cell = build.tile(array)
            size = cell.dbbox()
            print(f"{array.name}: {describe(array)}, {size.width():.2f} um x {size.height():.2f} um")
        return 0
    if not args.name:
        parser.error("give an array's name, or --list")
    if args.name not in arrays:
        print(f"library: no array {args.name}; python3 -m thali.library --list names them", file=sys.stderr)
        return 2
    outline = build.write_array(arrays[args.name], args.out)
    print(f"wrote {args.out}/gds/{args.name}.gds, {args.out}/netlist/{args.name}.spice and "
          f"{args.out}/netlist/{args.name}.cdl, {outline.width():.2f} um x {outline.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
