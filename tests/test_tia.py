import math

import numpy as np
import pytest
from spice import ROOT, figure, kit_header, ngspice, spec_corner

from thali import netlist, photodiode
from thali.blocks import tia

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# kit values: rppd sheet resistance and end resistance (resistors_mod.lib, cornerRES.lib),
# npn13G2 emission coefficient and emitter resistance scale (sg13g2_hbt_mod.lib, cornerHBT.lib)
SHEET = {"tt": 260.0, "ss_rwcs_hwcs": 286.0, "ff_rbcs_hbcs": 234.0}
END_OHM_UM = 35.0
WIDTH_GROWTH_UM = 0.006
EMISSION = 1.018
EMITTER_OHMS = {"tt": 7.13 * 4, "ss_rwcs_hwcs": 7.13 * 4 * 1.27, "ff_rbcs_hbcs": 7.13 * 4 * 0.73}


def side_resistance(array, corner):
    """Series resistance of side A of an rppd array, from its segments and the kit's sheet value."""
    width = array.device.params["w"] * 1e6
    length = array.device.params["l"] * 1e6
    segments = sum(row.count("A") for row in array.pattern.rows)
    return segments * (SHEET[corner] * length / (width + WIDTH_GROWTH_UM) + 2 * END_OHM_UM / width)


def side_transconductance(currents, corner):
    """Transconductance seen at the base of one side's parallel Nx=1 units."""
    thermal = BOLTZMANN * (spec_corner(corner)["temp"] + 273.15) / CHARGE
    total = sum(currents)
    return 1 / (EMISSION * thermal / total + EMITTER_OHMS[corner] / len(currents))


def bench_lines():
    text = (ROOT / "benches" / "ac.sp").read_text()
    return text[text.index("vvcc"):text.index(".control")]


def probes():
    lines = []
    for instance in ("input_pair", "gain_pair"):
        for unit in (2, 3, 4, 5):
            name = f"ic_{instance}_{unit}"
            lines += [f"let {name} = @q.xdut.x{instance}.xq{unit}.qnpn13g2[ic]", f'echo "{name} = $&{name}"']
    return "\n".join(lines)


DECK = """* hand comparisons of the TIA
{header}
.include {root}/models/photodiode.spice
.include {root}/models/photocurrent.spice
.include {root}/build/netlist/tia.spice
{bench}
.control
op
{probes}
let power = -i(vvcc) * v(VCC)
echo "power = $&power"
let bias = v(xdut.bias)
echo "bias = $&bias"
let offset = v(OUTP) - v(OUTN)
echo "offset = $&offset"
ac dec 100 100meg 100g
let response = mag(v(OUTP) - v(OUTN))
let zt = response[0]
echo "zt = $&zt"
meas ac corner_hz when response=zt/sqrt(2) fall=1
echo "bw = $&corner_hz"
alter iphoto acmag=0
alter iinject acmag=1
ac dec 100 100meg 100g
let alone = mag(v(OUTP) - v(OUTN))
wrdata alone.txt alone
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


def loop_gain(corner, output):
    def side(instance, units):
        return side_transconductance([figure(output, f"ic_{instance}_{unit}") for unit in units], corner)

    first = (side("input_pair", (2, 5)) + side("input_pair", (3, 4))) / 2
    # half of the resistor between the second pair's emitters degenerates each side
    half = side_resistance(tia.degeneration, corner) / 2
    second = (1 / (1 / side("gain_pair", (2, 5)) + half) + 1 / (1 / side("gain_pair", (3, 4)) + half)) / 2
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
    units = sum(len(row) - row.count("D") for row in tia.mirror.pattern.rows)
    hand = supply * (units * reference + photodiode.photocurrent())
    simulated = figure(output, "power")
    print(f"{corner}: reference {reference * 1e6:.1f} uA x {units}, hand {hand * 1e3:.3f} mW, "
          f"simulated {simulated * 1e3:.3f} mW")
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
    nets = set(tia.TIA.nets)
    for instance in tia.TIA.instances:
        if instance.array.device.model == "npn13G2":
            wired = {port: net for port, net in instance.nets.items() if port[0] in "CE"}
            assert len(wired) >= 3 and set(wired.values()) <= nets


# with no offset loop yet, the mean photocurrent moves OUTP above OUTN by about its product
# with the transimpedance
def test_outp_rises_with_photocurrent(run):
    corner, _, output = run
    offset = figure(output, "offset")
    assert offset == pytest.approx(photodiode.photocurrent() * figure(output, "zt"), rel=0.2)


def test_feedback_segments():
    for label in ("A", "B"):
        assert sum(row.count(label) for row in tia.feedback.pattern.rows) == tia.FEEDBACK_SEGMENTS
