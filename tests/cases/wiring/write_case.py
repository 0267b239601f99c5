"""Write the wiring estimate of reference cells as test cases."""

import json
import subprocess
import sys
from pathlib import Path

from kurtile import circuit, tech as techmod
from kurtile.cells import comparator
from kurtile.primitives import interp_pair

HERE = Path(__file__).resolve().parent
DRAWING = ("kurtile/circuit.py", "kurtile/tech.py", "kurtile/primitives", "kurtile/cells")
COMMAND = "python3 tests/cases/wiring/write_case.py"
CELLS = {"kt_comparator_q4": (comparator.draw, circuit.comparator, 4),
         "kt_interp_pair_4": (interp_pair.draw, circuit.interp_pair, 4)}


def source():
    """Name the commit whose estimate is written, and say if the drawing code differs from it."""
    root = HERE.parents[2]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                            capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", *DRAWING], cwd=root, check=True,
                             capture_output=True, text=True).stdout.strip()
    return commit + (" with local changes to the drawing code" if changed else "")


def main(names):
    tech = techmod.load()
    written_by = f"Canvas.wiring of commit {source()}, by {COMMAND}"
    for name in names or CELLS:
        draw, describe, index = CELLS[name]
        print(f"estimating {name}", flush=True)
        _, report = draw(describe(index), tech)
        case = {"written_by": written_by, "cell": name,
                "ground_ff": report.ground_ff, "coupling_ff": report.coupling_ff}
        (HERE / f"{name}.json").write_text(json.dumps(case, indent=1) + "\n")
        print(f"wrote {name}.json: {len(report.ground_ff)} nets, {len(report.coupling_ff)} pairs", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
