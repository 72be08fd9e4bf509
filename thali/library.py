from thali.primitives import Array, Device, Pattern, Ring

HBT_UNIT = Device("npn13G2", {"Nx": 1, "le": 0.9e-6, "we": 0.07e-6})


def hbt_pair(name, rows, unit=HBT_UNIT):
    """Common-centroid npn13G2 pair with a dummy at each row end, sides A and B on a shared emitter.

    A dummy has its base and emitter on VSS and its collector open. The kit's KLayout
    extraction drops a device whose terminals are all on one net, so a fully shorted
    dummy would be invisible to LVS.
    """
    nets = {
        "A": {"C": "CA", "B": "BA", "E": "E", "S": "VSS"},
        "B": {"C": "CB", "B": "BB", "E": "E", "S": "VSS"},
        "D": {"C": None, "B": "VSS", "E": "VSS", "S": "VSS"},
    }
    # the inner p+ ring ties the HBTs' own substrate, which the NBL band cuts off in extraction
    rings = (Ring("substrate", "VSS", width=0.6, clearance=0.6),
             Ring("nbl", "VCC", width=1.6, clearance=1.0),
             Ring("substrate", "VSS", width=1.0, clearance=1.0))
    return Array(name, unit, Pattern(rows), nets, rings)


# every array that make layout builds
ARRAYS = [
    hbt_pair("hbt_pair_2", ("DABBAD",)),
    hbt_pair("hbt_pair_4", ("DABBAD", "DBAABD")),
]
