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
# the PHIC generator, driven by the bench's clock
PULSE = "kt_pulse"
COMMON_MODE = equations.common_mode(equations.K)
LOAD_FF = 10
# print step, which ngspice also takes as the largest time step
STEP_PS = 20
# near-threshold differentials drift with the step at the default truncation tolerance
# (Benches guide, section Accuracy)
TRTOL = 1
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
             f"Xpulse vdd 0 clk phic {PULSE}"]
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
# a measure that finds no edge keeps this time, in s, so its figure fails plainly
NO_EDGE_S = 1
# outputs are read this long after each clock edge, for the wrong-decision count
READ_AFTER_NS = 1.1
# interpolation inputs lie this far above and below each threshold, at VIP
STEP_MV = 2.0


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
    control = [".control", "set num_threads=1", "option klu", f"option trtol={TRTOL}", f"tran {STEP_PS}p {stop:.3f}n"]
    for index in range(1, len(CELLS) + 1):
        for cycle in (1, 2):
            control += sample(index, cycle)
    control += [f'echo "simulated_ns = {stop:.3f}"', ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


DECKS = {"interpolation": interpolation}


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
