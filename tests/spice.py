import re
import subprocess
import tomllib
from pathlib import Path

from thali import pdk

ROOT = Path(__file__).parent.parent


def spec_corner(name):
    """The specification's corner, as the locked limits give it."""
    with open(ROOT / "signoff" / "tia.limits.toml", "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return next(entry for entry in corners if entry["name"] == name)


def ngspice(folder, deck):
    folder = Path(folder)
    models = Path(pdk.kit_root()) / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {models / 'osdi' / name}\n" for name in ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output
    return output


def figure(output, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
    assert match, f"{name} missing from\n{output}"
    return float(match.group(1))


def kit_header(name):
    entry = spec_corner(name)
    models = Path(pdk.kit_root()) / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f".lib {models / 'cornerMOSlv.lib'} mos_{entry['process']}",
        f".lib {models / 'cornerRES.lib'} res_{entry.get('res', 'typ')}",
        f".lib {models / 'cornerCAP.lib'} cap_{entry.get('cap', 'typ')}",
        f".lib {models / 'cornerHBT.lib'} hbt_{entry.get('hbt', 'typ')}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]) + "\n"
