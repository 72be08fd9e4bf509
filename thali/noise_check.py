import argparse
import math
import os
import sys

import numpy as np

COLUMNS = ("frequency", "onoise_spectrum")

# More than two decades above the offset loop's high-pass corner (0.77 MHz at most), only
# the correction pair's own drain noise reaches the inputs, and it is smaller than the rest
# of the amplifier's. The run with the loop closed may therefore read at most sqrt(2) times
# the output noise density of the run with the correction gates held.
LOW = 100e6
HIGH = 10e9
LIMIT = math.sqrt(2)

# frequencies within this fraction of each other are the same point of the sweep
TOLERANCE = 1e-9


class NoiseCheckError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]
    except OSError as error:
        raise NoiseCheckError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise NoiseCheckError(f"{path} is empty")

    # header
    names = tuple(name.lower() for name in lines[0][1])
    if names != COLUMNS:
        raise NoiseCheckError(f"{path}: header is {' '.join(lines[0][1])}, not {' '.join(COLUMNS)}")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(COLUMNS):
            raise NoiseCheckError(f"{path} line {number}: {len(fields)} values under {len(COLUMNS)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise NoiseCheckError(f"{path} line {number}: not a row of numbers")
        if not all(math.isfinite(value) for value in values):
            raise NoiseCheckError(f"{path} line {number}: NaN or infinite value")
        if values[0] <= 0 or values[1] < 0:
            raise NoiseCheckError(f"{path} line {number}: frequency not positive or density negative")
        rows.append(values)
    if len(rows) < 2:
        raise NoiseCheckError(f"{path} holds {len(rows)} rows, fewer than two")

    data = np.array(rows)
    steps = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if steps.size:
        raise NoiseCheckError(f"{path} line {lines[2 + steps[0]][0]}: frequency does not increase")
    return data[:, 0], data[:, 1]


def band_rms(frequency, density):
    power = density ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def compare(closed, held, low=LOW, high=HIGH):
    frequency = closed[0]
    if len(held[0]) != len(frequency) or not np.allclose(held[0], frequency, rtol=TOLERANCE, atol=0):
        raise NoiseCheckError("the closed and held runs were swept over different frequencies")
    if frequency[0] > low * (1 + TOLERANCE) or frequency[-1] < high * (1 - TOLERANCE):
        raise NoiseCheckError(f"the sweep from {frequency[0]:g} Hz to {frequency[-1]:g} Hz "
                              f"does not cover {low:g} Hz to {high:g} Hz")

    inside = (frequency >= low * (1 - TOLERANCE)) & (frequency <= high * (1 + TOLERANCE))
    band = frequency[inside]
    if band.size < 2:
        raise NoiseCheckError(f"fewer than two points of the sweep between {low:g} Hz and {high:g} Hz")
    closed_density, held_density = closed[1][inside], held[1][inside]
    if not (held_density > 0).all():
        at = band[np.flatnonzero(held_density <= 0)[0]]
        raise NoiseCheckError(f"the held run reads no noise at {at:g} Hz")

    ratio = closed_density / held_density
    worst = int(np.argmax(ratio))
    return {
        "loop_ratio": float(ratio[worst]),
        "loop_ratio_ghz": float(band[worst]) / 1e9,
        "closed_band_uv": 1e6 * band_rms(band, closed_density),
        "held_band_uv": 1e6 * band_rms(band, held_density),
    }


def measure(args):
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise NoiseCheckError("SIGNOFF_DIR is not set")
    finite = all(math.isfinite(value) for value in (args.low, args.high, args.limit))
    if not (finite and 0 < args.low < args.high and args.limit > 1):
        raise NoiseCheckError("--low and --high must be finite with 0 < low < high, and --limit above 1")
    closed = read(os.path.join(directory, args.closed))
    held = read(os.path.join(directory, args.held))
    return compare(closed, held, args.low, args.high)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thali.noise_check",
                                     description="output noise of the noise bench with the offset loop closed "
                                                 "against the run with the correction gates held")
    parser.add_argument("--closed", default="noise_closed.txt", help="wrdata spectrum of the closed loop, within SIGNOFF_DIR")
    parser.add_argument("--held", default="noise_held.txt", help="wrdata spectrum with the gates held, within SIGNOFF_DIR")
    parser.add_argument("--low", type=float, default=LOW, help="lowest frequency compared (Hz)")
    parser.add_argument("--high", type=float, default=HIGH, help="highest frequency compared (Hz)")
    parser.add_argument("--limit", type=float, default=LIMIT, help="largest ratio of the closed to the held density")
    args = parser.parse_args(argv)
    try:
        figures = measure(args)
    except NoiseCheckError as error:
        print(f"noise_check: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if figures["loop_ratio"] > args.limit:
        print(f"noise_check: closed-loop output noise is {figures['loop_ratio']:.3g} times the held run's "
              f"at {figures['loop_ratio_ghz']:.3g} GHz, over the limit of {args.limit:.3g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
