import json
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
    assert len(FAULTS) == 10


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


# d00, d0j, mean and sigma of every node in the statistical domain, as JSON
FIGURES = """
import json
from jiffywire.benches.common import model_results, bundled_trees
from jiffywire.statistics import tree_statistics
found = {}
for tree, tech, _, _ in model_results(bundled_trees()):
    for r in tree_statistics(tree, tech, quadrature=False)[0]:
        if r.in_domain:
            found[r.label] = list(r.d) + [r.mean, r.sigma]
print(json.dumps(found))
"""


def _figures(folder):
    result = subprocess.run(["python3", "-c", FIGURES], cwd=folder, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


@pytest.mark.parametrize("name", ["w_form_sign", "d0w_sign"])
def test_sign_faults_leave_mean_sigma_dt_and_dh(name, tmp_path):
    """Under either dW sign fault only d0W moves, and it flips; so only the
    dW rows can catch it."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "jiffywire", copy / "jiffywire")
    shutil.copytree(ROOT / "tests" / "cases", copy / "tests" / "cases")
    clean = _figures(copy)
    result = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / f"{name}.patch")],
                            cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    planted = _figures(copy)

    assert clean.keys() == planted.keys() and len(clean) == 102
    for label, (d00, dw, dt, dh, mean, sigma) in clean.items():
        after = planted[label]
        assert after[1] == pytest.approx(-dw, rel=1e-12, abs=1e-30), label
        assert after[0] == pytest.approx(d00, rel=1e-12, abs=0), label
        for before, now in zip((dt, dh, mean, sigma), after[2:]):
            assert now == pytest.approx(before, rel=1e-12, abs=1e-30), label
    assert any(abs(values[1]) > 1e-12 for values in clean.values())
