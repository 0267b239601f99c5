"""Guard-ring rule."""

import sys
from pathlib import Path

import klayout.db as kdb

# load the repository's own kurtile, not a copy installed elsewhere
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kurtile import tech as techmod  # noqa: E402

PREFIX = "guard-ring rule"


class RuleError(RuntimeError):
    """A layout that the rule cannot check."""


def layers():
    """Read the rule's layers from the kit through kurtile.tech."""
    try:
        kit = techmod.load()
    except techmod.KitError as error:
        raise RuleError(f"cannot read the kit's layers: {error}") from error
    return {name: kit.layers[name] for name in ("nwell", "diff", "tap", "nsdm", "psdm")}


def read_top(path):
    """Read a layout and return it with its single top cell."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable layout: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path}: needs exactly one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def merge(region):
    """Merge a region, keeping corner-touching pieces apart.

    A ring closed only where two corners touch gets no hole this way.
    """
    return region.merged(True, 0)


def flat(layout, top, layer):
    """Flatten one layer of the top cell into a merged region."""
    index = layout.find_layer(*layer)
    return merge(kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)))


def box_um(polygon, dbu):
    """Bounding box of a polygon in um, as text."""
    box = polygon.bbox()
    return (f"({box.left * dbu:.3f},{box.bottom * dbu:.3f};"
            f"{box.right * dbu:.3f},{box.top * dbu:.3f}) um")


def inspect(path):
    """Count the NMOS and PMOS diffusions of a layout and list those outside their ring.

    A diffusion outside nwell is NMOS and needs a hole of a p-tap (tap under
    psdm) polygon lying wholly outside nwell; a diffusion inside nwell is PMOS
    and needs a hole of an n-tap (tap under nsdm) polygon lying wholly inside
    the same nwell piece. Deep nwell is not read.
    """
    # read the layout and flatten its layers
    names = layers()
    layout, top = read_top(path)
    dbu = layout.dbu
    nwell, diff, tap, nsdm, psdm = (flat(layout, top, names[name])
                                    for name in ("nwell", "diff", "tap", "nsdm", "psdm"))
    if diff.is_empty():
        layer = "/".join(str(number) for number in names["diff"])
        raise RuleError(f"{path}: no diffusion on diff {layer} to check")
    faults = []

    # check NMOS against p-tap rings wholly outside nwell
    nmos = diff.outside(nwell)
    ptap = merge(tap & psdm).outside(nwell)
    for polygon in nmos.not_inside(ptap.holes()).each():
        faults.append(f"NMOS diffusion {box_um(polygon, dbu)} not inside a closed p-tap ring")

    # check PMOS against n-tap rings wholly inside its own well piece
    pmos = kdb.Region()
    ntap = merge(tap & nsdm)
    for well in nwell.each():
        piece = kdb.Region(well)
        inside = diff.inside(piece)
        pmos += inside
        for polygon in inside.not_inside(ntap.inside(piece).holes()).each():
            faults.append(f"PMOS diffusion {box_um(polygon, dbu)} not inside a closed n-well ring")

    # report diffusions crossing the well
    for polygon in merge(diff - nmos - pmos).each():
        faults.append(f"diffusion {box_um(polygon, dbu)} crosses the nwell edge, "
                      f"so no ring can enclose it")
    return nmos.count(), pmos.count(), faults


def check(path):
    """Return the guard-ring faults of one layout, empty when clean.

    Raises RuleError when the layout cannot be checked.
    """
    return inspect(path)[2]


def count(number, noun):
    """A number with its noun, plural when not one."""
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def main(paths):
    """Check each layout, print the verdict last and return the exit status."""
    if not paths:
        print(f"{PREFIX}: FAIL, no layout given, so a guard ring missing is not ruled out")
        return 2
    faults, unchecked = 0, 0
    for path in paths:
        print(f"{PREFIX}: checking {path}", flush=True)
        try:
            nmos, pmos, found = inspect(path)
        except RuleError as error:
            print(f"{PREFIX}: {error}", flush=True)
            unchecked += 1
            continue
        for fault in found:
            print(f"{PREFIX}: {path}: {fault}", flush=True)
        if not found:
            print(f"{PREFIX}: {path}: {nmos} NMOS and {pmos} PMOS diffusions, all enclosed", flush=True)
        faults += len(found)

    # state the verdict, naming the missing ring on any failure
    if unchecked and faults:
        print(f"{PREFIX}: FAIL, guard ring missing around {count(faults, 'diffusion')}; "
              f"{count(unchecked, 'file')} not checked")
    elif faults:
        print(f"{PREFIX}: FAIL, guard ring missing around {count(faults, 'diffusion')}")
    elif unchecked:
        print(f"{PREFIX}: FAIL, {count(unchecked, 'file')} not checked, so a guard ring missing there "
              f"is not ruled out")
    else:
        print(f"{PREFIX}: PASS, {count(len(paths), 'file')}")
    return 1 if faults or unchecked else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
