import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# (mos, resistor and capacitor, hbt, temperature) of the specification's corners
CORNERS = {
    "tt": ("tt", "typ", "typ", 27),
    "ss_rwcs_hwcs": ("ss", "wcs", "wcs", 85),
    "ff_rbcs_hbcs": ("ff", "bcs", "bcs", 0),
}


def ngspice(folder, deck):
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {MODELS / 'osdi' / name}\n" for name in ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")))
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


def kit_header(corner):
    mos, resistor, hbt, temperature = CORNERS[corner]
    models = MODELS / "models"
    return "\n".join([
        f".lib {models / 'cornerMOSlv.lib'} mos_{mos}",
        f".lib {models / 'cornerRES.lib'} res_{resistor}",
        f".lib {models / 'cornerCAP.lib'} cap_{resistor}",
        f".lib {models / 'cornerHBT.lib'} hbt_{hbt}",
        f".temp {temperature}",
        ".param vdd=1.5",
    ]) + "\n"
