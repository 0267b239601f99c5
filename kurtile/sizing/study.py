"""Sizing study."""

import argparse
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kurtile import circuit, netlist
from kurtile.cells import comparator, pulse
from kurtile.sizing import decks, runner, space

sys.path.insert(0, str(runner.ROOT / "benches"))
import bench  # noqa: E402
import cycles  # noqa: E402

# corners of the decision and trim runs: slowest and most power-hungry; kickback at ff hot, cap low
DECISION_CORNERS = (("ss", -40), ("ff", 125))
KICKBACK_CORNER = ("ff", 125)
KICKBACK_LIMIT_MV = 14.0
# the trim is designed for this range at every corner, so that 30 mV holds after mismatch
RANGE_DESIGN_MV = 45.0
STEP_LIMIT_MV = 4.0
MEMORY_LIMIT_MV = 0.25
CELL = 4
OBJECTIVES = ("prelayout_clock_to_output_ps", "prelayout_energy_pj")


def pulse_netlist(folder):
    """The pulse generator drawn with the library's sizes, as a pre-layout netlist."""
    circ = circuit.pulse()
    _, report = pulse.draw(circ)
    text = netlist.prelayout(circ, report)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / f"{circ.name}.spice").write_text(text)
    return text


def evaluate(point, folder, pulse_text):
    """Screen one point, draw Q4 with its sizes, and run its pre-layout decision, trim and kickback decks."""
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
    result.update(corner_runs(text + pulse_text, circ.name, folder, "prelayout"))

    # one plate of 28 units at the highest gate voltage, drawn from kit MIM units
    corner, temp = KICKBACK_CORNER
    deck = decks.kickback_deck(point["unit_w"], point["unit_l"], plate_pf=space.plate_pf(point),
                               corner=corner, temp=temp, mim_unit_ff=point["cdac_unit_ff"])
    result["kickback_mv"] = decks.kickback_figure(runner.run(deck, folder / "kickback", "kickback"))
    return result


def short_trim(runs):
    """The trim bench's short form: one-branch step, range at +-31 and memory at codes 0 and +31, in mV."""
    values, _ = cycles.search(runs, [cycles.Target(code) for code in (0, 1, bench.FULL, -bench.FULL)])
    zero, one, plus, minus = values
    memory = 0.0
    for code, level in ((0, zero), (bench.FULL, plus)):
        history = [cycles.Target(code, before_above=h, before_below=h) for h in bench.HISTORIES]
        after, _ = cycles.search(runs, history, guesses=[level, level])
        memory = max(memory, abs(after[0] - after[1]))
    return {"step_mv": one - zero, "range_mv": min(plus - zero, zero - minus), "memory_mv": memory}


def corner_runs(text, name, folder, label):
    """Worst decision and trim figures of one comparator over the decision corners."""
    worst = {"clock_to_output_ps": 0.0, "errors": 0, "energy_pj": 0.0, "step_mv": 0.0, "range_mv": float("inf"),
             "memory_mv": 0.0}
    for corner, temp in DECISION_CORNERS:
        header = runner.models_header(corner, temp) + [f".param vdd={space.equations.VDD:g}"]
        runs = bench.Bench(Path(folder) / f"{label}_{corner}{temp}", header, text, name, space.equations.VDD)
        figures = bench.decision_cell(runs)
        worst["clock_to_output_ps"] = max(worst["clock_to_output_ps"], *figures["clock_to_output_ps"],
                                          *figures["clock_to_output_trimmed_ps"])
        worst["errors"] += figures["errors"]
        worst["energy_pj"] = max(worst["energy_pj"], figures["energy_pj"])
        trim = short_trim(runs)
        worst["step_mv"] = max(worst["step_mv"], trim["step_mv"])
        worst["range_mv"] = min(worst["range_mv"], trim["range_mv"])
        worst["memory_mv"] = max(worst["memory_mv"], trim["memory_mv"])
    return {f"{label}_{key}": value for key, value in worst.items()}


def constraints(result):
    """Constraint values of a trial, feasible where every one is at most zero."""
    return [result["prelayout_errors"], result["kickback_mv"] - KICKBACK_LIMIT_MV,
            result["offset_sigma_mv"] - space.OFFSET_SIGMA_LIMIT_MV,
            RANGE_DESIGN_MV - result["prelayout_range_mv"], result["prelayout_step_mv"] - STEP_LIMIT_MV,
            result["prelayout_memory_mv"] - MEMORY_LIMIT_MV]


def failed(point, error):
    """The result of a point whose runs could not give figures: infeasible, and last on both objectives."""
    return {"point": point, **space.screen(point), "failed": str(error), "prelayout_clock_to_output_ps": 1e12,
            "prelayout_energy_pj": 1e3, "prelayout_errors": 1, "prelayout_step_mv": float("inf"),
            "prelayout_range_mv": 0.0, "prelayout_memory_mv": float("inf"), "kickback_mv": float("inf")}


def ask_point(trial):
    """The sizes that the sampler proposes for one trial."""
    return {name: trial.suggest_categorical(name, list(choices)) for name, choices in space.CHOICES.items()}


def study(trials, seed, workers, out):
    """Run an Optuna study over the sizing space in batches; return every trial's result and the front.

    The sampler is asked for a batch of trials, the batch runs on the
    workers, and the results are told in trial order, so the sequence of
    trials does not depend on which worker finishes first. A point whose
    runs fail (a threshold that never settles, say) is recorded as failed
    and infeasible, and the study goes on.
    """
    import optuna

    out = Path(out)
    pulse_text = pulse_netlist(out / "pulse")
    results, first = {}, {}
    sampler = optuna.samplers.TPESampler(seed=seed, constraints_func=lambda trial: trial.user_attrs["constraints"])
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    chosen = optuna.create_study(directions=["minimize", "minimize"], sampler=sampler)
    chosen.enqueue_trial(space.DEFAULT)

    def attempt(point, folder):
        try:
            return evaluate(point, folder, pulse_text)
        except (runner.RunError, cycles.CycleError) as error:
            print(f"{folder.name}: failed: {error}", flush=True)
            return failed(point, error)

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
                    jobs[number] = pool.submit(attempt, point, out / f"trial_{number:03d}")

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
                chosen.tell(trial, [result[key] for key in OBJECTIVES])
                print(f"trial {number}: clock-to-output {result['prelayout_clock_to_output_ps']:.0f} ps, "
                      f"energy {result['prelayout_energy_pj']:.3f} pJ, errors {result['prelayout_errors']}, "
                      f"step {result['prelayout_step_mv']:.2f} mV, range {result['prelayout_range_mv']:.1f} mV, "
                      f"memory {result['prelayout_memory_mv']:.3f} mV, kickback {result['kickback_mv']:.1f} mV, "
                      f"offset sigma {result['offset_sigma_mv']:.1f} mV", flush=True)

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
    """Draw and extract the chosen trials and the pulse generator, and run the same benches on them."""
    out = Path(out)
    cells = out / "cells"
    for folder in ("gds", "netlists"):
        (cells / folder).mkdir(parents=True, exist_ok=True)
    generator = circuit.pulse()
    canvas, _ = pulse.draw(generator)
    canvas.layout.write(str(cells / "gds" / f"{generator.name}.gds"))
    (cells / "netlists" / f"{generator.name}.spice").write_text(netlist.schematic(generator))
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
    listed = ", ".join(f'"{name}"' for name in [*names.values(), generator.name])
    config.write_text(f'# written by kurtile.sizing.study\nkind = "analog"\nkit = "sky130"\nname = "kurtile-sizing"\n\n'
                      f'[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n\n'
                      f'[library]\ncells = [{listed}]\nlayout = "{cells}/gds/{{cell}}.gds"\n'
                      f'schematic = "{cells}/netlists/{{cell}}.spice"\n')
    target = out / "extracted"
    done = subprocess.run([signoff, "extract", str(config), *names.values(), generator.name, "--to", str(target)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise runner.RunError(f"{signoff} extract exited with {done.returncode}: {done.stdout[-400:]}{done.stderr[-400:]}")
    generator_text = (target / f"{generator.name}.spice").read_text()
    for number, name in names.items():
        text = (target / f"{name}.spice").read_text() + generator_text
        results[number].update(corner_runs(text, name, out / f"candidate_{number:03d}", "extracted"))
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
             "   * - Trial", "     - Sizes", "     - Trim", "     - Pre-layout (ps, pJ, errors)",
             "     - Pre-layout trim (step, range, memory in mV)", "     - Extracted (ps, pJ, errors)",
             "     - Kickback (mV)", "     - Offset sigma (mV)"]
    for result in results:
        point = result["point"]
        sizes = (f"unit {point['unit_w']}/{point['unit_l']}, tail {point['tail_fingers']}, "
                 f"latch {point['latch_n_fingers']}n {point['latch_p_fingers']}p, "
                 f"precharge {point['reset_out_fingers']}, inverter {point['inverter_fingers']}, "
                 f"C {point['cdac_unit_ff']} fF")
        trim = (f"{point['trim_scheme'].replace('_', ' ')}, injection l {point['inject_l']}, "
                f"source l {point['bias_source_l']}, diode {point['bias_diode_fingers']}, "
                f"reservoir {point['bias_cap_fingers']}, foot {point['foot_fingers']}")
        mark = " (front)" if result["trial"] in front else ""

        def figures(label):
            key = f"{label}_clock_to_output_ps"
            if key not in result:
                return "not run"
            delay = result[key]
            shown = "no edge" if delay >= 1e11 else f"{delay:.0f}"
            return f"{shown}, {result[f'{label}_energy_pj']:.3f}, {result[f'{label}_errors']}"

        def trimmed(label):
            if "failed" in result:
                return "failed: " + result["failed"].replace("*", "")[:120]
            return (f"{result[f'{label}_step_mv']:.2f}, {result[f'{label}_range_mv']:.1f}, "
                    f"{result[f'{label}_memory_mv']:.3f}")
        lines += [f"   * - {result['trial']}{mark}", f"     - {sizes}", f"     - {trim}",
                  f"     - {figures('prelayout')}", f"     - {trimmed('prelayout')}", f"     - {figures('extracted')}",
                  f"     - {result['kickback_mv']:.1f}", f"     - {result['offset_sigma_mv']:.1f}"]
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
    except (runner.RunError, space.SpaceError, cycles.CycleError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    seconds = round(time.monotonic() - start)
    write_report(results, front, Path(args.out) / "report.json", args.trials, args.seed, seconds)
    if args.table:
        write_table(results, front, args.table, args.trials, args.seed, seconds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
