# kit values: rppd sheet resistance and end resistance (resistors_mod.lib, cornerRES.lib)
SHEET = {"tt": 260.0, "ss_rwcs_hwcs": 286.0, "ff_rbcs_hbcs": 234.0}
END_OHM_UM = 35.0
WIDTH_GROWTH_UM = 0.006
BEND_UM = (2 / 1.85, 0.18)

# cap_cmim area and perimeter terms (capacitors_mod.lib, cornerCAP.lib)
CAP_AREA = {"tt": 1.5e-15, "ss_rwcs_hwcs": 1.1 * 1.5e-15, "ff_rbcs_hbcs": 0.9 * 1.5e-15}
CAP_PERIMETER = 40e-18


def side_resistance(array, corner):
    """Series resistance of side A of an rppd array, from its segments and the kit's sheet value."""
    width = array.device.params["w"] * 1e6
    bends = array.device.params["b"]
    effective = (bends + 1) * array.device.params["l"] * 1e6 + (BEND_UM[0] * (width + WIDTH_GROWTH_UM) + BEND_UM[1]) * bends
    segments = sum(row.count("A") for row in array.pattern.rows)
    return segments * (SHEET[corner] * effective / (width + WIDTH_GROWTH_UM) + 2 * END_OHM_UM / width)


def side_capacitance(array, corner):
    """Capacitance of side A of a cap_cmim array, from its units and the kit's area and perimeter terms."""
    width = array.device.params["w"] * 1e6
    length = array.device.params["l"] * 1e6
    units = sum(row.count("A") for row in array.pattern.rows)
    return units * (CAP_AREA[corner] * width * length + CAP_PERIMETER * 2 * (width + length))
