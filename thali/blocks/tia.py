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

# supply decoupling, 9 pF
decoupling = library.cmim_array("tia_decoupling", 6, 10, Device("cap_cmim", {"w": 10e-6, "l": 10e-6}),
                                {"A": ("VCC", "VSS")})


# offset loop: two HBT pairs amplify the output offset, an RC at the correction gates
# is the loop's dominant pole, and a degenerated NMOS pair sinks the correction from
# INP and INN. The 21 kohm a side and 0.6 pF across at its input keep the data out of the
# sense pairs above 6 MHz. Without them the second pair swung from rail to rail during
# the eye run.
sense_input = library.rppd_pair("tia_sense_input", 2, Device("rppd", {"w": 0.5e-6, "l": 20e-6, "b": 0}),
                                side_a=("OUTP", "loop_inp"), side_b=("OUTN", "loop_inn"))
sense_filter = library.cmim_array("tia_sense_filter", 1, 4, Device("cap_cmim", {"w": 10e-6, "l": 10e-6}),
                                  {"A": ("loop_inp", "loop_inn")})
sense_pair = library.find("hbt_pair_4")
sense_load = library.rppd_pair("tia_sense_load", 2, Device("rppd", {"w": 1e-6, "l": 45e-6, "b": 0}),
                               side_a=("VCC", "loop_c1a"), side_b=("VCC", "loop_c1b"))
loop_pair = library.find("hbt_pair_2")
loop_load = library.rppd_pair("tia_loop_load", 2, Device("rppd", {"w": 1e-6, "l": 45e-6, "b": 0}),
                              side_a=("VCC", "loop_c2a"), side_b=("VCC", "loop_c2b"))

# 500 kohm a side into 8.2 pF between the gates, a pole near 17 kHz with the loads and the
# capacitors below. The resistor is eight long straight segments a side, because a chain of
# many short rppd segments left ngspice's noise analysis unstable above 8 GHz, and the kit's
# KLayout deck reads a bent segment's l and ps in its own measure, not the PCell's.
loop_filter = library.rppd_pair("tia_loop_filter", 8, Device("rppd", {"w": 0.5e-6, "l": 120e-6, "b": 0}),
                                side_a=("loop_c2a", "loop_gn"), side_b=("loop_c2b", "loop_gp"))
loop_capacitor = library.cmim_array("tia_loop_capacitor", 6, 9, Device("cap_cmim", {"w": 10e-6, "l": 10e-6}),
                                    {"A": ("loop_gp", "loop_gn")})

# 1.2 pF from each gate to VSS. The correction pair has no tail, so it does not reject a
# common-mode move of its gates, which the second pair's tail passes on as the pair is
# steered. Without these the loop peaked by 1.6 dB at 2.5 MHz.
loop_common = library.cmim_array("tia_loop_common", 2, 8, Device("cap_cmim", {"w": 10e-6, "l": 10e-6}),
                                 {"A": ("loop_gp", "VSS"), "B": ("loop_gn", "VSS")})

# The mean photocurrent always leaves INP, so the INN side sinks about 75 uA through
# 7.4 kohm while the INP side, behind 50 kohm, only has to cover mismatch of either sign.
# Short channels keep Cgs from bypassing the degeneration, and with it the channel's
# noise, below 10 GHz.
correction = library.nmos_pair("tia_correction", ("DABBAD",),
                               Device("sg13_lv_nmos", {"w": 2e-6, "l": 0.13e-6, "ng": 1}),
                               sources=("loop_sp", "loop_sn"))
correction_n_degeneration = library.rppd_string("tia_correction_n_degeneration", 2,
                                                Device("rppd", {"w": 1e-6, "l": 14e-6, "b": 0}), ends=("loop_sn", "VSS"))
correction_p_degeneration = library.rppd_string("tia_correction_p_degeneration", 4,
                                                Device("rppd", {"w": 0.5e-6, "l": 24e-6, "b": 0}), ends=("loop_sp", "VSS"))

# loop bias: 44 kohm into one unit of about 23 uA, twice into each pair's tail
loop_bias_resistor = library.rppd_string("tia_loop_bias_resistor", 4, Device("rppd", {"w": 0.5e-6, "l": 21.1e-6, "b": 0}),
                                         ends=("VCC", "loop_bias"))
loop_mirror = library.nmos_mirror("tia_loop_mirror", Device("sg13_lv_nmos", {"w": 2e-6, "l": 0.5e-6, "ng": 1}), "loop_bias",
                                  {"A": ("loop_e1", 2), "B": ("loop_e2", 2)})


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
    place("sense_input", sense_input),
    place("sense_filter", sense_filter),
    place("sense_pair", sense_pair, CA="loop_c1a", BA="loop_inp", E="loop_e1", CB="loop_c1b", BB="loop_inn"),
    place("sense_load", sense_load),
    place("loop_pair", loop_pair, CA="loop_c2a", BA="loop_c1a", E="loop_e2", CB="loop_c2b", BB="loop_c1b"),
    place("loop_load", loop_load),
    place("loop_filter", loop_filter),
    place("loop_capacitor", loop_capacitor),
    place("loop_common", loop_common),
    place("correction", correction, DA="INP", GA="loop_gp", DB="INN", GB="loop_gn"),
    place("correction_n_degeneration", correction_n_degeneration),
    place("correction_p_degeneration", correction_p_degeneration),
    place("loop_bias_resistor", loop_bias_resistor),
    place("loop_mirror", loop_mirror),
))
