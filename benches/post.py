"""Bench post-processing."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks  # noqa: E402

MEASURE = re.compile(r"^(\w+)\s+=\s+(\S+)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class PostError(ValueError):
    """A simulator log that lacks a measure or can't be read."""


def measures(text):
    """Every 'name = value' line of an ngspice log, refusing a value that is not a number."""
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if not NUMBER.fullmatch(value):
            raise PostError(f"measure {name} has the unreadable value {value!r}")
        found[name] = float(value)
    return found


def need(found, name):
    """One measure of a run as a finite number, or PostError."""
    if name not in found:
        raise PostError(f"the log has no measure {name}")
    value = found[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PostError(f"measure {name} is not a finite number: {value!r}")
    return value


def interpolation(found, cells=len(decks.CELLS)):
    """Figures of the interpolation bench: each cell's coarse threshold and its error, in mV at VIP."""
    figures = []
    for index in range(1, cells + 1):
        threshold = decks.equations.coarse_threshold(index) * 1000
        above, below = need(found, f"d{index}_1"), need(found, f"d{index}_2")
        if above == below:
            raise PostError(f"cell {index}: equal samples on both sides of the threshold")
        # zero of the line through both samples, taken at threshold + step and threshold - step
        cross = threshold - decks.STEP_MV * (above + below) / (above - below)
        figures += [("threshold_mv", cross), ("threshold_error_mv", abs(cross - threshold))]
    return figures


BENCHES = {"interpolation": interpolation}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}} [LOG]", file=sys.stderr)
        return 2
    if len(argv) > 1:
        log = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("post.py: no log named and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    print(f"post.py: reading {log}", file=sys.stderr)
    try:
        if not log.is_file():
            raise PostError(f"no simulator log at {log}")
        figures = BENCHES[argv[0]](measures(log.read_text(errors="replace")))
    except PostError as error:
        print(f"post.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")

    # run time: from the deck's writing to the log's last line
    deck = log.with_name("run.sp")
    if deck.is_file():
        print(f"run_seconds = {log.stat().st_mtime - deck.stat().st_mtime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
