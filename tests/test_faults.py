# ============================================================================
# test_faults.py  planted faults still apply to the sources
# ============================================================================

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest


ROOT    = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
CONFIGS = sorted((ROOT / "signoff").glob("*.toml"))


def planted_patches():
    named = []
    for config in CONFIGS:
        data = tomllib.loads(config.read_text())
        named += [entry["patch"] for entry in data.get("fault", []) if "patch" in entry]
    return named


def test_faults_exist():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_is_planted_once(patch):
    assert planted_patches().count(f"tests/faults/{patch.name}") == 1


# A hunk that needs fuzz has lost its context, and signoff would plant it
# somewhere other than where its header says.
@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_applies_without_fuzz(patch):
    assert shutil.which("patch"), "patch is not on PATH"
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "--fuzz=0", "-i", str(patch)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAILED" not in result.stdout and "fuzz" not in result.stdout, result.stdout
