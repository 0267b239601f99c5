"""Core 2 study: Q4 without the DP and DN precharge switches."""

import argparse
import contextlib
import dataclasses
import os
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import cycles  # noqa: E402
import decks  # noqa: E402
from cycles import CycleError  # noqa: E402

from kurtile import circuit, netlist  # noqa: E402
from kurtile.cells import comparator, pulse  # noqa: E402
from kurtile.sizing import runner  # noqa: E402

CELL = 4
CORNERS = ("tt_cold", "ss_cold", "ff_hot")

# core 1 as drawn; core 2 resets DP and DN only through the latch NMOS, with the drawn wiring (2a) or half of
# every DP and DN wiring capacitor (2b)
RESET_SWITCHES = ("MR3", "MR4")
INTERNAL = ("DP", "DN")
CORES = {"core1": ((), 1.0), "core2a": (RESET_SWITCHES, 1.0), "core2b": (RESET_SWITCHES, 0.5)}
INSTANCES = (("core1", 0), ("core2a", 0), ("core2b", 0), ("core1", 31), ("core1", -31), ("core2b", 31),
             ("core2b", -31))

# input sequence: four history decisions, then test inputs after +200 mV (cycles 5 and 9) and -200 mV (7 and 11)
HISTORY_MV = 200.0
AFTER_HIGH = (5, 9)
AFTER_LOW = (7, 11)
INPUT_LEAD_NS = 0.6
STEP_MV = 1.0
STOP_NS = decks.rise(11) + 1.25

# OP - ON is read when OP + ON has fallen this far
SUM_DROP_V = 0.6
# DP - DN is read this long before the test cycle's rising edge, at the end of reset
RESET_END_NS = 0.02
ENERGY_CYCLE = 2
# decisions are searched from this long before a rising edge to as long before the next
DECISION_LEAD_NS = 0.1
# decision inputs of the bracket run, as fractions of the linear threshold after +200 mV
BRACKET_FRACTIONS = (0.6, 0.9, 1.1, 1.4)
BRACKET_CORES = ("core2a", "core2b")

# a rough share of the PHIC load of the other six comparators
PHIC_SHARE_FF = 6
WAVES = "waves.txt"


def core(circ, report, name, drop=(), internal_scale=1.0):
    """Pre-layout netlist of the drawn comparator under another name, less some devices, DP and DN wiring scaled."""
    missing = sorted(set(drop) - {device.name for device in circ.devices})
    if missing:
        raise CycleError(f"{circ.name} has no device {', '.join(missing)}")
    cell = circuit.Circuit(name, list(circ.ports), [device for device in circ.devices if device.name not in drop])

    # scale every capacitor with DP or DN at either end
    def scaled(nets, cap):
        return cap * internal_scale if set(nets) & set(INTERNAL) else cap

    ground = {net: scaled([net], cap) for net, cap in report.ground_ff.items()}
    coupling = {pair: scaled(pair.split(), cap) for pair, cap in report.coupling_ff.items()}
    return netlist.prelayout(cell, dataclasses.replace(report, ground_ff=ground, coupling_ff=coupling))


def netlists():
    """The three cores and the PHIC generator, drawn at their default sizes, with their ports."""
    circ = circuit.comparator(CELL)
    _, report = comparator.draw(circ)
    cores = "".join(core(circ, report, name, drop, scale) for name, (drop, scale) in CORES.items())
    generator = circuit.pulse()
    _, generator_report = pulse.draw(generator)
    return cores, netlist.prelayout(generator, generator_report), circ.ports, generator.ports


def corner(name):
    """Process, temperature and supply of a corner of the specification."""
    limits = tomllib.loads(runner.LIMITS.read_text())
    for entry in limits.get("corner", []):
        if entry.get("name") == name:
            return entry["process"], entry["temp"], entry["vdd"]
    raise CycleError(f"the specification has no corner {name}")


def models(process):
    """The kit's ngspice library at a process corner."""
    # The sizing decks load the kit's combined models instead; this study keeps the library that its figures
    # were first made with, so that a rerun repeats them.
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CycleError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    library = Path(root) / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    if not library.is_file():
        raise CycleError(f"no kit library at {library}")
    return f'.lib "{library}" {process}'


def sequence(after_high_mv, after_low_mv):
    """Inputs of the twelve cycles in mV."""
    high, low = HISTORY_MV, -HISTORY_MV
    return [high, low, high, low, high, after_high_mv, low, after_low_mv, high, after_high_mv, low, after_low_mv]


def instance_nets(k, code, ports):
    """Bench net of every comparator port of instance k, with trim code's lines at the supply."""
    nets = {"VDD": f"vdd{k}", "VSS": "0", "CLK": f"clk{k}", "PHIC": f"phic{k}", "VUP": f"iup{k}",
            "VUN": f"iun{k}", "VLP": f"ilp{k}", "VLN": f"iln{k}", "OUTP": f"outp{k}", "OUTN": f"outn{k}"}
    code = cycles.check_code(code)
    for side, on in (("P", code < 0), ("N", code > 0)):
        for branch, port in enumerate(circuit.trim_ports(side), start=1):
            nets[port] = f"vdd{k}" if on and branch <= abs(code) else "0"
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise CycleError(f"comparator ports {unknown} have no bench net")
    return [nets[port] for port in ports]


def deck(title, corner_name, instances, ports, pulse_ports):
    """Instances (core, code, inputs in mV), each with its own supply, clock and PHIC generator."""
    process, temp, vdd = corner(corner_name)
    clock = (f"pulse(0 {vdd:g} {decks.FIRST_RISE_NS}n {decks.EDGE_PS}p {decks.EDGE_PS}p {decks.HIGH_NS}n "
             f"{decks.PERIOD_NS}n)")
    lines = [f"* {title}", models(process), f".temp {temp:g}", ".include ../cores.spice",
             f".include ../{decks.PULSE}.spice", f".param vdd={vdd:g}"]
    vectors = []
    for k, (name, code, inputs) in enumerate(instances):
        generator = {"VDD": f"vddp{k}", "VSS": "0", "CLK": f"clk{k}", "PHIC": f"phic{k}"}
        lines += [f"Vdd{k} vdd{k} 0 {vdd:g}", f"Vddp{k} vddp{k} 0 {vdd:g}", f"Vclk{k} clk{k} 0 {clock}",
                  f"Xp{k} {' '.join(generator[port] for port in pulse_ports)} {decks.PULSE}",
                  f"Cph{k} phic{k} 0 {PHIC_SHARE_FF}f"]

        # inputs split about the common mode
        for node, sign in (("up", 1), ("un", -1), ("lp", 1), ("ln", -1)):
            levels = [f"{decks.COMMON_MODE + sign * level / 2000:.7f}" for level in inputs]
            lines.append(f"Vi{node}{k} i{node}{k} 0 {decks.pwl(levels, INPUT_LEAD_NS)}")

        # the comparator and its loads
        nets = instance_nets(k, code, ports)
        lines.append(f"X{k} " + " ".join(nets[:10]))
        lines += ["+ " + " ".join(nets[start:start + 16]) for start in range(10, len(nets), 16)]
        lines[-1] += f" {name}"
        lines += [f"Cop{k} outp{k} 0 {decks.LOAD_FF}f", f"Con{k} outn{k} 0 {decks.LOAD_FF}f"]
        vectors += [f"v(x{k}.op)", f"v(x{k}.on)", f"v(x{k}.dp)", f"v(x{k}.dn)", f"v(outp{k})", f"v(outn{k})",
                    f"ivdd{k}", f"iclk{k}"]

    control = [".control", "set num_threads=1", "option trtol=1", "set wr_singlescale", "set wr_vecnames",
               f"tran 5p {STOP_NS:.3f}n 0 10p"]
    for k in range(len(instances)):
        control += [f"let ivdd{k} = -i(vdd{k})", f"let iclk{k} = -i(vclk{k})"]
    control += [f"wrdata {WAVES} " + " ".join(vectors), f'echo "simulated_ns = {STOP_NS:.3f}"', ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def vector(waves, name):
    if name not in waves:
        raise CycleError(f"the waveforms hold no {name}")
    return waves[name]


def difference(waves, k, cycle, vdd):
    """OP - ON of instance k in mV when OP + ON has fallen by SUM_DROP_V after the cycle's rising edge."""
    time_s = vector(waves, "time")
    op, on = vector(waves, f"v(x{k}.op)"), vector(waves, f"v(x{k}.on)")
    start, end = decks.rise(cycle) * 1e-9, decks.rise(cycle + 1) * 1e-9
    when = cycles.crossing(time_s, op + on, 2 * vdd - SUM_DROP_V, start, end, rising=False)
    if when is None:
        raise CycleError(f"instance {k}, cycle {cycle}: OP + ON never fell by {SUM_DROP_V} V")
    return cycles.sample(time_s, op - on, when) * 1e3


def thresholds(above, below, k, above_mv, below_mv, vdd):
    """Linear threshold in mV of each test cycle from a run above it and a run below it.

    above_mv and below_mv give each test cycle's input in the two runs.
    """
    return {cycle: cycles.zero(below_mv[cycle], difference(below, k, cycle, vdd), above_mv[cycle],
                               difference(above, k, cycle, vdd))
            for cycle in AFTER_HIGH + AFTER_LOW}


def after_high(found):
    return sum(found[cycle] for cycle in AFTER_HIGH) / len(AFTER_HIGH)


def after_low(found):
    return sum(found[cycle] for cycle in AFTER_LOW) / len(AFTER_LOW)


def memory(found):
    """Threshold after +200 mV less threshold after -200 mV, each the mean of its two test cycles."""
    missing = [cycle for cycle in AFTER_HIGH + AFTER_LOW if cycle not in found]
    if missing:
        raise CycleError(f"no threshold of cycles {missing}")
    return after_high(found) - after_low(found)


def reset_difference(waves, k, cycle):
    """DP - DN of instance k in mV at the end of the reset before the cycle."""
    time_s = vector(waves, "time")
    at = (decks.rise(cycle) - RESET_END_NS) * 1e-9
    return cycles.sample(time_s, vector(waves, f"v(x{k}.dp)") - vector(waves, f"v(x{k}.dn)"), at) * 1e3


def energy(waves, k, cycle, vdd):
    """Energy in pJ that instance k's supply and clock sources delivered over one period."""
    start, end = cycles.window(cycle, 1)
    return vdd * sum(cycles.charge(waves, f"{source}{k}", start, end) for source in ("ivdd", "iclk")) * 1e12


def decision(waves, k, cycle, vdd):
    """+1 where OUTP crosses half the supply first in the cycle, -1 where OUTN does, 0 where neither does."""
    time_s = vector(waves, "time")
    start = (decks.rise(cycle) - DECISION_LEAD_NS) * 1e-9
    end = start + decks.PERIOD_NS * 1e-9
    edges = [cycles.crossing(time_s, vector(waves, f"v({out}{k})"), vdd / 2, start, end, rising=True)
             for out in ("outp", "outn")]
    if edges == [None, None]:
        return 0
    if edges[1] is None or (edges[0] is not None and edges[0] < edges[1]):
        return 1
    return -1


def bracket(decided):
    """Bounds of a threshold from decisions {input mV: [decisions]}, and the inputs left out.

    The lower bound is the highest input that went to OUTN every time, the
    upper the lowest that went to OUTP every time; None where there is none.
    An input whose decisions disagree or that stayed undecided is left out.
    """
    low = [level for level, signs in decided.items() if signs and all(sign < 0 for sign in signs)]
    high = [level for level, signs in decided.items() if signs and all(sign > 0 for sign in signs)]
    left = sorted(set(decided) - set(low) - set(high))
    bounds = (max(low, default=None), min(high, default=None))
    if None not in bounds and bounds[0] >= bounds[1]:
        raise CycleError(f"{bounds[0]:.3f} mV went to OUTN and {bounds[1]:.3f} mV to OUTP")
    return bounds, left


def memory_bracket(after_high_bounds, after_low_bounds):
    """Bounds of the memory's size from the decision bounds of both thresholds at positive inputs.

    The two thresholds are taken to lie symmetric about zero at code 0, so
    the memory is twice the positive one, the one with an input that went to
    OUTN. The mean of the two, which this leaves out, is given by the linear
    thresholds.
    """
    positive = [bounds for bounds in (after_high_bounds, after_low_bounds) if bounds[0] is not None]
    if len(positive) != 1 or positive[0][1] is None:
        raise CycleError(f"the decisions bound no single positive threshold: after +200 mV {after_high_bounds}, "
                         f"after -200 mV {after_low_bounds}")
    low, high = positive[0]
    return 2 * low, 2 * high


def read(folder):
    """The waveforms a run wrote in its folder."""
    return cycles.read_waves(Path(folder) / WAVES)


def run_all(out, texts, jobs):
    """Run every deck in a folder of its own, jobs at a time, and read its waveforms."""
    def one(folder):
        started = time.monotonic()
        print(f"  {folder}: running", flush=True)
        try:
            runner.run(texts[folder], out / folder, "deck")
            waves = read(out / folder)
        except (runner.RunError, CycleError) as error:
            print(f"  {folder}: failed: {error}", flush=True)
            return folder, error
        print(f"  {folder}: done in {time.monotonic() - started:.0f} s", flush=True)
        return folder, waves

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(pool.map(one, texts))
    failed = [f"{folder}: {result}" for folder, result in results.items() if isinstance(result, Exception)]
    if failed:
        raise CycleError("runs failed:\n  " + "\n  ".join(failed))
    return results


def label(name, code):
    return f"{name}_{'0' if code == 0 else f'{code:+d}'}"


class Figures:
    """Figures by name as they are read, and the ones that could not be."""

    def __init__(self):
        self.values, self.missing = {}, []

    def add(self, name, value, digits=3):
        self.values[name] = value
        print(f"{name} = {value:.{digits}f}", flush=True)

    @contextlib.contextmanager
    def reading(self, tag):
        """Go on past a figure that can't be read, and keep it for the end."""
        try:
            yield
        except CycleError as error:
            self.missing.append(f"{tag}: {error}")
            print(f"{tag}: no figure: {error}", flush=True)

    def cell(self, name, width=12, digits=3):
        return f"{self.values[name]:{width}.{digits}f}" if name in self.values else f"{'-':>{width}s}"


def threshold_decks(run, name, centres, ports, pulse_ports):
    """Decks with every instance 1 mV above and 1 mV below its centres after +200 mV and after -200 mV."""
    texts = {}
    for side, sign in (("above", 1), ("below", -1)):
        instances = [(core_name, code, sequence(high + sign * STEP_MV, low + sign * STEP_MV))
                     for (core_name, code), (high, low) in zip(INSTANCES, centres)]
        texts[f"{run}_{name}_{side}"] = deck(f"core 2 study {run} {name} {side}", name, instances, ports,
                                             pulse_ports)
    return texts


def threshold_figures(figures, run, name, waves, centres, vdd):
    """Threshold of every test cycle and the memory of each instance; returns the thresholds by instance."""
    above, below = waves[f"{run}_{name}_above"], waves[f"{run}_{name}_below"]
    found = {}
    for k, ((core_name, code), (high, low)) in enumerate(zip(INSTANCES, centres)):
        tag = f"{run}.{name}.{label(core_name, code)}"
        centre = {cycle: high if cycle in AFTER_HIGH else low for cycle in AFTER_HIGH + AFTER_LOW}
        with figures.reading(tag):
            found[k] = thresholds(above, below, k, {cycle: value + STEP_MV for cycle, value in centre.items()},
                                  {cycle: value - STEP_MV for cycle, value in centre.items()}, vdd)
            for cycle, value in found[k].items():
                figures.add(f"{tag}.threshold_c{cycle}_mv", value)
            figures.add(f"{tag}.memory_mv", memory(found[k]))
    return found


def bracket_deck(name, centres, ports, pulse_ports):
    """A deck of core 2 at fractions of its threshold after +200 mV and at 1 mV, and each core's inputs."""
    instances, inputs = [], {}
    for core_name in BRACKET_CORES:
        size = abs(centres[INSTANCES.index((core_name, 0))][0])
        levels = [round(fraction * size, 3) for fraction in BRACKET_FRACTIONS] + [STEP_MV]
        inputs[core_name] = (len(instances), levels)
        instances += [(core_name, 0, sequence(level, level)) for level in levels]
    return deck(f"core 2 study p3 {name}", name, instances, ports, pulse_ports), inputs


def bracket_figures(figures, name, waves, inputs, vdd):
    """Bounds of the memory of core 2 from its decisions."""
    for core_name, (first, levels) in inputs.items():
        tag = f"p3.{name}.{core_name}_0"
        with figures.reading(tag):
            bounds = []
            for history in (AFTER_HIGH, AFTER_LOW):
                decided = {level: [decision(waves, first + index, cycle, vdd) for cycle in history]
                           for index, level in enumerate(levels)}
                found, left = bracket(decided)
                if left:
                    print(f"{tag}: inputs {left} mV undecided or split, left out", flush=True)
                bounds.append(found)
            low, high = memory_bracket(*bounds)
            figures.add(f"{tag}.memory_low_mv", low, 2)
            figures.add(f"{tag}.memory_high_mv", high, 2)


def summary(figures):
    """The code-0 figures by corner."""
    rows = [("memory, linear (p2)", "p2.{}.{}.memory_mv"), ("memory, linear (p1)", "p1.{}.{}.memory_mv"),
            ("DP - DN after +200 mV", "p1.{}.{}.dp_dn_after_high_mv"),
            ("DP - DN after -200 mV", "p1.{}.{}.dp_dn_after_low_mv"), ("energy, pJ", "p1.{}.{}.energy_pj")]
    print(f"\n{'figure at code 0, mV':26s} {'core':8s}" + "".join(f"{name:>12s}" for name in CORNERS), flush=True)
    for title, pattern in rows:
        for core_name in CORES:
            print(f"{title:26s} {core_name:8s}"
                  + "".join(figures.cell(pattern.format(name, core_name + "_0")) for name in CORNERS), flush=True)
    for core_name in BRACKET_CORES:
        print(f"{'memory, decisions (p3)':26s} {core_name:8s}"
              + "".join(f"{figures.cell(f'p3.{name}.{core_name}_0.memory_low_mv', 7, 2)}-"
                        f"{figures.cell(f'p3.{name}.{core_name}_0.memory_high_mv', 5, 2).strip():5s}"
                        for name in CORNERS), flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the core 2 study on pre-layout Q4 at three corners.")
    parser.add_argument("--out", default=str(ROOT / "build" / "core_review"))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    begun = time.monotonic()
    figures = Figures()

    # draw Q4 and the PHIC generator
    print(f"drawing Q4 and {decks.PULSE}", flush=True)
    cores, generator, ports, pulse_ports = netlists()
    (out / "cores.spice").write_text(cores)
    (out / f"{decks.PULSE}.spice").write_text(generator)
    vdd = {name: corner(name)[2] for name in CORNERS}

    # p1: thresholds from +-1 mV, DP - DN at the end of reset, and energy
    print("p1: thresholds from +-1 mV, DP - DN at the end of reset, energy", flush=True)
    texts = {}
    for name in CORNERS:
        texts.update(threshold_decks("p1", name, [(0.0, 0.0)] * len(INSTANCES), ports, pulse_ports))
    waves = run_all(out, texts, args.jobs)
    centres = {}
    for name in CORNERS:
        found = threshold_figures(figures, "p1", name, waves, [(0.0, 0.0)] * len(INSTANCES), vdd[name])
        centres[name] = [(round(after_high(found[k]), 3), round(after_low(found[k]), 3)) if k in found else None
                         for k in range(len(INSTANCES))]
        above = waves[f"p1_{name}_above"]
        for k, (core_name, code) in enumerate(INSTANCES):
            tag = f"p1.{name}.{label(core_name, code)}"
            with figures.reading(tag):
                figures.add(f"{tag}.dp_dn_after_high_mv", reset_difference(above, k, AFTER_HIGH[0]))
                figures.add(f"{tag}.dp_dn_after_low_mv", reset_difference(above, k, AFTER_LOW[0]))
                figures.add(f"{tag}.energy_pj", energy(above, k, ENERGY_CYCLE, vdd[name]))
    del waves
    if figures.missing:
        raise CycleError("p1 gave no threshold for:\n  " + "\n  ".join(figures.missing))

    # p2: thresholds from +-1 mV about the p1 ones; p3: decisions about the core 2 thresholds
    print("p2: thresholds from +-1 mV about the p1 thresholds; p3: decisions about the core 2 thresholds", flush=True)
    texts, inputs = {}, {}
    for name in CORNERS:
        texts.update(threshold_decks("p2", name, centres[name], ports, pulse_ports))
        texts[f"p3_{name}"], inputs[name] = bracket_deck(name, centres[name], ports, pulse_ports)
    waves = run_all(out, texts, args.jobs)
    for name in CORNERS:
        threshold_figures(figures, "p2", name, waves, centres[name], vdd[name])
        bracket_figures(figures, name, waves[f"p3_{name}"], inputs[name], vdd[name])

    summary(figures)
    print(f"\ncore 2 study done in {time.monotonic() - begun:.0f} s; runs in {out}", flush=True)
    if figures.missing:
        print(f"core 2 study failed: {len(figures.missing)} figures missing", flush=True)
        for line in figures.missing:
            print(f"  {line}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CycleError as error:
        print(f"core 2 study failed: {error}", file=sys.stderr)
        sys.exit(1)
