"""Bench post-processing tests."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import decks  # noqa: E402
import post  # noqa: E402

CELLS = 2


def decision_log(**changes):
    """A decision log of two cells that decided right, with some measures changed or dropped."""
    values = {"vdd_v": 1.8}
    for index in range(1, CELLS + 1):
        values[f"tout{index}_1"] = (decks.rise(1) + 0.3) * 1e-9
        values[f"tout{index}_3"] = (decks.rise(3) + 0.3) * 1e-9
        for cycle, sign in enumerate(decks.EXPECT):
            values[f"vp{index}_{cycle}"] = 1.8 if sign > 0 else 0.0
            values[f"vn{index}_{cycle}"] = 0.0 if sign > 0 else 1.8
        values[f"d{index}_1"] = -0.01
        values[f"d{index}_3"] = 0.01
    for source in decks.SOURCES:
        for window in (0, 1):
            values[f"q_{source}_{window}"] = 0.0
    values["q_vdd_0"] = values["q_vdd_1"] = 1e-13
    for name, value in changes.items():
        if value is None:
            values.pop(name)
        else:
            values[name] = value
    return "\n".join(f"{name}                =  {value}" for name, value in values.items()) + "\n"


def figures(text, bench="decision"):
    found = post.measures(text)
    return post.BENCHES[bench](found, cells=CELLS)


def values(result, name):
    return [value for key, value in result if key == name]


def test_clean_decisions():
    print("two cells deciding right", flush=True)
    result = figures(decision_log())
    assert values(result, "errors") == [0]
    delays = values(result, "clock_to_output_ps")
    assert len(delays) == 4
    assert delays[0] == pytest.approx(300 - decks.EDGE_PS / 2)
    assert values(result, "offset_mv") == [pytest.approx(0.0)] * CELLS


def test_energy_by_hand():
    # 2 x 0.1 pC over 8 decisions of 2 cells at 1.8 V is 0.0225 pJ
    print("energy of 0.2 pC", flush=True)
    assert values(figures(decision_log()), "energy_pj") == [pytest.approx(0.2e-12 * 1.8 / 16 * 1e12)]


@pytest.mark.parametrize("high, counted", [(0.9 + 1e-6, 0), (0.9 - 1e-6, 1)])
def test_error_just_past_half_supply(high, counted):
    print(f"OUTP at {high} V after +1 mV", flush=True)
    assert values(figures(decision_log(vp1_1=high)), "errors") == [counted]


@pytest.mark.parametrize("cycle, name", [(1, "vn2_1"), (3, "vp2_3")])
def test_error_on_either_output(cycle, name):
    print(f"wrong output {name} high", flush=True)
    assert values(figures(decision_log(**{name: 1.8})), "errors") == [1]


# d(+1 mV) = -0.02 and d(-1 mV) = +0.01 lie on d = -0.005 - 0.015 v, which is zero at v = -1/3 mV
@pytest.mark.parametrize("above, below, sign", [(-0.02, 0.01, -1), (-0.01, 0.02, 1)])
def test_offset_sign_in_both_orders(above, below, sign):
    print(f"samples {above} and {below}", flush=True)
    offset = values(figures(decision_log(d1_1=above, d1_3=below)), "offset_mv")[0]
    assert offset * sign > 0
    assert abs(offset) == pytest.approx(1 / 3)


def test_missing_edge_fails_plainly():
    print("an output edge that never came", flush=True)
    delays = values(figures(decision_log(tout2_3=None)), "clock_to_output_ps")
    assert max(delays) > 1e11


@pytest.mark.parametrize("name", ["vdd_v", "vp1_2", "d2_3", "q_vclk_1"])
def test_missing_measure_fails(name):
    print(f"log without {name}", flush=True)
    with pytest.raises(post.PostError, match=name):
        figures(decision_log(**{name: None}))


def test_garbled_value_fails():
    print("garbled value", flush=True)
    with pytest.raises(post.PostError, match="unreadable"):
        post.measures("tout1_1 = 3.2.1e-9\n")


def test_equal_samples_fail():
    print("equal samples at both inputs", flush=True)
    with pytest.raises(post.PostError, match="equal samples"):
        figures(decision_log(d1_1=0.01, d1_3=0.01))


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
def test_shared_measure_refuses_what_is_not_a_number(value):
    print(f"clock-to-output measure {value!r}", flush=True)
    with pytest.raises(post.PostError, match="tout1_1"):
        post.delay_ps({"tout1_1": value}, "tout1_1", 1)


def test_configuration_lists_every_edge_that_may_fail(root):
    import tomllib
    print("may_fail of the decision bench in signoff/kurtile.toml against benches/decks.py", flush=True)
    config = tomllib.loads((root / "signoff" / "kurtile.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert sorted(benches["decision"]["may_fail"]) == sorted(decks.may_fail())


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
    deck = tmp_path / "decision.sp"
    deck.write_text(deck.read_text() + "* edited\n")
    done = subprocess.run(writer + ["--check"], capture_output=True, text=True)
    assert done.returncode == 1 and "decision.sp" in done.stderr


def test_check_finds_a_missing_deck(tmp_path):
    print("a deck folder without the interpolation deck", flush=True)
    writer = [sys.executable, str(ROOT / "benches" / "decks.py"), "--out", str(tmp_path)]
    assert subprocess.run(writer, capture_output=True).returncode == 0
    (tmp_path / "interpolation.sp").unlink()
    done = subprocess.run(writer + ["--check"], capture_output=True, text=True)
    assert done.returncode == 1 and "interpolation.sp" in done.stderr


def test_command_fails_on_missing_log(tmp_path):
    print("command on a missing log", flush=True)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), "decision",
                           str(tmp_path / "absent.log")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "no simulator log" in done.stderr


def test_command_refuses_unknown_bench():
    print("command with an unknown bench", flush=True)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), "nosuch"],
                          capture_output=True, text=True)
    assert done.returncode == 2
