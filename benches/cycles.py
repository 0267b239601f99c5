"""Comparator runs cycle by cycle."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent

import decks  # noqa: E402

from kurtile import circuit  # noqa: E402
from kurtile.sizing import decks as sizing_decks  # noqa: E402
from kurtile.sizing import runner  # noqa: E402

# the generator's PHIC also drives six more comparators, each two foot gates and this much wiring
OTHER_COMPARATORS = 6
PHIC_WIRING_FF = 3.0
# the outputs are compared once their common mode has fallen this far, where the latch PMOS begin to
# conduct and regeneration starts
SAMPLE_DROP_V = 0.6
# OP - ON is also traced after each clock edge; a pair's threshold is read at the latest point of the
# trace where both differentials are still under TRACE_LIMIT_V, so the input has acted as long as the
# latch lets it and the threshold agrees with the decisions
TRACE_STEP_PS = 10
TRACE_END_PS = 1200
TRACE_LIMIT_V = 0.3
# an output is read this long after its clock edge, for the wrong-decision count
READ_AFTER_NS = decks.READ_AFTER_NS
# energy windows start this long before a rising edge, after the code change
WINDOW_LEAD_NS = 0.25
WAVES = "waves.txt"
# ngspice's default truncation tolerance (trtol 7) put near-threshold delays at ss cold 230 ps late even at a
# 20 ps step; at trtol 1 a 50 ps step agrees with a 5 ps one within 4 ps (Benches guide, section Accuracy)
TRTOL = 1
STEP_PS = 50


class CycleError(RuntimeError):
    """A run whose waveforms can't give a figure."""


@dataclass
class Cycle:
    """One clock period: differential input in mV at the comparator, trim code, and PHIC running or held low."""

    input_mv: float
    code: int = 0
    phic: bool = True


@dataclass
class Reading:
    """What one cycle gave: the output differential, its course after the clock edge, and the outputs."""

    difference: float
    outp_ps: float
    outn_ps: float
    outp_v: float
    outn_v: float
    trace: tuple = ()


@dataclass
class Run:
    """The readings of a run, a cycle each, and the charge every source delivered in each window."""

    readings: list
    charge: dict = field(default_factory=dict)
    pulse_charge: list = field(default_factory=list)
    parts: dict = field(default_factory=dict)
    simulated_ns: float = 0.0
    phic_ps: tuple = None


def rise(cycle):
    """Time of CLK's rising edge of one cycle, in ns."""
    return decks.rise(cycle)


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or abs(code) > circuit.TRIM_BRANCHES:
        raise CycleError(f"a trim code is a whole number from -31 to 31, not {code!r}")
    return code


def line_levels(cycles, side, branch):
    """Level of one trim line in each cycle: TN1..TNk high at code +k, TP1..TPk at code -k."""
    levels = []
    for cycle in cycles:
        code = check_code(cycle.code)
        on = code > 0 if side == "N" else code < 0
        levels.append("{vdd}" if on and branch <= abs(code) else "0")
    return levels


def pwl(levels, lead_ns, edge_ps=50, scale=""):
    """A piecewise-linear source that takes levels[k] from lead_ns before cycle k's rising edge."""
    points = [f"0 {levels[0]}{scale}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] == levels[cycle - 1]:
            continue
        start = rise(cycle) - lead_ns
        points += [f"{start:.4f}n {levels[cycle - 1]}{scale}", f"{start + edge_ps / 1000:.4f}n {levels[cycle]}{scale}"]
    return "pwl(" + " ".join(points) + ")"


def ports_of(netlist_text, cell_name):
    """Ports of cell_name's .subckt line, continuation lines included."""
    try:
        return sizing_decks.subckt_ports(netlist_text, cell_name)
    except sizing_decks.DeckError as error:
        raise CycleError(str(error)) from None


def instance_lines(netlist_text, cell_name):
    """The words of every subcircuit instance line inside cell_name's .subckt, continuation lines joined."""
    inside, found = False, []
    for line in netlist_text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell_name.lower()
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            found.append(words)
    return found


def comparator_nets(ports):
    """The bench net of every comparator port, in port order."""
    fixed = {"VDD": "vdd", "VSS": "0", "CLK": "clk", "PHIC": "phic", "VUP": "vup", "VUN": "vun",
             "VLP": "vlp", "VLN": "vln", "OUTP": "outp", "OUTN": "outn"}
    trim = {port: port.lower() for side in ("P", "N") for port in circuit.trim_ports(side)}
    upper = [port.upper() for port in ports]
    missing = sorted((set(fixed) | set(trim)) - set(upper))
    unknown = sorted(set(upper) - set(fixed) - set(trim))
    if missing or unknown or len(set(upper)) != len(upper):
        raise CycleError(f"comparator ports differ from the cell's: missing {missing}, unknown {unknown}")
    return [fixed.get(port, trim.get(port)) for port in upper]


def pulse_nets(ports):
    """The bench net of every pulse generator port, in port order."""
    fixed = {"VDD": "vddp", "VSS": "0", "CLK": "clkp", "PHIC": "phic"}
    upper = [port.upper() for port in ports]
    if sorted(upper) != sorted(fixed):
        raise CycleError(f"pulse generator ports {ports} are not {sorted(fixed)}")
    return [fixed[port] for port in upper]


def phic_gates(netlist, cell):
    """Model, width, length and multiplier of every device of the cell whose gate is on PHIC."""
    found = []
    for words in instance_lines(netlist, cell):
        gate = words[2].upper() if len(words) > 5 else ""
        if gate == "PHIC" or gate.startswith("PHIC__"):
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "w" not in params or "l" not in params:
                raise CycleError(f"{cell}: the PHIC device {words[0]} has no size")
            found.append((words[5], params["w"], params["l"], params.get("m", "1")))
    if not found:
        raise CycleError(f"{cell} has no device with its gate on PHIC")
    return found


def phic_load(netlist, cell):
    """The PHIC gates and wiring of the comparators that share PHIC with the one simulated."""
    # add up the gates of one size into one device of that multiplier, which simulates as fast as one gate
    totals = {}
    for model, width, length, count in phic_gates(netlist, cell):
        key = (model, width, length)
        totals[key] = totals.get(key, 0) + OTHER_COMPARATORS * int(float(count))
    lines = []
    for (model, width, length), count in totals.items():
        supply = "vdd" if "pfet" in model.lower() else "0"
        lines.append(f"Xphicload{len(lines)} {supply} phic {supply} {supply} {model} w={width} l={length} "
                     f"m={count} mult={count}")
    lines.append(f"Cphicwire phic 0 {OTHER_COMPARATORS * PHIC_WIRING_FF:g}f")
    return lines


def deck(title, header, netlist, cell, cycles, pulse, load_ff=decks.LOAD_FF, ports_from=None, sense=None):
    """One comparator and the pulse generator over the cycles, writing its waveforms for reading.

    header: lines that load the models (an include of signoff's header, or
    the sizing loop's models). netlist: the text holding both cells, or a line
    that includes them, with ports_from their text. cell and pulse: the
    comparator's and the generator's subcircuit names. sense: the name of a
    copy of the comparator with sensing sources, already in netlist, the
    control lines that sum them and the vectors those lines make.
    """
    ports_from = ports_from or netlist
    if not cycles:
        raise CycleError("a run needs at least one cycle")
    stop = rise(len(cycles)) + 0.1
    clock = (f"pulse(0 {{vdd}} {decks.FIRST_RISE_NS}n {decks.EDGE_PS}p {decks.EDGE_PS}p {decks.HIGH_NS}n "
             f"{decks.PERIOD_NS}n)")
    lines = [f"* {title}", *header, netlist.rstrip("\n"), f".param vcm={decks.COMMON_MODE:.6g}",
             "Vdd vdd 0 {vdd}", "Vddp vddp 0 {vdd}", f"Vclk clk 0 {clock}"]

    # The generator's clock input has a source of its own, so that its charge is shared like its supply's.
    lines.append(f"Vclkp clkp 0 {clock}")

    # generator and its other loads, or PHIC held low by the bench's own source
    held = {cycle.phic for cycle in cycles}
    if len(held) != 1:
        raise CycleError("a run holds PHIC low in every cycle or in none")
    if held == {True}:
        lines.append(f"Xpulse {' '.join(pulse_nets(ports_of(ports_from, pulse)))} {pulse}")
    else:
        lines.append("Vphic phic 0 0")
    lines += phic_load(ports_from, cell)

    # inputs split about the common mode, and the trim lines
    lines += [f"Vin vin 0 {pwl([cycle.input_mv for cycle in cycles], 0.6, scale='m')}",
              "Eup vup 0 vol='vcm+v(vin)/2'", "Eun vun 0 vol='vcm-v(vin)/2'",
              "Elp vlp 0 vol='vcm+v(vin)/2'", "Eln vln 0 vol='vcm-v(vin)/2'"]
    for side in ("P", "N"):
        for branch in range(1, circuit.TRIM_BRANCHES + 1):
            levels = line_levels(cycles, side, branch)
            lines.append(f"Vt{side.lower()}{branch} t{side.lower()}{branch} 0 {pwl(levels, decks.CODE_LEAD_NS)}")

    # the loaded comparator
    nets = comparator_nets(ports_of(ports_from, cell))
    lines.append("X1 " + " ".join(nets[:10]))
    lines += ["+ " + " ".join(nets[start:start + 16]) for start in range(10, len(nets), 16)]
    lines[-1] += f" {sense[0] if sense else cell}"
    lines += [f"Cp outp 0 {load_ff:g}f", f"Cn outn 0 {load_ff:g}f"]

    # waveforms, and the positive current of every code source summed
    control = [".control", "set num_threads=1", "option klu", f"option trtol={TRTOL}", "set wr_singlescale",
               "set wr_vecnames", f"tran {STEP_PS}p {stop:.3f}n"]
    codes = []
    for side in ("p", "n"):
        for branch in range(1, circuit.TRIM_BRANCHES + 1):
            name = f"vt{side}{branch}"
            control.append(f"let o_{name} = -i({name}) * (-i({name}) gt 0)")
            codes.append(f"o_{name}")
    control.append("let icode = " + " + ".join(codes))
    control += ["let ivdd = -i(vdd)", "let ivddp = -i(vddp)", "let iclk = -i(vclk)", "let iclkp = -i(vclkp)"]
    parts = []
    if sense:
        control += sense[1]
        parts = list(sense[2])
    control += [f"wrdata {WAVES} v(clk) v(x1.op) v(x1.on) v(outp) v(outn) v(phic) ivdd ivddp iclk iclkp icode"
                + "".join(f" {vector}" for vector in parts),
                f'echo "simulated_ns = {stop:.3f}"', ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_waves(path):
    """Columns of a wrdata file written with one time scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise CycleError(f"no waveform file at {path}")
    rows = path.read_text().splitlines()
    if len(rows) < 3:
        raise CycleError(f"{path} holds too few samples")
    names = rows[0].split()
    samples = [row.split() for row in rows[1:] if row.strip()]
    if any(len(words) != len(names) for words in samples):
        raise CycleError(f"{path}: samples do not match the {len(names)} vector names")
    try:
        data = np.array([[float(word) for word in words] for words in samples])
    except ValueError:
        raise CycleError(f"{path} holds an unreadable sample") from None
    if not np.all(np.isfinite(data)):
        raise CycleError(f"{path} holds a sample that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise CycleError(f"{path}: time does not increase")
    return {name.lower(): data[:, k] for k, name in enumerate(names)}


def crossing(time, values, level, after, before, rising):
    """First time in (after, before) at which values cross level in one sense, or None."""
    inside = np.nonzero((time > after) & (time <= before))[0]
    for k in inside:
        if k == 0:
            continue
        low, high = values[k - 1], values[k]
        if (low < level <= high) if rising else (low > level >= high):
            return time[k - 1] + (level - low) / (high - low) * (time[k] - time[k - 1])
    return None


def sample(time, values, at):
    return float(np.interp(at, time, values))


def readings(waves, cycles, vdd):
    """The reading of every cycle: differential at the sample point, output edges and levels."""
    time = waves["time"]
    op, on, outp, outn = (waves[name] for name in ("v(x1.op)", "v(x1.on)", "v(outp)", "v(outn)"))
    common = (op + on) / 2
    found = []
    for index in range(len(cycles)):
        edge = rise(index) * 1e-9
        middle = edge + decks.EDGE_PS * 0.5e-12
        end = rise(index + 1) * 1e-9
        when = crossing(time, common, vdd - SAMPLE_DROP_V, edge, end, rising=False)
        if when is None:
            raise CycleError(f"cycle {index}: the outputs' common mode never fell by {SAMPLE_DROP_V} V")
        difference = sample(time, op - on, when)
        delays = []
        for out in (outp, outn):
            cross = crossing(time, out, vdd / 2, edge, end, rising=True)
            delays.append(decks.NO_EDGE_S * 1e12 if cross is None else (cross - middle) * 1e12)
        read = edge + READ_AFTER_NS * 1e-9
        offsets = edge + np.arange(0, TRACE_END_PS + 1, TRACE_STEP_PS) * 1e-12
        trace = tuple(np.interp(offsets, time, op - on))
        found.append(Reading(difference, delays[0], delays[1], sample(time, outp, read), sample(time, outn, read),
                             trace))
    return found


def charge(waves, name, start_ns, end_ns):
    """Charge a source delivered while driving high between two times, by the trapezoid rule, in C."""
    if name not in waves:
        raise CycleError(f"the run wrote no {name}")
    time = waves["time"]
    current = np.clip(waves[name], 0, None)
    inside = (time >= start_ns * 1e-9) & (time <= end_ns * 1e-9)
    grid = np.concatenate(([start_ns * 1e-9], time[inside], [end_ns * 1e-9]))
    values = np.interp(grid, time, current)
    return float(np.trapezoid(values, grid))


# cycles run before a program, so the bias line reaches its steady swing, at +-50 mV and the first code
WARMUP = 4


def warmed(cycles, count=WARMUP):
    """The cycles behind count warm-up cycles of alternating input at the first cycle's code."""
    if not cycles:
        raise CycleError("a run needs at least one cycle")
    first = cycles[0]
    return [Cycle(50.0 if k % 2 == 0 else -50.0, first.code, first.phic) for k in range(count)] + list(cycles)


def simulate(text, folder, name, cycles, vdd, windows=(), skip=WARMUP):
    """Run one deck of warm-up and program cycles and read it.

    Returns the readings of the program's cycles (the first skip cycles of
    cycles are warm-up and dropped) and the charge of every source in each
    window, given in cycles of the program as (first, count).
    """
    folder = Path(folder)
    runner.run(text, folder, name)
    waves = read_waves(folder / WAVES)
    run = Run(readings(waves, cycles, vdd)[skip:], simulated_ns=rise(len(cycles)) + 0.1)
    spans = [window(first + skip, count) for first, count in windows]
    if all(cycle.phic for cycle in cycles):
        run.phic_ps = phic_timing(waves, skip, vdd)
    for source in ("ivdd", "iclk", "icode"):
        run.charge[source] = [charge(waves, source, start, end) for start, end in spans]
    run.pulse_charge = [charge(waves, "ivddp", start, end) + charge(waves, "iclkp", start, end)
                        for start, end in spans]
    for name in waves:
        if name.startswith("part_"):
            run.parts[name[len("part_"):]] = [charge(waves, name, start, end) for start, end in spans]
    return run


def phic_timing(waves, cycle, vdd):
    """Delay of PHIC's fall after CLK's rise and of its rise after CLK's fall, in one cycle, in ps."""
    time, clock, phic = waves["time"], waves["v(clk)"], waves["v(phic)"]
    start, end = rise(cycle) * 1e-9, rise(cycle + 1) * 1e-9
    edges = [crossing(time, clock, vdd / 2, start - 0.1e-9, end, rising=True),
             crossing(time, phic, vdd / 2, start - 0.1e-9, end, rising=False)]
    fall = crossing(time, clock, vdd / 2, start, end, rising=False)
    edges += [fall, crossing(time, phic, vdd / 2, fall or start, end + 0.3e-9, rising=True)]
    if any(edge is None for edge in edges):
        raise CycleError(f"cycle {cycle}: CLK or PHIC lacks an edge, so PHIC's timing can't be read")
    return ((edges[1] - edges[0]) * 1e12, (edges[3] - edges[2]) * 1e12)


def window(first, count):
    """Energy window over count whole periods from the rising edge of cycle first."""
    start = rise(first) - WINDOW_LEAD_NS
    return (start, start + count * decks.PERIOD_NS)


def zero(low_mv, low_difference, high_mv, high_difference):
    """Input at which the line through two readings crosses zero, in mV."""
    if low_difference == high_difference:
        raise CycleError(f"equal differentials {low_difference} at {low_mv} mV and {high_mv} mV give no threshold")
    return high_mv - high_difference * (high_mv - low_mv) / (high_difference - low_difference)


def _preceding(value):
    if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)):
        raise CycleError(f"a preceding decision is a finite input in mV or None, not {value!r}")
    return value


@dataclass
class Target:
    """A threshold to find: trim code, PHIC running, and the decision before each of the pair.

    before_above and before_below are the inputs in mV of the decisions
    that precede the decision above and the one below the threshold; with
    None, the pair's own order stands (the decision below follows the one
    above, and the one above follows whatever came before).
    """

    code: int
    phic: bool = True
    before_above: float = None
    before_below: float = None


def pair_cycles(target, guess, step):
    """Cycles of one threshold, and the places of the decision above and the one below the guess."""
    check_code(target.code)
    cycles, places = [], []
    for before, level in ((target.before_above, guess + step), (target.before_below, guess - step)):
        if _preceding(before) is not None:
            cycles.append(Cycle(before, target.code, target.phic))
        places.append(len(cycles))
        cycles.append(Cycle(level, target.code, target.phic))
    return cycles, tuple(places)


# after a code change of at least SETTLE_CODES, the bias line is given SETTLE cycles at the new code
SETTLE_CODES = 8
SETTLE = 6


def settling(code, phic, count=SETTLE, centre_mv=0.0):
    """Cycles of input alternating 50 mV above and below a centre, ending below, at a code."""
    return [Cycle(centre_mv + (50.0 if (count - k) % 2 == 0 else -50.0), code, phic) for k in range(count)]


def pair_point(above, below):
    """The two differentials of a pair read at one point of their traces.

    The point is the latest one at which both lie under TRACE_LIMIT_V in
    size; where there is none, the sample at the common-mode drop stands.
    """
    if not above.trace or len(above.trace) != len(below.trace):
        return above.difference, below.difference
    inside = [k for k, (a, b) in enumerate(zip(above.trace, below.trace))
              if abs(a) < TRACE_LIMIT_V and abs(b) < TRACE_LIMIT_V]
    if not inside:
        return above.difference, below.difference
    k = inside[-1]
    return above.trace[k], below.trace[k]


# an output pair still within this of each other at the trace's end counts as undecided
UNDECIDED_V = 0.01


def outcome(reading, vdd=None):
    """The decision a reading went to: +1 for OUTP, -1 for OUTN, 0 for none.

    A cycle whose outputs were read before either rose is judged by the
    sign of OP - ON at the end of its trace, where the latch has gone some
    way towards its decision.
    """
    half = (vdd or max(reading.outp_v, reading.outn_v, 1e-9)) / 2
    if reading.outp_v > half > reading.outn_v:
        return 1
    if reading.outn_v > half > reading.outp_v:
        return -1
    if reading.trace and abs(reading.trace[-1]) > UNDECIDED_V:
        return 1 if reading.trace[-1] < 0 else -1
    return 0


def measure_pairs(simulate_cycles, targets, guesses, steps):
    """One run of every target's pair; returns each target's two points (input mV, differential, decision).

    A target whose code lies SETTLE_CODES or more from the code before it
    starts with settling cycles. A pair without preceding decisions of its
    own puts its decision above the guess first, so that decision follows
    one below the threshold and the other follows it; the run's first such
    pair and every settled one are led by two or more cycles about their
    guess that end below it, so every threshold is found after the same
    kind of decision.
    """
    cycles, places, windows, code = [], [], [], None
    for target, guess, step in zip(targets, guesses, steps):
        own = _preceding(target.before_above) is not None
        # a code change moves no current with PHIC held low, so it needs no settling
        if code is not None and abs(target.code - code) >= SETTLE_CODES and target.phic:
            cycles += settling(target.code, target.phic, centre_mv=0.0 if own else guess)
        elif code is None and not own:
            cycles += settling(target.code, target.phic, count=2, centre_mv=guess)
        code = target.code
        pair, (above, below) = pair_cycles(target, guess, step)
        places.append((len(cycles) + above, len(cycles) + below, guess))
        windows.append((len(cycles), len(pair)))
        cycles += pair
    run = simulate_cycles(cycles, windows=windows)
    points = []
    for (above, below, guess), size in zip(places, steps):
        high, low = pair_point(run.readings[above], run.readings[below])
        points.append(((guess + size, high, outcome(run.readings[above])),
                       (guess - size, low, outcome(run.readings[below]))))
    return points, run, cycles, places


def next_guess(pair, expand_mv):
    """Where to look next after a pair that does not straddle its threshold.

    The differential falls as the input rises, so a positive differential
    lies below the threshold. The guess is the zero of the line through the
    pair, moved at most expand_mv past the pair's outer point; a pair whose
    readings are equal or rise with the input moves by expand_mv.
    """
    (high_mv, high), (low_mv, low) = sorted(pair, reverse=True)
    direction = 1 if low > 0 else -1
    outer = high_mv if direction > 0 else low_mv
    if high < low:
        guess = zero(low_mv, low, high_mv, high)
        return min(guess, outer + expand_mv) if direction > 0 else max(guess, outer - expand_mv)
    return outer + direction * expand_mv


def next_centre(last, centre, value):
    """The next pair's centre after a straddling pair centred at centre gave value.

    The interpolated value leans towards the side of the pair's nearer
    decision, so it can swing about the threshold from pass to pass; after
    two straddling pairs the centre is where a line through their
    (centre, value - centre) points crosses zero, kept between the two values.
    """
    if last is None:
        return value
    last_centre, last_value = last
    miss, last_miss = value - centre, last_value - last_centre
    if miss == last_miss:
        return value
    crossing = centre - miss * (centre - last_centre) / (miss - last_miss)
    return min(max(crossing, min(value, last_value)), max(value, last_value))


# codes of the wide pass of a sweep, less than SETTLE_CODES apart so the pass needs no settling cycles
SPREAD = (-31, -24, -17, -10, -4, 0, 4, 10, 17, 24, 31)


def _settle(simulate_cycles, targets, guesses, step, tolerance_mv, passes, runs, where=None):
    """Narrow passes until each target's pair gives a threshold within tolerance of its guess.

    A pair whose differentials straddle zero gives the threshold by
    interpolation, as long as that lies between the inputs that decided
    either way so far. Where the differentials do not straddle or disagree
    with the decisions, the decisions alone narrow the threshold down, by
    bisection, until their bracket is two tolerances wide.
    """
    count = len(targets)
    low, high = [-math.inf] * count, [math.inf] * count
    steps = [step] * count
    settled, pending = [None] * count, list(range(count))
    straddled = [None] * count
    for _ in range(passes):
        found, run, cycles, places = measure_pairs(simulate_cycles, [targets[k] for k in pending],
                                                   [guesses[k] for k in pending], [steps[k] for k in pending])
        runs.append((run, cycles))
        still = []
        for index, (k, pair) in enumerate(zip(pending, found)):
            if where is not None:
                where[k] = (run, places[index][0], places[index][1], index)
            (above_mv, above, above_sign), (below_mv, below, below_sign) = pair

            # narrow the bracket by the decisions; where they contradict an earlier pass's, the threshold moved
            # with the preceding decisions, so only this pass's stand
            decided = ((above_mv, above_sign), (below_mv, below_sign))
            for level, sign in decided:
                if sign > 0:
                    high[k] = min(high[k], level)
                elif sign < 0:
                    low[k] = max(low[k], level)
            if low[k] >= high[k]:
                low[k] = max([level for level, sign in decided if sign < 0], default=-math.inf)
                high[k] = min([level for level, sign in decided if sign > 0], default=math.inf)
                if low[k] >= high[k]:
                    raise CycleError(f"code {targets[k].code}: {below_mv:.3f} mV decided above the threshold and "
                                     f"{above_mv:.3f} mV below it in one pair")

            # interpolate a straddling pair that agrees with the decisions
            if below > 0 > above:
                value = zero(below_mv, below, above_mv, above)
                if low[k] <= value <= high[k]:
                    if abs(value - guesses[k]) <= tolerance_mv:
                        settled[k] = value
                        continue
                    guesses[k], steps[k], straddled[k] = next_centre(straddled[k], guesses[k], value), step, \
                        (guesses[k], value)
                    still.append(k)
                    continue

            # bisect on the decisions, or look further out
            if math.isfinite(low[k]) and math.isfinite(high[k]) and low[k] < high[k]:
                if high[k] - low[k] <= 2 * tolerance_mv:
                    settled[k] = (low[k] + high[k]) / 2
                    continue
                guesses[k] = (low[k] + high[k]) / 2
                steps[k] = min(step, max((high[k] - low[k]) / 4, tolerance_mv / 2))
            else:
                guess = next_guess(((above_mv, above), (below_mv, below)), 4 * step)
                guesses[k] = min(max(guess, low[k]), high[k])
            still.append(k)
        pending = still
        if not pending:
            return settled
    raise CycleError(f"thresholds of codes {[targets[k].code for k in pending]} did not settle in {passes} passes")


def search(simulate_cycles, targets, step_guess_mv=2.0, wide_mv=15.0, narrow_mv=3.0, tolerance_mv=1.0, passes=10,
           guesses=None, where=None):
    """Thresholds of the targets in mV, with every run made: wide passes for guesses, then narrow ones.

    simulate_cycles(cycles) runs the cycles and returns a Run. The wide
    passes take each distinct code of the targets, and the narrow ones
    start from their thresholds. For more than five codes (a sweep), the
    wide passes take the codes of SPREAD within their range, and every
    code starts from a linear interpolation of those in the code. A threshold is settled when a narrow pair straddles it within
    tolerance_mv of the pair's middle. With guesses given, the wide passes
    are left out. A dict given as where is filled with each target's last
    run, the places of its pair in that run's readings, and the index of
    its window (not for a sweep).
    """
    if not targets:
        raise CycleError("no threshold to find")
    runs = []
    if guesses is not None:
        if len(guesses) != len(targets):
            raise CycleError(f"{len(guesses)} guesses for {len(targets)} thresholds")
        return _settle(simulate_cycles, targets, list(guesses), narrow_mv, tolerance_mv, passes, runs, where), runs
    codes = sorted({check_code(target.code) for target in targets})
    if len(codes) <= 5:
        rough = _settle(simulate_cycles, [Target(code) for code in codes], [code * step_guess_mv for code in codes],
                        wide_mv, wide_mv, passes, runs)
        guesses = [float(np.interp(target.code, codes, rough)) for target in targets]
        return _settle(simulate_cycles, targets, guesses, narrow_mv, tolerance_mv, passes, runs, where), runs

    # settle the anchors of a sweep wide, then every code narrow from a linear interpolation of them; the anchors
    # are measured again in the dense pass, because a threshold moves with the code before it
    anchors = sorted({c for c in SPREAD if codes[0] <= c <= codes[-1]} | {codes[0], codes[-1]})
    rough = _settle(simulate_cycles, [Target(code) for code in anchors], [code * step_guess_mv for code in anchors],
                    wide_mv, wide_mv, passes, runs)
    guesses = [float(np.interp(target.code, anchors, rough)) for target in targets]
    return _settle(simulate_cycles, targets, guesses, narrow_mv, tolerance_mv, passes, runs), runs


def trim_figures(thresholds):
    """Range, largest step and reversals of a full sweep: thresholds by code from -31 to 31, in mV."""
    codes = sorted(thresholds)
    if codes != list(range(-circuit.TRIM_BRANCHES, circuit.TRIM_BRANCHES + 1)):
        raise CycleError("a sweep needs the threshold of every code from -31 to 31")
    values = [thresholds[code] for code in codes]
    steps = [b - a for a, b in zip(values, values[1:])]
    mean = (values[-1] - values[0]) / len(steps)
    if mean <= 0:
        raise CycleError(f"the thresholds fall from code -31 to 31 ({values[0]:.3f} to {values[-1]:.3f} mV)")
    reversals = sum(step < mean / 4 for step in steps)
    return {"step_max_mv": max(abs(step) for step in steps), "reversals": reversals, "mean_step_mv": mean,
            "steps": steps}


def ranges(thresholds):
    """Shift of the threshold from code 0 to +31 and from -31 to 0, in mV."""
    for code in (-31, 0, 31):
        if code not in thresholds:
            raise CycleError(f"the range needs the threshold of code {code}")
    return thresholds[31] - thresholds[0], thresholds[0] - thresholds[-31]
