# ------------------------------------------------------------------------------
# test_faults.py  the planted faults still apply to the design
# ------------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_faults_exist():
    assert [patch.stem for patch in PATCHES] == ["m4_halved", "startup_removed"]


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.stem)
def test_fault_says_it_is_deliberate_and_applies(patch):
    assert patch.read_text().lower().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
