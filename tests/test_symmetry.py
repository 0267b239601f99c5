"""Capacitance symmetry check tests."""

import subprocess
import sys

import pytest

from kurtile import extracted, symmetry
from kurtile.extracted import ExtractedError


@pytest.fixture(scope="session")
def folder(cases):
    """The folder of hand-made extracted comparators."""
    return cases / "symmetry"


def run(root, *arguments):
    """Run the symmetry command and echo what it printed."""
    command = [sys.executable, "-m", "kurtile.symmetry", *map(str, arguments)]
    print("running", " ".join(command[1:]), flush=True)
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    print(done.stdout, done.stderr, f"exit {done.returncode}", sep="\n", flush=True)
    return done


def test_balanced_totals(folder):
    table = symmetry.imbalance(extracted.read(folder / "balanced.spice"))
    print(table, flush=True)

    # check wiring capacitance
    assert table[("OP", "ON")]["capacitance_af"] == pytest.approx((4580.0, 4580.0))
    assert table[("DP", "DN")]["capacitance_af"] == pytest.approx((3197.4, 3197.4))
    assert table[("OP", "ON")]["difference_af"] == pytest.approx(0.0, abs=1e-6)

    # check diffusion area
    assert table[("OP", "ON")]["diffusion_um2"] == pytest.approx((0.3045, 0.3045))
    assert table[("DP", "DN")]["diffusion_um2"] == pytest.approx((0.3393, 0.3393))
    assert symmetry.check(folder / "balanced.spice") == []


@pytest.mark.parametrize("name, pair, difference", [
    ("op_heavy_21af", ("OP", "ON"), 21.0),
    ("on_heavy_21af", ("OP", "ON"), -21.0),
    ("dp_heavy_21af", ("DP", "DN"), 21.0),
    ("dn_heavy_21af", ("DP", "DN"), -21.0),
    ("op_just_past_20af", ("OP", "ON"), 20.001),
    ("on_just_past_20af", ("OP", "ON"), -20.001),
    ("dp_just_past_20af", ("DP", "DN"), 20.001),
    ("dn_just_past_20af", ("DP", "DN"), -20.001),
])
def test_past_limit_fails(folder, name, pair, difference):
    path = folder / f"{name}.spice"
    table = symmetry.imbalance(extracted.read(path))
    faults = symmetry.check(path)
    print(f"{name}: {pair} difference {table[pair]['difference_af']:+.3f} aF, faults {faults}", flush=True)
    assert table[pair]["difference_af"] == pytest.approx(difference)
    assert len(faults) == 1 and f"{pair[0]}/{pair[1]}" in faults[0]


@pytest.mark.parametrize("name, pair, difference", [
    ("op_heavy_19af", ("OP", "ON"), 19.0),
    ("on_heavy_19af", ("OP", "ON"), -19.0),
    ("op_heavy_20af", ("OP", "ON"), 20.0),
    ("on_heavy_20af", ("OP", "ON"), -20.0),
    ("dp_heavy_20af", ("DP", "DN"), 20.0),
    ("dn_heavy_20af", ("DP", "DN"), -20.0),
])
def test_within_limit_passes(folder, name, pair, difference):
    path = folder / f"{name}.spice"
    table = symmetry.imbalance(extracted.read(path))
    faults = symmetry.check(path)
    print(f"{name}: {pair} difference {table[pair]['difference_af']:+.3f} aF, faults {faults}", flush=True)
    assert table[pair]["difference_af"] == pytest.approx(difference)
    assert faults == []


def test_limit_argument(folder):
    print("op_heavy_19af against an 18 aF limit", flush=True)
    assert symmetry.check(folder / "op_heavy_19af.spice", limit_af=18.0)


def test_diffusion_not_judged(folder):
    path = folder / "diffusion_unequal.spice"
    table = symmetry.imbalance(extracted.read(path))
    print(f"OP/ON diffusion {table[('OP', 'ON')]['diffusion_um2']}", flush=True)
    assert table[("OP", "ON")]["diffusion_difference_um2"] == pytest.approx(0.0609)
    assert symmetry.check(path) == []


def test_missing_net_fails(folder):
    path = folder / "no_on.spice"
    table = symmetry.imbalance(extracted.read(path))
    faults = symmetry.check(path)
    print(f"no_on: {table[('OP', 'ON')]}, faults {faults}", flush=True)
    assert table[("OP", "ON")]["missing"] == ("ON",)
    assert faults == ["no_on: OP/ON: no capacitor on ON"]


@pytest.mark.parametrize("name, message", [
    ("absent", "no extracted netlist"),
    ("garbled_cap", "2.34q56e-15"),
    ("missing_ad", "X6 has no ad"),
])
def test_unreadable_file_fails(folder, name, message):
    faults = symmetry.check(folder / f"{name}.spice")
    print(f"{name}: {faults}", flush=True)
    assert len(faults) == 1 and message in faults[0]


def test_imbalance_refuses_garbled(folder):
    print("reading garbled_cap directly", flush=True)
    with pytest.raises(ExtractedError, match="2.34q56e-15"):
        symmetry.imbalance(extracted.read(folder / "garbled_cap.spice"))


@pytest.mark.parametrize("name, nets", [
    ("case_collision_cap", "OP and op"),
    ("case_collision_diffusion", "DP and dp"),
])
def test_case_collision_fails(folder, name, nets):
    faults = symmetry.check(folder / f"{name}.spice")
    print(f"{name}: {faults}", flush=True)
    assert faults == [f"{name}: nets {nets} differ only in case"]


@pytest.mark.parametrize("totals", [{"OP": 1.0, "op": 2.0}, {"op": 2.0, "OP": 1.0}])
def test_fold_refuses_case_collision(totals):
    print(f"folding {totals}", flush=True)
    with pytest.raises(ExtractedError, match="differ only in case"):
        symmetry._fold(totals)


def test_fold_keys_by_upper_case():
    print("folding op and ON", flush=True)
    assert symmetry._fold({"op": 1.0, "ON": 2.0}) == {"OP": 1.0, "ON": 2.0}


def test_overflowing_value_fails(folder):
    faults = symmetry.check(folder / "overflowing_cap.spice")
    print(f"overflowing_cap: {faults}", flush=True)
    assert any("not finite" in fault for fault in faults)


def test_command_passes(root, folder):
    done = run(root, folder / "balanced.spice", folder / "op_heavy_19af.spice", folder / "on_heavy_19af.spice")
    assert done.returncode == 0
    assert "SYMMETRY balanced OP/ON: 4580.0 aF vs 4580.0 aF, difference +0.000 aF (limit 20 aF) pass" in done.stdout
    assert "SYMMETRY balanced OP/ON diffusion: 0.3045 um2 vs 0.3045 um2" in done.stdout
    assert done.stdout.splitlines()[-1] == "symmetry: 3 of 3 cells pass"


@pytest.mark.parametrize("name", [
    "op_heavy_21af", "on_heavy_21af", "dp_heavy_21af", "dn_heavy_21af",
    "op_just_past_20af", "on_just_past_20af", "dp_just_past_20af", "dn_just_past_20af",
    "no_on", "absent", "garbled_cap", "case_collision_cap", "case_collision_diffusion",
])
def test_command_fails(root, folder, name):
    done = run(root, folder / "balanced.spice", folder / f"{name}.spice")
    assert done.returncode == 1
    assert f"SYMMETRY {name}" in done.stdout and "FAIL" in done.stdout
    assert done.stdout.splitlines()[-1] == "symmetry: 1 of 2 cells pass"


def test_command_limit(root, folder):
    done = run(root, "--limit-af", "22", folder / "op_heavy_21af.spice")
    assert done.returncode == 0
    assert "(limit 22 aF) pass" in done.stdout


@pytest.mark.parametrize("limit", ["0", "-1", "nan", "inf", "twenty"])
def test_command_refuses_limit(root, folder, limit):
    done = run(root, "--limit-af", limit, folder / "balanced.spice")
    assert done.returncode == 2
    assert "--limit-af" in done.stderr


def test_truncated_netlist_fails(root, folder, tmp_path):
    path = tmp_path / "balanced.spice"
    path.write_text("".join((folder / "balanced.spice").read_text().splitlines(keepends=True)[:21]))
    assert symmetry.check(path) == [f"balanced: {path}: subcircuit balanced has no .ends, so the file may be cut short"]
    done = run(root, path)
    assert done.returncode == 1
    assert "SYMMETRY balanced:" in done.stdout and "has no .ends" in done.stdout
    assert done.stdout.splitlines()[-1] == "symmetry: 0 of 1 cells pass"


def test_second_subcircuit_fails(root, folder, tmp_path):
    path = tmp_path / "balanced.spice"
    path.write_text((folder / "balanced.spice").read_text() + ".subckt extra OP VSS\nC0 OP VSS 50f\n.ends extra\n")
    done = run(root, path)
    assert done.returncode == 1
    assert "a second subcircuit" in done.stdout
    assert done.stdout.splitlines()[-1] == "symmetry: 0 of 1 cells pass"


def test_other_cell_name_fails(root, folder, tmp_path):
    path = tmp_path / "kt_other.spice"
    path.write_text((folder / "balanced.spice").read_text())
    done = run(root, path)
    assert done.returncode == 1
    assert "subcircuit balanced where kt_other was expected" in done.stdout


def test_listed_miss_keeps_exit(root, folder):
    done = run(root, "--list-misses", folder / "misses.txt", folder / "op_heavy_21af.spice", folder / "balanced.spice")
    assert done.returncode == 0
    line = "SYMMETRY op_heavy_21af OP/ON: 4601.0 aF vs 4580.0 aF, difference +21.000 aF (limit 20 aF) FAIL, listed miss"
    assert line in done.stdout
    assert "SYMMETRY balanced: listed miss now passes" in done.stdout
    assert done.stdout.splitlines()[-1] == "symmetry: 1 of 2 cells pass"


def test_listed_missing_net_still_fails(root, folder):
    done = run(root, "--list-misses", folder / "misses.txt", folder / "no_on.spice")
    assert done.returncode == 1
    assert "no capacitor on ON FAIL" in done.stdout


def test_unlisted_miss_fails(root, folder):
    done = run(root, "--list-misses", folder / "misses.txt", folder / "on_heavy_21af.spice")
    assert done.returncode == 1
    assert "difference -21.000 aF (limit 20 aF) FAIL\n" in done.stdout


def test_absent_list_fails(root, folder):
    done = run(root, "--list-misses", folder / "absent.txt", folder / "balanced.spice")
    assert done.returncode == 1
