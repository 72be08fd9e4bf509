import argparse
import csv
import math
import os
import re
import sys
import tomllib

import numpy as np

from thali import eye as eyes
from thali.photodiode import BIT_RATE, PATTERN_START

CORNERS = ("tt", "ss_rwcs_hwcs", "ss_rwcs_hbcs", "ss_rbcs_hwcs", "ss_rbcs_hbcs", "ff_rwcs_hwcs", "ff_rwcs_hbcs",
           "ff_rbcs_hwcs", "ff_rbcs_hbcs")
PLOTTED = ("tt", "ss_rwcs_hwcs", "ff_rbcs_hbcs")

PORTS = (
    ("INP", "input", "photodiode cathode, the photocurrent leaves it"),
    ("INN", "input", "dummy photodiode, matching the input capacitance"),
    ("OUTP", "output", "rises with photocurrent; 50 fF load a side, its wiring included"),
    ("OUTN", "output", "falls with photocurrent"),
    ("VCC", "supply", "1.5 V"),
    ("VSS", "ground", "substrate and every ring"),
)


class DatasheetError(Exception):
    pass


def read_values(run):
    """Value of each row at each place, from the run's values.csv."""
    path = os.path.join(run, "values.csv")
    try:
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise DatasheetError(f"{path}: not a values table of signoff")
    values = {}
    for number, row in enumerate(rows, 2):
        try:
            value = float(row["value"])
        except ValueError:
            raise DatasheetError(f"{path} row {number}: {row['value']!r} is not a number")
        found = values.setdefault(row["row"], {})
        # a statistic gives two values at one place, the low and the high end
        where = row["where"] if row["where"] not in found else row["where"] + ", high"
        if where in found:
            raise DatasheetError(f"{path} row {number}: a third value of {row['row']} at {row['where']}")
        found[where] = value
    return values


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: unreadable limits ({error})")
    return table.get("spec", []), table.get("corner", [])


def margin(value, row):
    """Distance of the worst value inside its limit, in the row's unit (negative outside)."""
    found = []
    if "min" in row:
        found.append(value - row["min"])
    if "max" in row:
        found.append(row["max"] - value)
    if not found:
        raise DatasheetError(f"row {row['name']} has no limit")
    return min(found)


def worst(values, row):
    """The least margin over the row's places, and where."""
    if not values:
        raise DatasheetError(f"row {row['name']} has no value in the run")
    place = min(values, key=lambda where: (margin(values[where], row), where))
    return place, values[place]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def rows_table(values, rows):
    lines = ["| Row | Limit | Unit | Worst | Where | Margin | " + " | ".join(CORNERS) + " |",
             "|---" * (6 + len(CORNERS)) + "|"]
    for row in rows:
        found = values.get(row["name"])
        if found is None:
            if row.get("stretch"):
                continue
            raise DatasheetError(f"row {row['name']} has no value in the run")
        where, value = worst(found, row)
        cells = [f"{found[corner]:.4g}" if corner in found else "" for corner in CORNERS]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | {value:.4g} | {where} | "
                     f"{margin(value, row):.3g} | " + " | ".join(cells) + " |")
    return lines


def read_columns(path, names):
    """Columns of a wrdata file, with its header of names, or of as many columns as names and no
    header, as the ac bench writes it."""
    try:
        with open(path) as handle:
            first = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    try:
        row = [float(value) for value in first]
    except ValueError:
        row = None
    if row is not None and len(row) == len(names) and data.shape[1] == len(names):
        data = np.vstack([row, data])
    elif first[:len(names)] != list(names) or data.shape[1] < len(names):
        raise DatasheetError(f"{path}: columns {first}, expected {list(names)}")
    if not np.isfinite(data).all():
        raise DatasheetError(f"{path}: NaN or infinite value")
    return data


def plots(run, values, folder, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    os.makedirs(folder, exist_ok=True)
    metadata = {"Software": "python3 -m thali.views.datasheet", "Description": note}
    made = []

    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in PLOTTED:
        data = read_columns(os.path.join(run, "ac", corner, "ac_response.txt"), ("frequency", "response"))
        axes.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBohm)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title("photodiode to differential output, 50 fF a side", fontsize=8)
    made.append(save(figure, os.path.join(folder, "transimpedance.png"), metadata))

    corner = min(values["eye_opening"], key=values["eye_opening"].get)
    columns = eyes.read(os.path.join(run, "eye", corner, "eye.txt"))
    time = eyes.column(columns, "time")
    differential = eyes.column(columns, "v(outp)") - eyes.column(columns, "v(outn)")
    unit = 1 / BIT_RATE
    delay = eyes.align(time, differential, PATTERN_START, unit, 32, 100e-12)
    origin = PATTERN_START + delay - unit / 2
    figure, axes = plt.subplots(figsize=(5, 3.2))
    grid = np.linspace(0, 2 * unit, 161)
    start = origin
    while start + 2 * unit <= time[-1]:
        axes.plot(grid * 1e12, 1e3 * np.interp(start + grid, time, differential), color="tab:blue", linewidth=0.3)
        start += unit
    axes.set_xlabel("time in two bits (ps)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.set_title(f"20 Gb/s PRBS7 eye at {corner}, {values['eye_opening'][corner]:.1f} mV", fontsize=8)
    axes.grid(True, linewidth=0.3)
    made.append(save(figure, os.path.join(folder, "eye.png"), metadata))

    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in PLOTTED:
        data = read_columns(os.path.join(run, "noise", corner, "noise_closed.txt"), ("frequency", "onoise_spectrum"))
        transimpedance = 10 ** (values["transimpedance"][corner] / 20)
        axes.loglog(data[:, 0], data[:, 1] / transimpedance * 1e12, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (pA/sqrt(Hz))")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title("output noise over the 100 MHz transimpedance", fontsize=8)
    made.append(save(figure, os.path.join(folder, "noise.png"), metadata))
    return made


def save(figure, path, metadata):
    figure.text(0.99, 0.01, "python3 -m thali.views.datasheet", fontsize=5, ha="right", va="bottom")
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata=metadata)
    import matplotlib.pyplot as plt
    plt.close(figure)
    return path


def document(values, rows, corners, loads, note, folder):
    lines = [
        "# TIA datasheet",
        "",
        f"Generated by `python3 -m thali.views.datasheet` from `spec/table.md` and `spec/values.csv` of {note}. "
        "Every figure and plot below is from that run unless a table says otherwise.",
        "",
        "The TIA is a differential shunt-feedback transimpedance amplifier of two npn13G2 pairs for an 850 nm "
        "avalanche photodiode at 20 Gb/s, with an offset loop that holds the outputs together under the mean "
        "photocurrent. Its design is described in the TIA design notes.",
        "",
        "## Ports",
        "",
        "| Port | Kind | Use |",
        "|---|---|---|",
        *[f"| {name} | {kind} | {use} |" for name, kind, use in PORTS],
        "",
        "## Operating conditions",
        "",
        "Supply 1.5 V at every corner, 67 uA mean photocurrent (0 dBm at 0.067 A/W), 50 fF on each output. "
        "The corners cross the MOS, resistor and HBT libraries of the kit.",
        "",
        "| Corner | MOS | Resistors and capacitors | HBT | Temperature (C) |",
        "|---|---|---|---|---|",
        *[f"| {corner['name']} | {corner['process']} | {corner.get('res', 'typ')} | {corner.get('hbt', 'typ')} | "
          f"{corner['temp']} |" for corner in corners],
        "",
        "## Rows of the specification",
        "",
        "The margin is the distance of the worst value inside its limit, in the row's unit.",
        "",
        *rows_table(values, rows),
        "",
        "## Output load",
        "",
        "The outputs are inside the feedback loop, so the bandwidth and peaking depend on the load, which the next "
        f"stage must hold to 50 fF a side with its wiring. The table is from {loads['note']}.",
        "",
        "| Load a side | " + " | ".join(f"{corner} bandwidth (GHz) | {corner} peaking (dB)" for corner in PLOTTED)
        + " |",
        "|---" * (1 + 2 * len(PLOTTED)) + "|",
        *[f"| {load} fF | " + " | ".join(f"{loads['values'][(load, corner)][0]:.2f} | "
                                        f"{loads['values'][(load, corner)][1]:.2f}" for corner in PLOTTED) + " |"
          for load in sorted({load for load, _ in loads["values"]})],
        "",
        "## Behavioural model",
        "",
        *model_section(),
        "",
        "## Plots",
        "",
        "![Transimpedance against frequency](datasheet/transimpedance.png)",
        "",
        "![Eye at the worst corner](datasheet/eye.png)",
        "",
        "![Input noise density](datasheet/noise.png)",
        "",
    ]
    path = os.path.join(folder, "tia-datasheet.md")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


MODEL = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "views",
                     "tia.va")
MODEL_NAMES = (("zt", "transimpedance at 100 MHz", "ohm"), ("fn", "natural frequency of the closed loop", "Hz"),
               ("zeta", "its damping", ""), ("fhp", "high-pass corner of the offset loop", "Hz"),
               ("vocm", "output common mode", "V"), ("vin", "input bias", "V"), ("cin", "input capacitance, the wiring's of INP in Magic's extraction", "F"),
               ("icc", "supply current", "A"), ("inoise", "input noise current density", "A/sqrt(Hz)"))


def model_section(path=MODEL):
    """The fitted parameters of the Verilog-A model and its limits."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    values = dict(re.findall(r"parameter real (\w+) = ([-0-9.eE+]+);", text))
    missing = [name for name, _, _ in MODEL_NAMES if name not in values]
    if missing:
        raise DatasheetError(f"{path}: no parameter {', '.join(missing)}")
    source = text.splitlines()[1].lstrip("/ ")
    return [
        f"`views/tia.va` is a Verilog-A model for the next stages' benches, compiled by OpenVAF in `make`. It was "
        f"{source}.",
        "",
        "| Parameter | Value | Unit |",
        "|---|---|---|",
        *[f"| {words} | {float(values[name]):.4g} | {unit} |" for name, words, unit in MODEL_NAMES],
        "",
        "Its response is that of tt with 50 fF a side at every corner and load. `tests/test_model.py` drives it and "
        "the extraction from the photodiode model and holds the transimpedance within 0.5 dB and the bandwidth "
        "within 5 %. It follows tt with 50 fF, and ff_rbcs_hbcs with 100 fF by chance, and misses the other seven "
        "cases of 25 fF, 50 fF and 100 fF at tt, ss_rwcs_hwcs and ff_rbcs_hbcs, where the extraction reads 8.0 GHz "
        "to 13.9 GHz against its 10.97 GHz. Its eye at tt with the photodiode's noise off lies within 10 % of the "
        "extraction's, and it runs the 20 Gb/s eye several hundred times as fast.",
    ]


def read_loads(path):
    """Bandwidth and peaking at each load and corner, from the output load runs."""
    try:
        with open(path) as handle:
            note = handle.readline().lstrip("# ").strip().split(": ", 1)[-1]
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    values = {}
    for number, row in enumerate(rows, 3):
        try:
            values[(int(row["load_ff"]), row["corner"])] = (float(row["bw_ghz"]), float(row["peaking_db"]))
        except (KeyError, ValueError, TypeError):
            raise DatasheetError(f"{path} row {number}: not a load, corner, bandwidth and peaking")
    missing = [(load, corner) for load in {load for load, _ in values} for corner in PLOTTED
               if (load, corner) not in values]
    if not values or missing:
        raise DatasheetError(f"{path}: no figures for {missing or 'any load'}")
    return {"note": note, "values": values}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thali.views.datasheet",
                                     description="the TIA's datasheet and its plots from a signoff run")
    parser.add_argument("--run", default="build/signoff/tia/spec", help="the run's spec folder")
    parser.add_argument("--name", required=True, help="words that name the run, such as its commit and date")
    parser.add_argument("--limits", default="signoff/tia.limits.toml")
    parser.add_argument("--loads", default="doc/datasheet/loads.csv")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        values = read_values(args.run)
        rows, corners = read_limits(args.limits)
        loads = read_loads(args.loads)
        made = plots(args.run, values, os.path.join(args.out, "datasheet"), args.name)
        path = document(values, rows, corners, loads, args.name, args.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    for item in made + [path]:
        print(f"wrote {item}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
