"""Planted faults"""

import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def listed_patches():
    listed = set()
    for name in ("apadrop.toml", "dldo_ctrl.toml"):
        config = tomllib.loads((ROOT / "signoff" / name).read_text())
        listed |= {fault["patch"] for fault in config.get("fault", []) if "patch" in fault}
    return listed


def test_every_patch_is_listed():
    listed = listed_patches()
    for patch in PATCHES:
        print(f"{patch.name} listed")
        assert f"tests/faults/{patch.name}" in listed
    for name in listed:
        assert (ROOT / name).is_file(), name


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug_and_applies(patch, tmp_path):
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0, done.stdout + done.stderr
