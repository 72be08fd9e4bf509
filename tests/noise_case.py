import argparse
import re
from pathlib import Path

from thali import library, netlist
from thali.primitives import Device

ROOT = Path(__file__).parent.parent
CASE = ROOT / "tests" / "cases" / "noise_24_segments.spice"

# 24 segments of l 39.82 um keep the 494.4 kohm a side of 8 segments of l 120 um at tt
# (hand.side_resistance)
SEGMENTS = 24
LENGTH = 39.82e-6


def loop_filter():
    unit = Device("rppd", {"w": 0.5e-6, "l": LENGTH, "b": 0})
    return library.rppd_pair("tia_loop_filter", SEGMENTS, unit,
                             side_a=("loop_c2a", "loop_gn"), side_b=("loop_c2b", "loop_gp"))


def case(text):
    pattern = re.compile(r"^\.subckt tia_loop_filter .*?^\.ends tia_loop_filter\n", re.MULTILINE | re.DOTALL)
    replaced, count = pattern.subn(netlist.subcircuit(loop_filter()), text)
    if count != 1:
        raise ValueError(f"tia_loop_filter found {count} times in the netlist")
    lines = replaced.splitlines(keepends=True)
    return "".join([
        "* tia with tia_loop_filter as 24 rppd segments a side (w 0.5 um, l 39.82 um, 494.4 kohm at tt),\n",
        "* written by PYTHONPATH=. python3 tests/noise_case.py from build/netlist/tia.spice after make layout,\n",
        "* where the filter is 8 segments of l 120 um; every other line is as make layout writes it\n",
        *lines[1:],
    ])


def main():
    parser = argparse.ArgumentParser(description="writes the 24-segment loop filter case of the noise check")
    parser.add_argument("--out", type=Path, default=CASE)
    args = parser.parse_args()
    args.out.write_text(case((ROOT / "build" / "netlist" / "tia.spice").read_text()))


if __name__ == "__main__":
    main()
