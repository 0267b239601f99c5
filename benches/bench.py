"""Decision and trim benches."""

import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import cycles  # noqa: E402
import decks  # noqa: E402
import energy  # noqa: E402
from cycles import Cycle, CycleError, Target  # noqa: E402

from kurtile.sizing import runner  # noqa: E402

PULSE = "kt_pulse"
COMPARATORS = [f"kt_comparator_q{i}" for i in range(1, 8)]
# comparators share one generator, so each decision carries a seventh of its charge
SHARING = 7
LARGE_MV = decks.LARGE_MV
SMALL_MV = decks.SMALL_MV
FULL = 31
# trim bench: the codes of the PHIC-held-low case and of the ends' cells
PHIC_LOW_CODES = (-31, -16, -8, -4, -2, -1, 0, 1, 2, 4, 8, 16, 31)
END_CELLS = ("kt_comparator_q1", "kt_comparator_q7")
SWEPT_CELL = "kt_comparator_q4"
HISTORIES = (LARGE_MV, -LARGE_MV)
# a trimmed threshold is settled when the timed pair lands within this of its middle
TIMED_TOLERANCE_MV = 0.2


class Bench:
    """One cell's runs at one corner, each in a folder of its own under the bench's folder.

    sensed: run a copy of the cell with a zero-volt source on every device of
    each part of the energy, so each run also gives the charge of each part.
    """

    def __init__(self, folder, header, netlist_text, cell, vdd, include=None, sensed=False):
        self.folder = Path(folder)
        self.header = header
        self.netlist_text = netlist_text
        self.include = include
        self.cell = cell
        self.vdd = vdd
        self.count = 0
        self.simulated_ns = 0.0
        self.sense, self.copy = None, ""
        if sensed:
            self.copy, sources = energy.sensed(netlist_text, cell)
            lines, vectors = energy.control_lines(sources)
            self.sense = (cell + energy.SUFFIX, lines, vectors)

    def __call__(self, program, windows=()):
        self.count += 1
        full = cycles.warmed(program)
        netlist = (self.include or self.netlist_text) + ("\n" + self.copy if self.copy else "")
        text = cycles.deck(f"kurtile run {self.count} of {self.cell}", self.header, netlist, self.cell, full, PULSE,
                           ports_from=self.netlist_text, sense=self.sense)
        run = cycles.simulate(text, self.folder / f"{self.cell}_{self.count:02d}", "run", full, self.vdd, windows)
        self.simulated_ns += run.simulated_ns
        return run


def code_zero_cycles():
    """-200, +1, +200 and -1 mV at code 0: each small input follows a large one of the other sign."""
    return [Cycle(-LARGE_MV), Cycle(SMALL_MV), Cycle(LARGE_MV), Cycle(-SMALL_MV)]


def timed_targets():
    """Thresholds at codes +31 and -31, each after a -200 mV and after a +200 mV decision.

    The decision above a threshold is timed after a -200 mV decision, and
    the one below after a +200 mV one, as at code 0; each is timed against
    the threshold that its own preceding decision leaves.
    """
    return [Target(code, before_above=history, before_below=history) for code in (FULL, -FULL)
            for history in (-LARGE_MV, LARGE_MV)]


def delays(run, expected):
    """Clock-to-output of the expected output edge of each cycle, in ps, for (cycle, sign) pairs."""
    return [run.readings[cycle].outp_ps if sign > 0 else run.readings[cycle].outn_ps for cycle, sign in expected]


def wrong(reading, sign, vdd):
    high, low = (reading.outp_v, reading.outn_v) if sign > 0 else (reading.outn_v, reading.outp_v)
    return not (high > vdd / 2 and low < vdd / 2)


def window_charges(run, window):
    """Charge of the supply, clock and code lines and a seventh of the generator's in one window of a run, in C."""
    return {"supply": run.charge["ivdd"][window], "clock": run.charge["iclk"][window],
            "code": run.charge["icode"][window], "phic": run.pulse_charge[window] / SHARING}


def decision_cell(bench, guesses=None):
    """Figures of one cell: code-0 and trimmed delays, wrong decisions, code-0 offset, energy and thresholds.

    guesses: the thresholds of timed_targets() in another cell, where the
    search starts; without them it starts with wide passes.
    """
    vdd = bench.vdd

    # code 0 at small and large inputs
    program = code_zero_cycles()
    run = bench(program)
    signs = [1 if cycle.input_mv > 0 else -1 for cycle in program]
    errors = sum(wrong(reading, sign, vdd) for reading, sign in zip(run.readings, signs))
    code_zero = delays(run, [(1, 1), (3, -1)])
    phic = run.phic_ps
    offset = cycles.zero(SMALL_MV, run.readings[1].difference, -SMALL_MV, run.readings[3].difference)

    # thresholds at +-31 to 1 mV, then pairs 1 mV each side until each lands within tolerance of its middle;
    # a neighbour's thresholds lie close enough to start with the pairs
    targets = timed_targets()
    first = guesses if guesses is not None else cycles.search(bench, targets)[0]
    where = {}
    thresholds, _ = cycles.search(bench, targets, guesses=first, narrow_mv=SMALL_MV,
                                  tolerance_mv=TIMED_TOLERANCE_MV, where=where)

    # time the decision above after -200 mV and the one below after +200 mV
    trimmed = []
    sources = {"supply": 0.0, "clock": 0.0, "code": 0.0, "phic": 0.0}
    parts = {}
    for k, target in enumerate(targets):
        timed, above, below, window = where[k]
        place, sign = (above, 1) if target.before_above < 0 else (below, -1)
        trimmed += delays(timed, [(place, sign)])
        errors += wrong(timed.readings[place], sign, vdd) + wrong(timed.readings[place - 1], -sign, vdd)
        for name, value in window_charges(timed, window).items():
            sources[name] += value
        for part, values in timed.parts.items():
            parts[part] = parts.get(part, 0.0) + values[window]

    # energy of the timed pairs at full code: their own sources and a seventh of the generator
    decisions = 4 * len(targets)
    total_pj = sum(sources.values()) * vdd / decisions * 1e12
    by_part = energy.split(parts, sources, vdd, decisions) if getattr(bench, "sense", None) else {}
    history = max(abs(thresholds[0] - thresholds[1]), abs(thresholds[2] - thresholds[3]))
    return {"clock_to_output_ps": code_zero, "clock_to_output_trimmed_ps": trimmed, "errors": errors,
            "offset_mv": offset, "energy_pj": total_pj, "energy_parts_pj": by_part,
            "threshold_plus_mv": (thresholds[0] + thresholds[1]) / 2,
            "threshold_minus_mv": (thresholds[2] + thresholds[3]) / 2, "history_mv": history,
            "phic_fall_ps": phic[0] if phic else None, "phic_rise_ps": phic[1] if phic else None,
            "thresholds": thresholds}


def trim_q4(bench):
    """Every code of the swept cell: range, largest step, reversals and mean step."""
    sweep = [Target(code) for code in range(-FULL, FULL + 1)]
    values, _ = cycles.search(bench, sweep)
    thresholds = dict(zip(range(-FULL, FULL + 1), values))
    report("thresholds by code", thresholds)
    figures = cycles.trim_figures(thresholds)
    positive, negative = cycles.ranges(thresholds)
    return {"range_positive_mv": positive, "range_negative_mv": negative, "step_max_mv": figures["step_max_mv"],
            "reversals": figures["reversals"], "mean_step_mv": figures["mean_step_mv"], "thresholds": thresholds}


def history_q4(bench):
    """The swept cell's thresholds at codes 0 and +-31 after a large decision of each sign, and with PHIC low."""
    codes = (-FULL, 0, FULL)
    history = [Target(code, before_above=h, before_below=h) for code in codes for h in HISTORIES]
    found, _ = cycles.search(bench, history)
    memory, steady = [], None
    for k, code in enumerate(codes):
        after = dict(zip(HISTORIES, found[2 * k:2 * k + 2]))
        report(f"code {code} after +-{LARGE_MV:g} mV", after)
        memory.append(abs(after[LARGE_MV] - after[-LARGE_MV]))
        if code == 0:
            steady = (after[LARGE_MV] + after[-LARGE_MV]) / 2

    # PHIC held low: every listed code against code 0 with PHIC running, held there since its settling cycles,
    # because code 0 read right after another code carries that code's last reset
    held = [Target(code, phic=False) for code in PHIC_LOW_CODES]
    found, _ = cycles.search(bench, held, guesses=[steady] * len(held))
    report("PHIC held low, by code", dict(zip(PHIC_LOW_CODES, found)))
    phic_low = max(abs(value - steady) for value in found)
    return {"memory_mv": max(memory), "phic_low_mv": phic_low, "code_zero_mv": steady}


def trim_end(bench, guesses=None):
    """Codes -31, 0 and +31 of a cell at an end of the array, from the swept cell's thresholds where given."""
    codes = (-FULL, 0, FULL)
    values, _ = cycles.search(bench, [Target(code) for code in codes], guesses=guesses)
    return cycles.ranges(dict(zip(codes, values)))


def report(title, values):
    """Print thresholds by key to the bench's log, for the Benches guide."""
    text = " ".join(f"{key:g}:{value:.3f}" for key, value in values.items())
    print(f"bench.py: {title} (mV): {text}", file=sys.stderr, flush=True)




def environment():
    """The folder, header, netlist and supply that signoff gives a command bench."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise CycleError(f"the bench runs under signoff, which sets {', '.join(missing)}")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise CycleError(f"no file at {path}")
    return (Path(os.environ["SIGNOFF_DIR"]), [f'.include "{header}"'], netlist.read_text(),
            f'.include "{netlist}"', float(os.environ["SIGNOFF_VDD"]))


def emit(cell, figures, names):
    """Print the named figures as name = value lines, refusing one that the runs did not give or that is not finite.

    Every figure is checked before the first is printed, so a refused run prints none.
    """
    for name in names:
        if figures.get(name) is None:
            raise CycleError(f"{cell}: the run gave no {name}")
        if not math.isfinite(figures[name]):
            raise CycleError(f"{cell}: the run gave {name} = {figures[name]}")
    for name in names:
        print(f"{name} = {figures[name]:.6g}")


def decision(folder, header, text, include, vdd, cells=COMPARATORS):
    """Print the decision bench's figures for every cell."""
    simulated, guesses = 0.0, None
    for cell in cells:
        print(f"bench.py: decision bench of {cell}", file=sys.stderr, flush=True)
        bench = Bench(folder, header, text, cell, vdd, include, sensed=True)
        # start each cell's search from the thresholds of the cell before
        figures = decision_cell(bench, guesses)
        guesses = figures["thresholds"]
        simulated += bench.simulated_ns
        for value in figures["clock_to_output_ps"]:
            print(f"clock_to_output_ps = {value:.6g}")
        for value in figures["clock_to_output_trimmed_ps"]:
            print(f"clock_to_output_trimmed_ps = {value:.6g}")
        emit(cell, figures, ("errors", "offset_mv", "energy_pj", "threshold_plus_mv", "threshold_minus_mv",
                             "history_mv", "phic_fall_ps", "phic_rise_ps"))
        parts = {f"energy_{part}_pj": value for part, value in figures["energy_parts_pj"].items()}
        emit(cell, parts, tuple(parts))
    return simulated


def code_zero(folder, header, text, include, vdd, sensed=True):
    """Print the code-0 delays, wrong decisions and energy (by part where sensed) of the swept cell, from one run.

    The single run of the R and C side-by-side study (Benches guide, section
    R and C extraction), where the decision bench's searches would take hours.
    """
    print(f"bench.py: code-0 run of {SWEPT_CELL}", file=sys.stderr, flush=True)
    bench = Bench(folder, header, text, SWEPT_CELL, vdd, include, sensed=sensed)
    program = code_zero_cycles()
    run = bench(program, windows=[(0, len(program))])
    signs = [1 if cycle.input_mv > 0 else -1 for cycle in program]
    errors = sum(wrong(reading, sign, vdd) for reading, sign in zip(run.readings, signs))
    for value in delays(run, [(1, 1), (3, -1)]):
        print(f"clock_to_output_ps = {value:.6g}")

    # energy of the four cycles, the generator shared by seven as in the decision bench
    sources = window_charges(run, 0)
    total = sum(sources.values()) * vdd / len(program) * 1e12
    parts = {}
    if sensed:
        parts = {f"energy_{part}_pj": value for part, value in
                 energy.split({part: values[0] for part, values in run.parts.items()}, sources, vdd,
                              len(program)).items()}
    emit(SWEPT_CELL, {"errors": errors, "energy_pj": total, **parts}, ("errors", "energy_pj", *parts))
    return bench.simulated_ns


def trim(folder, header, text, include, vdd):
    """Print the trim bench's figures: the swept cell, then the cells at the ends."""
    print(f"bench.py: trim bench of {SWEPT_CELL}", file=sys.stderr, flush=True)
    bench = Bench(folder, header, text, SWEPT_CELL, vdd, include)
    figures = trim_q4(bench)
    simulated = bench.simulated_ns
    emit(SWEPT_CELL, figures, ("range_positive_mv", "range_negative_mv", "step_max_mv", "reversals", "mean_step_mv"))
    for cell in END_CELLS:
        print(f"bench.py: trim bench of {cell}", file=sys.stderr, flush=True)
        bench = Bench(folder, header, text, cell, vdd, include)
        positive, negative = trim_end(bench, [figures["thresholds"][code] for code in (-FULL, 0, FULL)])
        simulated += bench.simulated_ns
        emit(cell, {"range_positive_mv": positive, "range_negative_mv": negative},
             ("range_positive_mv", "range_negative_mv"))
    return simulated


def history(folder, header, text, include, vdd):
    """Print the history bench's figures: memory and the PHIC-held-low case of the swept cell."""
    print(f"bench.py: history bench of {SWEPT_CELL}", file=sys.stderr, flush=True)
    bench = Bench(folder, header, text, SWEPT_CELL, vdd, include)
    emit(SWEPT_CELL, history_q4(bench), ("memory_mv", "phic_low_mv", "code_zero_mv"))
    return bench.simulated_ns


BENCHES = {"decision": decision, "trim": trim, "history": history, "code_zero": code_zero}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    name, words = (argv[0], argv[1:]) if argv else (None, [])

    # take the decision bench's comparators, or the code-0 run without its sensing sources
    if name == "decision" and all(cell in COMPARATORS for cell in words):
        extra = {"cells": words} if words else {}
    elif name == "code_zero" and words in ([], ["--unsensed"]):
        extra = {"sensed": not words}
    elif name in BENCHES and not words:
        extra = {}
    else:
        print(f"usage: bench.py {{{'|'.join(BENCHES)}}}, bench.py decision [COMPARATOR ...]"
              " or bench.py code_zero --unsensed", file=sys.stderr)
        return 2
    start = time.monotonic()
    try:
        simulated = BENCHES[name](*environment(), **extra)
    except (CycleError, energy.EnergyError, runner.RunError) as error:
        print(f"bench.py: {error}", file=sys.stderr)
        return 1
    print(f"simulated_ns = {simulated:.1f}")
    print(f"run_seconds = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
