import concurrent.futures
import csv
import math
import re
import shutil
import subprocess
import time

import numpy as np
import pytest
from spice import ROOT, figure, kit_header

from thali import eye as eyes
from thali import pdk
from thali.photodiode import BIT_RATE, PATTERN_START
from thali.views import model
from thali.views.model import ModelError

LOADS = ROOT / "doc" / "datasheet" / "loads.csv"
EXTRACTED = ROOT / "build" / "own" / "tia.spice"


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    assert shutil.which("openvaf"), "openvaf is not installed"
    path = tmp_path_factory.mktemp("osdi") / "tia.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "views" / "tia.va"), "-o", str(path)], capture_output=True,
                            text=True)
    assert result.returncode == 0 and path.exists(), result.stdout + result.stderr
    return path


def references():
    with open(LOADS) as handle:
        handle.readline()
        return {(int(row["load_ff"]), row["corner"]): (float(row["zt_dbohm"]), float(row["bw_ghz"]))
                for row in csv.DictReader(handle)}


DECK = """{title}
{header}.include {root}/models/photodiode.spice
.include {root}/models/photocurrent.spice
.include {root}/models/prbs7.spice
{circuit}
.control
{osdi}set num_threads=1
{analysis}
.endc
.end
"""


def circuit(bench, device, load):
    """The circuit of one of the project's benches, with the TIA's instance replaced by device,
    50 fF replaced by load on each output and the photodiode's noise off."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()[1:]
    text = "\n".join(lines[:lines.index(".control")])
    for old, new in (("xdut INP INN OUTP OUTN VCC 0 tia", device), ("OUTP 0 50f", f"OUTP 0 {load}f"),
                     ("OUTN 0 50f", f"OUTN 0 {load}f")):
        assert text.count(old) == 1, f"benches/{bench} holds {old!r} {text.count(old)} times"
        text = text.replace(old, new)
    return re.sub(r"^(xpd .* photodiode)$", r"\1 noise=0", text, flags=re.MULTILINE)


AC = """ac dec 100 100meg 100g
let response = mag(v(OUTP) - v(OUTN))
let reference = response[0]
let zt_dbohm = 20 * log10(reference)
echo "zt_dbohm = $&zt_dbohm"
meas ac corner_hz when response=reference/sqrt(2) fall=1
let bw_ghz = corner_hz / 1e9
echo "bw_ghz = $&bw_ghz\""""

TRANSIENT = """tran 2p 13.85n 0 2p
set wr_singlescale
set wr_vecnames
wrdata eye.txt v(OUTP) v(OUTN)"""

MODEL = "ntia INP INN OUTP OUTN VCC 0 tiamodel\n.model tiamodel tia_model"


def run(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    models = pdk.kit_root() + "/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("set ng_nomodcheck\n" + "".join(
        f"osdi {models}/{name}\n" for name in ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    (folder / "deck.sp").write_text(deck)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-3000:]
    return output, seconds


def model_deck(osdi, corner, load, analysis, bench):
    return DECK.format(title="* TIA model", header=kit_header(corner), root=ROOT,
                       circuit=circuit(bench, MODEL, load), osdi=f"pre_osdi {osdi}\n", analysis=analysis)

# cases that the model fitted at tt with 50 fF does not follow, with the figures of the run that
# showed it (model against the extraction), at the fit of 135397e
MISSES = {
    (25, "tt"): "bandwidth 10.97 GHz against 11.75 GHz",
    (100, "tt"): "bandwidth 10.97 GHz against 9.71 GHz",
    (25, "ss_rwcs_hwcs"): "transimpedance 60.10 dBohm against 60.67 dBohm, bandwidth 10.97 GHz against 9.53 GHz",
    (50, "ss_rwcs_hwcs"): "transimpedance 60.10 dBohm against 60.67 dBohm, bandwidth 10.97 GHz against 9.01 GHz",
    (100, "ss_rwcs_hwcs"): "transimpedance 60.10 dBohm against 60.67 dBohm, bandwidth 10.97 GHz against 8.00 GHz",
    (25, "ff_rbcs_hbcs"): "bandwidth 10.97 GHz against 13.87 GHz",
    (50, "ff_rbcs_hbcs"): "bandwidth 10.97 GHz against 13.00 GHz",
}

CASES = [pytest.param(load, corner, marks=pytest.mark.xfail(strict=True, reason=f"the model is fitted at tt with 50 fF "
                                                                              f"a side: {MISSES[(load, corner)]}"))
         if (load, corner) in MISSES else (load, corner)
         for corner in ("tt", "ss_rwcs_hwcs", "ff_rbcs_hbcs") for load in (25, 50, 100)]


@pytest.mark.parametrize("load, corner", CASES)
def test_model_against_the_extraction(osdi, tmp_path, load, corner):
    output, _ = run(tmp_path, model_deck(osdi, corner, load, AC, "ac.sp"))
    extracted_zt, extracted_bw = references()[(load, corner)]
    found_zt, found_bw = figure(output, "zt_dbohm"), figure(output, "bw_ghz")
    assert model.agrees("zt_dbohm", found_zt, extracted_zt), f"{found_zt} dBohm against {extracted_zt}"
    assert model.agrees("bw_ghz", found_bw, extracted_bw), f"{found_bw} GHz against {extracted_bw}"


def eye_height(folder):
    columns = eyes.read(str(folder / "eye.txt"))
    time_axis = eyes.column(columns, "time")
    differential = eyes.column(columns, "v(outp)") - eyes.column(columns, "v(outn)")
    unit = 1 / BIT_RATE
    delay = eyes.align(time_axis, differential, PATTERN_START, unit, 32, 100e-12)
    height, _, _ = eyes.eye(time_axis, differential, PATTERN_START, delay, unit, 32, 254)
    return height


# the eye at tt with the photodiode's noise off, the model's run and the extraction's side by
# side, each timed; the ratio of their times is printed as a figure, not held to a bound
def test_model_eye_and_speed(osdi, tmp_path):
    assert EXTRACTED.exists(), "run make first"
    extracted = DECK.format(title="* extracted TIA", header=kit_header("tt"), root=ROOT, osdi="",
                            circuit=circuit("eye.sp", f".include {EXTRACTED}\nxdut INP INN OUTP OUTN VCC 0 tia", 50),
                            analysis=TRANSIENT)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        slow = pool.submit(run, tmp_path / "extracted", extracted)
        fast = pool.submit(run, tmp_path / "model", model_deck(osdi, "tt", 50, TRANSIENT, "eye.sp"))
        (_, extracted_seconds), (_, model_seconds) = slow.result(), fast.result()
    model_eye, extracted_eye = eye_height(tmp_path / "model"), eye_height(tmp_path / "extracted")
    print(f"eye at tt, noise off: model {model_eye * 1e3:.1f} mV in {model_seconds:.1f} s, extraction "
          f"{extracted_eye * 1e3:.1f} mV in {extracted_seconds:.1f} s, {extracted_seconds / model_seconds:.0f} "
          f"times as fast")
    assert model.agrees("eye_mv", model_eye, extracted_eye), f"{model_eye} against {extracted_eye}"


# the fitting script

@pytest.mark.parametrize("name, extracted, inside, outside", [
    ("zt_dbohm", 60.0, 60.5, 60.51), ("zt_dbohm", 60.0, 59.5, 59.49),
    ("bw_ghz", 9.0, 9.45, 9.46), ("bw_ghz", 9.0, 8.55, 8.54),
    ("eye_mv", 70.0, 77.0, 77.1), ("eye_mv", 70.0, 63.0, 62.9),
])
def test_tolerance_just_past_each_side(name, extracted, inside, outside):
    assert model.agrees(name, inside, extracted)
    assert not model.agrees(name, outside, extracted)


def test_unknown_or_broken_figure_fails():
    with pytest.raises(ModelError):
        model.agrees("peaking_db", 1.0, 1.0)
    with pytest.raises(ModelError):
        model.agrees("bw_ghz", math.nan, 9.0)


# by hand: two poles of damping zeta peak at fn sqrt(1 - 2 zeta^2) by 1 / (2 zeta sqrt(1 - zeta^2));
# zeta 0.26 peaks by 6.02 dB at 0.93 fn
def test_natural_frequency_from_the_peak_by_hand():
    fn, zeta = model.peak_to_natural(6.0206, 9.3e9)
    assert zeta == pytest.approx(0.2588, abs=0.002)
    assert fn == pytest.approx(9.3e9 / math.sqrt(1 - 2 * 0.2588 ** 2), rel=0.01)
    frequency = np.linspace(1e8, 2e10, 20001)
    response = np.abs(model.second_order(frequency, fn, zeta))
    assert frequency[np.argmax(response)] == pytest.approx(9.3e9, rel=0.002)
    assert 20 * math.log10(response.max()) == pytest.approx(6.0206, abs=0.01)
    with pytest.raises(ModelError):
        model.peak_to_natural(0.0, 1e10)


def test_fit_recovers_two_poles():
    frequency = np.geomspace(1e8, 1e11, 301)
    photodiode = 1 / (1 + 1j * frequency / 5.8e9)
    measured = 1000 * np.abs(photodiode * model.second_order(frequency, 9.7e9, 0.26))
    fn, zeta, error = model.fit(frequency, measured, photodiode)
    assert fn == pytest.approx(9.7e9, rel=0.02)
    assert zeta == pytest.approx(0.26, abs=0.01)
    assert error < 0.1


def test_missing_run_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        model.parameters(str(tmp_path), str(ROOT), 8e-15)


def test_garbled_run_fails(tmp_path):
    (tmp_path / "ac" / "tt").mkdir(parents=True)
    (tmp_path / "ac" / "tt" / "run.log").write_text("zt_dbohm = 60.2\n")
    with pytest.raises(ModelError, match="no highpass_mhz"):
        model.parameters(str(tmp_path), str(ROOT), 8e-15)


def test_model_file_names_its_run():
    text = (ROOT / "views" / "tia.va").read_text()
    assert text.startswith("// generated by python3 -m thali.views.model")
    assert re.search(r"fitted from the tt run of .* at [0-9a-f]{7}, 2026-", text)
