# ==============================================================================
# test_faults.py  Planted faults still apply to the committed tree
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_faults_exist():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_fault_says_it_is_deliberate(patch):
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_fault_applies_to_a_copy(patch, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".venv", ".venv-kpex", "build", ".git"))
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)],
                            cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout
