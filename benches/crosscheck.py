"""Second readings of the decision bench."""

import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import decks  # noqa: E402
import post  # noqa: E402

from kurtile import extracted  # noqa: E402

# gate capacitance per area and junction capacitance per area and per edge, for the hand count
COX_FF_UM2 = 8.4
JUNCTION_FF_UM2 = 1.0
JUNCTION_FF_UM = 0.1
OVERLAP_FF_UM = 0.3


class CrossError(ValueError):
    """A waveform or netlist that the second reading can't use."""


def crossing(times, values, level, after, rising=True):
    """Time at which a sampled waveform first crosses a level after a time, by linear interpolation."""
    if len(times) != len(values) or len(times) < 2:
        raise CrossError("the waveform needs at least two samples of time and value")
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        low, high = values[k - 1], values[k]
        crossed = low < level <= high if rising else low > level >= high
        if crossed:
            return times[k - 1] + (level - low) / (high - low) * (times[k] - times[k - 1])
    raise CrossError(f"the waveform never crosses {level} after {after}")


def read_columns(path):
    """Read the columns that ngspice's wrdata writes: time and value pairs."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise CrossError(f"unreadable waveform line: {line}") from None
    if not rows:
        raise CrossError(f"no samples in {path}")
    return rows


def clock_to_output(run):
    """Re-run one decision deck writing its raw waveforms, and read cell 1's delays from them."""
    run = Path(run)
    deck = (run / "run.sp").read_text()
    wave = run / "crosscheck.txt"
    extra = f"wrdata {wave} v(clk) v(outp1) v(outn1)\n"
    deck = deck.replace("let vhalf", extra + "let vhalf", 1)
    path = run / "crosscheck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=run, capture_output=True, text=True)
    if done.returncode != 0:
        raise CrossError(f"ngspice exited with {done.returncode} on {path}")
    rows = read_columns(wave)
    times = [row[0] for row in rows]
    clock, outp, outn = ([row[k] for row in rows] for k in (1, 3, 5))
    half = 0.9
    readings = []
    for cycle, output in ((1, outp), (3, outn)):
        edge = crossing(times, clock, half, decks.rise(cycle) * 1e-9 - 0.1e-9)
        out = crossing(times, output, half, decks.rise(cycle) * 1e-9)
        readings.append((out - edge) * 1e12)
    return readings


def switched_energy(netlist_path, vdd=1.8, vbl=0.7, load_ff=decks.LOAD_FF):
    """Energy of one decision by C·V² of the nodes that switch, from an extracted netlist."""
    netlist = extracted.read(netlist_path, cell=Path(netlist_path).stem)
    wiring = {k.upper(): v for k, v in extracted.net_capacitance_ff(netlist).items()}
    device = {}

    def add(net, ff):
        device[net.upper()] = device.get(net.upper(), 0.0) + ff

    for dev in netlist["devices"]:
        w, l = dev.get("w"), dev.get("l")
        if w is None or l is None:
            raise CrossError(f"{dev['name']} has no size")
        add(dev["g"], COX_FF_UM2 * w * l)
        for terminal, area, perimeter in (("d", "ad", "pd"), ("s", "as", "ps")):
            add(dev[terminal], JUNCTION_FF_UM2 * dev.get(area, 0.0) + JUNCTION_FF_UM * dev.get(perimeter, 0.0)
                + OVERLAP_FF_UM * w)

    def node(name):
        return wiring.get(name, 0.0) + device.get(name, 0.0)

    # one output and its buffer swing fully, both drains and the tail discharge, the clock and pulses toggle
    parts = {
        "output node": node("OP") * vdd * vdd,
        "buffer output": (node("OUTP") + load_ff) * vdd * vdd,
        "drains": (node("DP") + node("DN")) * vdd * vdd,
        "tail": node("TAIL") * vdd * vdd,
        "clock": node("CLK") * vdd * vdd,
        "pulse": (node("PHIC") + node("PHICB")) * vdd * vdd,
        "gated bias line": node("VBL") * vbl * vdd,
    }
    return {name: value * 1e-3 for name, value in parts.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Second readings of the decision bench's figures.")
    parser.add_argument("run", help="a decision run folder of signoff, with run.sp, cells.spice and run.log")
    parser.add_argument("netlist", help="the extracted netlist of the cell to count")
    args = parser.parse_args(argv)
    try:
        found = post.measures((Path(args.run) / "run.log").read_text())
        bench = dict(post.decision(found))
        delays = [value for name, value in post.decision(found) if name == "clock_to_output_ps"][:2]
        second = clock_to_output(args.run)
        parts = switched_energy(args.netlist)
    except (CrossError, post.PostError, extracted.ExtractedError, OSError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    for label, first, again in zip(("OUTP edge", "OUTN edge"), delays, second):
        print(f"clock-to-output {label}: bench {first:.1f} ps, raw waveform {again:.1f} ps")
    for name, value in parts.items():
        print(f"energy part {name}: {value:.4f} pJ")
    print(f"energy: bench {bench['energy_pj']:.4f} pJ, C·V² of the switched nodes {sum(parts.values()):.4f} pJ")
    return 0


if __name__ == "__main__":
    sys.exit(main())
