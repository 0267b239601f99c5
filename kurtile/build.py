"""Build every cell's layout and netlists."""

import argparse
import json
import sys
from dataclasses import asdict
from pathlib import Path

from kurtile import circuit, netlist, tech as techmod
from kurtile.cells import comparator
from kurtile.primitives import interp_pair, unit_mos


def cells():
    """Every signed-off cell: name, circuit description and drawing function."""
    table = [(circuit.unit_mos("nfet"), unit_mos.draw), (circuit.unit_mos("pfet"), unit_mos.draw)]
    table += [(circuit.interp_pair(i), interp_pair.draw) for i in range(1, 8)]
    table += [(circuit.comparator(i), comparator.draw) for i in range(1, 8)]
    return table


def build(out, names=None):
    """Write GDS, schematic, pre-layout netlist and report of each cell."""
    tech = techmod.load()
    out = Path(out)
    for folder in ("gds", "netlists", "prelayout", "reports"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    built = []
    for circ, drawer in cells():
        if names and circ.name not in names:
            continue
        print(f"building {circ.name}", flush=True)
        canvas, report = drawer(circ, tech)
        canvas.layout.write(str(out / "gds" / f"{circ.name}.gds"))
        (out / "netlists" / f"{circ.name}.spice").write_text(netlist.schematic(circ))
        (out / "prelayout" / f"{circ.name}.spice").write_text(netlist.prelayout(circ, report))
        (out / "reports" / f"{circ.name}.json").write_text(json.dumps(asdict(report), indent=1))
        built.append(circ.name)
    if names and set(names) - set(built):
        raise SystemExit(f"unknown cells: {', '.join(sorted(set(names) - set(built)))}")
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build kurtile's cells.")
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        built = build(args.out, args.cells)
    except techmod.KitError as error:
        print(f"kurtile: {error}", file=sys.stderr)
        return 2
    print(f"built {len(built)} cells in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
