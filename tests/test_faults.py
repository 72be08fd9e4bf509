import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_patch_applies_exactly(tmp_path, patch):
    # signoff applies each patch to a copy; one that no longer applies is an error there, and
    # one that applies only with fuzz or an offset may land somewhere else
    shutil.copytree(ROOT / "thali", tmp_path / "thali")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()


def test_every_fault_entry_has_its_patch():
    import tomllib
    with open(ROOT / "signoff" / "tia.toml", "rb") as handle:
        faults = tomllib.load(handle)["fault"]
    named = {ROOT / fault["patch"] for fault in faults}
    assert named == set(PATCHES)


# signoff counts a fault whose build fails as not caught, so every patched copy must still build
@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_copy_builds(tmp_path, patch):
    shutil.copytree(ROOT / "thali", tmp_path / "thali")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    result = subprocess.run([sys.executable, "-m", "thali.build", "--out", str(tmp_path / "build")], cwd=tmp_path,
                            capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(tmp_path)))
    assert result.returncode == 0, result.stderr[-2000:]
