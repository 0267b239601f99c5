"""Mismatch bench tests."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import cycles  # noqa: E402
import mismatch  # noqa: E402
from test_bench import VDD, Stand  # noqa: E402

from kurtile.sizing import runner  # noqa: E402

MISMATCH_HEADER = "* tt_cold sample 7\n.param MC_MM_SWITCH=1\n.option seed=7\n"


def trimmed(offset, positive, negative):
    """A threshold law: offset at code 0, moving by positive mV up to code +31 and negative mV down to -31."""
    return lambda code: offset + (positive if code > 0 else negative) * code / mismatch.FULL


def test_figures_of_a_known_sample():
    print("stand-in with a 2.5 mV offset, 50 mV up and 40 mV down", flush=True)
    stand = Stand(trimmed(2.5, 50.0, 40.0))
    found = mismatch.figures(stand)
    print(found, f"{stand.calls} runs", flush=True)
    assert found["offset_mv"] == pytest.approx(2.5, abs=0.05)
    assert found["range_positive_mv"] == pytest.approx(50.0, abs=0.1)
    assert found["range_negative_mv"] == pytest.approx(40.0, abs=0.1)
    # 0 mV lies 37.5 mV above code -31 and 52.5 mV below code +31
    assert found["offset_margin_mv"] == pytest.approx(37.5, abs=0.1)
    assert "step_max_mv" not in found and "reversals" not in found


@pytest.mark.parametrize("offset, positive, negative, expected", [(-29.0, 66.0, 74.0, 37.0),
                                                                   (12.7, 80.0, 78.4, 65.7),
                                                                   (-9.6, 32.0, 36.5, 22.4)])
def test_thresholds_far_from_nominal(offset, positive, negative, expected):
    # offsets and ranges as samples 5, 7 and 4 of the 30-sample run gave, up to 47 mV off the nominal thresholds
    print(f"stand-in with offset {offset} mV, ranges {positive} and {negative} mV", flush=True)
    stand = Stand(trimmed(offset, positive, negative))
    found = mismatch.figures(stand)
    print(found, f"{stand.calls} runs", flush=True)
    assert found["offset_mv"] == pytest.approx(offset, abs=0.05)
    assert found["range_positive_mv"] == pytest.approx(positive, abs=0.1)
    assert found["range_negative_mv"] == pytest.approx(negative, abs=0.1)
    assert found["offset_margin_mv"] == pytest.approx(expected, abs=0.1)


def test_sample_near_nominal_takes_two_runs():
    print("stand-in at the nominal thresholds of attempt 5 with a 3 mV offset", flush=True)
    stand = Stand(trimmed(3.0, 38.0, 37.0))
    mismatch.figures(stand)
    print(f"{stand.calls} runs", flush=True)
    assert stand.calls == 2


@pytest.mark.parametrize("offset, positive, negative, expected", [(35.0, 30.0, 30.0, -5.0),
                                                                   (-42.0, 30.0, 35.0, -12.0)])
def test_offset_outside_the_span(offset, positive, negative, expected):
    # first the whole span above 0 mV (code -31 at +5 mV), then below it (code +31 at -12 mV)
    print(f"stand-in with offset {offset} mV, span {offset - negative} to {offset + positive} mV", flush=True)
    found = mismatch.figures(Stand(trimmed(offset, positive, negative)))
    print(found, flush=True)
    assert found["offset_margin_mv"] < 0
    assert found["offset_margin_mv"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("low, high, expected", [(-40.0, 0.05, 0.05), (-40.0, -0.05, -0.05),
                                                  (-0.05, 40.0, 0.05), (0.05, 40.0, -0.05),
                                                  (-10.0, 20.0, 10.0), (-20.0, 10.0, 10.0)])
def test_margin_takes_the_nearer_side(low, high, expected):
    print(f"code -31 at {low} mV, code +31 at {high} mV", flush=True)
    assert mismatch.margin({-31: low, 0: 0.0, 31: high}) == pytest.approx(expected)


@pytest.mark.parametrize("side, near", [(31, 0.05), (31, -0.05), (-31, 0.05), (-31, -0.05)])
def test_margin_just_either_side_of_zero_from_the_search(side, near):
    # one end of the span lies 0.05 mV inside or outside 0 mV, the other far off; the stand-in has no lean, so
    # the search settles that end well within its tolerance
    print(f"stand-in with code {side:+d} {near} mV inside 0 mV", flush=True)
    law = trimmed(-40.0, 40.0 + near, 30.0) if side > 0 else trimmed(40.0, 30.0, 40.0 + near)
    found = mismatch.figures(Stand(law))
    print(found, flush=True)
    assert found["offset_margin_mv"] == pytest.approx(near, abs=0.02)
    assert (found["offset_margin_mv"] > 0) == (near > 0)


def run_main(monkeypatch, capsys, seed, law=trimmed(1.0, 57.0, 56.0), stand=Stand, arguments=("--sweep",)):
    """mismatch.main on a stand-in under a made-up signoff environment; its exit, printed names and log."""
    made = []

    def factory(folder, header, text, cell, vdd, include=None):
        bench = stand(law)
        bench.simulated_ns = 12.5
        made.append(cell)
        return bench

    monkeypatch.setattr(mismatch, "Logged", factory)
    monkeypatch.setattr(mismatch.bench, "environment", lambda: ("folder", [], "", "", VDD))
    monkeypatch.setattr(mismatch, "check_header", lambda path: None)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    if seed is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    code = mismatch.main(list(arguments))
    printed = capsys.readouterr()
    print(printed.out, printed.err, f"exit {code}, cells {made}", flush=True)
    assert made in ([], ["kt_comparator_q4"])
    names = [line.split(" = ")[0] for line in printed.out.splitlines() if " = " in line]
    return code, names, printed.err


@pytest.mark.parametrize("seed", ["1", "2", "3"])
def test_sweep_on_the_first_three_seeds(seed, monkeypatch, capsys):
    code, names, _ = run_main(monkeypatch, capsys, seed)
    assert code == 0
    assert names == [*mismatch.FIGURES, *mismatch.SWEEP_FIGURES, "simulated_ns", "run_seconds"]


@pytest.mark.parametrize("seed", ["4", "30", "10001", "300"])
def test_no_sweep_on_other_seeds(seed, monkeypatch, capsys):
    code, names, _ = run_main(monkeypatch, capsys, seed)
    assert code == 0
    assert names == [*mismatch.FIGURES, "simulated_ns", "run_seconds"]


@pytest.mark.parametrize("seed", ["1", "2", "3", "4"])
def test_no_sweep_without_the_option(seed, monkeypatch, capsys):
    print(f"seed {seed} without --sweep", flush=True)
    code, names, _ = run_main(monkeypatch, capsys, seed, arguments=())
    assert code == 0
    assert names == [*mismatch.FIGURES, "simulated_ns", "run_seconds"]


def test_sweep_figures_of_a_clean_trim():
    print("sweep of a stand-in with 1.5 mV steps and a 4 mV offset", flush=True)
    found = mismatch.figures(Stand(trimmed(4.0, 46.5, 46.5)), sweep=True)
    print(found, flush=True)
    assert found["step_max_mv"] == pytest.approx(1.5, abs=0.05)
    assert found["reversals"] == 0


def test_sweep_counts_a_dead_code():
    print("sweep of a stand-in whose code 10 adds nothing", flush=True)
    law = lambda code: 1.5 * code - (1.5 if code >= 10 else 0.0)  # noqa: E731
    assert mismatch.figures(Stand(law), sweep=True)["reversals"] == 1


class Leaning(Stand):
    """A stand-in whose pair crossings lean towards the pair's middle, as the extracted Q4's do.

    OP - ON grows with the input's distance from the threshold to the power
    0.7, so a pair of 3 mV either side centred 1 mV off a threshold reads
    its crossing 0.29 mV towards its middle, and one centred 2 mV off reads
    it 0.47 mV off. The extracted Q4 leaned further on sample 8, 0.81 mV
    for a pair centred 2.2 mV off code -31.
    """

    def __call__(self, program, windows=()):
        run = super().__call__(program, windows)
        readings = []
        for cycle, reading in zip(program, run.readings):
            distance = self.law(cycle.code) - cycle.input_mv
            difference = math.copysign(0.3 * min(1.0, (abs(distance) / 20.0) ** 0.7), distance)
            high = difference < 0
            readings.append(cycles.Reading(difference, 300.0 if high else 1e12, 1e12 if high else 300.0,
                                           VDD if high else 0.0, 0.0 if high else VDD))
        run.readings = readings
        return run


@pytest.mark.parametrize("offset, positive, negative", [
    (3.0, 57.0, 56.0), (17.8, 26.9, 23.9),
    pytest.param(-29.0, 66.0, 74.0, marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: no wide or narrow pair straddles code 0, so the search bisects on the decisions and stops "
        "at a bracket two tolerances wide, whose middle lies 0.58 mV off; every threshold of the 30-sample run "
        "was interpolated, replayed from its waveforms")))])
def test_thresholds_of_a_leaning_reading(offset, positive, negative):
    print(f"leaning stand-in with offset {offset} mV, ranges {positive} and {negative} mV", flush=True)
    stand = Leaning(trimmed(offset, positive, negative))
    found = mismatch.figures(stand)
    print(found, f"{stand.calls} runs", flush=True)
    assert found["offset_mv"] == pytest.approx(offset, abs=0.5)
    assert found["range_positive_mv"] == pytest.approx(positive, abs=1.0)
    assert found["range_negative_mv"] == pytest.approx(negative, abs=1.0)


def bowed(code):
    """A trim of 0.38 mV a code bowed 3 mV off its chord at code 0; every step is 0.19 mV or more."""
    return 0.38 * code + 3.0 * (1 - (code / mismatch.FULL) ** 2)


def test_sweep_of_a_low_gain_sample_with_a_leaning_reading():
    print("leaning stand-in with 0.38 mV steps, bowed 3 mV", flush=True)
    found = mismatch.figures(Leaning(bowed), sweep=True)
    print(found, flush=True)
    assert found["reversals"] == 0


def test_sweep_of_a_low_gain_sample_without_lean():
    print("stand-in without lean, 0.38 mV steps, bowed 3 mV", flush=True)
    found = mismatch.figures(Stand(bowed), sweep=True)
    print(found, flush=True)
    assert found["reversals"] == 0


@pytest.mark.parametrize("seed", [None, "", "0", "-1", "1.5", "3 ", "seven", "1e3", "+4"])
def test_missing_or_garbled_seed_fails(seed, monkeypatch, capsys):
    code, names, log = run_main(monkeypatch, capsys, seed)
    assert code == 1 and names == [] and "SIGNOFF_SEED" in log


class Failing(Stand):
    """A stand-in whose second run fails as ngspice would."""

    def __call__(self, program, windows=()):
        if self.calls == 1:
            self.calls += 1
            raise runner.RunError("ngspice exited with 1 on run.sp: timestep too small")
        return super().__call__(program, windows)


@pytest.mark.parametrize("seed", ["2", "17"])
def test_failed_run_fails_the_sample(seed, monkeypatch, capsys):
    code, names, log = run_main(monkeypatch, capsys, seed, stand=Failing)
    assert code == 1 and names == [] and "timestep too small" in log


class Undecided(Stand):
    """A stand-in whose outputs never part, so no pair gives a threshold."""

    def __call__(self, program, windows=()):
        run = super().__call__(program, windows)
        run.readings = [cycles.Reading(0.0, 1e12, 1e12, 0.0, 0.0) for _ in run.readings]
        return run


def test_undecided_comparator_fails_the_sample(monkeypatch, capsys):
    code, names, log = run_main(monkeypatch, capsys, "5", stand=Undecided)
    assert code == 1 and names == []


@pytest.mark.parametrize("broken", [{"offset_margin_mv": None}, {"range_negative_mv": math.nan},
                                    {"offset_mv": math.inf}])
def test_missing_or_unreadable_figure_fails(broken, monkeypatch, capsys):
    print(f"figures with {broken}", flush=True)
    good = mismatch.figures

    def spoilt(simulate_cycles, sweep=False):
        return {**good(simulate_cycles, sweep), **broken}

    monkeypatch.setattr(mismatch, "figures", spoilt)
    code, names, log = run_main(monkeypatch, capsys, "6")
    assert code == 1 and "simulated_ns" not in names and next(iter(broken)) in log


def test_missing_sweep_figure_fails(monkeypatch, capsys):
    good = mismatch.figures
    monkeypatch.setattr(mismatch, "figures", lambda run, sweep=False: {**good(run, False)})
    code, names, log = run_main(monkeypatch, capsys, "1")
    assert code == 1 and "step_max_mv" in log


@pytest.mark.parametrize("text, passes", [(MISMATCH_HEADER, True),
                                          (MISMATCH_HEADER.replace("SWITCH=1", "SWITCH=0"), False),
                                          ("* tt_cold\n.option seed=1\n", False)])
def test_header_must_draw_mismatch(text, passes, tmp_path):
    print(f"header {text!r}", flush=True)
    path = tmp_path / "header.spice"
    path.write_text(text)
    if passes:
        mismatch.check_header(path)
    else:
        with pytest.raises(cycles.CycleError, match="MC_MM_SWITCH"):
            mismatch.check_header(path)


def command(env, *words):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "mismatch.py"), *words], capture_output=True,
                          text=True, env={"PATH": "/usr/bin:/bin", **env}, cwd=ROOT)
    print(done.returncode, done.stdout, done.stderr, flush=True)
    return done


def test_command_outside_signoff_fails():
    print("mismatch.py with a seed and nothing else", flush=True)
    done = command({"SIGNOFF_SEED": "4"})
    assert done.returncode == 1 and "SIGNOFF_DIR" in done.stderr and " = " not in done.stdout


def test_command_without_a_seed_fails(tmp_path):
    print("mismatch.py with signoff's files but no seed", flush=True)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(MISMATCH_HEADER)
    netlist.write_text("* no cells\n")
    done = command({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                    "SIGNOFF_VDD": "1.8"})
    assert done.returncode == 1 and "SIGNOFF_SEED" in done.stderr


def test_command_with_a_plain_header_fails(tmp_path):
    print("mismatch.py on a header without mismatch", flush=True)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt_cold\n.param MC_MM_SWITCH=0\n.option seed=1\n")
    netlist.write_text("* no cells\n")
    done = command({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                    "SIGNOFF_VDD": "1.8", "SIGNOFF_SEED": "4"})
    assert done.returncode == 1 and "MC_MM_SWITCH" in done.stderr


@pytest.mark.parametrize("words", [("kt_comparator_q4",), ("--sweep", "--sweep"), ("--sweeps",)])
def test_command_refuses_arguments(words):
    print(f"mismatch.py with {words}", flush=True)
    assert command({"SIGNOFF_SEED": "4"}, *words).returncode == 2
