"""Bench deck writer."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kurtile import circuit, equations  # noqa: E402

CELLS = [f"kt_comparator_q{i}" for i in range(1, 8)]
PERIOD_NS = 2.5
FIRST_RISE_NS = 0.5
HIGH_NS = 1.22
EDGE_PS = 30
# trim pulse: rises with CLK and lasts this long
PHIC_WIDTH_NS = 0.2
COMMON_MODE = equations.common_mode(equations.K)
LOAD_FF = 10
# print step, which ngspice also takes as the largest time step
STEP_PS = 20
# input levels of the decision bench, differential at the comparator
SMALL_MV = 1.0
LARGE_MV = 200.0
# the outputs are compared when their common mode has fallen this far, before regeneration
SAMPLE_DROP_V = 0.3


def rise(cycle):
    """Time of CLK's rising edge of one cycle, in ns."""
    return FIRST_RISE_NS + cycle * PERIOD_NS


def header(title, stop_ns):
    lines = [f"* {title}",
             "* written by benches/decks.py from the project's constants; edit that file, not this one",
             f".param vcm={COMMON_MODE:.6g}",
             "Vdd vdd 0 {vdd}",
             f"Vclk clk 0 pulse(0 {{vdd}} {FIRST_RISE_NS}n {EDGE_PS}p {EDGE_PS}p {HIGH_NS}n {PERIOD_NS}n)",
             f"Vphic phic 0 pulse(0 {{vdd}} {FIRST_RISE_NS}n {EDGE_PS}p {EDGE_PS}p {PHIC_WIDTH_NS}n {PERIOD_NS}n)"]
    return lines


def pwl(levels, lead_ns, edge_ps=50, scale=""):
    """A piecewise-linear source that takes levels[k] from lead_ns before cycle k's rising edge."""
    points = [f"0 {levels[0]}{scale}"]
    for cycle in range(1, len(levels)):
        start = rise(cycle) - lead_ns
        points += [f"{start:.4f}n {levels[cycle - 1]}{scale}",
                   f"{start + edge_ps / 1000:.4f}n {levels[cycle]}{scale}"]
    return "pwl(" + " ".join(points) + ")"


def sample(index, cycle):
    """Measure OP - ON of a cell once the outputs' common mode has fallen by SAMPLE_DROP_V."""
    t = rise(cycle)
    return [f"let cm{index} = v(x{index}.op) + v(x{index}.on)",
            f"let level = 2 * (v(vdd)[0] - {SAMPLE_DROP_V})",
            f"meas tran ts{index}_{cycle} when cm{index}=$&level fall=1 td={t}n",
            f"let diff{index} = v(x{index}.op) - v(x{index}.on)",
            f"meas tran d{index}_{cycle} find diff{index} at=$&ts{index}_{cycle}"]


def instance(name, index, vup, vun, vlp, vln, tp, tn):
    ports = ["vdd", "0", "clk", "phic", vup, vun, vlp, vln, f"outp{index}", f"outn{index}"]
    ports += [tp] * circuit.TRIM_BRANCHES + [tn] * circuit.TRIM_BRANCHES
    return [f"X{index} " + " ".join(ports[:10]), "+ " + " ".join(ports[10:41]),
            "+ " + " ".join(ports[41:]) + f" {name}",
            f"Cp{index} outp{index} 0 {LOAD_FF}f", f"Cn{index} outn{index} 0 {LOAD_FF}f"]


# code changes come this long before a rising edge, while the comparators reset
CODE_LEAD_NS = 0.3
# energy is counted over four whole periods from this long before a rising edge
WINDOW_LEAD_NS = 0.4
# a measure that finds no edge keeps this time, in s, so its figure fails plainly
NO_EDGE_S = 1
# expected sign of the code-0 decisions: -large, +small, +large, -small
EXPECT = (-1, 1, 1, -1)
# outputs are read this long after each code-0 clock edge, in ns
READ_AFTER_NS = 1.1
# sources whose delivered charge counts as energy, and the decisions counted
SOURCES = ("vdd", "vclk", "vphic", "vtp", "vtn")
ENERGY_DECISIONS = 8
# interpolation inputs lie this far above and below each threshold, at VIP
STEP_MV = 2.0


def may_fail():
    """Measures of output edges that a wrong or late decision leaves without a value."""
    return [f"tout{index}_{cycle}" for index in range(1, len(CELLS) + 1) for cycle in (1, 3)]


def stimulus(inputs, codes):
    """Input and code sources of a decision run, a level a cycle.

    The differential input in mV is split about vcm on both pairs; TN is high
    at positive codes and TP at negative ones.
    """
    return [f"Vin vin 0 {pwl(list(inputs), 0.6, scale='m')}",
            "Eup vup 0 vol='vcm+v(vin)/2'", "Eun vun 0 vol='vcm-v(vin)/2'",
            "Elp vlp 0 vol='vcm+v(vin)/2'", "Eln vln 0 vol='vcm-v(vin)/2'",
            f"Vtn tn 0 {pwl(['{vdd}' if c > 0 else '0' for c in codes], CODE_LEAD_NS)}",
            f"Vtp tp 0 {pwl(['{vdd}' if c < 0 else '0' for c in codes], CODE_LEAD_NS)}"]


def charge_measures(windows):
    """Measures of the positive charge every source delivers in each (start, end) window, in ns."""
    control = []
    for source in SOURCES:
        control += [f"let out_{source} = -i({source})", f"let pos_{source} = out_{source} * (out_{source} gt 0)"]
        for k, (start, end) in enumerate(windows):
            control.append(f"meas tran q_{source}_{k} integ pos_{source} from={start:.4f}n to={end:.4f}n")
    return control


def decision():
    """All seven cells at 400 MHz: code-0 decisions at small and large inputs, then full codes for energy."""
    # cycles: -L, +s, +L, -s at code 0, five at +31 and five at -31 with no input
    inputs = [-LARGE_MV, SMALL_MV, LARGE_MV, -SMALL_MV] + [0.0] * 10
    codes = [0, 0, 0, 0] + [31] * 5 + [-31] * 5
    windows = [(rise(5) - WINDOW_LEAD_NS, rise(9) - WINDOW_LEAD_NS),
               (rise(10) - WINDOW_LEAD_NS, rise(14) - WINDOW_LEAD_NS)]
    stop = windows[-1][1] + 0.1
    lines = header("kurtile decision bench: seven comparators at 400 MHz", stop)
    lines += stimulus(inputs, codes)
    for index, name in enumerate(CELLS, start=1):
        lines += instance(name, index, "vup", "vun", "vlp", "vln", "tp", "tn")

    # measurements only; benches/post.py turns them into figures
    control = [".control", "set num_threads=1", f"tran {STEP_PS}p {stop:.3f}n",
               "let vhalf = v(vdd)[0] / 2", "let vdd_v = v(vdd)[0]", 'echo "vdd_v = $&vdd_v"']
    for index in range(1, len(CELLS) + 1):
        for cycle, edge in ((1, "outp"), (3, "outn")):
            control.append(f"meas tran tout{index}_{cycle} when v({edge}{index})=$&vhalf rise=1 td={rise(cycle)}n")
        for cycle in range(len(EXPECT)):
            at = rise(cycle) + READ_AFTER_NS
            control += [f"meas tran vp{index}_{cycle} find v(outp{index}) at={at:.4f}n",
                        f"meas tran vn{index}_{cycle} find v(outn{index}) at={at:.4f}n"]
        for cycle in (1, 3):
            control += sample(index, cycle)

    control += charge_measures(windows)
    control += [f'echo "simulated_ns = {stop:.3f}"', ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def interpolation():
    """Each cell driven with the coarse-phase top plates just above and below its threshold."""
    cycles = 3
    stop = rise(cycles) + 0.1
    lines = header("kurtile interpolation bench: coarse thresholds of the seven cells", stop)
    lines += ["Vtn tn 0 0", "Vtp tp 0 0"]
    for index, name in enumerate(CELLS, start=1):
        threshold = equations.coarse_threshold(index)
        plates = []
        # warm-up, then the input step_mv above and below the threshold
        for vip in (threshold, threshold + STEP_MV / 1000, threshold - STEP_MV / 1000):
            plates.append(equations.coarse_top_plates(vip, equations.K))
        nodes = []
        for node in ("vup", "vun", "vlp", "vln"):
            levels = [f"{getattr(p, node):.7f}" for p in plates]
            lines.append(f"V{node}{index} {node}{index} 0 {pwl(levels, 0.6)}")
            nodes.append(f"{node}{index}")
        lines += instance(name, index, *nodes, "tp", "tn")
    control = [".control", "set num_threads=1", f"tran {STEP_PS}p {stop:.3f}n"]
    for index in range(1, len(CELLS) + 1):
        for cycle in (1, 2):
            control += sample(index, cycle)
    control += [f'echo "simulated_ns = {stop:.3f}"', ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


DECKS = {"decision": decision, "interpolation": interpolation}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the bench decks.")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent))
    parser.add_argument("--check", action="store_true", help="fail if a committed deck differs")
    args = parser.parse_args(argv)
    stale = []
    for name, writer in DECKS.items():
        path = Path(args.out) / f"{name}.sp"
        text = writer()
        if args.check:
            if not path.is_file() or path.read_text() != text:
                stale.append(path.name)
            continue
        path.write_text(text)
        print(f"wrote {path}")
    if stale:
        print(f"decks differ from their writer: {', '.join(stale)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
