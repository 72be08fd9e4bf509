import argparse
import os
import sys

from thali.invariants import InvariantError, extracted, layers
from thali.invariants.bench import cells, figures, inspect
from thali.invariants.layers import show


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thali.invariants",
                                     description="layout invariants of every built array")
    parser.add_argument("--build", default="build")
    parser.add_argument("--run-dir", default=None, help="folder of the kit LVS run")
    parser.add_argument("--extracted", nargs=2, metavar=("NETLIST", "CELL"),
                        help="another extraction of one built cell, whose devices must agree")
    args = parser.parse_args(argv)
    run_dir = os.path.abspath(args.run_dir or os.path.join(args.build, "invariants"))
    try:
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
