"""Sizing study tests."""

import time

import pytest

from kurtile.sizing import space, study


def result(trial, delay, energy, errors=0, kickback=5.0, sigma=5.0, step=2.0, span=50.0, memory=0.1):
    return {"trial": trial, "prelayout_clock_to_output_ps": delay, "prelayout_energy_pj": energy,
            "prelayout_errors": errors, "kickback_mv": kickback, "offset_sigma_mv": sigma,
            "prelayout_step_mv": step, "prelayout_range_mv": span, "prelayout_memory_mv": memory}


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


@pytest.mark.parametrize("changes, feasible", [
    ({"kickback": 14.0, "sigma": 10.0, "step": 4.0, "span": 45.0, "memory": 0.25}, True),
    ({"kickback": 14.01}, False),
    ({"sigma": 10.01}, False),
    ({"step": 4.01}, False),
    ({"span": 44.99}, False),
    ({"memory": 0.2501}, False),
    ({"errors": 1}, False),
])
def test_constraint_just_past_each_limit(changes, feasible):
    print(f"trial with {changes}", flush=True)
    values = study.constraints(result(0, 400, 0.3, **changes))
    assert all(v <= 0 for v in values) is feasible


def test_failed_point_is_infeasible_and_last():
    print("a point whose runs failed", flush=True)
    failed = study.failed(dict(space.DEFAULT), "thresholds of codes [31] did not settle")
    assert any(value > 0 for value in study.constraints(failed))
    front, _ = study.pareto([dict(failed, trial=0), result(1, 900, 0.9)])
    assert front == [1]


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


def fake_evaluate(point, folder, pulse_text):
    """Figures that follow from the point alone, finishing after a wait that differs from point to point."""
    key = sum(hash_value(value) for value in point.values())
    time.sleep((key % 7) * 0.01)
    return {"point": point, **space.screen(point), "prelayout_clock_to_output_ps": 300.0 + key % 97,
            "prelayout_energy_pj": 0.2 + (key % 13) / 100, "prelayout_errors": 0, "prelayout_step_mv": 2.0,
            "prelayout_range_mv": 50.0, "prelayout_memory_mv": 0.1, "kickback_mv": 5.0}


def hash_value(value):
    """A hash of a value that is the same in every Python process."""
    return sum(ord(c) * (k + 1) for k, c in enumerate(str(value)))


def run_study(monkeypatch, out):
    monkeypatch.setattr(study, "evaluate", fake_evaluate)
    monkeypatch.setattr(study, "pulse_netlist", lambda folder: "")
    results, front = study.study(14, 11, 3, out)
    return [(r["trial"], tuple(sorted(r["point"].items())), r["prelayout_clock_to_output_ps"]) for r in results], front


def test_study_repeats_with_three_workers(monkeypatch, tmp_path):
    # the workers finish in an order that follows the points, and past the sampler's ten random trials the
    # points follow the results told, so only the batch order keeps the trials in line
    print("two studies of 14 trials on 3 workers, seed 11", flush=True)
    first, first_front = run_study(monkeypatch, tmp_path / "first")
    second, second_front = run_study(monkeypatch, tmp_path / "second")
    assert len(first) == 14
    assert first == second and first_front == second_front


def test_study_with_another_seed_differs(monkeypatch, tmp_path):
    # a seed that gave the same trials would make the repeat test above prove nothing
    print("studies of seeds 11 and 12", flush=True)
    first, _ = run_study(monkeypatch, tmp_path / "first")
    monkeypatch.setattr(study, "evaluate", fake_evaluate)
    results, _ = study.study(14, 12, 3, tmp_path / "other")
    other = [(r["trial"], tuple(sorted(r["point"].items())), r["prelayout_clock_to_output_ps"]) for r in results]
    assert first[1:] != other[1:]
