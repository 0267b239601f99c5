"""Node capacitance report."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from kurtile import extracted
from kurtile.extracted import ExtractedError, net_of

# wiring budget of each node, in fF
BUDGETS = {"OP": 5.0, "ON": 5.0, "DP": 3.0, "DN": 3.0, "TAIL": 3.0, "CLK": 6.0, "PHIC": 3.0}
NODES = tuple(BUDGETS)
OUTPUTS = ("OUTP", "OUTN")
BUFFER_LOAD_FF = 10.0
VDD = 1.8

# the sizing loop's tolerance on the wiring of each node, the pre-layout estimate against the extraction
# (Benches guide, section Node capacitance)
PRELAYOUT_TOLERANCE = 0.15

# design swings of the energy estimate, in V
OUTPUT_DROP_V = 0.6
# The common source node is pulled up in reset through the input devices to about their gate voltage
# less a threshold, and falls by roughly 1 V when CLK rises (kurtile architecture, section CDACs, the
# kickback budget).
TAIL_SWING_V = 1.0

# BSIM4's permittivity of free space, F/m
EPS0 = 8.85418e-12


@dataclass(frozen=True)
class Coefficients:
    """Gate and junction coefficients of one device model, in the model file's units."""

    toxe: float     # m
    epsrox: float
    cgso: float     # F/m
    cgdo: float     # F/m
    cj: float       # F/m2
    cjsw: float     # F/m
    cjswg: float    # F/m

    @property
    def cox_ff_um2(self):
        return self.epsrox * EPS0 / self.toxe * 1e3


# Values as read at the tt corner from the kit's ngspice models, which libs.tech/ngspice/corners/tt.spice
# includes from libs.ref/sky130_fd_pr/spice. Every bin of each file carries the same value. The drain
# coefficients (cjd, cjswd, cjswgd) are not given, so BSIM4 takes the source ones.
NFET = Coefficients(
    toxe=4.148e-9,          # sky130_fd_pr__nfet_01v8__tt.pm3.spice toxe = {4.148e-09+MC_MM_SWITCH*...}
    epsrox=3.9,             # sky130_fd_pr__nfet_01v8__tt.pm3.spice epsrox = 3.9
    cgso=2.449068e-10,      # sky130_fd_pr__nfet_01v8__tt.pm3.spice cgso = 2.449068e-10
    cgdo=2.449068e-10,      # sky130_fd_pr__nfet_01v8__tt.pm3.spice cgdo = 2.449068e-10
    cj=0.001339749237,      # sky130_fd_pr__nfet_01v8__tt.pm3.spice cjs = 0.001339749237
    cjsw=3.67354204e-11,    # sky130_fd_pr__nfet_01v8__tt.pm3.spice cjsws = 3.67354204e-11
    cjswg=2.38232788e-10,   # sky130_fd_pr__nfet_01v8__tt.pm3.spice cjswgs = 2.38232788e-10
)
PFET = Coefficients(
    toxe=4.23e-9,           # sky130_fd_pr__pfet_01v8__tt.pm3.spice toxe = {4.23e-09+MC_MM_SWITCH*...}
    epsrox=3.9,             # sky130_fd_pr__pfet_01v8__tt.pm3.spice epsrox = 3.9
    cgso=5.248925e-11,      # sky130_fd_pr__pfet_01v8__tt.pm3.spice cgso = 5.248925e-11
    cgdo=5.248925e-11,      # sky130_fd_pr__pfet_01v8__tt.pm3.spice cgdo = 5.248925e-11
    cj=0.0007380194454,     # sky130_fd_pr__pfet_01v8__tt.pm3.spice cjs = 0.0007380194454
    cjsw=9.888892e-11,      # sky130_fd_pr__pfet_01v8__tt.pm3.spice cjsws = 9.888892e-11
    cjswg=2.39155046e-10,   # sky130_fd_pr__pfet_01v8__tt.pm3.spice cjswgs = 2.39155046e-10
)
MODELS = {"sky130_fd_pr__nfet_01v8": NFET, "sky130_fd_pr__pfet_01v8": PFET}

# device parameters that do not change the estimate
IGNORED_PARAMETERS = {"nrd", "nrs", "sa", "sb", "sd"}


def _join(names):
    """Upper-case net of each node name, refusing two nets that differ only in case."""
    spelled, joined = {}, {}
    for name in sorted(names):
        net = net_of(name)
        key = net.upper()
        if spelled.setdefault(key, net) != net:
            raise ExtractedError(f"nets {spelled[key]} and {net} differ only in case")
        joined[name] = key
    return joined


def _node_names(netlist):
    """Every node name of the capacitors, resistors and devices."""
    names = set()
    for first, second, _ in netlist["caps"] + netlist["resistors"]:
        names.update((first, second))
    for device in netlist["devices"]:
        names.update(device[terminal] for terminal in "dgsb")
    return names


def wiring_ff(netlist):
    """Wiring capacitance of each net in fF, its pieces joined and every capacitor counted once on each net."""
    joined = _join(_node_names(netlist))

    # refuse a resistor that the piece names would put between two nets
    for first, second, _ in netlist["resistors"]:
        if joined[first] != joined[second]:
            raise ExtractedError(f"resistor between {first} and {second} joins two nets")

    # sum the capacitors
    totals = {}
    for first, second, farads in netlist["caps"]:
        nets = {joined[first], joined[second]}
        if len(nets) == 1:
            continue
        for net in nets:
            totals[net] = totals.get(net, 0.0) + farads * 1e15
    return totals


def _parameter(device, key):
    if key not in device:
        raise ExtractedError(f"{device['name']} has no {key}")
    if device[key] < 0:
        raise ExtractedError(f"{device['name']} has a negative {key}")
    return device[key]


def _multiplier(device):
    """Fingers and instance multiplier of one device."""
    unknown = set(device) - {"name", "d", "g", "s", "b", "model", "w", "l", "ad", "as", "pd", "ps", "nf", "m"}
    unknown -= IGNORED_PARAMETERS
    if unknown:
        raise ExtractedError(f"{device['name']} carries {', '.join(sorted(unknown))}, which the estimate does not read")
    counts = []
    for key in ("nf", "m"):
        count = device.get(key, 1.0)
        if count < 1 or count != int(count):
            raise ExtractedError(f"{device['name']} has {key}={count:g}, not a whole number of at least 1")
        counts.append(int(count))
    return counts


def gate_ff(device, coefficients):
    """Gate capacitance of one device in fF, channel and both overlaps of every finger.

    The drawn width and length are used and the whole channel counts at every bias. The outer
    fringe (cf) and the gate-to-body overlap (cgbo) are left out.
    """
    fingers, multiplier = _multiplier(device)
    width = _parameter(device, "w") / fingers
    length = _parameter(device, "l")
    finger = width * length * coefficients.cox_ff_um2 + width * (coefficients.cgso + coefficients.cgdo) * 1e9
    return finger * fingers * multiplier


def junction_ff(device, terminal, coefficients):
    """Zero-bias junction capacitance in fF of the drain ("d") or source ("s") of one device.

    The kit's models set perMod 1, so the perimeter includes the gate edge. BSIM4 then takes the
    gate-edge sidewall along the whole width and the plain sidewall along the rest of the perimeter.
    Zero-bias values overstate a reverse-biased junction, the area term of an nfet by about 1.7 times
    at 1.8 V (mjs 0.44, pbs 0.729 in the same model file).
    """
    _, multiplier = _multiplier(device)
    area = _parameter(device, {"d": "ad", "s": "as"}[terminal])
    perimeter = _parameter(device, {"d": "pd", "s": "ps"}[terminal])
    width = _parameter(device, "w")
    farads = (area * 1e-12 * coefficients.cj + max(perimeter - width, 0.0) * 1e-6 * coefficients.cjsw
              + width * 1e-6 * coefficients.cjswg)
    return farads * 1e15 * multiplier


def device_ff(netlist, nets):
    """Gate and junction capacitance of the devices on each of the given upper-case nets, in fF."""
    joined = _join(_node_names(netlist))
    totals = {net: 0.0 for net in nets}
    for device in netlist["devices"]:
        on = {terminal: joined[device[terminal]] for terminal in "dgsb" if joined[device[terminal]] in totals}
        if not on:
            continue

        # look up the model
        coefficients = MODELS.get(device["model"].lower())
        if coefficients is None:
            raise ExtractedError(f"{device['name']} on {', '.join(sorted(set(on.values())))}:"
                                 f" model {device['model']} has no coefficients")
        if "b" in on:
            raise ExtractedError(f"{device['name']} has its body on {on['b']}, whose well capacitance is not estimated")

        # add the gate and each junction on a net
        if "g" in on:
            totals[on["g"]] += gate_ff(device, coefficients)
        for terminal in "ds":
            if terminal in on:
                totals[on[terminal]] += junction_ff(device, terminal, coefficients)
    return totals


def over_budget(wiring, budget):
    """True for wiring above its budget."""
    # Round to 1 zF so that float sums cannot tip wiring of exactly the budget over it.
    return round(wiring, 6) > budget


def table(netlist, budgets=BUDGETS):
    """Wiring, device and total capacitance of every node and output in fF, with the nodes that have no capacitor."""
    names = tuple(budgets) + OUTPUTS
    wiring = wiring_ff(netlist)
    device = device_ff(netlist, names)
    rows, missing = {}, []
    for name in names:
        if name not in wiring:
            missing.append(name)
            continue
        rows[name] = {"wiring": wiring[name], "device": device[name], "total": wiring[name] + device[name]}
        if name in budgets:
            rows[name]["budget"] = budgets[name]
            rows[name]["over"] = over_budget(wiring[name], budgets[name])
    return rows, tuple(missing)


def worst(rows):
    """Node whose wiring takes the largest share of its budget, and that share."""
    shares = {name: row["wiring"] / row["budget"] for name, row in rows.items() if "budget" in row}
    name = max(shares, key=shares.get)
    return name, shares[name]


def outside_tolerance(error, tolerance=PRELAYOUT_TOLERANCE):
    """True for a relative error beyond the tolerance either way."""
    # Round to 1 ppb so that float division cannot tip an error of exactly the tolerance over it.
    return round(abs(error), 9) > tolerance


def estimate_table(prelayout, netlist, names=NODES + OUTPUTS):
    """Estimated and extracted wiring of each node in fF with the relative error, and the nodes that lack either.

    The error is the estimate less the extraction, over the extraction. A
    node lacks a figure where the pre-layout or the extracted netlist has no
    capacitor on it.
    """
    estimates, extractions = wiring_ff(prelayout), wiring_ff(netlist)
    rows, missing = {}, []
    for name in names:
        lacking = [label for label, figures in (("pre-layout", estimates), ("extracted", extractions))
                   if figures.get(name, 0.0) <= 0.0]
        if lacking:
            missing.append((name, " and ".join(lacking)))
            continue
        error = (estimates[name] - extractions[name]) / extractions[name]
        rows[name] = {"estimate": estimates[name], "extracted": extractions[name], "error": error,
                      "outside": outside_tolerance(error)}
    return rows, missing


def worst_error(rows):
    """Node whose estimate lies farthest from its extraction, either way, and its relative error."""
    name = max(rows, key=lambda key: abs(rows[key]["error"]))
    return name, rows[name]["error"]


def energy_fj(rows, vdd=VDD):
    """Energy of each part a decision, as (part, loads, fJ), each load a capacitance in fF and its swing in V.

    One output of the latch falls the full VDD and the other only by the common-mode drop of the
    evaluation before it is restored. The heavier output is taken as the one that falls, and the
    heavier buffer output as the one that switches, so the estimate is the larger of the two decisions.
    """
    heavy, light = sorted((rows["OP"]["total"], rows["ON"]["total"]), reverse=True)
    buffer = max(rows["OUTP"]["total"], rows["OUTN"]["total"]) + BUFFER_LOAD_FF
    parts = [
        ("DP and DN", [(rows["DP"]["total"], vdd), (rows["DN"]["total"], vdd)]),
        ("common source node", [(rows["TAIL"]["total"], TAIL_SWING_V)]),
        ("OP and ON", [(heavy, vdd), (light, OUTPUT_DROP_V)]),
        ("CLK", [(rows["CLK"]["total"], vdd)]),
        ("PHIC", [(rows["PHIC"]["total"], vdd)]),
        ("buffers", [(buffer, vdd)]),
    ]
    return [(part, loads, vdd * sum(farads * swing for farads, swing in loads)) for part, loads in parts]


def check(path, cell=None):
    """Faults of one extracted netlist, empty when every node is within its budget."""
    cell = Path(path).stem if cell is None else cell
    try:
        rows, missing = table(extracted.read(path, cell=cell))
    except ExtractedError as error:
        return [f"{cell}: {error}"]
    faults = [f"{cell} {name}: no capacitor on {name}" for name in missing]
    for name, row in rows.items():
        if row.get("over"):
            faults.append(f"{cell} {name}: wiring {row['wiring']:.3f} fF over the {row['budget']:g} fF budget")
    return faults


def read_misses(path):
    """Cell and node of each listed miss, from lines of cell, node and reason."""
    misses = set()
    for index, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) < 3 or words[1].upper() not in BUDGETS:
            raise ValueError(f"{Path(path).name} line {index}: not a cell, a node of the report and a reason: {line}")
        misses.add((words[0], words[1].upper()))
    return misses


def _print_cell(cell, rows, missing, listed, vdd):
    """Print the node lines and energy lines of one cell, returning the unlisted and listed misses."""
    blocking, excused = [], []
    for name in NODES:
        label = f"NODECAP {cell} {name}"
        if name in missing:
            print(f"{label}: no capacitor on {name} FAIL", flush=True)
            blocking.append(name)
            continue
        row = rows[name]
        if not row["over"]:
            verdict = "pass"
        elif (cell, name) in listed:
            verdict = "OVER, listed miss"
            excused.append(name)
        else:
            verdict = "OVER"
            blocking.append(name)
        print(f"{label}: wiring {row['wiring']:.3f} fF (budget {row['budget']:g} fF), device {row['device']:.3f} fF,"
              f" total {row['total']:.3f} fF {verdict}", flush=True)
        if not row["over"] and (cell, name) in listed:
            print(f"{label}: listed miss now passes", flush=True)

    # estimate the energy
    absent = [name for name in OUTPUTS if name in missing]
    for name in absent:
        print(f"NODECAP {cell} {name}: no capacitor on {name} FAIL", flush=True)
        blocking.append(name)
    if missing:
        print(f"NODECAP {cell} energy: not estimated, no capacitor on {' or '.join(missing)}", flush=True)
    else:
        parts = energy_fj(rows, vdd)
        for part, loads, energy in parts:
            text = ", ".join(f"{farads:.3f} fF swinging {swing:g} V" for farads, swing in loads)
            print(f"NODECAP {cell} energy {part}: {energy:.2f} fJ ({text})", flush=True)
        print(f"NODECAP {cell} energy sum: {sum(part[2] for part in parts):.2f} fJ a decision at VDD {vdd:g} V,"
              f" a hand estimate of C x VDD x swing without the trim current and bias and the crowbar current",
              flush=True)
    return blocking, excused


def compare(prelayout_path, paths, cell=None):
    """Print the pre-layout estimate against each extracted netlist, returning the exit status."""
    try:
        prelayout = extracted.read(prelayout_path, cell=cell)
    except ExtractedError as error:
        print(f"PRELAYOUT: can't read the pre-layout netlist: {error} FAIL", flush=True)
        print(f"nodecap: 0 of {len(paths)} files pass", flush=True)
        return 1
    passed = 0
    for path in paths:
        name = Path(path).stem if cell is None else cell
        print(f"comparing {prelayout_path} with {path} as {name}", flush=True)
        if prelayout["name"] != name:
            print(f"PRELAYOUT {name}: the pre-layout netlist is of {prelayout['name']}, not of {name} FAIL", flush=True)
            continue
        try:
            rows, missing = estimate_table(prelayout, extracted.read(path, cell=name))
        except ExtractedError as error:
            print(f"PRELAYOUT {name}: {error} FAIL", flush=True)
            continue

        # print each node
        for node, where in missing:
            print(f"PRELAYOUT {name} {node}: no capacitor on {node} in the {where} netlist FAIL", flush=True)
        for node, row in rows.items():
            verdict = "OUTSIDE" if row["outside"] else "pass"
            print(f"PRELAYOUT {name} {node}: estimate {row['estimate']:.3f} fF, extracted {row['extracted']:.3f} fF,"
                  f" error {100 * row['error']:+.2f} % {verdict}", flush=True)

        # print the verdict of the file
        outside = [node for node, row in rows.items() if row["outside"]]
        summary = f"{len(outside)} of {len(rows) + len(missing)} nodes outside {100 * PRELAYOUT_TOLERANCE:g} %"
        if rows:
            node, error = worst_error(rows)
            summary += f", worst {node} at {100 * error:+.2f} %"
        if outside or missing:
            print(f"PRELAYOUT {name}: {summary} FAIL", flush=True)
        else:
            passed += 1
            print(f"PRELAYOUT {name}: {summary} pass", flush=True)
    print(f"nodecap: {passed} of {len(paths)} files pass", flush=True)
    return 0 if passed == len(paths) else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="Report the wiring and device capacitance of the comparator nodes.")
    parser.add_argument("--list-misses", help="file of listed misses, one '<cell> <node> reason' a line")
    parser.add_argument("--cell", help="subcircuit that every file holds, by default each file's stem")
    parser.add_argument("--vdd", type=float, help=f"supply of the energy estimate in V, {VDD:g} by default")
    parser.add_argument("--prelayout", help="pre-layout netlist whose wiring estimate is compared with each file,"
                        " instead of the report")
    parser.add_argument("files", nargs="+")
    args = parser.parse_args(argv)
    if args.prelayout is not None:
        if args.list_misses is not None or args.vdd is not None:
            parser.error("--prelayout compares wiring only and takes neither --list-misses nor --vdd")
        return compare(args.prelayout, args.files, args.cell)
    if args.vdd is None:
        args.vdd = VDD
    if not 0 < args.vdd < math.inf:
        parser.error(f"--vdd must be a finite number above 0, not {args.vdd}")

    # read the listed misses
    listed = set()
    if args.list_misses:
        try:
            listed = read_misses(args.list_misses)
        except (OSError, UnicodeDecodeError, ValueError) as error:
            print(f"nodecap: can't read the list of misses: {error}", flush=True)
            return 1
        names = ", ".join(f"{cell} {node}" for cell, node in sorted(listed))
        print(f"listed misses: {names or 'none'}", flush=True)

    # report every file
    passed, failed, excused_cells, checked = 0, 0, [], set()
    for path in args.files:
        cell = Path(path).stem if args.cell is None else args.cell
        checked.add(cell)
        print(f"checking {path} as {cell}", flush=True)
        try:
            rows, missing = table(extracted.read(path, cell=cell))
        except ExtractedError as error:
            print(f"NODECAP {cell}: {error} FAIL", flush=True)
            failed += 1
            continue
        blocking, excused = _print_cell(cell, rows, missing, listed, args.vdd)

        # print the verdict of the cell
        over = [name for name in NODES if name in rows and rows[name]["over"]]
        summary = f"{len(over)} of {len(NODES)} nodes over budget"
        if not missing:
            name, share = worst(rows)
            summary += f", worst {name} at {share:.3f} of its budget"
        if blocking:
            failed += 1
            print(f"NODECAP {cell}: {summary} FAIL", flush=True)
        elif excused:
            excused_cells.append(cell)
            print(f"NODECAP {cell}: {summary}, listed misses only", flush=True)
        else:
            passed += 1
            print(f"NODECAP {cell}: {summary} pass", flush=True)

    # print the verdict
    for cell, node in sorted(listed):
        if cell not in checked:
            print(f"nodecap: listed miss {cell} {node} was not checked", flush=True)
    if excused_cells:
        print(f"nodecap: listed misses still over budget in {', '.join(excused_cells)}", flush=True)
    print(f"nodecap: {passed} of {len(args.files)} files pass", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
