import pytest

from thali.views import datasheet
from thali.views.datasheet import DatasheetError

BANDWIDTH = {"name": "bandwidth", "min": 8, "unit": "GHz"}
NOISE = {"name": "input_noise", "max": 1.5, "unit": "uA"}
OFFSET = {"name": "output_offset", "min": -10, "max": 10, "unit": "mV"}


@pytest.mark.parametrize("row, value, expected", [
    (BANDWIDTH, 8.01, 0.01), (BANDWIDTH, 7.99, -0.01), (NOISE, 1.49, 0.01), (NOISE, 1.51, -0.01),
    (OFFSET, -9.9, 0.1), (OFFSET, 10.2, -0.2),
])
def test_margin_just_inside_and_past_each_limit(row, value, expected):
    assert datasheet.margin(value, row) == pytest.approx(expected)


def test_margin_needs_a_limit():
    with pytest.raises(DatasheetError, match="has no limit"):
        datasheet.margin(1.0, {"name": "peaking"})


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_worst_in_both_orders(order):
    values = {"tt": 11.0, "ss": 9.0}
    assert datasheet.worst({corner: values[corner] for corner in order}, BANDWIDTH) == ("ss", 9.0)
    noise = {"tt": 1.2, "ss": 1.4}
    assert datasheet.worst({corner: noise[corner] for corner in order}, NOISE) == ("ss", 1.4)


def test_row_missing_from_the_run_fails():
    with pytest.raises(DatasheetError, match="row bandwidth has no value"):
        datasheet.rows_table({}, [BANDWIDTH])


def write(path, text):
    path.write_text(text)
    return path


def test_values_read(tmp_path):
    write(tmp_path / "values.csv", "row,where,value,unit,netlist\nbandwidth,tt,11.0,GHz,layout\n")
    assert datasheet.read_values(str(tmp_path)) == {"bandwidth": {"tt": 11.0}}


@pytest.mark.parametrize("text", ["", "row,where,value\nbandwidth,tt,11\n",
                                  "row,where,value,unit,netlist\nbandwidth,tt,fast,GHz,layout\n"])
def test_garbled_values_fail(tmp_path, text):
    write(tmp_path / "values.csv", text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(str(tmp_path))


def test_missing_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_values(str(tmp_path / "absent"))


LOADS = "# note\nload_ff,corner,bw_ghz,peaking_db\n" + "".join(
    f"{load},{corner},9.0,5.0\n" for load in (25, 50) for corner in datasheet.PLOTTED)


def test_loads_read(tmp_path):
    loads = datasheet.read_loads(write(tmp_path / "loads.csv", LOADS))
    assert loads["note"] == "note"
    assert loads["values"][(25, "tt")] == (9.0, 5.0)


@pytest.mark.parametrize("text", [LOADS.replace("9.0", "fast", 1), "\n".join(LOADS.splitlines()[:-1]) + "\n",
                                  "# note\nload_ff,corner\n"])
def test_garbled_loads_fail(tmp_path, text):
    with pytest.raises(DatasheetError):
        datasheet.read_loads(write(tmp_path / "loads.csv", text))


def test_columns_of_a_spectrum(tmp_path):
    path = write(tmp_path / "spectrum.txt", " frequency onoise_spectrum\n 1e6 1e-8\n 2e6 2e-8\n")
    assert datasheet.read_columns(str(path), ("frequency", "onoise_spectrum")).shape == (2, 2)
    with pytest.raises(DatasheetError, match="columns"):
        datasheet.read_columns(str(path), ("frequency", "response"))


def test_columns_without_a_header(tmp_path):
    path = write(tmp_path / "ac_response.txt", " 1e8 1000\n 2e8 990\n")
    assert datasheet.read_columns(str(path), ("frequency", "response")).shape == (2, 2)
    write(tmp_path / "bad.txt", " 1e8 1000\n 2e8 nan\n")
    with pytest.raises(DatasheetError, match="NaN"):
        datasheet.read_columns(str(tmp_path / "bad.txt"), ("frequency", "response"))
