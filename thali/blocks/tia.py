from thali import library
from thali.primitives import Block, Device, Instance

PORTS = ("INP", "INN", "OUTP", "OUTN", "VCC", "VSS")

# input pair, 1 mA a side from the tail, 0.5 mA per emitter
input_pair = library.find("hbt_pair_2")

# second pair, 1.5 mA a side from a tail each, with 60 ohm between the emitters; its
# collectors are the outputs
gain_pair = library.find("hbt_split_pair_2")
degeneration = library.rppd_string("tia_degeneration", 2, Device("rppd", {"w": 8e-6, "l": 0.65e-6, "b": 0}),
                                   ends=("e2a", "e2b"))

# feedback, 1.8 kohm a side, crosswise from the outputs to the inputs
FEEDBACK_SEGMENTS = 4
feedback = library.rppd_pair("tia_feedback", FEEDBACK_SEGMENTS, Device("rppd", {"w": 2e-6, "l": 3.2e-6, "b": 0}),
                             side_a=("OUTP", "INP"), side_b=("OUTN", "INN"))

# collector loads, 270 ohm and 167 ohm a side
first_load = library.rppd_pair("tia_first_load", 2, Device("rppd", {"w": 4e-6, "l": 1.81e-6, "b": 0}),
                               side_a=("VCC", "c1a"), side_b=("VCC", "c1b"))
second_load = library.rppd_pair("tia_second_load", 2, Device("rppd", {"w": 4e-6, "l": 1.02e-6, "b": 0}),
                                side_a=("VCC", "OUTN"), side_b=("VCC", "OUTP"))

# 240 ohm and 50 fF from each first-stage collector to VCC: the loop's dominant pole and
# the zero that damps it
zero = library.rppd_pair("tia_zero", 2, Device("rppd", {"w": 4e-6, "l": 1.6e-6, "b": 0}),
                         side_a=("c1a", "z1a"), side_b=("c1b", "z1b"))
compensation = library.cmim_array("tia_compensation", 1, 4, Device("cap_cmim", {"w": 4e-6, "l": 4e-6}),
                                  {"A": ("z1a", "VCC"), "B": ("z1b", "VCC")})

# bias: 3.8 kohm into one 0.25 mA unit, mirrored 8 times into the first tail and 6 times
# into each of the second pair's tails
bias_resistor = library.rppd_string("tia_bias_resistor", 4, Device("rppd", {"w": 1e-6, "l": 3.4e-6, "b": 0}),
                                    ends=("VCC", "bias"))
mirror = library.nmos_mirror("tia_mirror", Device("sg13_lv_nmos", {"w": 10e-6, "l": 0.5e-6, "ng": 2}), "bias",
                             {"A": ("e1", 8), "B": ("e2a", 6), "C": ("e2b", 6)})

# supply decoupling
decoupling = library.cmim_array("tia_decoupling", 4, 8, Device("cap_cmim", {"w": 10e-6, "l": 10e-6}),
                                {"A": ("VCC", "VSS")})


def place(name, array, **nets):
    """An instance whose ports keep their own names as nets unless renamed."""
    return Instance(name, array, {port: nets.get(port, port) for port in array.ports})


TIA = Block("tia", PORTS, (
    place("input_pair", input_pair, CA="c1a", BA="INP", E="e1", CB="c1b", BB="INN"),
    place("gain_pair", gain_pair, CA="OUTN", BA="c1a", EA="e2a", CB="OUTP", BB="c1b", EB="e2b"),
    place("degeneration", degeneration),
    place("feedback", feedback),
    place("first_load", first_load),
    place("second_load", second_load),
    place("zero", zero),
    place("compensation", compensation),
    place("bias_resistor", bias_resistor),
    place("mirror", mirror),
    place("decoupling", decoupling),
))
