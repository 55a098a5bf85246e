import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_patch_is_a_fault_entry():
    config = tomllib.loads((ROOT / "signoff" / "wires.toml").read_text())
    listed = {entry["patch"] for entry in config["fault"]}
    assert {f"tests/faults/{p.name}" for p in FAULTS} == listed
    assert len(FAULTS) == 5


@pytest.mark.parametrize("patch", FAULTS, ids=lambda p: p.stem)
def test_patch_says_so_and_spares_the_reference(patch, tmp_path):
    text = patch.read_text()
    assert text.startswith("This is a deliberate test bug")
    touched = re.findall(r"^\+\+\+ b/(\S+)", text, re.MULTILINE)
    assert touched and not any(path.startswith("jiffywire/spice/") for path in touched)

    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "jiffywire", copy / "jiffywire")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
