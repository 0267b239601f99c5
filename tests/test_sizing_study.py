"""Sizing study tests."""

import subprocess
import sys

import pytest

from kurtile.sizing import space, study


def result(trial, delay, energy, errors=0, kickback=5.0, sigma=5.0):
    return {"trial": trial, "prelayout_clock_to_output_ps": delay, "prelayout_energy_pj": energy,
            "prelayout_errors": errors, "kickback_mv": kickback, "offset_sigma_mv": sigma}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_front_keeps_both_trade_offs_in_either_order(order):
    print(f"front of two trade-offs, order {order}", flush=True)
    pair = [result(0, 400, 0.5), result(1, 600, 0.3)]
    front, feasible = study.pareto([pair[k] for k in order])
    assert front == [0, 1] and feasible


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_front_drops_a_beaten_trial_in_either_order(order):
    print(f"front with a beaten trial, order {order}", flush=True)
    pair = [result(0, 400, 0.3), result(1, 401, 0.3)]
    front, _ = study.pareto([pair[k] for k in order])
    assert front == [0]


def test_feasible_trials_come_first():
    print("infeasible but faster trial left out", flush=True)
    front, feasible = study.pareto([result(0, 300, 0.2, errors=1), result(1, 500, 0.4)])
    assert front == [1] and feasible


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_repeated_point_stands_once_in_either_order(order):
    print(f"front with a trial that repeats another, order {order}", flush=True)
    pair = [result(0, 400, 0.3), dict(result(1, 400, 0.3), repeat_of=0)]
    front, _ = study.pareto([pair[k] for k in order])
    assert front == [0]


def test_front_of_all_when_none_is_feasible():
    print("no feasible trial", flush=True)
    front, feasible = study.pareto([result(0, 300, 0.2, errors=1), result(1, 500, 0.4, kickback=20.0)])
    assert front == [0] and not feasible


@pytest.mark.parametrize("kickback, sigma, feasible", [(14.0, 10.0, True), (14.01, 10.0, False),
                                                       (14.0, 10.01, False)])
def test_constraint_just_past_each_limit(kickback, sigma, feasible):
    print(f"kickback {kickback} mV, offset sigma {sigma} mV", flush=True)
    values = study.constraints(result(0, 400, 0.3, kickback=kickback, sigma=sigma))
    assert all(v <= 0 for v in values) is feasible


def test_point_outside_the_space_is_refused():
    print("unit width off the list", flush=True)
    with pytest.raises(space.SpaceError):
        space.sizes(dict(space.DEFAULT, unit_w=0.43))


def test_point_with_a_missing_value_is_refused():
    print("point without its tail", flush=True)
    point = dict(space.DEFAULT)
    point.pop("tail_fingers")
    with pytest.raises(space.SpaceError, match="tail_fingers"):
        space.check(point)


def test_default_point_is_the_library():
    print("default point against the library's sizes", flush=True)
    from kurtile.circuit import ComparatorSizes
    assert space.sizes(space.DEFAULT) == ComparatorSizes()


def smoke(root, out):
    """Run the smoke study of the Makefile into out and return its table of trials."""
    table = out / "trials.rst"
    command = [sys.executable, "-m", "kurtile.sizing.study", "--trials", "3", "--seed", "11", "--workers", "2",
               "--candidates", "1", "--out", str(out), "--table", str(table)]
    print("running", " ".join(command[1:]), flush=True)
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    print(done.stdout[-2000:], done.stderr[-2000:], f"exit {done.returncode}", sep="\n", flush=True)
    assert done.returncode == 0
    return table.read_text().splitlines()


def test_smoke_study_repeats_with_two_workers(root, tmp_path):
    first = smoke(root, tmp_path / "first")
    second = smoke(root, tmp_path / "second")

    # compare every row; the last line holds the run time, which differs
    rows = [line for line in first if line.startswith("   * - ")]
    assert len(rows) == 4
    assert first[:-2] == second[:-2]
