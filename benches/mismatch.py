"""Trim range and offset under mismatch."""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import bench  # noqa: E402
import cycles  # noqa: E402
from cycles import CycleError, Target  # noqa: E402

from kurtile.sizing import runner  # noqa: E402

CELL = bench.SWEPT_CELL
FULL = bench.FULL
CODES = (0, FULL, -FULL)
# The wide pass starts from the nominal thresholds at tt_cold of the drawing (about -37, 0 and +38 mV on
# attempt 5). In the 30 samples of attempt 4 on 2026-12-20, which started from its -56, 0 and +57 mV, the pairs
# 20 mV either side held 64 of the 90 thresholds, and all but two of their crossings lay within 2.3 mV of the
# settled thresholds, so 16 samples settled in one narrow run and 13 in two. A pair that misses is moved along
# the line through its readings in a short run of its own.
START_MV = 38.0 / FULL
WIDE_MV = 20.0
# The narrow pairs and tolerance are the trim bench's. A crossing leans towards its pair's middle, and on sample 8
# the three thresholds lay within 0.28 mV of pairs of 1 mV settled within 0.1 mV. A threshold that the search
# bisects on decisions lies only within the tolerance, and none of the 30 samples' thresholds was bisected.
NARROW_MV = 3.0
TOLERANCE_MV = 1.0
SWEPT_SEEDS = (1, 2, 3)
SEED = re.compile(r"[1-9][0-9]*")
MISMATCH = re.compile(r"(?im)^\s*\.param\s+mc_mm_switch\s*=\s*1\s*$")
FIGURES = ("offset_mv", "range_positive_mv", "range_negative_mv", "offset_margin_mv")
SWEEP_FIGURES = ("step_max_mv", "reversals")


class Logged(bench.Bench):
    """The bench's runs, each logged with its cycles, simulated time and run time."""

    def __call__(self, program, windows=()):
        start, before = time.monotonic(), self.simulated_ns
        run = super().__call__(program, windows)
        print(f"mismatch.py: run {self.count}, {len(program)} cycles, {self.simulated_ns - before:.1f} ns in "
              f"{time.monotonic() - start:.1f} s", file=sys.stderr, flush=True)
        return run


def seed(text):
    """The sample's seed from SIGNOFF_SEED, a whole number from 1."""
    if text is None:
        raise CycleError("SIGNOFF_SEED is not set, so the run is no mismatch sample")
    if not SEED.fullmatch(text):
        raise CycleError(f"SIGNOFF_SEED is a whole number from 1, not {text!r}")
    return int(text)


def check_header(path):
    """Refuse a model header that draws no device mismatch."""
    if not MISMATCH.search(Path(path).read_text()):
        raise CycleError(f"{path} does not set MC_MM_SWITCH=1, so its models draw no mismatch")


def margin(thresholds):
    """How far 0 mV lies inside the span from code -31 to +31, on the nearer side; negative outside it."""
    return min(-thresholds[-FULL], thresholds[FULL])


def figures(simulate_cycles, sweep=False):
    """Offset, ranges and margin of one sample, and the sweep's largest step and reversals where asked."""
    values, _ = cycles.search(simulate_cycles, [Target(code) for code in CODES], step_guess_mv=START_MV,
                              wide_mv=WIDE_MV, narrow_mv=NARROW_MV, tolerance_mv=TOLERANCE_MV)
    thresholds = dict(zip(CODES, values))
    bench.report("thresholds at codes 0 and +-31", thresholds)
    positive, negative = cycles.ranges(thresholds)
    found = {"offset_mv": thresholds[0], "range_positive_mv": positive, "range_negative_mv": negative,
             "offset_margin_mv": margin(thresholds)}
    if not sweep:
        return found

    # sweep every code as the trim bench does, from a line through the three thresholds in place of its wide pass
    known = sorted(thresholds)
    every = list(range(-FULL, FULL + 1))
    guesses = [float(np.interp(code, known, [thresholds[k] for k in known])) for code in every]
    values, _ = cycles.search(simulate_cycles, [Target(code) for code in every], guesses=guesses)
    swept = dict(zip(every, values))
    bench.report("thresholds by code", swept)
    trim = cycles.trim_figures(swept)
    found.update(step_max_mv=trim["step_max_mv"], reversals=trim["reversals"])
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--sweep"]):
        print("usage: mismatch.py [--sweep] (signoff sets SIGNOFF_SEED and the rest)", file=sys.stderr)
        return 2
    start = time.monotonic()
    try:
        # sweep every code on the first seeds only where asked, because the sweeps would take CI over its hour
        number = seed(os.environ.get("SIGNOFF_SEED"))
        sweep = argv == ["--sweep"] and number in SWEPT_SEEDS
        print(f"mismatch.py: sample {number} of {CELL}{', with the sweep' if sweep else ''}", file=sys.stderr,
              flush=True)
        folder, header, text, include, vdd = bench.environment()
        check_header(os.environ["SIGNOFF_HEADER"])
        run = Logged(folder, header, text, CELL, vdd, include)
        found = figures(run, sweep)
        bench.emit(CELL, found, FIGURES + (SWEEP_FIGURES if sweep else ()))
    except (CycleError, runner.RunError, OSError, ValueError) as error:
        print(f"mismatch.py: {error}", file=sys.stderr)
        return 1
    print(f"simulated_ns = {run.simulated_ns:.1f}")
    print(f"run_seconds = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
