import argparse
import os
import sys
import tomllib

from thali.invariants import InvariantError, extracted, layers
from thali.invariants.bench import FIGURES, cells, figures, inspect
from thali.invariants.layers import show


LIMITS = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "signoff",
                      "tia.limits.toml")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thali.invariants",
                                     description="layout invariants of every built array")
    parser.add_argument("--build", default="build")
    parser.add_argument("--run-dir", default=None, help="folder of the kit LVS run")
    parser.add_argument("--extracted", nargs=2, metavar=("NETLIST", "CELL"),
                        help="another extraction of one built cell, whose devices must agree")
    parser.add_argument("--judge", action="store_true",
                        help="exit with status 1 when a figure breaks its limit; signoff's bench runs without it, "
                             "because signoff takes a non-zero exit as a failed run")
    parser.add_argument("--limits", default=LIMITS, help="the specification whose invariants rows --judge reads")
    args = parser.parse_args(argv)
    run_dir = os.path.abspath(args.run_dir or os.path.join(args.build, "invariants"))
    try:
        limits = read_limits(args.limits) if args.judge else {}
        table = layers.check()
        names = cells(args.build)
        reports = inspect(args.build, names, run_dir)
        results = figures(reports, run_dir)
        if args.extracted:
            agreement = extracted.compare(args.extracted[0], args.extracted[1], reports)
        else:
            agreement = "no second extraction given, none compared"
    except InvariantError as error:
        print(f"invariants: {error}", file=sys.stderr)
        return 2
    print(f"# layer numbers of {', '.join(show(name) for name in layers.USED)} agree with {table}")
    print(f"# {agreement}")
    for name, value, lines in results:
        print(f"{name} = {value:g}")
        for line in lines:
            print(f"# {line}")
    if args.judge:
        broken = [f"{name} = {value:g}, over its limit of {limits[name]:g} ({args.limits})"
                  for name, value, _ in results if value > limits[name]]
        for line in broken:
            print(f"invariants: {line}", file=sys.stderr)
        return 1 if broken else 0
    return 0


def read_limits(path):
    """The largest value of each figure of this command, from the rows that judge it."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InvariantError(f"{path}: unreadable limits ({error})")
    limits = {row["figure"].split(".", 1)[1]: row["max"] for row in rows
              if row.get("figure", "").startswith("invariants.") and "max" in row}
    missing = sorted(set(FIGURES) - set(limits))
    if missing:
        raise InvariantError(f"{path}: no row with a max for {', '.join(missing)}")
    return limits


if __name__ == "__main__":
    sys.exit(main())
