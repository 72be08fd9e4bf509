from thali import library
from thali.assemble import Floorplan, Place, Tap, Track
from thali.primitives import Block, Device, Instance

PORTS = ("INP", "INN", "OUTP", "OUTN", "VCC", "VSS")

# input pair, 1 mA a side from the tail, 0.5 mA per emitter
input_pair = library.find("hbt_pair_2")

# second pair, 1.5 mA a side from a tail each, with 76 ohm between the emitters, about 88 ohm
# with the emitter wiring; its collectors are the outputs. The degeneration narrows the loop
# gain's spread over the HBT corners, and with it the peaking at the cold ones.
gain_pair = library.find("hbt_split_pair_2")
degeneration = library.rppd_string("tia_degeneration", 2, Device("rppd", {"w": 8e-6, "l": 0.9e-6, "b": 0}),
                                   ends=("e2a", "e2b"), wide_stubs=True)

# feedback, 1.02 kohm a side, crosswise from the outputs to the inputs
FEEDBACK_SEGMENTS = 4
feedback = library.rppd_pair("tia_feedback", FEEDBACK_SEGMENTS, Device("rppd", {"w": 2e-6, "l": 1.7e-6, "b": 0}),
                             side_a=("OUTP", "INP"), side_b=("OUTN", "INN"))

# collector loads, 270 ohm and 167 ohm a side with their wiring. Each head carries its side's
# whole collector current, up to 1.6 mA, so the heads take pin-wide stubs and the joins 1 um
# tracks; the segments are drawn longer by the resistance that the narrow heads had, so that
# the loop gain holds.
first_load = library.rppd_pair("tia_first_load", 2, Device("rppd", {"w": 4e-6, "l": 2.15e-6, "b": 0}),
                               side_a=("VCC", "c1a"), side_b=("VCC", "c1b"), wide_stubs=True, track_width=1.0)
second_load = library.rppd_pair("tia_second_load", 2, Device("rppd", {"w": 4e-6, "l": 1.35e-6, "b": 0}),
                                side_a=("VCC", "OUTN"), side_b=("VCC", "OUTP"), wide_stubs=True, track_width=1.0)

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
# The sources' 4.9 mA runs round the ring from its ties to its one tap, 2.5 mA a side at the
# fast corners, so the ring is 3.5 um wide and the drain tracks 0.6 um.
mirror = library.nmos_mirror("tia_mirror", Device("sg13_lv_nmos", {"w": 10e-6, "l": 0.5e-6, "ng": 2}), "bias",
                             {"A": ("e1", 8), "B": ("e2a", 6), "C": ("e2b", 6)}, ring_width=3.5, track_width=0.6)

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


def place(name, cell, **nets):
    """An instance whose ports keep their own names as nets unless renamed."""
    return Instance(name, cell, {port: nets.get(port, port) for port in cell.ports})


# the fast core: every device with a terminal on INP, INN, c1a, c1b, OUTP or OUTN. The nets
# that the benches probe are ports, so that they keep their names one level up.
PROBES = ("c1a", "c1b", "e1", "e2a", "e2b", "bias")
LOOP_PORTS = ("loop_inp", "loop_inn", "loop_gp", "loop_gn", "loop_sp", "loop_sn")

TIA_CORE = Block("tia_core", PORTS + PROBES + LOOP_PORTS, (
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
    place("correction", correction, DA="INP", GA="loop_gp", DB="INN", GB="loop_gn"),
    place("sense_input", sense_input),
))

TIA = Block("tia", PORTS, (
    place("core", TIA_CORE),
    place("decoupling", decoupling),
    place("sense_filter", sense_filter),
    place("sense_pair", sense_pair, CA="loop_c1a", BA="loop_inp", E="loop_e1", CB="loop_c1b", BB="loop_inn"),
    place("sense_load", sense_load),
    place("loop_pair", loop_pair, CA="loop_c2a", BA="loop_c1a", E="loop_e2", CB="loop_c2b", BB="loop_c1b"),
    place("loop_load", loop_load),
    place("loop_filter", loop_filter),
    place("loop_capacitor", loop_capacitor),
    place("loop_common", loop_common),
    place("correction_n_degeneration", correction_n_degeneration),
    place("correction_p_degeneration", correction_p_degeneration),
    place("loop_bias_resistor", loop_bias_resistor),
    place("loop_mirror", loop_mirror),
))


# core floorplan, from the bottom: the bias row, the tail tracks, the feedback row, the
# input and output tracks, the two pairs with the degeneration beside the second, the
# first-stage collector tracks, the loads and the compensation. INP and INN enter on the left and OUTP and OUTN leave on the right; the
# loop's nets leave at the bottom. A place is the array's own lower-left corner, which lies on
# the top edge of a mirrored array and on the right edge of a turned one.
BIAS_ROW, FEEDBACK_ROW, PAIR_ROW, LOAD_ROW, COMPENSATION_ROW = 3.0, 24.0, 42.0, 69.0, 86.5
VSS_BIAS, E1_TAIL, VCC_BIAS, E2A_TAIL, E2B_TAIL, VSS_FEEDBACK = -5.8, 15.7, 17.4, 19.05, 21.3, 23.15
VSS_LOADS, VCC_LOADS, Z1A, Z1B = 79.4, 81.2, 83.2, 84.0

# the fast tracks are Metal5, the farthest from the substrate below the capacitors' plates, and
# the two sides of each pair run 2.6 um and more apart, because the capacitance between them
# counts twice for a differential signal. Their stubs land with two cuts or more a via: a
# single cut is 9 ohm, and a wider track adds more capacitance than the cuts save.
INP_TRACK, INN_TRACK, VCC_OUTPUTS = 37.0, 39.6, 41.2
C1B, C1A = 64.8, 67.6

# The degeneration stands turned on the second pair's right, with its e2a end level with the
# EA strap, 14.63 um under the turned array's top edge, and its e2b end 8.4 um lower. EA runs
# straight out to it on 3 um of Metal3. EB ends under EA, so e2b climbs to Metal4 at the end of
# its strap, crosses over both straps and falls to its own Metal3 link past the end of the
# pair's collector and base tracks. The drops to the
# mirror carry only the tail currents and are no wider than their joins need, because each
# micrometre of width that crosses OUTP and OUTN adds about 0.1 fF to both.
E2A_STRAP, E2B_STRAP = PAIR_ROW + 11.665, PAIR_ROW + 10.765
E2B_CROSS, E2B_LINK = (E2A_STRAP + E2B_STRAP) / 2, E2A_STRAP - 8.4
DEGENERATION_X = 106.5
E1_DROP, GAIN_VSS, E2B_RISE, E2B_FALL, E2A_DROP, E2B_DROP = 52.9, 56.6, 83.58, 94.5, 99.0, 104.0
# vcc_right and vss_right carry nearly all of the block's 5.3 mA, so 3.4 um of Metal4 keeps
# them under 0.8 of the current limit at every corner
VCC_RIGHT, VSS_RIGHT = 110.0, 113.7

# The mirror's 4.9 mA leaves its ring by one tap, whose landing on the ring's 0.5 um pin is 8 um
# long, 19 cuts a level. The track runs past its join with vss_bias by half its width, which is
# as far down as the port tracks reach.
VSS_MIRROR = 48.92

# the compensation's plates are TopMetal2 strips, reached from below its Metal5 sheet
Z1B_TOP, Z1A_TOP = 80.0, 84.0

CORE_FLOORPLAN = Floorplan(
    places=(
        Place("bias_resistor", 5.5, BIAS_ROW + 10.28, "MX"),
        Place("mirror", 19.5, BIAS_ROW + 13.76, "MX"),
        Place("degeneration", DEGENERATION_X, E2A_STRAP + 14.63, "R270"),
        Place("correction", 0.5, FEEDBACK_ROW + 11.56, "MX"),
        Place("feedback", 40.2, FEEDBACK_ROW + 11.68, "R180"),
        Place("second_load", 62.5, FEEDBACK_ROW + 12.33, "MX"),
        Place("sense_input", 118.5, 38.48, "MX"),
        Place("input_pair", 0.0, PAIR_ROW),
        Place("gain_pair", 54.0, PAIR_ROW + 21.97, "MX"),
        Place("first_load", 14.0, LOAD_ROW - 3.6),
        Place("zero", 56.0, LOAD_ROW),
        Place("compensation", Z1A_TOP + 24.32, COMPENSATION_ROW, "R90"),
    ),
    tracks=(
        Track("inp", "INP", "Metal5", "h", INP_TRACK, landing=0.8),
        Track("inn", "INN", "Metal5", "h", INN_TRACK, landing=0.8),
        Track("outp", "OUTP", "Metal5", "h", INP_TRACK, landing=0.8),
        Track("outn", "OUTN", "Metal5", "h", INN_TRACK, landing=0.8),
        Track("c1a", "c1a", "Metal5", "h", C1A, landing=0.8),
        Track("c1b", "c1b", "Metal5", "h", C1B, landing=0.8),
        Track("e1_drop", "e1", "Metal4", "v", E1_DROP, 1.2),
        Track("e1_tail", "e1", "Metal3", "h", E1_TAIL, 2.0),
        Track("e2a_link", "e2a", "Metal3", "h", E2A_STRAP, 3.0),
        Track("e2a_drop", "e2a", "Metal4", "v", E2A_DROP, 1.6),
        Track("e2a_tail", "e2a", "Metal3", "h", E2A_TAIL, 2.0),
        Track("e2b_link", "e2b", "Metal3", "h", E2B_LINK, 3.0),
        Track("e2b_rise", "e2b", "Metal4", "v", E2B_RISE, 2.4),
        Track("e2b_cross", "e2b", "Metal4", "h", E2B_CROSS, 1.4),
        Track("e2b_fall", "e2b", "Metal4", "v", E2B_FALL, 2.0),
        Track("e2b_drop", "e2b", "Metal4", "v", E2B_DROP, 1.6),
        Track("e2b_tail", "e2b", "Metal3", "h", E2B_TAIL, 2.0),
        Track("bias", "bias", "Metal4", "v", 18.7),
        Track("z1a", "z1a", "Metal3", "h", Z1A),
        Track("z1b", "z1b", "Metal3", "h", Z1B),
        Track("z1a_top", "z1a", "TopMetal2", "v", Z1A_TOP, 2.0),
        Track("z1b_top", "z1b", "TopMetal2", "v", Z1B_TOP, 2.0),
        Track("loop_gp", "loop_gp", "Metal4", "v", 1.6),
        Track("loop_gn", "loop_gn", "Metal4", "v", 2.4),
        Track("loop_sp", "loop_sp", "Metal4", "v", 3.2),
        Track("loop_sn", "loop_sn", "Metal4", "v", 4.0),
        Track("loop_inp", "loop_inp", "Metal4", "v", 118.5 + 2.03 + 4.05),
        Track("loop_inn", "loop_inn", "Metal4", "v", 118.5 + 2.03 + 3.15),
        Track("vcc_loads", "VCC", "Metal3", "h", VCC_LOADS, 1.5),
        Track("vcc_outputs", "VCC", "Metal3", "h", VCC_OUTPUTS, 2.0),
        Track("vcc_bias", "VCC", "Metal3", "h", VCC_BIAS, 0.8),
        Track("vcc_right", "VCC", "Metal4", "v", VCC_RIGHT, 3.4),
        Track("vss_loads", "VSS", "Metal3", "h", VSS_LOADS, 1.4),
        Track("vss_feedback", "VSS", "Metal3", "h", VSS_FEEDBACK, 1.2),
        Track("vss_bias", "VSS", "Metal3", "h", VSS_BIAS, 3.4),
        Track("vss_right", "VSS", "Metal4", "v", VSS_RIGHT, 3.4),
        Track("vss_gain", "VSS", "Metal4", "v", GAIN_VSS, 0.8),
        Track("vss_mirror", "VSS", "Metal4", "v", VSS_MIRROR, 6.6),
    ),
    joins=(
        ("e1_tail", "e1_drop"), ("e2a_link", "e2a_drop"), ("e2a_tail", "e2a_drop"),
        ("e2b_cross", "e2b_rise"), ("e2b_cross", "e2b_fall"), ("e2b_link", "e2b_fall"), ("e2b_link", "e2b_drop"),
        ("e2b_tail", "e2b_drop"),
        ("z1a", "z1a_top"), ("z1b", "z1b_top"),
        ("vcc_loads", "vcc_right"), ("vcc_outputs", "vcc_right"), ("vcc_bias", "vcc_right"),
        ("vss_loads", "vss_right"), ("vss_feedback", "vss_right"), ("vss_bias", "vss_right"),
        ("vss_feedback", "vss_gain"), ("vss_bias", "vss_mirror"),
    ),
    taps={
        ("input_pair", "BA"): Tap("inp", 0.1),
        ("input_pair", "BB"): Tap("inn", 0.05),
        # each first-stage collector's current runs straight down from its load on a stub wide
        # enough for it, and not along the narrow fast track
        ("input_pair", "CA"): Tap("c1a", 0.8466, landing=1.6, width=0.6),
        ("input_pair", "CB"): Tap("c1b", 0.867, landing=1.6, width=0.6),
        ("first_load", "c1a"): Tap("c1a", 0.298, width=0.6),
        ("first_load", "c1b"): Tap("c1b", 0.27, width=0.6),
        ("input_pair", "VCC"): Tap("vcc_loads", 0.3),
        ("input_pair", "VSS"): Tap("vss_loads", 0.05),
        ("gain_pair", "BA"): Tap("c1a", 0.05),
        ("gain_pair", "BB"): Tap("c1b", 0.03),
        # so do the outputs' currents, from the second load to the second pair
        ("gain_pair", "CA"): Tap("outn", 0.650, landing=2.4, width=1.2),
        ("gain_pair", "CB"): Tap("outp", 0.367, landing=2.4, width=1.2),
        ("second_load", "OUTN"): Tap("outn", 0.677, width=1.2),
        ("second_load", "OUTP"): Tap("outp", 0.778, width=1.2),
        ("gain_pair", "VCC"): Tap("vcc_outputs", 0.2683),
        ("gain_pair", "VSS"): Tap("vss_gain", 0.05),
        ("correction", "DA"): Tap("inp", 0.88),
        # the sense resistors' output pins lie 0.8 um apart, too close for two wide landings
        ("sense_input", "OUTP"): Tap("outp", 0.5, landing=0.0),
        ("sense_input", "OUTN"): Tap("outn", 0.5, landing=0.0),
        ("correction", "VSS"): Tap("vss_feedback", 0.5),
        # each drain track is reached at x 56, 47.5 and 50 with half its units on either side
        ("mirror", "e1"): Tap("e1_tail", 0.5812, landing=3.0),
        ("mirror", "e2a"): Tap("e2a_tail", 0.3928),
        ("mirror", "e2b"): Tap("e2b_tail", 0.4447),
        ("mirror", "bias"): Tap("bias", 0.03),
        ("mirror", "VSS"): Tap("vss_mirror", 0.45865, landing=8.0),
        ("bias_resistor", "VCC"): Tap("vcc_bias", 0.5),
        ("bias_resistor", "VSS"): Tap("vss_bias", 0.5),
        ("degeneration", "VSS"): Tap("vss_right", 0.9),
        ("compensation", "VCC"): Tap("vcc_loads", 0.05),
        ("sense_input", "VSS"): Tap("vss_bias", 0.1),
        ("first_load", "VCC"): Tap("vcc_loads", 0.5),
        ("second_load", "VCC"): Tap("vcc_outputs", 0.5),
        ("first_load", "VSS"): Tap("vss_loads", 0.5),
        ("second_load", "VSS"): Tap("vss_feedback", 0.5),
        ("zero", "VSS"): Tap("vss_loads", 0.9),
        ("zero", "z1a"): Tap("z1a"),
        ("zero", "z1b"): Tap("z1b"),
        ("compensation", "z1a"): Tap("z1a_top"),
        ("compensation", "z1b"): Tap("z1b_top"),
        ("feedback", "VSS"): Tap("vss_feedback", 0.5),
        ("degeneration", "e2a"): Tap("e2a_link"),
        ("degeneration", "e2b"): Tap("e2b_link"),
        ("input_pair", "E"): Tap("e1_drop", 0.5),
        ("gain_pair", "EA"): Tap("e2a_link", 1.0),
        ("gain_pair", "EB"): Tap("e2b_rise", 1.0),
    },
    edges={"INP": "left", "INN": "left", "OUTP": "right", "OUTN": "right", "VCC": "bottom", "VSS": "bottom",
           "loop_inp": "bottom", "loop_inn": "bottom", "loop_gp": "bottom", "loop_gn": "bottom",
           "loop_sp": "bottom", "loop_sn": "bottom"},
)


# block floorplan, from the bottom: the loop's capacitors, its filter resistor, the resistor row
# and the pair row with the loop's tracks between them, the decoupling, and the core at the top,
# so that INP and INN enter on the left and OUTP and OUTN leave on the right as in the core. The
# loop's nets run down the left margin and under the capacitors' plates on Metal3 and Metal4,
# which no capacitor array uses.
CORE_Y = 520.0
# how far the core's outline reaches below its own origin; that edge lies on CORE_Y
CORE_BOTTOM = 9.5
LOOP_CAPACITOR_Y, LOOP_COMMON_Y, FILTER_TOP, RESISTOR_TOP, PAIR_ROW_TOP, DECOUPLING_Y = (
    2.0, 148.0, 252.0, 309.0, 358.5, 362.0)
RESISTOR_ROW = RESISTOR_TOP - 52.68
LOOP_VSS_LOW = FILTER_TOP + 1.8
LOOP_X = 10.0

# the core's ports at its bottom edge, in the block
CORE_GP, CORE_GN, CORE_SP, CORE_SN = 2.75, 3.55, 4.35, 5.15
CORE_VCC, CORE_VSS, CORE_INN, CORE_INP = 111.15, 114.85, 124.83, 125.73
LOOP_C2A_LEFT, LOOP_C2B_LEFT, VCC_LEFT = 6.4, 7.2, 1.0

# the loop's tracks between the resistor row and the pair row
CHANNEL = RESISTOR_TOP + 0.8
(LOOP_VSS, LOOP_VCC, LOOP_INP, LOOP_INN, LOOP_C1A, LOOP_C1B, LOOP_E1, LOOP_C2A, LOOP_C2B, LOOP_E2,
 LOOP_BIAS) = (CHANNEL + 1.0, CHANNEL + 2.6, CHANNEL + 3.8, CHANNEL + 4.6, CHANNEL + 5.4, CHANNEL + 6.2,
               CHANNEL + 7.0, CHANNEL + 7.8, CHANNEL + 8.6, CHANNEL + 9.4, CHANNEL + 10.2)

# the correction pair's source degeneration lies turned between the decoupling and the core, so
# that the sources' nets stay short: wiring capacitance on them bypasses the degeneration and lets
# the pair's channel noise reach INP and INN
DEGENERATION_TOP = CORE_Y - 1.5
DEGENERATION_VSS = DECOUPLING_Y + 142.2 + 1.2

# The supplies enter at the right edge just under the core, which draws nearly all of the
# block's current, on one wide strap each; from the bottom edge the 2 um tracks down the block
# put about 23 ohm in series with the mirror's 4.9 mA.
SUPPLY_PORTS = CORE_Y - 8.0

# the plates' strips on TopMetal2, in the block
DECOUPLING_STRIP = DECOUPLING_Y + 31.32 + 1.0
LOOP_CAPACITOR_STRIP = LOOP_CAPACITOR_Y + 31.32 + 1.0
COMMON_GN_STRIP, COMMON_GP_STRIP = LOOP_COMMON_Y + 35.32 + 1.0, LOOP_COMMON_Y + 39.32 + 1.0
SENSE_FILTER_X = 73.0
SENSE_STRIP_X = SENSE_FILTER_X + 35.1

TIA_FLOORPLAN = Floorplan(
    places=(
        Place("core", 0.0, CORE_Y),
        Place("decoupling", 0.0, DECOUPLING_Y),
        Place("sense_pair", LOOP_X, PAIR_ROW_TOP, "MX"),
        Place("loop_pair", 67.0, PAIR_ROW_TOP, "MX"),
        Place("loop_mirror", 127.0, PAIR_ROW_TOP, "MX"),
        Place("correction_p_degeneration", 8.0, DEGENERATION_TOP, "R270"),
        Place("correction_n_degeneration", 41.0, DEGENERATION_TOP, "R270"),
        Place("loop_bias_resistor", LOOP_X + 22.5, RESISTOR_TOP, "MX"),
        Place("sense_load", LOOP_X + 34.0, RESISTOR_TOP, "MX"),
        Place("loop_load", LOOP_X + 48.0, RESISTOR_TOP, "MX"),
        Place("sense_filter", SENSE_FILTER_X, RESISTOR_TOP - 49.8),
        Place("loop_filter", LOOP_X, FILTER_TOP, "R270"),
        Place("loop_common", LOOP_X, LOOP_COMMON_Y),
        Place("loop_capacitor", LOOP_X, LOOP_CAPACITOR_Y),
    ),
    tracks=(
        Track("vcc_port", "VCC", "Metal3", "h", SUPPLY_PORTS, 5.0),
        Track("vss_port", "VSS", "Metal5", "h", SUPPLY_PORTS, 5.0),
        Track("inp", "INP", "Metal5", "h", CORE_Y + CORE_BOTTOM + 37.0),
        Track("inn", "INN", "Metal5", "h", CORE_Y + CORE_BOTTOM + 39.6),
        Track("outp", "OUTP", "Metal5", "h", CORE_Y + CORE_BOTTOM + 37.0),
        Track("outn", "OUTN", "Metal5", "h", CORE_Y + CORE_BOTTOM + 39.6),
        Track("vcc", "VCC", "Metal4", "v", CORE_VCC, 3.4),
        Track("vss", "VSS", "Metal4", "v", CORE_VSS, 3.4),
        Track("vcc_strip", "VCC", "TopMetal2", "h", DECOUPLING_STRIP, 2.0),
        Track("vcc_left", "VCC", "Metal4", "v", VCC_LEFT, 0.4),
        Track("vcc_under", "VCC", "Metal3", "h", DECOUPLING_STRIP, 1.0),
        Track("loop_vcc", "VCC", "Metal3", "h", LOOP_VCC, 1.0),
        Track("loop_vss", "VSS", "Metal3", "h", LOOP_VSS, 1.0),
        Track("loop_vss_low", "VSS", "Metal3", "h", LOOP_VSS_LOW, 1.0),
        Track("loop_gp", "loop_gp", "Metal4", "v", CORE_GP),
        Track("loop_gn", "loop_gn", "Metal4", "v", CORE_GN),
        Track("loop_sp", "loop_sp", "Metal4", "v", CORE_SP),
        Track("loop_sn", "loop_sn", "Metal4", "v", CORE_SN),
        Track("loop_inp", "loop_inp", "Metal4", "v", CORE_INP),
        Track("loop_inn", "loop_inn", "Metal4", "v", CORE_INN),
        Track("degeneration_vss", "VSS", "Metal3", "h", DEGENERATION_VSS, 1.0),
        Track("loop_inp_channel", "loop_inp", "Metal3", "h", LOOP_INP),
        Track("loop_inn_channel", "loop_inn", "Metal3", "h", LOOP_INN),
        Track("loop_inp_strip", "loop_inp", "TopMetal2", "v", SENSE_STRIP_X, 2.0),
        Track("loop_c1a", "loop_c1a", "Metal3", "h", LOOP_C1A),
        Track("loop_c1b", "loop_c1b", "Metal3", "h", LOOP_C1B),
        Track("loop_e1", "loop_e1", "Metal3", "h", LOOP_E1),
        Track("loop_c2a", "loop_c2a", "Metal3", "h", LOOP_C2A),
        Track("loop_c2b", "loop_c2b", "Metal3", "h", LOOP_C2B),
        Track("loop_c2a_left", "loop_c2a", "Metal4", "v", LOOP_C2A_LEFT),
        Track("loop_c2b_left", "loop_c2b", "Metal4", "v", LOOP_C2B_LEFT),
        Track("loop_e2", "loop_e2", "Metal3", "h", LOOP_E2),
        Track("loop_bias", "loop_bias", "Metal3", "h", LOOP_BIAS),
        Track("capacitor_gp", "loop_gp", "TopMetal2", "h", LOOP_CAPACITOR_STRIP, 2.0),
        Track("common_gp", "loop_gp", "TopMetal2", "h", COMMON_GP_STRIP, 2.0),
        Track("common_gn", "loop_gn", "TopMetal2", "h", COMMON_GN_STRIP, 2.0),
    ),
    joins=(
        ("vcc_port", "vcc"), ("vss_port", "vss"),
        ("vcc_strip", "vcc_left"), ("vcc_under", "vcc_left"), ("vcc_under", "vcc"), ("loop_vcc", "vcc"),
        ("loop_vss", "vss"), ("loop_vss_low", "vss"), ("degeneration_vss", "vss"),
        ("loop_inp_channel", "loop_inp"), ("loop_inn_channel", "loop_inn"), ("loop_inp_channel", "loop_inp_strip"),
        ("loop_c2a", "loop_c2a_left"), ("loop_c2b", "loop_c2b_left"),
        ("capacitor_gp", "loop_gp"), ("common_gp", "loop_gp"), ("common_gn", "loop_gn"),
    ),
    taps={
        ("sense_filter", "loop_inn"): Tap("loop_inn_channel", 0.3),
        ("sense_filter", "loop_inp"): Tap("loop_inp_strip"),
        ("sense_pair", "BA"): Tap("loop_inp_channel", 0.02),
        ("sense_pair", "BB"): Tap("loop_inn_channel", 0.02),
        ("loop_filter", "loop_c2a"): Tap("loop_c2a_left"),
        ("loop_filter", "loop_c2b"): Tap("loop_c2b_left"),
        ("loop_capacitor", "loop_gp"): Tap("capacitor_gp"),
        ("loop_common", "loop_gp"): Tap("common_gp"),
        ("loop_common", "loop_gn"): Tap("common_gn"),
        ("loop_capacitor", "loop_gn"): Tap("loop_gn", 0.0),
        ("loop_filter", "loop_gp"): Tap("loop_gp"),
        ("loop_filter", "loop_gn"): Tap("loop_gn"),
        ("loop_pair", "CA"): Tap("loop_c2a", 0.95),
        ("loop_pair", "CB"): Tap("loop_c2b", 0.9),
        ("loop_pair", "BA"): Tap("loop_c1a", 0.05),
        ("loop_pair", "BB"): Tap("loop_c1b", 0.1),
        ("loop_mirror", "loop_bias"): Tap("loop_bias", 0.7),
        ("loop_mirror", "loop_e1"): Tap("loop_e1", 0.25),
        ("loop_mirror", "loop_e2"): Tap("loop_e2", 0.9),
        ("loop_load", "loop_c2a"): Tap("loop_c2a"),
        ("loop_load", "loop_c2b"): Tap("loop_c2b"),
        ("sense_pair", "VCC"): Tap("loop_vcc", 0.9),
        ("loop_pair", "VCC"): Tap("loop_vcc", 0.75),
        ("sense_load", "VCC"): Tap("loop_vcc"),
        ("loop_load", "VCC"): Tap("loop_vcc"),
        ("loop_bias_resistor", "VCC"): Tap("loop_vcc"),
        ("sense_pair", "VSS"): Tap("loop_vss", 0.184),
        ("loop_pair", "VSS"): Tap("loop_vss", 0.05),
        ("loop_mirror", "VSS"): Tap("loop_vss", 0.9),
        ("sense_load", "VSS"): Tap("loop_vss_low", 0.5),
        ("loop_load", "VSS"): Tap("loop_vss_low", 0.5),
        ("correction_p_degeneration", "VSS"): Tap("degeneration_vss", 0.05),
        ("correction_n_degeneration", "VSS"): Tap("degeneration_vss", 0.05),
        ("loop_bias_resistor", "VSS"): Tap("loop_vss_low", 0.5),
        ("decoupling", "VSS"): Tap("vss", 0.5),
        ("loop_common", "VSS"): Tap("vss", 0.5),
        ("loop_filter", "VSS"): Tap("vss", 0.5),
    },
    edges={"INP": "left", "INN": "left", "OUTP": "right", "OUTN": "right", "VCC": "right", "VSS": "right"},
    labels=("c1a", "c1b", "e1", "e2a", "e2b", "bias", "loop_inp", "loop_inn", "loop_gp", "loop_gn", "loop_sp", "loop_sn",
            "loop_c1a", "loop_c1b", "loop_e1", "loop_c2a", "loop_c2b", "loop_e2"),
)

FLOORPLANS = {"tia_core": CORE_FLOORPLAN, "tia": TIA_FLOORPLAN}
