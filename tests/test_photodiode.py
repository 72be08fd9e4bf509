import math
import re

import pytest
from spice import ROOT, figure, ngspice

from thali import eye, photodiode

MODEL = ROOT / "models" / "photodiode.spice"
SOURCE = ROOT / "models" / "prbs7.spice"


def subcircuit(name):
    text = MODEL.read_text()
    return text[text.index(f".subckt {name} "):text.index(f".ends {name}")]


# arithmetic

def test_photocurrent_from_power():
    assert photodiode.photocurrent(0.0, 0.067) == pytest.approx(67e-6)
    assert photodiode.photocurrent(-10.0, 0.067) == pytest.approx(6.7e-6)
    assert photodiode.photocurrent() == photodiode.photocurrent(0.0, 0.067)


@pytest.mark.parametrize("power, responsivity", [(math.nan, 0.067), (0.0, 0.0), (0.0, -0.067)])
def test_bad_power_or_responsivity(power, responsivity):
    with pytest.raises(ValueError):
        photodiode.photocurrent(power, responsivity)


def test_prbs7_is_maximal():
    bits = photodiode.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    windows = {tuple(bits[index:index + 7]) for index in range(127)}
    assert len(windows) == 127


def test_prbs7_refuses_zero_state():
    with pytest.raises(ValueError):
        photodiode.prbs7(state=0)


# white noise of one-sided density 2 A^2 T through a single pole: A sqrt(pi f T)
def test_noise_sizing_against_hand():
    step = photodiode.NOISE_STEP
    hand = photodiode.NOISE_RMS / math.sqrt(math.pi * photodiode.TRANSIT_POLE * step)
    assert photodiode.trnoise_amplitude(step) == pytest.approx(hand, rel=0.02)
    assert photodiode.generator_density() == pytest.approx(3.6e-6**2 / (math.pi / 2 * 5.8e9))


@pytest.mark.parametrize("step, rms", [(0.0, 3.6e-6), (1e-12, -1.0)])
def test_bad_noise_sizing(step, rms):
    with pytest.raises(ValueError):
        photodiode.trnoise_amplitude(step, rms)


# model

def test_only_the_generator_resistor_is_noisy():
    for name in ("photodiode", "photodiode_dummy"):
        for line in subcircuit(name).splitlines():
            if line.startswith("r") and not line.startswith("rgenerator"):
                assert line.endswith("noisy=0"), line


def test_dummy_is_passive():
    dummy = subcircuit("photodiode_dummy")
    assert not re.search(r"^[igb]", dummy, re.MULTILINE)
    assert "trnoise" not in dummy


BENCH_NOISE = """photodiode noise in both forms
.include {model}
xpd cathode 0 0 light photodiode
iphoto 0 light dc 0
vinput input 0 dc 0 ac 1
rinput input 0 1 noisy=0
rload cathode 0 50 noisy=0
.control
set num_threads=1
set rndseed=11
tran 1p 61n 0 1p
let after = v(xpd.transit)
meas tran tran_rms rms after from=1n to=61n
noise v(xpd.transit) vinput dec 100 16.7meg 500g
setplot noise2
let noise_rms = onoise_total
print noise_rms
.endc
.end
"""


def test_trnoise_against_noise_analysis(tmp_path):
    output = ngspice(tmp_path, BENCH_NOISE.format(model=MODEL))
    tran = figure(output, "tran_rms")
    noise = figure(output, "noise_rms")
    print(f"trnoise rms {tran * 1e6:.3f} uA, .noise rms {noise * 1e6:.3f} uA, run in {tmp_path}")
    assert tran == pytest.approx(noise, rel=0.10)
    assert noise == pytest.approx(photodiode.NOISE_RMS, rel=0.05)


def test_noise_off(tmp_path):
    deck = BENCH_NOISE.format(model=MODEL).replace("light photodiode", "light photodiode noise=0")
    output = ngspice(tmp_path, deck)
    assert figure(output, "noise_rms") < 1e-3 * photodiode.NOISE_RMS


# bench

def test_bandwidth_against_hand(tmp_path):
    bench = (ROOT / "benches" / "photodiode.sp").read_text().splitlines()
    deck = "\n".join([bench[0], f".include {MODEL}", *bench[1:]]) + "\n"
    simulated = figure(ngspice(tmp_path, deck), "bw_ghz") * 1e9

    # transit pole in series with Cj discharged through 50 ohm and Rpw
    input_pole = 1 / (2 * math.pi * (50 + photodiode.RPW) * photodiode.CJ)
    hand = 1 / math.sqrt(photodiode.TRANSIT_POLE**-2 + input_pole**-2)
    print(f"photodiode bandwidth {simulated / 1e9:.3f} GHz, hand {hand / 1e9:.3f} GHz")
    assert simulated == pytest.approx(hand, rel=0.03)


def test_prbs_source_mean(tmp_path):
    start, period = photodiode.PATTERN_START, photodiode.PRBS7_PERIOD / photodiode.BIT_RATE
    deck = f"""prbs7 photocurrent into 1 ohm
.include {SOURCE}
xsource light prbs7_photocurrent
rsense light 0 1
.control
set num_threads=1
tran 1p {start + period * 3}
meas tran settled avg v(light) from=0 to={start}
meas tran pattern avg v(light) from={start + period} to={start + 2 * period}
.endc
.end
"""
    output = ngspice(tmp_path, deck)
    peak = 2 * photodiode.photocurrent()
    assert figure(output, "settled") == pytest.approx(photodiode.photocurrent(), rel=1e-3)
    assert figure(output, "pattern") == pytest.approx(64 / 127 * peak, rel=1e-3)


# the photodiode into 50 ohm as a transimpedance: judged about zero, its one-sided output must fail,
# and the same output read against its own mean (an ideal offset loop) must pass
ONE_SIDED = """photodiode eye into 50 ohm
.include {model}
.include {source}
xpd sense 0 0 light photodiode
xsource light prbs7_photocurrent
rload sense 0 50 noisy=0
eoutp outp 0 0 sense 1
rmean outp mean 1meg
cmean mean 0 1
{reference}
.control
set num_threads=1
set rndseed=3
tran 1p 20.05n 0 1p
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata eye.txt v(outp) v(outn)
.endc
.end
"""


@pytest.mark.parametrize("reference, sign", [("voutn outn 0 dc 0", -1), ("eoutn outn 0 mean 0 1", 1)],
                         ids=["one_sided", "centred"])
def test_one_sided_output_fails_about_zero(tmp_path, reference, sign):
    ngspice(tmp_path, ONE_SIDED.format(model=MODEL, source=SOURCE, reference=reference))
    columns = eye.read(tmp_path / "eye.txt")
    time = columns["time"]
    differential = columns["v(outp)"] - columns["v(outn)"]
    unit = 1 / photodiode.BIT_RATE
    start = photodiode.PATTERN_START
    delay = eye.align(time, differential, start, unit, 32, 100e-12)
    height, _, bits = eye.eye(time, differential, start, delay, unit, 32, photodiode.PATTERN_PERIODS * photodiode.PRBS7_PERIOD)
    print(f"{reference}: eye {height * 1e3:.3f} mV over {bits} bits, delay {delay * 1e12:.1f} ps")
    assert bits >= 254
    assert height * sign > 0


def test_mean_photocurrent_parameter():
    text = photodiode.photocurrent_text()
    assert re.search(r"^\.param photocurrent=6\.7e-05$", text, re.MULTILINE)
    assert (ROOT / "models" / "photocurrent.spice").read_text() == text
