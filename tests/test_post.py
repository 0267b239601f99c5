"""Bench post-processing tests."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import post  # noqa: E402

CELLS = 2


def figures(text, bench="interpolation"):
    found = post.measures(text)
    return post.BENCHES[bench](found, cells=CELLS)


def values(result, name):
    return [value for key, value in result if key == name]


def test_garbled_value_fails():
    print("garbled value", flush=True)
    with pytest.raises(post.PostError, match="unreadable"):
        post.measures("tout1_1 = 3.2.1e-9\n")


def test_equal_samples_fail():
    print("equal samples on both sides of a threshold", flush=True)
    with pytest.raises(post.PostError, match="equal samples"):
        figures("".join(f"d{i}_1 = 0.01\nd{i}_2 = 0.01\n" for i in range(1, CELLS + 1)))


@pytest.mark.parametrize("name", ["d1_1", "d2_2"])
def test_missing_measure_fails(name):
    print(f"log without {name}", flush=True)
    text = "".join(f"d{i}_1 = 0.01\nd{i}_2 = -0.01\n" for i in range(1, CELLS + 1))
    text = "\n".join(line for line in text.splitlines() if not line.startswith(name + " "))
    with pytest.raises(post.PostError, match=name):
        figures(text)


@pytest.mark.parametrize("above, below", [(0.02, -0.02), (-0.02, 0.02)])
def test_interpolation_crossing_both_orders(above, below):
    print(f"interpolation samples {above} and {below}", flush=True)
    text = "".join(f"d{i}_1 = {above}\nd{i}_2 = {below}\n" for i in range(1, CELLS + 1))
    result = figures(text, "interpolation")
    thresholds = values(result, "threshold_mv")
    assert thresholds[0] == pytest.approx(225.0)
    assert values(result, "threshold_error_mv") == [pytest.approx(0.0)] * CELLS


def test_interpolation_error_by_hand():
    # samples -1 and +3 at +2 mV and -2 mV cross 1 mV above the threshold
    print("interpolation crossing off the threshold", flush=True)
    text = "".join(f"d{i}_1 = -0.001\nd{i}_2 = 0.003\n" for i in range(1, CELLS + 1))
    errors = values(figures(text, "interpolation"), "threshold_error_mv")
    assert errors[0] == pytest.approx(1.0)


# samples +3 at threshold + 2 mV and -1 at threshold - 2 mV lie on d = 1 + v, zero at v = -1 mV;
# exchanged, they lie on d = 1 - v, zero at +1 mV
@pytest.mark.parametrize("above, below, offset", [(0.003, -0.001, -1.0), (-0.001, 0.003, 1.0)])
def test_interpolation_crossing_off_zero_by_hand(above, below, offset):
    print(f"interpolation samples {above} and {below}, crossing {offset:+} mV from the threshold", flush=True)
    text = "".join(f"d{i}_1 = {above}\nd{i}_2 = {below}\n" for i in range(1, CELLS + 1))
    result = figures(text, "interpolation")
    thresholds = values(result, "threshold_mv")
    assert thresholds[0] == pytest.approx(225.0 + offset)
    assert thresholds[1] == pytest.approx(450.0 + offset)
    assert values(result, "threshold_error_mv") == [pytest.approx(1.0)] * CELLS


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.3"])
def test_measure_refuses_what_is_not_a_number(value):
    print(f"measure {value!r}", flush=True)
    with pytest.raises(post.PostError, match="d1_1"):
        post.need({"d1_1": value}, "d1_1")


def test_committed_decks_match_their_writer():
    print("python3 benches/decks.py --check", flush=True)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "decks.py"), "--check"],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr, flush=True)
    assert done.returncode == 0


def test_check_finds_a_stale_deck(tmp_path):
    print("a deck edited after it was written", flush=True)
    writer = [sys.executable, str(ROOT / "benches" / "decks.py"), "--out", str(tmp_path)]
    assert subprocess.run(writer, capture_output=True).returncode == 0
    deck = tmp_path / "interpolation.sp"
    deck.write_text(deck.read_text() + "* edited\n")
    done = subprocess.run(writer + ["--check"], capture_output=True, text=True)
    assert done.returncode == 1 and "interpolation.sp" in done.stderr


def test_check_finds_a_missing_deck(tmp_path):
    print("a deck folder without the interpolation deck", flush=True)
    writer = [sys.executable, str(ROOT / "benches" / "decks.py"), "--out", str(tmp_path)]
    assert subprocess.run(writer, capture_output=True).returncode == 0
    (tmp_path / "interpolation.sp").unlink()
    done = subprocess.run(writer + ["--check"], capture_output=True, text=True)
    assert done.returncode == 1 and "interpolation.sp" in done.stderr


def test_command_fails_on_missing_log(tmp_path):
    print("command on a missing log", flush=True)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), "interpolation",
                           str(tmp_path / "absent.log")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "no simulator log" in done.stderr


def test_command_refuses_unknown_bench():
    print("command with an unknown bench", flush=True)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), "nosuch"],
                          capture_output=True, text=True)
    assert done.returncode == 2
