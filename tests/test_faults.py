"""Fault patch tests."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.name for patch in PATCHES])
def test_patch_is_marked_and_applies_exactly(patch):
    print(f"checking {patch.name}", flush=True)
    head = "".join(patch.read_text().splitlines(keepends=True)[:3]).lower()
    assert "deliberate test bug" in head

    # Apply with no fuzz, so a stale patch shows here before sign-off plants it
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-F", "0", "-i", str(patch)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_every_patch_has_a_fault_entry():
    config = (ROOT / "signoff" / "uwb_lna.toml").read_text()
    for patch in PATCHES:
        print(f"looking for {patch.name} in the configuration", flush=True)
        assert f'patch = "tests/faults/{patch.name}"' in config
