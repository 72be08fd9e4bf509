import math
import re

import numpy as np
import pytest
from hand import side_capacitance, side_resistance
from spice import ROOT, figure, kit_header, ngspice, spec_corner

from thali import eye, netlist, photodiode
from thali.blocks import tia
from thali.primitives import Array, Block

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# kit values: npn13G2 emission coefficient and emitter resistance scale (sg13g2_hbt_mod.lib, cornerHBT.lib)
EMISSION = 1.018
EMITTER_OHMS = {"tt": 7.13 * 4, "ss_rwcs_hwcs": 7.13 * 4 * 1.27, "ff_rbcs_hbcs": 7.13 * 4 * 0.73}


def side_transconductance(currents, corner):
    """Transconductance seen at the base of one side's parallel Nx=1 units."""
    thermal = BOLTZMANN * (spec_corner(corner)["temp"] + 273.15) / CHARGE
    total = sum(currents)
    return 1 / (EMISSION * thermal / total + EMITTER_OHMS[corner] / len(currents))


def bench_lines():
    text = (ROOT / "benches" / "ac.sp").read_text()
    return text[text.index("vvcc"):text.index(".control")]


def units(array, label):
    """Netlist numbers of the units of one side, as the netlister counts them."""
    return [index for index, position in enumerate("".join(array.pattern.rows), 1) if position == label]


def echo_lines(name, expression):
    return f'let {name} = {expression}\necho "{name} = $&{name}"'


def placements(block, path="xdut"):
    """Instance name to its netlist path, through every inner block."""
    found = {}
    for instance in block.instances:
        if isinstance(instance.cell, Block):
            found.update(placements(instance.cell, f"{path}.x{instance.name}"))
        else:
            found[instance.name] = f"{path}.x{instance.name}"
    return found


def probes():
    lines, paths = [], placements(tia.TIA)
    for instance, array in (("input_pair", tia.input_pair), ("gain_pair", tia.gain_pair),
                            ("sense_pair", tia.sense_pair), ("loop_pair", tia.loop_pair)):
        for unit in units(array, "A") + units(array, "B"):
            lines.append(echo_lines(f"ic_{instance}_{unit}", f"@q.{paths[instance]}.xq{unit}.qnpn13g2[ic]"))
            lines.append(echo_lines(f"ib_{instance}_{unit}", f"@q.{paths[instance]}.xq{unit}.qnpn13g2[ib]"))
    for unit in units(tia.correction, "A") + units(tia.correction, "B"):
        for parameter in ("gm", "gmb", "gds"):
            lines.append(echo_lines(f"{parameter}_correction_{unit}",
                                    f"@n.{paths['correction']}.xm{unit}.nsg13_lv_nmos[{parameter}]"))
    return "\n".join(lines)


DECK = """* hand comparisons of the TIA
{header}
.include {root}/models/photodiode.spice
.include {root}/models/photocurrent.spice
.include {root}/build/netlist/tia.spice
{bench}
* both correction gates tied to their common mode for the last run
rtie_p xdut.loop_gp tie 1e12
rtie_n xdut.loop_gn tie 1e12
vtie tie 0 dc 0
.control
op
let common = (v(xdut.loop_gp) + v(xdut.loop_gn)) / 2
set common = "$&common"
{probes}
let power = -i(vvcc) * v(VCC)
echo "power = $&power"
let bias = v(xdut.bias)
echo "bias = $&bias"
let loop_bias = v(xdut.loop_bias)
echo "loop_bias = $&loop_bias"
let source_p = v(xdut.loop_sp)
echo "source_p = $&source_p"
let source_n = v(xdut.loop_sn)
echo "source_n = $&source_n"
let offset = v(OUTP) - v(OUTN)
echo "offset = $&offset"
ac dec 100 100meg 100g
let response = mag(v(OUTP) - v(OUTN))
let zt = response[0]
echo "zt = $&zt"
let sense = real(v(OUTP)[0] - v(OUTN)[0])
echo "sense = $&sense"
meas ac corner_hz when response=zt/sqrt(2) fall=1
echo "bw = $&corner_hz"
alter iphoto acmag=0
alter iinject acmag=1
ac dec 100 100meg 100g
let alone = mag(v(OUTP) - v(OUTN))
wrdata alone.txt alone
alter iinject acmag=0
alter iphoto acmag=1
ac dec 50 1k 100meg
let low = mag(v(OUTP) - v(OUTN))
let midband = low[length(low) - 1]
meas ac highpass when low=midband/sqrt(2) rise=1
let dc_ratio = midband / low[0]
echo "dc_ratio = $&dc_ratio"
alter vtie dc = $common
alter rtie_p 1
alter rtie_n 1
op
let tied_source_p = v(xdut.loop_sp)
echo "tied_source_p = $&tied_source_p"
let tied_source_n = v(xdut.loop_sn)
echo "tied_source_n = $&tied_source_n"
.endc
.end
"""


@pytest.fixture(scope="module", params=["tt", "ss_rwcs_hwcs", "ff_rbcs_hbcs"])
def run(request, tmp_path_factory):
    if not (ROOT / "build" / "netlist" / "tia.spice").exists():
        pytest.fail("build/netlist/tia.spice is missing: run make layout first")
    corner = request.param
    folder = tmp_path_factory.mktemp(corner)
    output = ngspice(folder, DECK.format(header=kit_header(corner), root=ROOT, bench=bench_lines(), probes=probes()))
    return corner, folder, output


def side_gm(output, corner, instance, array, label):
    return side_transconductance([figure(output, f"ic_{instance}_{unit}") for unit in units(array, label)], corner)


def loop_gain(corner, output):
    def side(instance, array, label):
        return side_gm(output, corner, instance, array, label)

    first = (side("input_pair", tia.input_pair, "A") + side("input_pair", tia.input_pair, "B")) / 2
    # half of the resistor between the second pair's emitters degenerates each side
    half = side_resistance(tia.degeneration, corner) / 2
    second = (1 / (1 / side("gain_pair", tia.gain_pair, "A") + half)
              + 1 / (1 / side("gain_pair", tia.gain_pair, "B") + half)) / 2
    feedback = side_resistance(tia.feedback, corner)
    first_load = side_resistance(tia.first_load, corner)
    second_load = side_resistance(tia.second_load, corner)
    return first * first_load * second * (second_load * feedback / (second_load + feedback)), feedback


# Rf A / (1 + A) with A from the operating point; the photodiode's shunt path and the
# second stage's input resistance take the last few percent
def test_transimpedance_against_loop_gain(run):
    corner, _, output = run
    gain, feedback = loop_gain(corner, output)
    hand = feedback * gain / (1 + gain)
    simulated = figure(output, "zt")
    print(f"{corner}: loop gain {gain:.1f}, Rf {feedback:.0f} ohm, hand {hand:.0f} ohm, simulated {simulated:.0f} ohm")
    assert simulated == pytest.approx(hand, rel=0.08)


def test_loop_gain_at_least_eight(run):
    corner, _, output = run
    assert loop_gain(corner, output)[0] >= 8


# the reference unit's current, mirrored into every tail unit, and the mean photocurrent, which
# VCC delivers through the feedback resistor
def test_power_against_bias_currents(run):
    corner, _, output = run
    supply = spec_corner(corner)["vdd"]
    reference = (supply - figure(output, "bias")) / side_resistance(tia.bias_resistor, corner)
    count = sum(len(row) - row.count("D") for row in tia.mirror.pattern.rows)
    loop_reference = (supply - figure(output, "loop_bias")) / side_resistance(tia.loop_bias_resistor, corner)
    loop_count = sum(len(row) - row.count("D") for row in tia.loop_mirror.pattern.rows)
    correction = (figure(output, "source_n") / side_resistance(tia.correction_n_degeneration, corner)
                  + figure(output, "source_p") / side_resistance(tia.correction_p_degeneration, corner))
    hand = supply * (count * reference + loop_count * loop_reference + correction + photodiode.photocurrent())
    simulated = figure(output, "power")
    print(f"{corner}: reference {reference * 1e6:.1f} uA x {count}, loop {loop_reference * 1e6:.1f} uA x {loop_count}, "
          f"correction {correction * 1e6:.1f} uA, hand {hand * 1e3:.3f} mW, simulated {simulated * 1e3:.3f} mW")
    assert simulated == pytest.approx(hand, rel=0.08)


def second_order(magnitude, frequency):
    """Damping and natural frequency of a two-pole low-pass from its peak and peak frequency."""
    peak = magnitude.max() / magnitude[0]
    if peak <= 1.0:
        raise ValueError("the response has no peak to fit")
    damping = math.sqrt((1 - math.sqrt(1 - 1 / peak**2)) / 2)
    natural = frequency[magnitude.argmax()] / math.sqrt(1 - 2 * damping**2)
    return damping, natural


def two_pole_bandwidth(damping, natural, pole=photodiode.TRANSIT_POLE):
    frequency = np.logspace(8, 11, 30001)
    ratio = frequency / natural
    response = 1 / np.sqrt(1 + (frequency / pole) ** 2) / np.sqrt((1 - ratio**2) ** 2 + (2 * damping * ratio) ** 2)
    below = np.nonzero(response < 1 / math.sqrt(2))[0]
    if not below.size:
        raise ValueError("the response stays above -3 dB")
    return frequency[below[0]]


def test_second_order_fit_of_a_known_response():
    frequency = np.logspace(8, 11, 3001)
    ratio = frequency / 10e9
    magnitude = 1 / np.sqrt((1 - ratio**2) ** 2 + (2 * 0.3 * ratio) ** 2)
    damping, natural = second_order(magnitude, frequency)
    assert damping == pytest.approx(0.3, rel=0.01)
    assert natural == pytest.approx(10e9, rel=0.01)
    with pytest.raises(ValueError):
        second_order(1 / np.sqrt(1 + (frequency / 10e9) ** 2), frequency)


# a single pole at the transit pole and an ideal, flat TIA: the -3 dB point is the pole
def test_two_pole_bandwidth_of_a_flat_loop():
    assert two_pole_bandwidth(2.0, 1e12) == pytest.approx(photodiode.TRANSIT_POLE, rel=0.01)


# the photodiode's transit-time pole times a second-order loop fitted to the TIA-alone peak
def test_bandwidth_against_two_pole_estimate(run):
    corner, folder, output = run
    data = np.loadtxt(folder / "alone.txt")
    damping, natural = second_order(data[:, 1], data[:, 0])
    hand = two_pole_bandwidth(damping, natural)
    simulated = figure(output, "bw")
    print(f"{corner}: damping {damping:.3f}, natural {natural / 1e9:.2f} GHz, "
          f"hand {hand / 1e9:.2f} GHz, simulated {simulated / 1e9:.2f} GHz")
    assert simulated == pytest.approx(hand, rel=0.05)


# netlist

def test_ports_and_named_hbt_nets():
    text = netlist.block_subcircuit(tia.TIA).splitlines()
    assert text[0] == ".subckt tia INP INN OUTP OUTN VCC VSS"

    # every HBT collector and emitter is a net of tia itself, so that the benches probe it there
    nets = set(tia.TIA.nets)
    for block in (tia.TIA, tia.TIA_CORE):
        for instance in block.instances:
            if isinstance(instance.cell, Array) and instance.cell.device.model == "npn13G2":
                wired = {port: net for port, net in instance.nets.items() if port[0] in "CE"}
                assert len(wired) >= 3 and set(wired.values()) <= nets


# above the offset loop's corner, photocurrent out of INP raises OUTP over OUTN
def test_outp_rises_with_photocurrent(run):
    _, _, output = run
    assert figure(output, "sense") > 0.9 * figure(output, "zt")


def test_feedback_segments():
    for label in ("A", "B"):
        assert sum(row.count(label) for row in tia.feedback.pattern.rows) == tia.FEEDBACK_SEGMENTS


# offset loop

def side_input_resistance(output, corner, instance, array, label):
    thermal = BOLTZMANN * (spec_corner(corner)["temp"] + 273.15) / CHARGE
    return EMISSION * thermal / sum(figure(output, f"ib_{instance}_{unit}") for unit in units(array, label))


def pair_gain(output, corner, instance, array, load_resistance):
    """Differential gain of an HBT pair into resistive loads, each side at its own current."""
    gm_a = side_gm(output, corner, instance, array, "A")
    gm_b = side_gm(output, corner, instance, array, "B")
    return 2 * load_resistance / (1 / gm_a + 1 / gm_b)


def correction_conductance(output, corner, label, degeneration):
    """Drain current per gate volt of one correction side, degenerated, with its body effect."""
    numbers = units(tia.correction, label)
    gm = sum(figure(output, f"gm_correction_{unit}") for unit in numbers)
    others = sum(figure(output, f"gmb_correction_{unit}") + figure(output, f"gds_correction_{unit}") for unit in numbers)
    return gm / (1 + (gm + others) * side_resistance(degeneration, corner))


def offset_loop_gain(corner, output):
    """DC gain T0 around the offset loop at the operating point, from the devices' currents."""
    def input_resistance(instance, array):
        return (side_input_resistance(output, corner, instance, array, "A")
                + side_input_resistance(output, corner, instance, array, "B"))

    # the sense input's rppd against the first pair's base resistance, and the second pair's
    # base resistance across the first pair's loads
    sense = input_resistance("sense_pair", tia.sense_pair)
    divider = sense / (sense + 2 * side_resistance(tia.sense_input, corner))
    load = 1 / (1 / side_resistance(tia.sense_load, corner) + 2 / input_resistance("loop_pair", tia.loop_pair))
    first = divider * pair_gain(output, corner, "sense_pair", tia.sense_pair, load)
    second = pair_gain(output, corner, "loop_pair", tia.loop_pair, side_resistance(tia.loop_load, corner))
    correction = (correction_conductance(output, corner, "A", tia.correction_p_degeneration)
                  + correction_conductance(output, corner, "B", tia.correction_n_degeneration)) / 2
    return first * second * correction * figure(output, "zt"), (first, second, correction)


# The correction pair sinks more from INN than from INP with its gates at one voltage, so
# the loop has only the rest of the mean photocurrent to remove.
def test_leftover_offset_against_loop_gain(run):
    corner, _, output = run
    gain, (first, second, correction) = offset_loop_gain(corner, output)
    imbalance = (figure(output, "tied_source_n") / side_resistance(tia.correction_n_degeneration, corner)
                 - figure(output, "tied_source_p") / side_resistance(tia.correction_p_degeneration, corner))
    hand = (photodiode.photocurrent() - imbalance) * figure(output, "zt") / (1 + gain)
    simulated = figure(output, "offset")
    print(f"{corner}: sense gain {first:.1f} x {second:.1f}, correction {correction * 1e3:.4f} mS, T0 {gain:.1f}, "
          f"imbalance {imbalance * 1e6:.1f} uA, hand {hand * 1e3:.3f} mV, simulated {simulated * 1e3:.3f} mV")
    assert simulated == pytest.approx(hand, rel=0.3)


# well under the filter corner the loop divides the response by 1 + T0
def test_loop_gain_against_low_frequency_response(run):
    corner, _, output = run
    gain, _ = offset_loop_gain(corner, output)
    simulated = figure(output, "dc_ratio")
    print(f"{corner}: 1 + T0 by hand {1 + gain:.2f}, response at 100 MHz over 1 kHz {simulated:.2f}")
    assert simulated == pytest.approx(1 + gain, rel=0.1)


# a pole at the filter, so the closed loop turns up at the filter corner times 1 + T0
def test_highpass_corner_against_loop_gain(run):
    corner, _, output = run
    gain, _ = offset_loop_gain(corner, output)
    resistance = side_resistance(tia.loop_load, corner) + side_resistance(tia.loop_filter, corner)
    # the gates' capacitors to VSS add half their value across the gates
    capacitance = side_capacitance(tia.loop_capacitor, corner) + side_capacitance(tia.loop_common, corner) / 2
    filter_corner = 1 / (2 * math.pi * 2 * resistance * capacitance)
    hand = filter_corner * (1 + gain)
    simulated = figure(output, "highpass")
    print(f"{corner}: filter corner {filter_corner / 1e3:.2f} kHz, T0 {gain:.1f}, hand {hand / 1e6:.3f} MHz, "
          f"simulated {simulated / 1e6:.3f} MHz")
    assert simulated == pytest.approx(hand, rel=0.3)


OFFSET_DECK = """* offset of each sign with no photocurrent
{header}
.include {root}/models/photodiode.spice
.include {root}/models/photocurrent.spice
.include {root}/build/netlist/tia.spice
{bench}
* correction gates to ground for the runs without the offset loop
roff_p xdut.loop_gp 0 1e12
roff_n xdut.loop_gn 0 1e12
.control
alter iphoto dc=0
{runs}
.endc
.end
"""


# A current out of INP or into it stands in for a mismatch offset of either sign. With the loop
# open it must move the output by at least half of its product with the feedback resistor, and
# the loop must take back at least three quarters of that offset, with the INN side sinking
# more for a current out of INP and the INP side for one into it.
@pytest.mark.parametrize("current", [10e-6, -10e-6], ids=["out_of_inp", "into_inp"])
def test_offset_of_each_sign_is_corrected(tmp_path, current):
    runs = ["alter iinject dc=0", "op", echo_lines("neutral", "v(OUTP) - v(OUTN)"),
            echo_lines("neutral_gates", "v(xdut.loop_gn) - v(xdut.loop_gp)")]
    for name, switches in (("closed", []), ("open", ["alter roff_p 1", "alter roff_n 1"])):
        runs += switches + [f"alter iinject dc={current}", "op", echo_lines(name, "v(OUTP) - v(OUTN)"),
                            echo_lines(f"{name}_gates", "v(xdut.loop_gn) - v(xdut.loop_gp)")]
    output = ngspice(tmp_path, OFFSET_DECK.format(header=kit_header("tt"), root=ROOT, bench=bench_lines(),
                                                  runs="\n".join(runs)))
    neutral, closed, opened = figure(output, "neutral"), figure(output, "closed"), figure(output, "open")
    shift = figure(output, "closed_gates") - figure(output, "neutral_gates")
    print(f"{current * 1e6:+.0f} uA: open loop {opened * 1e3:.2f} mV, closed loop {closed * 1e3:.2f} mV "
          f"against {neutral * 1e3:.2f} mV with none, gate difference moved {shift * 1e3:.1f} mV")
    assert opened * current > 0 and abs(opened) > abs(current) * side_resistance(tia.feedback, "tt") / 2
    assert abs(closed - neutral) < abs(opened) / 4
    assert shift * current > 0


EYE_DECK = """* eye of the TIA, photodiode noise off
{header}
.include {root}/models/photodiode.spice
.include {root}/models/photocurrent.spice
.include {root}/models/prbs7.spice
.include {root}/build/netlist/tia.spice
{bench}"""


def test_eye_bench_steps_at_the_trnoise_step():
    text = (ROOT / "benches" / "eye.sp").read_text()
    match = re.search(r"^tran (\S+)p (\S+)n 0 (\S+)p$", text, re.MULTILINE)
    assert match, "no tran line in benches/eye.sp"
    assert float(match.group(3)) * 1e-12 == pytest.approx(photodiode.NOISE_STEP)


# The eye is judged about zero with OUTP as the output that rises with photocurrent: the
# pattern and the output must correlate positively at the delay found, and the same record
# read with the outputs swapped must give a negative eye.
def test_eye_sign_against_outp_polarity(tmp_path):
    text = (ROOT / "benches" / "eye.sp").read_text()
    bench = text[text.index("vvcc"):].replace("light photodiode\n", "light photodiode noise=0\n")
    assert "noise=0" in bench and "wrdata eye.txt" in bench
    ngspice(tmp_path, EYE_DECK.format(header=kit_header("tt"), root=ROOT, bench=bench))
    columns = eye.read(tmp_path / "eye.txt")
    time = eye.column(columns, "time")
    differential = eye.column(columns, "v(outp)") - eye.column(columns, "v(outn)")
    unit, start, length = 1 / photodiode.BIT_RATE, photodiode.PATTERN_START, photodiode.PATTERN_PERIODS * photodiode.PRBS7_PERIOD

    delay = eye.align(time, differential, start, unit, 32, 100e-12)
    bits = np.arange(int((time[-1] - start - delay) / unit) - 1)
    samples = np.interp(start + delay + (bits + 0.5) * unit, time, differential)
    stimulus = 2.0 * eye.pattern(0, bits.size) - 1
    correlation = np.mean((samples - samples.mean()) * stimulus)

    height, _, _ = eye.eye(time, differential, start, delay, unit, 32, length)
    swapped, _, _ = eye.eye(time, -differential, start, eye.align(time, -differential, start, unit, 32, 100e-12),
                            unit, 32, length)
    print(f"delay {delay * 1e12:.1f} ps, correlation {correlation * 1e3:.1f} mV, eye {height * 1e3:.1f} mV, "
          f"swapped {swapped * 1e3:.1f} mV")
    assert correlation > 0
    assert height > 0 > swapped
