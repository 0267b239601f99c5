"""Trim sweep check tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import monotonic  # noqa: E402

LIMITS = """
[[corner]]
name = "tt_cold"
process = "tt"
vdd = 1.8
temp = -40
"""


def figures(reversals):
    return {"range_positive_mv": 56.8, "range_negative_mv": 55.9, "step_max_mv": 3.5, "reversals": reversals,
            "mean_step_mv": 1.82}


def test_corner_of_the_limits_file():
    print("corner tt_cold", flush=True)
    assert monotonic.corner("tt_cold", LIMITS) == ("tt", -40, 1.8)


def test_unknown_corner_fails():
    print("corner nokit_cold", flush=True)
    with pytest.raises(monotonic.SweepError, match="no corner 'nokit_cold'"):
        monotonic.corner("nokit_cold", LIMITS)


def test_limits_without_corners_fail():
    print("limits file without corners", flush=True)
    with pytest.raises(monotonic.SweepError, match="it has none"):
        monotonic.corner("tt_cold", "kind = 'analog'\n")


@pytest.mark.parametrize("reversals, passed", [(0, True), (1, False), (3, False), (np.int64(0), True),
                                               (np.int64(1), False)])
def test_verdict_just_past_zero(reversals, passed):
    print(f"{reversals} reversals", flush=True)
    lines, ok = monotonic.verdict(figures(reversals))
    assert ok is passed
    assert ("dead or reversed trim codes" in lines[-1]) is not passed


@pytest.mark.parametrize("count", [None, -1, 1.5, True, np.float64(1.0)])
def test_garbled_count_fails(count):
    print(f"reversals {count!r}", flush=True)
    with pytest.raises(monotonic.SweepError, match="no count of reversals"):
        monotonic.verdict(figures(count))


def test_missing_signoff_fails(tmp_path, capsys):
    print("a sign-off command that does not exist", flush=True)
    assert monotonic.main(["--out", str(tmp_path), "--signoff", str(tmp_path / "nosuch")]) == 1
    assert "nosuch" in capsys.readouterr().err
