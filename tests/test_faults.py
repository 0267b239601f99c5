"""Planted fault patch tests."""

import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def configured():
    """The patches that the sign-off configuration plants."""
    faults = tomllib.loads((ROOT / "signoff" / "kurtile.toml").read_text())["fault"]
    return [fault["patch"] for fault in faults if "patch" in fault]


def copy_with(patch, tmp_path):
    """A copy of the package with one patch applied."""
    shutil.copytree(ROOT / "kurtile", tmp_path / "kurtile")
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    print(done.stdout, done.stderr, flush=True)
    assert done.returncode == 0
    return tmp_path


@pytest.mark.parametrize("path", configured())
def test_every_configured_patch_exists(path):
    print(f"fault patch {path}", flush=True)
    assert (ROOT / path).is_file()


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_patch_says_it_is_a_test_bug_and_applies(patch, tmp_path):
    print(f"applying {patch.name} to a copy", flush=True)
    assert patch.read_text().startswith("Deliberate test bug")
    copy_with(patch, tmp_path)


def test_open_trim_device_reaches_both_views(tmp_path):
    # the dead drain stands in the schematic and in the drawing, so LVS passes and only the trim bench sees it
    print("drawing Q4 with trim_device_open", flush=True)
    copy = copy_with(ROOT / "tests" / "faults" / "trim_device_open.patch", tmp_path)
    done = subprocess.run([sys.executable, "-m", "kurtile.build", "--out", str(copy / "build"), "kt_comparator_q4"],
                          cwd=copy, capture_output=True, text=True)
    print(done.stdout[-500:], done.stderr[-500:], flush=True)
    assert done.returncode == 0
    schematic = (copy / "build" / "netlists" / "kt_comparator_q4.spice").read_text()
    assert any(line.split()[:2] == ["XMIN31", "ZDEAD"] for line in schematic.splitlines())
    assert "ZDEAD" in (copy / "build" / "prelayout" / "kt_comparator_q4.spice").read_text()
