"""Sizing study."""

import argparse
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kurtile import circuit, netlist
from kurtile.cells import comparator
from kurtile.sizing import decks, runner, space

# corners of the decision runs: slowest and most power-hungry; kickback at ff hot, cap low
DECISION_CORNERS = (("ss", -40), ("ff", 125))
KICKBACK_CORNER = ("ff", 125)
KICKBACK_LIMIT_MV = 14.0
CELL = 4


def evaluate(point, folder):
    """Screen one point, draw Q4 with its sizes, and run its pre-layout decision and kickback decks."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = {"point": point, **space.screen(point)}

    # draw the cell and write its pre-layout netlist
    sizes = space.sizes(point)
    circ = circuit.comparator(CELL, sizes=sizes, name=f"kt_trial_q{CELL}")
    _, report = comparator.draw(circ, sizes=sizes)
    text = netlist.prelayout(circ, report)
    (folder / f"{circ.name}.spice").write_text(text)
    result["wiring_op_ff"] = report.wiring_ff.get("OP", 0.0)
    result.update(decision_runs(text, circ.name, folder, "prelayout"))

    # one plate of 28 units at the highest gate voltage, drawn from kit MIM units
    corner, temp = KICKBACK_CORNER
    deck = decks.kickback_deck(point["unit_w"], point["unit_l"], plate_pf=space.plate_pf(point),
                               corner=corner, temp=temp, mim_unit_ff=point["cdac_unit_ff"])
    result["kickback_mv"] = decks.kickback_figure(runner.run(deck, folder / "kickback", "kickback"))
    return result


def decision_runs(text, name, folder, label):
    """Worst clock-to-output, errors and energy of the decision deck over the decision corners."""
    worst = {"clock_to_output_ps": 0.0, "errors": 0, "energy_pj": 0.0}
    for corner, temp in DECISION_CORNERS:
        deck = decks.decision_deck(text, name, corner, temp)
        measures = runner.run(deck, Path(folder) / f"{label}_{corner}{temp}", "decision",
                              may_fail=decks.DECISION_MAY_FAIL)
        figures = decks.decision_figures(measures)
        for key in worst:
            worst[key] = max(worst[key], figures[key])
    return {f"{label}_{key}": value for key, value in worst.items()}


def constraints(result):
    """Constraint values of a trial, feasible where every one is at most zero."""
    return [result["prelayout_errors"], result["kickback_mv"] - KICKBACK_LIMIT_MV,
            result["offset_sigma_mv"] - space.OFFSET_SIGMA_LIMIT_MV]


def ask_point(trial):
    """The sizes that the sampler proposes for one trial."""
    return {name: trial.suggest_categorical(name, list(choices)) for name, choices in space.CHOICES.items()}


def study(trials, seed, workers, out):
    """Run an Optuna study over the sizing space in batches; return every trial's result and the front.

    The sampler is asked for a batch of trials, the batch runs on the
    workers, and the results are told in trial order, so the sequence of
    trials does not depend on which worker finishes first.
    """
    import optuna

    out = Path(out)
    results, first = {}, {}
    sampler = optuna.samplers.TPESampler(seed=seed, constraints_func=lambda trial: trial.user_attrs["constraints"])
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    chosen = optuna.create_study(directions=["minimize", "minimize"], sampler=sampler)
    chosen.enqueue_trial(space.DEFAULT)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        while len(results) < trials:
            # ask for a batch
            batch = [chosen.ask() for _ in range(min(workers, trials - len(results)))]
            points = {trial.number: ask_point(trial) for trial in batch}

            # run each new point once; a repeated point takes the runs of its first trial
            jobs = {}
            for number, point in points.items():
                key = tuple(sorted(point.items()))
                print(f"trial {number}: {point}", flush=True)
                if key in first:
                    print(f"trial {number}: repeats trial {first[key]}", flush=True)
                else:
                    first[key] = number
                    jobs[number] = pool.submit(evaluate, point, out / f"trial_{number:03d}")

            # tell the results in trial order
            for trial in batch:
                number = trial.number
                earlier = first[tuple(sorted(points[number].items()))]
                if earlier == number:
                    result = dict(jobs[number].result(), trial=number)
                else:
                    result = dict(results[earlier], trial=number, repeat_of=earlier)
                results[number] = result
                trial.set_user_attr("constraints", constraints(result))
                chosen.tell(trial, [result["prelayout_clock_to_output_ps"], result["prelayout_energy_pj"]])
                print(f"trial {number}: clock-to-output {result['prelayout_clock_to_output_ps']:.0f} ps, "
                      f"energy {result['prelayout_energy_pj']:.3f} pJ, errors {result['prelayout_errors']}, "
                      f"kickback {result['kickback_mv']:.1f} mV, offset sigma {result['offset_sigma_mv']:.1f} mV",
                      flush=True)

    ordered = [results[number] for number in sorted(results)]
    front, _ = pareto(ordered)
    return ordered, front


def pareto(results):
    """Trials that no other trial beats on both clock-to-output and energy, feasible ones first.

    Returns the front and whether it is made of feasible trials; when no trial
    is feasible, the front of all trials stands in, so the best points are
    still drawn and extracted. A trial that repeats an earlier point is left
    out, so each point stands once.
    """
    distinct = [r for r in results if "repeat_of" not in r]
    feasible = [r for r in distinct if all(value <= 0 for value in constraints(r))]
    pool = feasible or distinct
    key = ("prelayout_clock_to_output_ps", "prelayout_energy_pj")
    front = []
    for result in pool:
        beaten = any(all(other[k] <= result[k] for k in key) and any(other[k] < result[k] for k in key)
                     for other in pool if other is not result)
        if not beaten:
            front.append(result["trial"])
    return sorted(front), bool(feasible)


def extract_candidates(results, numbers, out, signoff="signoff"):
    """Draw and extract the chosen trials and run the same decision decks on the extracted cells."""
    out = Path(out)
    cells = out / "cells"
    for folder in ("gds", "netlists"):
        (cells / folder).mkdir(parents=True, exist_ok=True)
    names = {}
    for number in numbers:
        point = results[number]["point"]
        sizes = space.sizes(point)
        circ = circuit.comparator(CELL, sizes=sizes, name=f"kt_candidate_{number:03d}_q{CELL}")
        canvas, _ = comparator.draw(circ, sizes=sizes)
        canvas.layout.write(str(cells / "gds" / f"{circ.name}.gds"))
        (cells / "netlists" / f"{circ.name}.spice").write_text(netlist.schematic(circ))
        names[number] = circ.name
    config = out / "kurtile-sizing.toml"
    listed = ", ".join(f'"{name}"' for name in names.values())
    config.write_text(f'# written by kurtile.sizing.study\nkind = "analog"\nkit = "sky130"\nname = "kurtile-sizing"\n\n'
                      f'[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n\n'
                      f'[library]\ncells = [{listed}]\nlayout = "{cells}/gds/{{cell}}.gds"\n'
                      f'schematic = "{cells}/netlists/{{cell}}.spice"\n')
    target = out / "extracted"
    done = subprocess.run([signoff, "extract", str(config), *names.values(), "--to", str(target)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise runner.RunError(f"{signoff} extract exited with {done.returncode}: {done.stdout[-400:]}{done.stderr[-400:]}")
    for number, name in names.items():
        text = (target / f"{name}.spice").read_text()
        results[number].update(decision_runs(text, name, out / f"candidate_{number:03d}", "extracted"))
    return results


def write_report(results, front, path, trials, seed, seconds):
    """Write the study's results as JSON beside a short table."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"trials": trials, "seed": seed, "seconds": seconds, "front": front,
                                "results": results}, indent=1, default=str))
    print(f"wrote {path}", flush=True)


def write_table(results, front, path, trials, seed, seconds):
    """Write the study's table of trials as reStructuredText for the sizing report."""
    lines = [".. table written by kurtile.sizing.study from its own results; edit the study, not this file", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Trial", "     - Sizes", "     - Pre-layout (ps, pJ, errors)",
             "     - Extracted (ps, pJ, errors)", "     - Kickback (mV)", "     - Offset sigma (mV)"]
    for result in results:
        point = result["point"]
        sizes = (f"unit {point['unit_w']}/{point['unit_l']}, tail {point['tail_fingers']}, "
                 f"latch {point['latch_n_fingers']}n {point['latch_p_fingers']}p, "
                 f"precharge {point['reset_out_fingers']}, inverter {point['inverter_fingers']}, "
                 f"injection l {point['inject_l']}, source l {point['bias_source_l']}, "
                 f"C {point['cdac_unit_ff']} fF")
        mark = " (front)" if result["trial"] in front else ""

        def figures(label):
            key = f"{label}_clock_to_output_ps"
            if key not in result:
                return "not run"
            delay = result[key]
            shown = "no edge" if delay >= 1e11 else f"{delay:.0f}"
            return f"{shown}, {result[f'{label}_energy_pj']:.3f}, {result[f'{label}_errors']}"
        lines += [f"   * - {result['trial']}{mark}", f"     - {sizes}", f"     - {figures('prelayout')}",
                  f"     - {figures('extracted')}", f"     - {result['kickback_mv']:.1f}",
                  f"     - {result['offset_sigma_mv']:.1f}"]
    _, feasible = pareto(results)
    note = "The front is made of feasible trials." if feasible else \
        "No trial met every constraint, so the front is that of all trials."
    lines += ["", f"{trials} trials, seed {seed}, {seconds} s. {note}", ""]
    Path(path).write_text("\n".join(lines))
    print(f"wrote {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the comparator against pre-layout ngspice runs.")
    parser.add_argument("--trials", type=int, default=30)
    parser.add_argument("--seed", type=int, default=11)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--candidates", type=int, default=5, help="trials of the front drawn and extracted")
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--table", help="also write the table of trials here, for the sizing report")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command that extracts the front")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        results, front = study(args.trials, args.seed, args.workers, args.out)
        by_number = {r["trial"]: r for r in results}
        chosen = front[:args.candidates]
        if chosen:
            extract_candidates(by_number, chosen, args.out, args.signoff)
    except (runner.RunError, space.SpaceError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    seconds = round(time.monotonic() - start)
    write_report(results, front, Path(args.out) / "report.json", args.trials, args.seed, seconds)
    if args.table:
        write_table(results, front, args.table, args.trials, args.seed, seconds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
