"""Write the wiring estimate of reference cells as test cases."""

import json
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

HERE = Path(__file__).resolve().parent

# Put the repository first on the path, so that a kurtile installed elsewhere is not the one estimated.
sys.path.insert(0, str(HERE.parents[2]))

from kurtile import circuit, tech as techmod  # noqa: E402
from kurtile.cells import comparator  # noqa: E402
from kurtile.primitives import interp_pair  # noqa: E402

DRAWING = ("kurtile/circuit.py", "kurtile/tech.py", "kurtile/primitives", "kurtile/cells")
COMMAND = "python3 tests/cases/wiring/write_case.py"

# the latch rows of 0.5 um fingers that the comparator cases hold, the library's default before attempt 5
LATCH_OF_CASES = {"latch_n": circuit.Size(0.5, 0.15, 16), "latch_p": circuit.Size(0.5, 0.15, 4),
                  "reset_out": circuit.Size(0.5, 0.15, 10), "reset_drain": circuit.Size(0.5, 0.15, 2),
                  "inverter_n": circuit.Size(0.5, 0.15, 4), "inverter_p": circuit.Size(0.5, 0.15, 4)}

# the trim devices and bias of the cases, the library's default before attempt 5 of the trim rows
TRIM_OF_CASES = {"inject": circuit.Size(0.42, 0.15, 1), "enable": circuit.Size(0.42, 0.15, 1),
                 "bias_diode": circuit.Size(0.42, 0.15, 2), "bias_source": circuit.Size(0.42, 4.0, 2)}

# the comparator cases keep their trim scheme, latch rows and trim devices, whatever the library's default sizes name
SCHEMES = {scheme: replace(circuit.ComparatorSizes(), trim_scheme=scheme, **LATCH_OF_CASES, **TRIM_OF_CASES)
           for scheme in ("mirror_foot", "reset_tap")}


def drawn_comparator(scheme):
    """Draw comparator Q4 with the sizes of its case and one trim scheme."""
    sizes = SCHEMES[scheme]
    return lambda kit: comparator.draw(circuit.comparator(4, sizes=sizes), kit, sizes=sizes)


# each case's file name, its drawing and what it holds
CELLS = {"kt_comparator_q4": (drawn_comparator("mirror_foot"),
                              "comparator Q4 with the latch rows of attempt 4 and the mirror_foot trim (hold rows, feet, "
                              "static bias and reservoir)"),
         "kt_comparator_q4_reset_tap": (drawn_comparator("reset_tap"),
                                        "comparator Q4 with the latch rows of attempt 4 and the reset_tap trim (taps in the "
                                        "PMOS latch block, PHIC switches, branch rows without hold rows, static "
                                        "bias and reservoir)"),
         "kt_interp_pair_4": (lambda kit: interp_pair.draw(circuit.interp_pair(4), kit), "interpolating pair 4")}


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
    for name in names or CELLS:
        draw, holds = CELLS[name]
        print(f"estimating {name}", flush=True)
        _, report = draw(tech)
        case = {"written_by": f"Canvas.wiring of {holds}, drawn by commit {source()}, by {COMMAND} {name}",
                "cell": report.cell, "ground_ff": report.ground_ff, "coupling_ff": report.coupling_ff}
        (HERE / f"{name}.json").write_text(json.dumps(case, indent=1) + "\n")
        print(f"wrote {name}.json: {len(report.ground_ff)} nets, {len(report.coupling_ff)} pairs", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
