"""Cell build."""

import argparse
import json
import multiprocessing
import sys
from dataclasses import asdict
from pathlib import Path

import klayout.db as kdb

from kurtile import circuit, netlist, tech as techmod
from kurtile.cells import blocks, comparator, pulse
from kurtile.primitives import interp_pair, unit_mos

FOLDERS = ("gds", "netlists", "prelayout", "reports")


class BuildError(ValueError):
    """The build was asked for something it can't do, found before any cell is drawn."""


def cells():
    """Every signed-off cell: circuit description and drawing function."""
    table = [(circuit.unit_mos("nfet"), unit_mos.draw), (circuit.unit_mos("pfet"), unit_mos.draw)]
    table += [(circuit.interp_pair(i), interp_pair.draw) for i in range(1, 8)]
    table += [(circuit.comparator(i), comparator.draw) for i in range(1, 8)]
    table.append((circuit.pulse(), pulse.draw))
    table += [(circuit.diff_pair(), blocks.draw_diff_pair), (circuit.latch(), blocks.draw_latch),
              (circuit.trim_bank(), blocks.draw_trim_bank), (circuit.inverter(), pulse.draw)]
    return table


def check(out, names, jobs):
    """Refuse unknown cells, a job count under one and an output path that can't be a folder."""
    known = [circ.name for circ, _ in cells()]
    unknown = sorted(set(names or ()) - set(known))
    if unknown:
        raise BuildError(f"unknown cells: {', '.join(unknown)}")
    if jobs < 1:
        raise BuildError(f"--jobs {jobs} is under 1")
    out = Path(out)
    for path in [out / folder for folder in FOLDERS] + [out, *out.parents]:
        if path.exists() and not path.is_dir():
            raise BuildError(f"--out {out}: {path} is a file, not a folder")
    return [name for name in known if not names or name in names]


def build_cell(out, name):
    """Draw one cell and write its GDS, schematic, pre-layout netlist and report."""
    tech = techmod.load()
    circ, drawer = next((circ, drawer) for circ, drawer in cells() if circ.name == name)
    canvas, report = drawer(circ, tech)
    out = Path(out)

    # leave the time out of the GDS, so a rebuild gives the same bytes
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    canvas.layout.write(str(out / "gds" / f"{name}.gds"), options)
    (out / "netlists" / f"{name}.spice").write_text(netlist.schematic(circ))
    (out / "prelayout" / f"{name}.spice").write_text(netlist.prelayout(circ, report))
    (out / "reports" / f"{name}.json").write_text(json.dumps(asdict(report), indent=1))
    return name


def _build_cell(arguments):
    return build_cell(*arguments)


def _collect(results):
    """Print each built cell as it comes back, in order."""
    built = []
    for name in results:
        print(f"built {name}", flush=True)
        built.append(name)
    return built


def build(out, names=None, jobs=1):
    """Build the named cells, or every cell, in a number of processes; return their names in order."""
    selected = check(out, names, jobs)
    techmod.load()
    for folder in FOLDERS:
        (Path(out) / folder).mkdir(parents=True, exist_ok=True)

    # draw here, or in worker processes that hand back results in order
    work = [(str(out), name) for name in selected]
    processes = min(jobs, len(work))
    print(f"building {len(work)} cells in {max(processes, 1)} processes", flush=True)
    if processes < 2:
        return _collect(map(_build_cell, work))
    with multiprocessing.get_context("spawn").Pool(processes) as pool:
        return _collect(pool.imap(_build_cell, work))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build kurtile's cells.")
    parser.add_argument("--out", default="build")
    parser.add_argument("--jobs", type=int, default=1, help="processes that draw cells")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        built = build(args.out, args.cells, args.jobs)
    except (BuildError, techmod.KitError) as error:
        print(f"kurtile: {error}", file=sys.stderr)
        return 2
    print(f"built {len(built)} cells in {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
