"""The planted faults and the design attempts are patches against the drawn design, so each must still
apply to the tree as it is."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch")) + sorted((ROOT / "benches" / "attempts").glob("*.patch"))


def test_patches_are_found():
    assert len(PATCHES) >= 6


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_patch_applies(patch):
    git = shutil.which("git")
    assert git, "git is needed to check the patches"
    result = subprocess.run([git, "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_garbled_patch_is_refused(tmp_path):
    garbled = tmp_path / "garbled.patch"
    garbled.write_text("--- a/xschem/comparator.sch\n+++ b/xschem/comparator.sch\n@@ -1,1 +1,1 @@\n-no such line\n+x\n")
    result = subprocess.run([shutil.which("git"), "apply", "--check", str(garbled)], cwd=ROOT, capture_output=True)
    assert result.returncode != 0
