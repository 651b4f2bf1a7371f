import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
PATCHES = sorted((REPOSITORY / "tests" / "faults").glob("*.patch"))


def test_fault_patches_exist():
    assert len(PATCHES) >= 3


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_patch_says_it_is_deliberate(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_patch_applies_to_this_tree(patch):
    # without fuzz, so that a patch that has drifted from the code it breaks is made again, not half applied
    result = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-d", str(REPOSITORY), "-i", str(patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
