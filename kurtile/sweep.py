"""Random unit MOS sweep."""

import argparse
import random
import subprocess
import sys
from pathlib import Path

from kurtile import circuit, netlist, tech as techmod
from kurtile.primitives import unit_mos


def draws(count, seed):
    """Random legal unit MOS sizes: width, length, fingers and model."""
    rng = random.Random(seed)
    table = []
    for k in range(count):
        model = rng.choice(("nfet", "pfet"))
        w = rng.randrange(420, 5001, 5) / 1000
        l = rng.randrange(150, 1001, 5) / 1000
        fingers = rng.randint(1, 8)
        table.append(circuit.unit_mos(model, w=w, l=l, fingers=fingers, name=f"kt_sweep_{k:02d}"))
    return table


def config(cells, out):
    """A sign-off configuration for the drawn cells alone."""
    names = ", ".join(f'"{c}"' for c in cells)
    return (f'# written by kurtile.sweep\nkind = "analog"\nkit = "sky130"\nname = "kurtile-sweep"\n\n'
            f'[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n\n'
            f'[library]\ncells = [{names}]\nlayout = "{out}/gds/{{cell}}.gds"\n'
            f'schematic = "{out}/netlists/{{cell}}.spice"\n')


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw random unit MOS cells and sign off their DRC and LVS.")
    parser.add_argument("--count", type=int, default=24)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command")
    args = parser.parse_args(argv)
    tech = techmod.load()
    out = Path(args.out)
    for folder in ("gds", "netlists"):
        (out / folder).mkdir(parents=True, exist_ok=True)

    # draw every cell
    names = []
    for circ in draws(args.count, args.seed):
        dev = circ.devices[0]
        print(f"drawing {circ.name}: {dev.model} w={dev.w} l={dev.l} nf={dev.fingers}", flush=True)
        canvas, _ = unit_mos.draw(circ, tech)
        canvas.layout.write(str(out / "gds" / f"{circ.name}.gds"))
        (out / "netlists" / f"{circ.name}.spice").write_text(netlist.schematic(circ))
        names.append(circ.name)

    # sign off DRC and LVS of the drawn cells
    path = out / "kurtile-sweep.toml"
    path.write_text(config(names, args.out))
    print(f"signing off {len(names)} cells with {path}", flush=True)
    result = subprocess.run([args.signoff, "run", str(path), "--only", "drc,lvs"])
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
