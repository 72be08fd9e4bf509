import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from thali import eye
from thali.photodiode import BIT_RATE, prbs7

UNIT = 1 / BIT_RATE
START = 1e-9
EDGE = 10e-12
BITS = 3 * 127
STEP_PS = 1e12 * UNIT / 32
CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


# waveforms
def levels(high, bits=BITS):
    return np.where(np.array(prbs7())[np.arange(bits) % 127] == 1, high, -high)


# flat within each bit and ramping over EDGE about each bit edge, at zero before the pattern
def knots(values, delay=0.0):
    edges = START + delay + UNIT * np.arange(len(values))
    time = np.concatenate([[0.0, START + delay - EDGE / 2],
                           np.column_stack([edges + EDGE / 2, edges + UNIT - EDGE / 2]).ravel()])
    return time, np.concatenate([[0.0, 0.0], np.repeat(values, 2)])


def record(time, differential, **vce):
    columns = {"time": time, "v(outp)": 0.8 + differential / 2, "v(outn)": 0.8 - differential / 2}
    for name, values in (vce or {"vce_q1": 0.9}).items():
        columns[name] = np.broadcast_to(values, time.shape)
    return columns


def good():
    return record(*knots(levels(0.1)))


def bump(time, peak):
    return 0.9 + (peak - 0.9) * np.exp(-(((time - time[len(time) // 2]) / 20e-12) ** 2))


def write(path, columns):
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.15e",
               header=" ".join(columns), comments="")


# running
@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def run(columns=None, *options):
        if columns is not None:
            write(tmp_path / "eye.txt", columns)
        status = eye.main(list(options))
        out, err = capsys.readouterr()
        return status, out, err
    return run


def figures(result):
    status, out, err = result
    assert status == 0, err
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in out.splitlines() if "=" in line)}


def refused(result):
    status, out, err = result
    assert status != 0
    assert "eye_mv =" not in out and "=" not in out
    return err


# eye height
def test_centred_eye_reads_its_inner_height(run):
    assert figures(run(good()))["eye_mv"] == pytest.approx(200, abs=1e-6)


def test_offset_eye_loses_twice_the_offset(run):
    time, differential = knots(levels(0.1))
    assert figures(run(record(time, differential + 0.03)))["eye_mv"] == pytest.approx(140, abs=1e-6)


def test_bit_on_wrong_side_reads_negative(run):
    values = levels(0.1)
    values[127 + 6] = -0.005
    assert figures(run(record(*knots(values))))["eye_mv"] == pytest.approx(-10, abs=1e-6)


def test_swapped_outputs_read_negative(run):
    columns = good()
    columns["v(outp)"], columns["v(outn)"] = columns["v(outn)"], columns["v(outp)"]
    assert figures(run(columns))["eye_mv"] < 0


# either side of the limits
@pytest.mark.parametrize("height", [39.9, 40.1])
def test_eye_either_side_of_limit(run, height):
    read = figures(run(record(*knots(levels(height / 2000)))))["eye_mv"]
    assert read == pytest.approx(height, abs=0.05)


@pytest.mark.parametrize("peak", [1.499, 1.501])
def test_vce_either_side_of_limit(run, peak):
    time, differential = knots(levels(0.1))
    result = figures(run(record(time, differential, vce_q1=bump(time, peak))))
    assert result["vce_max_v"] == pytest.approx(peak, abs=1e-9)


# worst bit and device in either place
@pytest.mark.parametrize("sign", [1, -1], ids=["one", "zero"])
@pytest.mark.parametrize("depths", [(0.02, 0.03), (0.03, 0.02)], ids=["second", "first"])
def test_worst_bit_found_in_either_period(run, sign, depths):
    values = levels(0.1)
    # lone bits only, because a weak bit next to a full one of its own value reads higher on the ramp between them
    lone = [bit for bit in range(1, BITS - 1)
            if values[bit] == -values[bit - 1] == -values[bit + 1] == sign * 0.1]
    values[lone[1]] -= sign * depths[0]
    values[[bit for bit in lone if bit > 127][3]] -= sign * depths[1]
    assert figures(run(record(*knots(values))))["eye_mv"] == pytest.approx(140, abs=1e-6)


@pytest.mark.parametrize("names", [("vce_q1", "vce_q2"), ("vce_q2", "vce_q1")], ids=["q1_first", "q2_first"])
def test_worst_vce_found_in_either_column_order(run, names):
    time, differential = knots(levels(0.1))
    peaks = {"vce_q1": 1.2, "vce_q2": 1.3}
    result = run(record(time, differential, **{name: bump(time, peaks[name]) for name in names}))
    assert figures(result)["vce_max_v"] == pytest.approx(1.3)
    assert "worst vce: vce_q2" in result[1].splitlines()


# delay
def test_delay_found(run):
    result = figures(run(record(*knots(levels(0.1), delay=37e-12))))
    assert abs(result["eye_delay_ps"] - 37) <= STEP_PS
    assert result["eye_mv"] == pytest.approx(200, abs=1e-6)


# hand reading
def single_pole(amplitude, tau, points=64):
    time = np.concatenate([[0.0], START + UNIT * np.arange(BITS * points + 1) / points])
    wave = np.zeros_like(time)
    for bit, value in enumerate(levels(amplitude / 2)):
        span = slice(1 + bit * points, 2 + (bit + 1) * points)
        wave[span] = value + (wave[span][0] - value) * np.exp(-(time[span] - time[span][0]) / tau)
    return time, wave


def test_single_pole_matches_hand_reading(run):
    amplitude, tau = 0.2, UNIT / 3
    # lone one after six zeros, read at its end: -A/2 + A (1 - exp(-T/tau)), so eye = A (1 - 2 exp(-T/tau))
    hand = 1e3 * amplitude * (1 - 2 * math.exp(-UNIT / tau))
    assert figures(run(record(*single_pole(amplitude, tau))))["eye_mv"] == pytest.approx(hand, rel=0.02)


# failures
def test_too_few_periods_fails(run):
    assert "fewer than two" in refused(run(record(*knots(levels(0.1, bits=200)))))


def test_missing_file_fails(run):
    assert "cannot read" in refused(run())


def test_unset_signoff_dir_fails(run, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR")
    assert "SIGNOFF_DIR" in refused(run(good()))


@pytest.mark.parametrize("name, message", [("eye_garbled.txt", "line 4: not a row"),
                                           ("eye_header.txt", "no data")], ids=["garbled", "header_only"])
def test_case_file_fails(run, name, message):
    assert message in refused(run(None, "--file", str(CASES / name)))


def test_short_row_fails(run, tmp_path):
    write(tmp_path / "eye.txt", good())
    lines = (tmp_path / "eye.txt").read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:-1])
    (tmp_path / "eye.txt").write_text("\n".join(lines) + "\n")
    assert "line 51: 3 values under 4 columns" in refused(run())


def without(name):
    columns = good()
    del columns[name]
    return columns


def spoiled(name, row, value):
    columns = good()
    columns[name][row] = value
    return columns


@pytest.mark.parametrize("columns, message", [
    (without("v(outp)"), "no column v(outp)"),
    (without("vce_q1"), "no vce_ columns"),
    (spoiled("time", 100, 0.0), "line 102: time does not increase"),
    (spoiled("v(outn)", 300, np.nan), "line 302: NaN"),
], ids=["no_outp", "no_vce", "time_back", "nan"])
def test_faulty_record_fails(run, columns, message):
    assert message in refused(run(columns))


# command line
def test_command_line_exit_status(tmp_path):
    write(tmp_path / "eye.txt", good())
    command = [sys.executable, "-m", "thali.eye", "--rate", "20e9", "--start", "1e-9"]
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    passed = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert passed.returncode == 0, passed.stderr
    assert "eye_mv = 200" in passed.stdout.splitlines()
    failed = subprocess.run(command + ["--file", "absent.txt"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert failed.returncode != 0 and failed.stdout == "" and "absent.txt" in failed.stderr


# stimulus length
def test_level_held_after_the_pattern_is_not_judged(run):
    time, differential = knots(np.concatenate([levels(0.1), np.full(40, 0.1)]))
    assert figures(run(record(time, differential), "--periods", "3"))["eye_mv"] == pytest.approx(200, abs=0.05)
    assert figures(run(None, "--periods", "4"))["eye_mv"] < 0
