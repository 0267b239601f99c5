"""Capacitance symmetry check."""

import argparse
import math
import sys
from pathlib import Path

from kurtile import extracted
from kurtile.extracted import ExtractedError

PAIRS = (("OP", "ON"), ("DP", "DN"))
LIMIT_AF = 20.0


def _fold(totals):
    """Key totals by upper-case net name, refusing two nets that differ only in case."""
    folded, names = {}, {}
    for net, value in totals.items():
        key = net.upper()
        if key in folded:
            raise ExtractedError(f"nets {names[key]} and {net} differ only in case")
        folded[key], names[key] = value, net
    return folded


def imbalance(netlist, pairs=PAIRS):
    """Wiring capacitance (aF) and diffusion area (um2) of each net of each pair, with their differences."""
    # Match net names without case, because Magic writes the schematic's inner nets in lower case.
    capacitance = _fold(extracted.net_capacitance_ff(netlist))
    diffusion = _fold(extracted.net_diffusion_um2(netlist))
    pairs = [(first.upper(), second.upper()) for first, second in pairs]
    table = {}
    for first, second in pairs:
        missing = tuple(net for net in (first, second) if net not in capacitance)

        # sum wiring capacitance
        if missing:
            totals_af, difference_af = (None, None), None
        else:
            totals_af = (capacitance[first] * 1000, capacitance[second] * 1000)
            difference_af = totals_af[0] - totals_af[1]

        # sum diffusion area
        areas = (diffusion.get(first, 0.0), diffusion.get(second, 0.0))
        table[(first, second)] = {
            "capacitance_af": totals_af,
            "difference_af": difference_af,
            "diffusion_um2": areas,
            "diffusion_difference_um2": areas[0] - areas[1],
            "missing": missing,
        }
    return table


def _faults(table, limit_af):
    """Fault of each pair, None for a pair within the limit."""
    faults = {}
    for (first, second), row in table.items():
        label = f"{first}/{second}"
        if row["missing"]:
            faults[(first, second)] = f"{label}: no capacitor on {' or '.join(row['missing'])}"
            continue

        # Round to 0.001 aF so that float sums cannot tip a difference of exactly the limit over it.
        difference = round(row["difference_af"], 3)
        if abs(difference) <= limit_af:
            faults[(first, second)] = None
        else:
            difference_text = f"{row['difference_af']:+.3f} aF"
            faults[(first, second)] = f"{label}: difference {difference_text} over the {limit_af:g} aF limit"
    return faults


def check(path, limit_af=LIMIT_AF):
    """Faults of one extracted netlist, empty when every pair is within the limit."""
    cell = Path(path).stem
    try:
        table = imbalance(extracted.read(path, cell=cell))
    except ExtractedError as error:
        return [f"{cell}: {error}"]
    return [f"{cell}: {fault}" for fault in _faults(table, limit_af).values() if fault]


def read_misses(path):
    """Cell names of a list of known misses, one a line, each with an optional reason."""
    names = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            names.add(words[0])
    return names


def _print_cell(cell, table, faults, limit_af, listed):
    """Print the capacitance and diffusion lines of each pair of one cell."""
    for pair, row in table.items():
        label = f"SYMMETRY {cell} {pair[0]}/{pair[1]}"
        if row["missing"]:
            print(f"{label}: no capacitor on {' or '.join(row['missing'])} FAIL", flush=True)
        else:
            verdict = "pass" if faults[pair] is None else "FAIL, listed miss" if listed else "FAIL"
            first_af, second_af = row["capacitance_af"]
            print(f"{label}: {first_af:.1f} aF vs {second_af:.1f} aF, difference {row['difference_af']:+.3f} aF"
                  f" (limit {limit_af:g} aF) {verdict}", flush=True)
        first_um2, second_um2 = row["diffusion_um2"]
        print(f"{label} diffusion: {first_um2:.4f} um2 vs {second_um2:.4f} um2,"
              f" difference {row['diffusion_difference_um2']:+.4f} um2 (reported, not judged)", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the extracted OP/ON and DP/DN capacitances of each cell.")
    parser.add_argument("--limit-af", type=float, default=LIMIT_AF)
    parser.add_argument("--list-misses", help="file of cell names whose imbalance is a known, listed miss")
    parser.add_argument("files", nargs="+")
    args = parser.parse_args(argv)
    if not 0 < args.limit_af < math.inf:
        parser.error(f"--limit-af must be a finite number above 0, not {args.limit_af}")

    # read the listed misses
    listed = set()
    if args.list_misses:
        try:
            listed = read_misses(args.list_misses)
        except (OSError, UnicodeDecodeError) as error:
            print(f"symmetry: can't read the list of misses: {error}", flush=True)
            return 1
        print(f"listed misses: {', '.join(sorted(listed)) or 'none'}", flush=True)

    # check every file
    passed, blocking, excused, cells = 0, 0, [], set()
    for path in args.files:
        cell = Path(path).stem
        cells.add(cell)
        print(f"checking {path}", flush=True)
        try:
            table = imbalance(extracted.read(path, cell=cell))
        except ExtractedError as error:
            print(f"SYMMETRY {cell}: {error} FAIL", flush=True)
            blocking += 1
            continue
        faults = _faults(table, args.limit_af)
        _print_cell(cell, table, faults, args.limit_af, cell in listed)

        # excuse only the imbalances of a listed cell
        missing = any(row["missing"] for row in table.values())
        if not any(faults.values()):
            passed += 1
            if cell in listed:
                print(f"SYMMETRY {cell}: listed miss now passes", flush=True)
        elif missing or cell not in listed:
            blocking += 1
        else:
            excused.append(cell)

    # print the verdict
    for cell in sorted(listed - cells):
        print(f"symmetry: listed miss {cell} was not checked", flush=True)
    if excused:
        print(f"symmetry: listed misses still failing: {', '.join(excused)}", flush=True)
    print(f"symmetry: {passed} of {len(args.files)} cells pass", flush=True)
    return 1 if blocking else 0


if __name__ == "__main__":
    sys.exit(main())
