import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest
from spice import ROOT, figure, kit_header, ngspice

from thali import netlist, noise_check
from thali.blocks import tia

CASES = ROOT / "tests" / "cases"
FREQUENCY = np.logspace(6, 10, 201)
HELD = 8e-9 * (1 + (FREQUENCY / 1e10) ** 2)


# spectra
def write(path, frequency, density):
    np.savetxt(path, np.column_stack([frequency, density]), fmt="%.15e",
               header="frequency onoise_spectrum", comments="")


def bumps(*peaks, width=0.05):
    """Closed-to-held ratio of one, with a bump of the given height at each point of the sweep."""
    ratio = np.ones_like(FREQUENCY)
    for point, height in peaks:
        ratio += (height - 1) * np.exp(-((np.log10(FREQUENCY / FREQUENCY[point])) / width) ** 2)
    return ratio


# running
@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def run(ratio=None, held=HELD, *options):
        if ratio is not None:
            write(tmp_path / "noise_closed.txt", FREQUENCY, held * ratio)
            write(tmp_path / "noise_held.txt", FREQUENCY, held)
        status = noise_check.main(list(options))
        out, err = capsys.readouterr()
        return status, out, err
    return run


def figures(out):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in out.splitlines() if "=" in line)}


def passed(result):
    status, out, err = result
    assert status == 0, err
    return figures(out)


def failed(result):
    status, out, err = result
    assert status == 1, err
    assert "over the limit" in err
    return figures(out)


def refused(result):
    status, out, err = result
    assert status == 2
    assert "=" not in out
    return err


# readings
def test_flat_ratio_reads_its_value(run):
    result = passed(run(np.full_like(FREQUENCY, 1.05), np.full_like(FREQUENCY, 1e-8)))
    assert result["loop_ratio"] == pytest.approx(1.05)
    assert result["held_band_uv"] == pytest.approx(1e-2 * math.sqrt(10e9 - 100e6), rel=1e-5)
    assert result["closed_band_uv"] == pytest.approx(1.05 * result["held_band_uv"], rel=1e-5)


@pytest.mark.parametrize("factor, status", [(0.999, 0), (1.001, 1)], ids=["under", "over"])
def test_either_side_of_limit(run, factor, status):
    result = run(bumps((185, factor * math.sqrt(2))))
    assert result[0] == status
    assert figures(result[1])["loop_ratio"] == pytest.approx(factor * math.sqrt(2), rel=1e-5)


@pytest.mark.parametrize("heights", [(1.3, 1.6), (1.6, 1.3)], ids=["higher_last", "higher_first"])
def test_worst_found_in_either_order(run, heights):
    peaks = list(zip((165, 198), heights))
    result = failed(run(bumps(*peaks)))
    point = next(point for point, height in peaks if height == 1.6)
    assert result["loop_ratio"] == pytest.approx(1.6, rel=1e-5)
    assert result["loop_ratio_ghz"] == pytest.approx(FREQUENCY[point] / 1e9, rel=1e-5)


@pytest.mark.parametrize("point, status", [(50, 0), (115, 1)], ids=["10_mhz", "200_mhz"])
def test_only_the_band_is_judged(run, point, status):
    assert run(bumps((point, 3.0)))[0] == status


def test_spurious_noise_above_8_ghz_fails(run):
    # 3.2 mV spread evenly over 8 GHz to 10 GHz, as the design notes record for 24 segments
    spurious = np.where(FREQUENCY >= 8e9, 3.2e-3 / math.sqrt(2e9), 0.0)
    closed = np.sqrt(HELD ** 2 + spurious ** 2)
    result = failed(run(closed / HELD))
    assert result["loop_ratio"] > 4
    assert result["closed_band_uv"] > 3200


# input that cannot be judged
def test_missing_closed_file_fails(run, tmp_path):
    write(tmp_path / "noise_held.txt", FREQUENCY, HELD)
    assert "cannot read" in refused(run())


def test_missing_held_file_fails(run, tmp_path):
    write(tmp_path / "noise_closed.txt", FREQUENCY, HELD)
    assert "cannot read" in refused(run())


def test_command_exits_non_zero_without_spectra(tmp_path):
    result = subprocess.run([sys.executable, "-m", "thali.noise_check"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, timeout=60)
    assert result.returncode == 2
    assert "cannot read" in result.stderr and result.stdout == ""


def test_unset_signoff_dir_fails(run, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR")
    assert "SIGNOFF_DIR" in refused(run(np.ones_like(FREQUENCY)))


def test_garbled_case_fails(run):
    err = refused(run(np.ones_like(FREQUENCY), HELD, "--closed", str(CASES / "noise_garbled.txt")))
    assert "line 4: not a row of numbers" in err


def spoil(run, tmp_path, name, edit):
    run(np.ones_like(FREQUENCY))
    path = tmp_path / name
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    return refused(run())


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:1], "fewer than two"),
    (lambda lines: [], "is empty"),
    (lambda lines: ["frequency inoise_spectrum"] + lines[1:], "header is"),
    (lambda lines: lines[:50] + [lines[50].split()[0]] + lines[51:], "line 51: 1 values under 2 columns"),
    (lambda lines: lines[:50] + [lines[50].split()[0] + " nan"] + lines[51:], "line 51: NaN"),
    (lambda lines: lines[:50] + [lines[50].split()[0] + " -1e-9"] + lines[51:], "line 51: frequency not positive"),
    (lambda lines: lines[:50] + [lines[52]] + lines[51:], "line 52: frequency does not increase"),
], ids=["header_only", "empty", "header", "short_row", "nan", "negative", "order"])
def test_spoiled_closed_file_fails(run, tmp_path, edit, message):
    assert message in spoil(run, tmp_path, "noise_closed.txt", edit)


def test_different_sweeps_fail(run, tmp_path):
    run(np.ones_like(FREQUENCY))
    write(tmp_path / "noise_held.txt", np.logspace(6, 10, 101), np.full(101, 8e-9))
    assert "different frequencies" in refused(run())


def test_sweep_short_of_band_fails(run, tmp_path):
    frequency = np.logspace(6, 9.9, 196)
    for name in ("noise_closed.txt", "noise_held.txt"):
        write(tmp_path / name, frequency, np.full_like(frequency, 8e-9))
    assert "does not cover" in refused(run())


def test_held_run_without_noise_fails(run):
    held = HELD.copy()
    held[180] = 0
    assert "held run reads no noise" in refused(run(np.ones_like(FREQUENCY), held))


# the noise bench in ngspice
def bench(folder, path):
    text = (ROOT / "benches" / "noise.sp").read_text()
    deck = "\n".join(["* noise bench", kit_header("tt"), f".include {ROOT}/models/photodiode.spice",
                      f".include {ROOT}/models/photocurrent.spice", f".include {path}", text[text.index("vvcc"):]])
    return folder, ngspice(folder, deck)


@pytest.fixture(scope="module")
def present(tmp_path_factory):
    folder = tmp_path_factory.mktemp("present")
    netlist.write_block(tia.TIA, folder / "tia.spice")
    return bench(folder, folder / "tia.spice")


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    return bench(tmp_path_factory.mktemp("case"), CASES / "noise_24_segments.spice")


def checked(run, monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return run()


def test_present_netlist_passes(run, monkeypatch, present):
    folder, output = present
    result = passed(checked(run, monkeypatch, folder))
    assert result["loop_ratio"] < 1.1


def test_case_holds_24_segments_a_side():
    text = (CASES / "noise_24_segments.spice").read_text()
    body = text[text.index(".subckt tia_loop_filter"):text.index(".ends tia_loop_filter")]
    segments = re.findall(r"^XR\d+ \S+ \S+ VSS rppd w=0.5u l=39.82u b=0$", body, re.MULTILINE)
    assert len(segments) == 2 * 24 + 2


# the case that the check was written for: the run that read 3.2 mV of filter noise above 8 GHz
@pytest.mark.xfail(strict=True, reason="ngspice 45 runs the 24-segment case as stably as the 8-segment "
                                       "filter, so the case does not show the symptom and the check passes on it")
def test_check_fails_on_the_24_segment_case(run, monkeypatch, case):
    failed(checked(run, monkeypatch, case[0]))


# ngspice 45 runs the case as stably as the 8-segment filter, so the check passes on it and
# reads what it reads on the present netlist; the test fails if the instability returns
def test_24_segment_case_reads_as_the_present_netlist(run, monkeypatch, present, case):
    result = passed(checked(run, monkeypatch, case[0]))
    expected = passed(checked(run, monkeypatch, present[0]))
    assert figure(case[1], "in_rms_ua") == pytest.approx(figure(present[1], "in_rms_ua"), rel=1e-3)
    assert result["loop_ratio"] == pytest.approx(expected["loop_ratio"], rel=1e-3)
