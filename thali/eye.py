import argparse
import math
import os
import sys

import numpy as np

from thali.photodiode import BIT_RATE, PATTERN_PERIODS, PATTERN_START, PRBS7_PERIOD as PERIOD, prbs7

MIN_BITS = 2 * PERIOD

# bit counts within this fraction of a bit are taken as whole, so that a record
# ending exactly on a bit edge keeps its last bit despite rounding
EDGE_TOLERANCE = 1e-6


class EyeError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]
    except OSError as error:
        raise EyeError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise EyeError(f"{path} is empty")

    # header
    names = lines[0][1]
    lowered = [name.lower() for name in names]
    if lowered[0] != "time":
        raise EyeError(f"{path}: first column is {names[0]}, not time")
    if len(set(lowered)) != len(lowered):
        raise EyeError(f"{path}: a column name is repeated in the header")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise EyeError(f"{path} line {number}: {len(fields)} values under {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise EyeError(f"{path} line {number}: not a row of numbers")
    if not rows:
        raise EyeError(f"{path} holds a header and no data")

    data = np.array(rows)
    if not np.isfinite(data).all():
        number = lines[1 + np.flatnonzero(~np.isfinite(data).all(axis=1))[0]][0]
        raise EyeError(f"{path} line {number}: NaN or infinite value")
    steps = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if steps.size:
        raise EyeError(f"{path} line {lines[2 + steps[0]][0]}: time does not increase")
    return dict(zip(names, data.T))


def column(columns, name):
    for key, values in columns.items():
        if key.lower() == name:
            return values
    raise EyeError(f"no column {name} among {' '.join(columns)}")


def pattern(first, last):
    return np.array(prbs7(), dtype=int)[np.arange(first, last) % PERIOD]


def align(time, differential, start, unit, phases, max_delay):
    step = unit / phases
    shifts = math.floor(max_delay / step + EDGE_TOLERANCE) + 1
    grid = start + step * (np.arange(max(0, int((time[-1] - start) / step))) + 0.5)
    if grid.size <= shifts:
        raise EyeError(f"record ends at {time[-1]:g} s, within the delay search after {start:g} s")
    wave = np.interp(grid, time, differential)
    wave -= wave.mean()

    # the grid sits half a step off the bit edges, because a sample on an edge
    # scores the same for two neighbouring delays and skews the peak late
    stimulus = 2.0 * pattern(0, grid.size // phases + 1)[np.arange(grid.size) // phases] - 1
    scores = [np.mean(wave[shift:] * stimulus[:grid.size - shift]) for shift in range(shifts)]
    return step * int(np.argmax(scores))


def eye(time, differential, start, delay, unit, phases, length):
    origin = start + delay
    first = max(0, math.ceil((time[0] - origin) / unit - EDGE_TOLERANCE))
    last = min(length, math.floor((time[-1] - origin) / unit + EDGE_TOLERANCE))
    if last - first < MIN_BITS:
        raise EyeError(f"{max(0, last - first)} whole bits in the record, "
                       f"fewer than two PRBS7 periods ({MIN_BITS})")

    # one row of samples per phase, one column per bit
    ones = pattern(first, last) == 1
    offsets = unit * np.arange(phases) / phases
    times = origin + unit * np.arange(first, last)[None, :] + offsets[:, None]
    samples = np.interp(times, time, differential)
    heights = 2 * np.minimum(samples[:, ones].min(axis=1), -samples[:, ~ones].max(axis=1))
    best = int(np.argmax(heights))
    return heights[best], offsets[best], last - first


def vce(columns):
    peaks = {name: values.max() for name, values in columns.items() if name.lower().startswith("vce_")}
    if not peaks:
        raise EyeError("no vce_ columns in the record")
    worst = max(peaks, key=peaks.get)
    return peaks[worst], worst


def measure(args):
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise EyeError("SIGNOFF_DIR is not set")
    finite = all(math.isfinite(value) for value in (args.rate, args.start, args.max_delay))
    if not (finite and args.rate > 0 and args.phases > 0 and args.periods > 0 and args.max_delay >= 0):
        raise EyeError("--rate, --phases and --periods must be positive, --max-delay not negative, all finite")
    columns = read(os.path.join(directory, args.file))

    time = column(columns, "time")
    differential = column(columns, "v(outp)") - column(columns, "v(outn)")
    unit = 1 / args.rate
    delay = align(time, differential, args.start, unit, args.phases, args.max_delay)
    height, phase, bits = eye(time, differential, args.start, delay, unit, args.phases, PERIOD * args.periods)
    peak, worst = vce(columns)

    figures = [("eye_mv", 1e3 * height), ("eye_delay_ps", 1e12 * delay),
               ("eye_phase_ps", 1e12 * phase), ("vce_max_v", peak)]
    notes = [f"bits judged: {bits}", f"worst vce: {worst}"]
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thali.eye",
                                     description="vertical eye of the TIA outputs and the largest Vce")
    parser.add_argument("--file", default="eye.txt", help="wrdata output, within SIGNOFF_DIR")
    parser.add_argument("--rate", type=float, default=BIT_RATE, help="bit rate (b/s)")
    parser.add_argument("--start", type=float, default=PATTERN_START, help="start of the pattern (s)")
    parser.add_argument("--periods", type=int, default=PATTERN_PERIODS, help="pattern periods in the stimulus, after which it holds")
    parser.add_argument("--max-delay", type=float, default=100e-12, help="largest delay searched (s)")
    parser.add_argument("--phases", type=int, default=32, help="sampling phases in one bit")
    args = parser.parse_args(argv)
    try:
        figures, notes = measure(args)
    except EyeError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
