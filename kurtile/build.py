"""Cell build."""

import argparse
import functools
import json
import math
import multiprocessing
import sys
from dataclasses import asdict, fields, replace
from pathlib import Path

import klayout.db as kdb

from kurtile import circuit, netlist, tech as techmod
from kurtile.cells import blocks, comparator, pulse
from kurtile.primitives import interp_pair, unit_mos

FOLDERS = ("gds", "netlists", "prelayout", "reports")


# devices that a trim scheme does not draw, so that setting their size would change nothing
UNDRAWN = {"reset_tap": ("hold", "foot"), "mirror_foot": ("tap", "gate")}


class BuildError(ValueError):
    """The build was asked for something it can't do, found before any cell is drawn."""


def sizes_of(settings=()):
    """The comparator sizes with some devices set otherwise, each setting a name and its width, length and fingers.

    A setting reads "inject=0.42,0.25,1". A name that is no device size of the
    comparator, or a size that is not two positive numbers and a whole count,
    is refused before anything is drawn.
    """
    known = {field.name for field in fields(circuit.ComparatorSizes) if field.type in (circuit.Size, "Size")}
    changes = {}
    for setting in settings:
        name, _, value = setting.partition("=")
        if name not in known:
            raise BuildError(f"--set {setting}: {name or 'nothing'} is not a device of the comparator's sizes")
        words = value.split(",")
        try:
            width, length, fingers = float(words[0]), float(words[1]), int(words[2])
        except (IndexError, ValueError):
            raise BuildError(f"--set {setting}: give width and length in um and a finger count, as w,l,fingers")
        if len(words) != 3 or not (0 < width < math.inf and 0 < length < math.inf and fingers >= 1):
            raise BuildError(f"--set {setting}: give width and length in um and a finger count, as w,l,fingers")
        if name in changes:
            raise BuildError(f"--set names {name} twice")
        changes[name] = circuit.Size(width, length, fingers)
    sizes = replace(circuit.ComparatorSizes(), **changes)
    undrawn = sorted(set(changes) & set(UNDRAWN.get(sizes.trim_scheme, ())))
    if undrawn:
        raise BuildError(f"--set {', '.join(undrawn)}: the {sizes.trim_scheme} trim draws no such device")
    return sizes


def cells(settings=()):
    """Every signed-off cell: circuit description and drawing function, with the comparator's sizes set as given."""
    sizes = sizes_of(settings)
    drawn = {"sizes": sizes} if settings else {}
    table = [(circuit.unit_mos("nfet"), unit_mos.draw), (circuit.unit_mos("pfet"), unit_mos.draw)]
    table += [(circuit.interp_pair(i), interp_pair.draw) for i in range(1, 8)]
    table += [(circuit.comparator(i, sizes=sizes), functools.partial(comparator.draw, **drawn)) for i in range(1, 8)]
    table.append((circuit.pulse(), pulse.draw))
    table += [(circuit.diff_pair(sizes), functools.partial(blocks.draw_diff_pair, **drawn)),
              (circuit.latch(sizes), functools.partial(blocks.draw_latch, **drawn)),
              (circuit.trim_bank(sizes), functools.partial(blocks.draw_trim_bank, **drawn)),
              (circuit.inverter(n=sizes.inverter_n, p=sizes.inverter_p), pulse.draw)]
    return table


def check(out, names, jobs, settings=()):
    """Refuse unknown cells and sizes, a job count under one and an output path that can't be a folder."""
    known = [circ.name for circ, _ in cells(settings)]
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


def build_cell(out, name, settings=()):
    """Draw one cell and write its GDS, schematic, pre-layout netlist and report."""
    tech = techmod.load()
    circ, drawer = next((circ, drawer) for circ, drawer in cells(settings) if circ.name == name)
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


def build(out, names=None, jobs=1, settings=()):
    """Build the named cells, or every cell, in a number of processes; return their names in order."""
    settings = tuple(settings)
    selected = check(out, names, jobs, settings)
    techmod.load()
    for folder in FOLDERS:
        (Path(out) / folder).mkdir(parents=True, exist_ok=True)

    # draw here, or in worker processes that hand back results in order
    work = [(str(out), name, settings) for name in selected]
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
    parser.add_argument("--set", action="append", default=[], metavar="DEVICE=W,L,FINGERS",
                        help="draw the comparators with one device size set otherwise, for a size probe")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        built = build(args.out, args.cells, args.jobs, args.set)
    except (BuildError, techmod.KitError) as error:
        print(f"kurtile: {error}", file=sys.stderr)
        return 2
    print(f"built {len(built)} cells in {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
