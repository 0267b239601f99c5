"""Second-reading tests."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crosscheck  # noqa: E402

TIMES = [0.0, 1.0, 2.0, 3.0, 4.0]
WAVE = [0.0, 0.4, 1.4, 1.8, 0.2]


def test_rising_crossing_by_hand():
    # 0.9 lies half way from 0.4 at t = 1 to 1.4 at t = 2
    print("rising crossing", flush=True)
    assert crosscheck.crossing(TIMES, WAVE, 0.9, 0.0) == pytest.approx(1.5)


def test_falling_crossing_by_hand():
    # 0.9 lies from 1.8 at t = 3 down to 0.2 at t = 4, 0.5625 of the way
    print("falling crossing", flush=True)
    assert crosscheck.crossing(TIMES, WAVE, 0.9, 0.0, rising=False) == pytest.approx(3.5625)


def test_crossing_after_a_time():
    print("crossing after t = 2", flush=True)
    with pytest.raises(crosscheck.CrossError, match="never crosses"):
        crosscheck.crossing(TIMES, WAVE, 0.9, 2.0)


@pytest.mark.parametrize("times, values", [([0.0], [1.0]), ([0.0, 1.0], [1.0])])
def test_short_or_uneven_waveform_fails(times, values):
    print(f"waveform of {len(times)} times and {len(values)} values", flush=True)
    with pytest.raises(crosscheck.CrossError):
        crosscheck.crossing(times, values, 0.5, 0.0)


def test_garbled_columns_fail(tmp_path):
    print("garbled wrdata file", flush=True)
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0 1\n1e-9 zz 1e-9 1\n")
    with pytest.raises(crosscheck.CrossError, match="unreadable"):
        crosscheck.read_columns(path)


def test_empty_columns_fail(tmp_path):
    print("empty wrdata file", flush=True)
    path = tmp_path / "wave.txt"
    path.write_text("")
    with pytest.raises(crosscheck.CrossError, match="no samples"):
        crosscheck.read_columns(path)
