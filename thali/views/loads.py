import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

LOADS = (25, 50, 100)
CORNERS = ("tt", "ss_rwcs_hwcs", "ff_rbcs_hbcs")
FIGURES = re.compile(r"^ac (\S+): zt_dbohm=([-0-9.e+]+),.*\bbw_ghz=([-0-9.e+]+).*\bpeaking_db=([-0-9.e+]+)",
                     re.MULTILINE)


class LoadError(Exception):
    pass


def run(root, load, corner, folder):
    """zt_dbohm, bw_ghz and peaking_db of the ac bench on the own extraction with load fF on each output."""
    copy = os.path.join(folder, f"load_{load}")
    if not os.path.isdir(copy):
        os.makedirs(copy)
        for name in ("signoff", "benches", "models"):
            shutil.copytree(os.path.join(root, name), os.path.join(copy, name))
        os.symlink(os.path.join(root, "build"), os.path.join(copy, "build"))
        bench = os.path.join(copy, "benches", "ac.sp")
        with open(bench) as handle:
            text = handle.read()
        for side in ("p", "n"):
            line = f"cload_{side} OUT{side.upper()} 0 50f"
            if text.count(line) != 1:
                raise LoadError(f"{bench}: no single line {line!r}")
            text = text.replace(line, f"cload_{side} OUT{side.upper()} 0 {load}f")
        with open(bench, "w") as handle:
            handle.write(text)
    result = subprocess.run(["signoff", "sim", "signoff/tia.toml", "ac", "--corner", corner, "--out",
                             os.path.join(copy, "runs", corner)], cwd=copy, capture_output=True, text=True)
    found = [match for match in FIGURES.finditer(result.stdout) if match.group(1) == corner]
    if result.returncode != 0 or len(found) != 1:
        raise LoadError(f"signoff sim of the ac bench at {corner} with {load} fF: exit {result.returncode}\n"
                        f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return tuple(float(found[0].group(index)) for index in (2, 3, 4))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thali.views.loads",
                                     description="transimpedance, bandwidth and peaking of the TIA with 25, 50 and "
                                                 "100 fF a side")
    parser.add_argument("--name", required=True, help="words that name the build, such as its commit and date")
    parser.add_argument("--out", default="doc/datasheet/loads.csv")
    args = parser.parse_args(argv)
    root = os.getcwd()
    rows = []
    with tempfile.TemporaryDirectory() as folder:
        try:
            for load in LOADS:
                for corner in CORNERS:
                    transimpedance, bandwidth, peaking = run(root, load, corner, folder)
                    rows.append(f"{load},{corner},{transimpedance:.5g},{bandwidth:.4g},{peaking:.4g}")
        except LoadError as error:
            print(f"loads: {error}", file=sys.stderr)
            return 2
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(f"# written by python3 -m thali.views.loads: signoff sim signoff/tia.toml ac on the own "
                     f"extraction of {args.name}, with each output's load changed from 50 fF\n")
        handle.write("load_ff,corner,zt_dbohm,bw_ghz,peaking_db\n" + "\n".join(rows) + "\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
