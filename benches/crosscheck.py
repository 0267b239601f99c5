"""Second readings of the decision and trim benches."""

import argparse
import inspect
import math
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import bench  # noqa: E402
import cycles  # noqa: E402
import decks  # noqa: E402
from cycles import Cycle, CycleError, Target  # noqa: E402

from kurtile.sizing import runner  # noqa: E402

CELL = bench.SWEPT_CELL
# at most this many ngspice runs at once, each on one thread
PARALLEL = 2
SLOTS = threading.Semaphore(PARALLEL)

# threshold: interpolation against bisection on decisions at one code
THRESHOLD_CODE = 16
THRESHOLD_TOLERANCE_MV = 0.5
# the bisection starts wide, 4 mV a code at code 16, so that it never leans on the search's answer
BISECTION_START_MV = (-64.0, 64.0)
BISECTION_WIDTH_MV = 0.1
# one trial a run, right after the warm-up and the search's lead: at ss_cold the reset level of OP - ON still
# creeps by about 0.2 mV over the next cycles of a run, and a later trial's threshold lay 0.19 mV or more higher
TRIALS_PER_RUN = 1
BISECTION_ROUNDS = 9
# the reference bisection starts this far either side of the judged one
REFERENCE_HALF_MV = 2.0
SEARCH_NARROW_MV = inspect.signature(cycles.search).parameters["narrow_mv"].default

# one-branch step: hand estimate against the search, within a factor either way
STEP_FACTOR = 1.5
STEP_CODES = (-1, 0, 1)

# clock-to-output: ngspice's measure against the bench's reading
DELAY_TOLERANCE_PS = 2.0
DELAY_MEASURES = {"outp_rise": (1, "outp"), "outn_rise": (3, "outn")}

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class CrossError(ValueError):
    """An input or a run that the second reading can't use."""


def progress(text):
    # write each line in one call, so that lines from the readings' threads don't interleave
    sys.stderr.write(f"crosscheck.py: {text}\n")
    sys.stderr.flush()


# inputs

def supply(header_text):
    """VDD in volts from the .param vdd line of a model header."""
    found = []
    for line in header_text.splitlines():
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for word in words[1:]:
            name, _, value = word.partition("=")
            if name.lower() == "vdd":
                if not NUMBER.fullmatch(value):
                    raise CrossError(f"the header's vdd is not a number: {value!r}")
                found.append(float(value))
    if len(found) != 1:
        raise CrossError(f"the header sets vdd {len(found)} times, not once")
    if not 0.5 < found[0] < 5.0:
        raise CrossError(f"the header's vdd of {found[0]} V is not a supply")
    return found[0]


def devices(netlist_text, cell):
    """Instance, drain, gate, source and model of every MOS device of one subcircuit, nets in lower case."""
    found = []
    for words in cycles.instance_lines(netlist_text, cell):
        if len(words) < 6 or "=" in "".join(words[1:6]):
            raise CrossError(f"{cell}: device line {' '.join(words)!r} lacks its four nets and model")
        drain, gate, source = (word.lower() for word in words[1:4])
        found.append((words[0].lower(), drain, gate, source, words[5].lower()))
    if not found:
        raise CrossError(f"the netlist has no devices of {cell}")
    return found


def roles(netlist_text, cell):
    """Devices of each part that the hand estimate reads, by their nets; every part must be there."""
    parts = {"pair_p": [], "pair_n": [], "precharge_p": [], "precharge_n": [], "tap_p": [], "tap_n": [],
             "branch_p": [], "branch_n": [], "latch_p": [], "latch_n": []}
    for name, drain, gate, source, model in devices(netlist_text, cell):
        ends = {drain, source}
        kind = "pfet" if "pfet" in model else "nfet"
        for side, out, other, node, y, z in (("p", "op", "on", "dp", "yp", "zp"), ("n", "on", "op", "dn", "yn", "zn")):
            upper, lower = ("vup", "vlp") if side == "p" else ("vun", "vln")
            if kind == "nfet" and gate in (upper, lower) and ends == {node, "tail"}:
                parts[f"pair_{side}"].append((name, model))
            elif kind == "pfet" and gate == "clk" and ends == {"vdd", out}:
                parts[f"precharge_{side}"].append((name, model))
            elif kind == "pfet" and gate == "clk" and ends == {out, y}:
                parts[f"tap_{side}"].append((name, model))
            elif kind == "nfet" and gate == "vb" and ends == {z, f"x{side}1"}:
                parts[f"branch_{side}"].append((name, model))
            # the latch finger listed with its source on the drain node, so vgs reads gate minus that node
            elif kind == "nfet" and gate == other and drain == out and source == node:
                parts[f"latch_{side}"].append((name, model))
    missing = sorted(part for part, found in parts.items() if not found)
    if missing:
        raise CrossError(f"{cell}: no device found for {', '.join(missing)}")
    return parts


def vector(instance, model, parameter):
    return f"@m.x1.{instance}.m{model}[{parameter}]"


def insert_before(deck, marker, lines):
    """The deck with lines put in front of the one line that starts with marker."""
    rows = deck.split("\n")
    places = [k for k, row in enumerate(rows) if row.startswith(marker)]
    if len(places) != 1:
        raise CrossError(f"the deck has {len(places)} lines starting with {marker!r}, not one")
    return "\n".join(rows[:places[0]] + list(lines) + rows[places[0]:])


# threshold by bisection

def spread(low, high, count):
    """count inputs from low to high, both ends included."""
    if count < 2 or not (math.isfinite(low) and math.isfinite(high)) or high <= low:
        raise CrossError(f"no spread of {count} inputs from {low} to {high} mV")
    return [low + (high - low) * k / (count - 1) for k in range(count)]


def inside(low, high, width_mv, most):
    """The fewest inputs inside (low, high), evenly spaced and at most most, that leave gaps of width_mv or less."""
    if not (math.isfinite(low) and math.isfinite(high)) or high <= low or width_mv <= 0 or most < 1:
        raise CrossError(f"no bracket to narrow from {low} to {high} mV")
    gaps = min(most + 1, math.ceil((high - low) / width_mv * (1 - 1e-9)))
    return [low + (high - low) * k / gaps for k in range(1, gaps)]


def narrow(low, high, trials):
    """The bracket left by (input mV, outcome) trials: OUTN (-1) lies below the threshold, OUTP (+1) above.

    An undecided trial (0) narrows nothing, but it must lie inside the
    bracket that the decided ones leave.
    """
    for level, sign in trials:
        if not math.isfinite(level) or sign not in (-1, 0, 1):
            raise CrossError(f"a trial is an input and an outcome of -1, 0 or 1, not {level!r}, {sign!r}")
    low = max([low] + [level for level, sign in trials if sign < 0])
    high = min([high] + [level for level, sign in trials if sign > 0])
    if low >= high:
        raise CrossError(f"the decisions contradict each other: OUTN at {low:.4f} mV, OUTP at {high:.4f} mV")
    astray = [level for level, sign in trials if sign == 0 and not low <= level <= high]
    if astray:
        raise CrossError(f"undecided at {astray[0]:.4f} mV, outside the bracket {low:.4f} to {high:.4f} mV")
    return low, high


def bisect(decide, start, width_mv, most, rounds):
    """Threshold in mV by decisions alone, with the bracket and the count of trials.

    decide(inputs) returns the outcome of each input. The first round
    spreads most inputs over start, ends included, so the threshold must
    lie inside it; each later round puts inputs inside the bracket until
    it is width_mv wide or narrower.
    """
    low, high = -math.inf, math.inf
    inputs, count = spread(*start, most), 0
    for _ in range(rounds):
        outcomes = decide(inputs)
        if len(outcomes) != len(inputs):
            raise CrossError(f"{len(outcomes)} outcomes for {len(inputs)} inputs")
        count += len(inputs)
        low, high = narrow(low, high, list(zip(inputs, outcomes)))
        if not (math.isfinite(low) and math.isfinite(high)):
            raise CrossError(f"every decision went one way, so the threshold lies outside {start[0]} to {start[1]} mV")
        if high - low <= width_mv:
            return (low + high) / 2, (low, high), count
        inputs = inside(low, high, width_mv, most)
    raise CrossError(f"the bracket is still {high - low:.4f} mV wide after {rounds} rounds")


def threshold_verdict(interpolated, bisected, tolerance_mv):
    """Difference of the two thresholds and whether it passes, with the reason of a failure.

    A threshold within two tolerances of zero can't show a factor of 2
    (a difference of half the threshold) or a swapped sign, so it fails.
    """
    for value in (interpolated, bisected):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CrossError(f"a threshold is a finite number of mV, not {value!r}")
    difference = interpolated - bisected
    if abs(bisected) <= 2 * tolerance_mv:
        return difference, False, f"the threshold lies within {2 * tolerance_mv:g} mV of zero"
    if abs(difference) > tolerance_mv:
        return difference, False, f"the readings differ by more than {tolerance_mv:g} mV"
    return difference, True, ""


# one-branch step by hand

def hand_step(droop_mv, drain_ua, gm_us, regeneration_v):
    """Input-referred threshold shift of a droop on one output, in mV.

    An output that starts the evaluation droop_mv lower acts on the
    latch's NMOS like a drain differential of the same size, and the pair
    builds a drain differential of gm·Vin·V/I_D while its drains fall by
    V to where the latch's NMOS turn on.
    """
    for name, value in (("droop", droop_mv), ("drain current", drain_ua), ("gm", gm_us),
                        ("regeneration level", regeneration_v)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CrossError(f"the {name} is not a finite number: {value!r}")
    if drain_ua <= 0 or gm_us <= 0 or regeneration_v <= 0:
        raise CrossError("the drain current, the gm and the regeneration level must be positive")
    return droop_mv * (drain_ua / gm_us) / regeneration_v


def worst_ratio(pairs, factor):
    """The pair (label, bench, hand) whose ratio lies furthest from 1, its ratio, and whether all lie within factor.

    A ratio of zero or of the wrong sign counts as infinitely far.
    """
    if not pairs:
        raise CrossError("no step to compare")

    def distance(pair):
        _, measured, estimate = pair
        if estimate == 0 or measured / estimate <= 0:
            return math.inf
        return abs(math.log(measured / estimate))

    for label, measured, estimate in pairs:
        if not (math.isfinite(measured) and math.isfinite(estimate)):
            raise CrossError(f"the {label} step is not finite: {measured!r}, {estimate!r}")
    worst = max(pairs, key=distance)
    ratio = worst[1] / worst[2] if worst[2] else math.inf
    return worst, ratio, distance(worst) <= math.log(factor) + 1e-12


def turn_on(time_s, gate, source, threshold, after, before):
    """Time and source level at which a device's gate-source voltage first rises through its threshold."""
    when = cycles.crossing(time_s, gate - source - threshold, 0.0, after, before, rising=True)
    if when is None:
        raise CrossError("the latch's NMOS never reach their threshold in the evaluation")
    return when, float(np.interp(when, time_s, source))


def peak(time_s, current, after, before):
    """Index of the largest current between two times."""
    window = np.nonzero((time_s > after) & (time_s <= before))[0]
    if window.size == 0:
        raise CrossError("no sample in the evaluation window")
    return int(window[np.argmax(current[window])])


# clock-to-output by ngspice's measure

def meas_values(log_text, names):
    """Values of the named measures in an ngspice log, each printed exactly once as 'name = number'."""
    found = {name: [] for name in names}
    for line in log_text.splitlines():
        lowered = line.lower()
        for name in names:
            if name in lowered and "failed" in lowered:
                raise CrossError(f"measure {name} failed: {line.strip()}")
        match = MEASURE.match(line)
        if not match or match.group(1).lower() not in found:
            continue
        if not NUMBER.fullmatch(match.group(2)):
            raise CrossError(f"measure {match.group(1)} has the unreadable value {match.group(2)!r}")
        found[match.group(1).lower()].append(float(match.group(2)))
    for name, values in found.items():
        if len(values) != 1:
            raise CrossError(f"the log prints measure {name} {len(values)} times, not once")
    return {name: values[0] for name, values in found.items()}


def worst_difference(pairs, tolerance):
    """The (label, first, second) pair that differs most, the difference, and whether it lies within tolerance."""
    if not pairs:
        raise CrossError("no edge to compare")
    for label, first, second in pairs:
        if not (math.isfinite(first) and math.isfinite(second)):
            raise CrossError(f"the {label} reading is not finite: {first!r}, {second!r}")
    worst = max(pairs, key=lambda pair: abs(pair[1] - pair[2]))
    difference = worst[1] - worst[2]
    return worst, difference, abs(difference) <= tolerance


# runs

class Setup:
    """The model header, the netlists and the output folder that every reading shares."""

    def __init__(self, header, netlist, out):
        self.header_path, self.netlist_path = Path(header).resolve(), Path(netlist).resolve()
        for path in (self.header_path, self.netlist_path):
            if not path.is_file():
                raise CrossError(f"no file at {path}")
        self.vdd = supply(self.header_path.read_text())
        self.netlist = self.netlist_path.read_text()
        for cell in (CELL, bench.PULSE):
            cycles.ports_of(self.netlist, cell)
        self.out = Path(out)
        self.header = [f'.include "{self.header_path}"']
        self.include = f'.include "{self.netlist_path}"'
        self.simulated = []

    def bench(self, folder):
        return Bench(self, folder)

    def deck(self, title, full):
        return cycles.deck(title, self.header, self.include, CELL, full, bench.PULSE, ports_from=self.netlist)

    def run(self, text, folder, full):
        """Run a deck of full cycles in one of the slots and return its folder."""
        with SLOTS:
            progress(f"running {folder}")
            runner.run(text, folder, "run")
        self.simulated.append(cycles.rise(len(full)) + 0.1)
        return Path(folder)


class Bench(bench.Bench):
    """The bench's own runs, each made in one of the slots."""

    def __init__(self, setup, folder):
        super().__init__(setup.out / folder, setup.header, setup.netlist, CELL, setup.vdd, setup.include)
        self.setup = setup

    def __call__(self, program, windows=()):
        with SLOTS:
            progress(f"running {self.folder} run {self.count + 1}")
            run = super().__call__(program, windows)
        self.setup.simulated.append(run.simulated_ns)
        return run


def trial_program(levels, lead):
    """Cycles that put the same lead cycles before each level, and the place of each level."""
    if not levels or not lead:
        raise CrossError("a trial run needs trials and the cycles that lead each of them")
    program, places = [], []
    for level in levels:
        program += lead
        places.append(len(program))
        program.append(Cycle(level, lead[-1].code, lead[-1].phic))
    return program, places


def decisions(setup, name, lead_about):
    """A decide function for bisect: trials split between the slots, each led by lead_about(centre).

    The centre is the middle of a round's inputs, as the search centres its
    lead on its guess.
    """
    rounds = []

    def decide(inputs):
        rounds.append(len(inputs))
        lead = lead_about((min(inputs) + max(inputs)) / 2)
        chunks = [inputs[k::PARALLEL] for k in range(PARALLEL) if inputs[k::PARALLEL]]

        def one(index, chunk):
            program, places = trial_program(chunk, lead)
            run = setup.bench(f"{name}/round{len(rounds)}_{index}")(program)
            return [cycles.outcome(run.readings[place], setup.vdd) for place in places]

        with ThreadPoolExecutor(len(chunks)) as pool:
            found = list(pool.map(one, range(len(chunks)), chunks))
        outcomes = {}
        for chunk, signs in zip(chunks, found):
            outcomes.update(zip(chunk, signs))
        return [outcomes[level] for level in inputs]

    decide.rounds = rounds
    return decide


def above_lead(centre):
    """The cycles that lead the search's first decision above its guess, about centre."""
    return cycles.settling(THRESHOLD_CODE, True, count=2, centre_mv=centre)


def below_lead(centre):
    """The cycles before the search's decision below its guess: the leading cycles, then the decision above."""
    return above_lead(centre) + [Cycle(centre + SEARCH_NARROW_MV, THRESHOLD_CODE)]


def threshold(setup):
    """Threshold of code +16 by the search's interpolation and by bisection on decisions."""
    width = PARALLEL * TRIALS_PER_RUN
    decide = decisions(setup, "bisection", above_lead)
    with ThreadPoolExecutor(2) as pool:
        searched = pool.submit(cycles.search, setup.bench("search"), [Target(THRESHOLD_CODE)])
        value, (low, high), count = bisect(decide, BISECTION_START_MV, BISECTION_WIDTH_MV, width, BISECTION_ROUNDS)
        interpolated = searched.result()[0][0]
        runs = len(searched.result()[1])
    lead = ", ".join(f"{cycle.input_mv:+g}" for cycle in above_lead(0.0))
    lines = [f"threshold of {CELL} at code {THRESHOLD_CODE:+d}",
             f"  interpolation (cycles.search, Target({THRESHOLD_CODE})): {interpolated:.4f} mV in {runs} runs",
             f"  bisection on decisions, each after the warm-up and the search's lead ({lead} mV about the "
             f"bracket's middle), as the pair's decision above: {value:.4f} mV, bracket {low:.4f} to {high:.4f} mV, "
             f"{count} trials in {len(decide.rounds)} rounds"]

    # bisect again after the decisions that come before the pair's decision below
    other = decisions(setup, "bisection_below", below_lead)
    start = (value - REFERENCE_HALF_MV, value + REFERENCE_HALF_MV)
    try:
        again, _, _ = bisect(other, start, BISECTION_WIDTH_MV, width, BISECTION_ROUNDS)
    except (CrossError, CycleError, runner.RunError) as error:
        lines.append(f"  FAIL, the bisection led as the pair's decision below can't be read: {error}")
        return lines, False
    lead = ", ".join(f"{cycle.input_mv:+g}" for cycle in below_lead(0.0))
    lines.append(f"  bisection led as the pair's decision below ({lead} mV about the bracket's middle): "
                 f"{again:.4f} mV, {again - value:+.4f} mV from the one above")

    # judge the pair against the mean of its two histories; one history alone differs by the memory
    mean = (value + again) / 2
    difference, passed, reason = threshold_verdict(interpolated, mean, THRESHOLD_TOLERANCE_MV)
    lines.append(f"  interpolation against the mean of the two bisections {mean:.4f} mV: difference "
                 f"{difference:+.4f} mV, tolerance {THRESHOLD_TOLERANCE_MV:g} mV: "
                 + ("PASS" if passed else f"FAIL, {reason}"))
    alone, held, _ = threshold_verdict(interpolated, value, THRESHOLD_TOLERANCE_MV)
    lines.append(f"  listed miss, not judged: against the bisection as the decision above alone, difference "
                 f"{alone:+.4f} mV" + ("" if held else f", past {THRESHOLD_TOLERANCE_MV:g} mV because the threshold "
                                       "depends on the preceding decision (history bench, memory_mv)"))
    return lines, passed


def operating_point(setup, code):
    """One decision at 0 mV after the warm-up at code, with the hand estimate's devices written out."""
    parts = roles(setup.netlist, CELL)
    full = cycles.warmed([Cycle(0.0, code)])
    reads = {}
    for part, found in parts.items():
        parameters = {"pair": ("id", "gm"), "precharge": ("gds",), "tap": ("id",), "branch": ("id",),
                      "latch": ("vth",)}[part.split("_")[0]]
        chosen = found[:1] if part.startswith("latch") else found
        reads[part] = {parameter: [vector(name, model, parameter) for name, model in chosen]
                       for parameter in parameters}
    wanted = [name for part in reads.values() for names in part.values() for name in names]
    text = setup.deck(f"kurtile second reading of the step at code {code}", full)
    text = insert_before(text, "tran ", ["save all " + " ".join(wanted)])
    text = insert_before(text, 'echo "simulated_ns', [
        "wrdata extra.txt v(x1.dp) v(x1.dn) " + " ".join(wanted)])
    folder = setup.run(text, setup.out / "step" / f"code{code:+d}", full)
    waves = cycles.read_waves(folder / cycles.WAVES)
    extra = cycles.read_waves(folder / "extra.txt")
    if len(extra["time"]) != len(waves["time"]) or np.any(extra["time"] != waves["time"]):
        raise CrossError(f"{folder}: the two waveform files differ in time")
    waves.update(extra)
    return waves, reads


def summed(waves, names, index):
    return float(sum(abs(waves[name.lower()][index]) for name in names))


def step(setup):
    """One-branch step of the hand estimate against the search's thresholds at codes -1, 0 and +1."""
    with ThreadPoolExecutor(2) as pool:
        searched = pool.submit(cycles.search, setup.bench("step/search"), [Target(code) for code in STEP_CODES])
        points = dict(zip(STEP_CODES, pool.map(lambda code: operating_point(setup, code), STEP_CODES)))
        values, runs = searched.result()
    found = dict(zip(STEP_CODES, values))

    # levels at the end of the reset phase, the last sample before CLK starts to rise
    edge = cycles.rise(cycles.WARMUP) * 1e-9
    levels = {}
    for code, (waves, reads) in points.items():
        time_s = waves["time"]
        index = int(np.searchsorted(time_s, edge, side="right")) - 1
        levels[code] = {"op": float(np.interp(edge, time_s, waves["v(x1.op)"])),
                        "on": float(np.interp(edge, time_s, waves["v(x1.on)"])),
                        "index": index}

    # droops against code 0, and the branch current and the precharge switch of each trimmed output
    side = {1: ("n", "on", "op"), -1: ("p", "op", "on")}
    droop, branch, resistance, tap = {}, {}, {}, {}
    for code, (letter, low, high) in side.items():
        waves, reads = points[code]
        index = levels[code]["index"]
        droop[code] = ((levels[code][high] - levels[code][low]) - (levels[0][high] - levels[0][low])) * 1e3
        branch[code] = summed(waves, reads[f"branch_{letter}"]["id"], index) * 1e6
        tap[code] = summed(waves, reads[f"tap_{letter}"]["id"], index) * 1e6
        conductance = summed(waves, reads[f"precharge_{letter}"]["gds"], index)
        if conductance <= 0:
            raise CrossError(f"code {code:+d}: the precharge switch does not conduct at the end of reset")
        resistance[code] = 1 / conductance

    # the pair at its peak current after the clock edge, and where the latch's NMOS turn on, at code 0
    waves, reads = points[0]
    time_s = waves["time"]
    pair = {letter: sum(np.abs(waves[name]) for name in reads[f"pair_{letter}"]["id"]) for letter in "pn"}
    index = peak(time_s, pair["p"] + pair["n"], edge, edge + decks.HIGH_NS * 1e-9)
    drain = (pair["p"][index] + pair["n"][index]) / 2 * 1e6
    gm = sum(summed(waves, reads[f"pair_{letter}"]["gm"], index) for letter in "pn") / 2 * 1e6
    sources = []
    for letter, gate, source in (("p", "v(x1.on)", "v(x1.dp)"), ("n", "v(x1.op)", "v(x1.dn)")):
        vth = waves[reads[f"latch_{letter}"]["vth"][0]]
        sources.append(turn_on(time_s, waves[gate], waves[source], vth, edge, edge + decks.HIGH_NS * 1e-9))
    level = sum(value for _, value in sources) / 2
    regeneration = setup.vdd - level
    when = sum(moment for moment, _ in sources) / 2

    estimates = {code: hand_step(droop[code], drain, gm, regeneration) for code in side}
    measured = {1: found[1] - found[0], -1: found[0] - found[-1]}
    pairs = [("code 0 to +1", measured[1], estimates[1]), ("code -1 to 0", measured[-1], estimates[-1])]
    (label, _, _), ratio, passed = worst_ratio(pairs, STEP_FACTOR)
    issue = {code: branch[code] / gm * 1e3 for code in side}

    lines = [f"one-branch step of {CELL}",
             f"  end of reset, {edge * 1e9:.2f} ns: "
             + ", ".join(f"code {code:+d} OP {levels[code]['op']:.5f} V ON {levels[code]['on']:.5f} V"
                         for code in STEP_CODES)]
    for code, (letter, low, _) in side.items():
        lines.append(f"  code {code:+d}: {low.upper()} droops {droop[code]:.3f} mV more than at code 0; branch current "
                     f"I_b {branch[code]:.3f} uA (tap {tap[code]:.3f} uA); precharge on-resistance "
                     f"{resistance[code]:.0f} ohm; I_b x R {branch[code] * resistance[code] * 1e-3:.3f} mV")
    lines += [f"  input pair at its peak current, {(time_s[index] - edge) * 1e12:.1f} ps after the edge starts: "
              f"I_D {drain:.1f} uA and gm {gm:.1f} uS a side, I_D/gm {drain / gm:.4f} V",
              f"  latch NMOS reach their threshold {(when - edge) * 1e12:.1f} ps after the edge starts, sources at "
              f"{level:.4f} V, {regeneration:.4f} V below VDD",
              f"  issue's formula I_b/gm: {issue[1]:.4f} mV (code +1), {issue[-1]:.4f} mV (code -1); it does not "
              "apply, because the branch current flows only in reset and never meets the pair's current",
              f"  search thresholds (cycles.search, {len(runs)} runs): "
              + ", ".join(f"code {code:+d} {found[code]:.4f} mV" for code in STEP_CODES)]
    for name, value, estimate in pairs:
        share = f"{value / estimate:.3f}" if estimate else "none"
        lines.append(f"  step {name}: search {value:.4f} mV, hand droop x (I_D/gm) / {regeneration:.3f} V "
                     f"{estimate:.4f} mV, difference {value - estimate:+.4f} mV, ratio {share}")
    lines.append(f"  worst ratio {ratio:.3f} ({label}), tolerance a factor of {STEP_FACTOR:g} either way: "
                 + ("PASS" if passed else "FAIL"))
    return lines, passed


def delay(setup):
    """Clock-to-output of the code-0 decisions by ngspice's measure against the bench's reading."""
    program = bench.code_zero_cycles()
    full = cycles.warmed(program)
    measures = []
    for name, (cycle, output) in DELAY_MEASURES.items():
        start = cycles.rise(cycles.WARMUP + cycle)
        measures.append(f"meas tran {name} when v({output})={setup.vdd / 2:.6g} rise=1 td={start:.4f}n")
    text = setup.deck(f"kurtile run 1 of {CELL}", full)
    text = insert_before(text, 'echo "simulated_ns', measures)
    folder = setup.run(text, setup.out / "delay", full)
    readings = cycles.readings(cycles.read_waves(folder / cycles.WAVES), full, setup.vdd)[cycles.WARMUP:]
    found = meas_values((folder / "run.log").read_text(errors="replace"), list(DELAY_MEASURES))

    pairs = []
    for name, (cycle, output) in DELAY_MEASURES.items():
        middle = cycles.rise(cycles.WARMUP + cycle) * 1e-9 + decks.EDGE_PS * 0.5e-12
        reading = readings[cycle].outp_ps if output == "outp" else readings[cycle].outn_ps
        pairs.append((f"{output.upper()} at {program[cycle].input_mv:+g} mV", (found[name] - middle) * 1e12,
                      reading))
    (label, _, _), difference, passed = worst_difference(pairs, DELAY_TOLERANCE_PS)
    lines = [f"clock-to-output of {CELL} at code 0, from the middle of the CLK edge"]
    for name, measured, reading in pairs:
        lines.append(f"  {name}: meas {measured:.3f} ps, cycles.readings {reading:.3f} ps, "
                     f"difference {measured - reading:+.3f} ps")
    lines.append(f"  worst difference {difference:+.3f} ps ({label}), tolerance {DELAY_TOLERANCE_PS:g} ps: "
                 + ("PASS" if passed else "FAIL"))
    return lines, passed


READINGS = {"threshold": threshold, "step": step, "delay": delay}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Second readings of the decision and trim benches.")
    parser.add_argument("reading", choices=[*READINGS, "all"])
    parser.add_argument("--header", required=True, help="the corner's model header, with .param vdd")
    parser.add_argument("--netlist", required=True, help="the extracted cells, with the comparator and kt_pulse")
    parser.add_argument("--out", required=True, help="folder for the runs")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        setup = Setup(args.header, args.netlist, args.out)
    except (CrossError, CycleError, OSError) as error:
        print(f"crosscheck.py: {error}", file=sys.stderr)
        return 1

    # run the readings side by side, their ngspice runs sharing the slots
    chosen = list(READINGS) if args.reading == "all" else [args.reading]
    with ThreadPoolExecutor(len(chosen)) as pool:
        futures = {name: pool.submit(READINGS[name], setup) for name in chosen}
    failed = False
    for name, future in futures.items():
        try:
            lines, passed = future.result()
        except Exception as error:  # noqa: BLE001
            # report any failure of one reading as a FAIL and keep the others' figures
            lines, passed = [f"{name}: FAIL, can't be read: {type(error).__name__}: {error}"], False
        print("\n".join(lines), flush=True)
        failed |= not passed
    print(f"simulated_ns = {sum(setup.simulated):.1f} in {len(setup.simulated)} runs")
    print(f"run_seconds = {time.monotonic() - start:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
