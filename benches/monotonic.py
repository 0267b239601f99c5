"""Trim sweep check at one corner."""

import argparse
import numbers
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import bench  # noqa: E402
from cycles import CycleError  # noqa: E402

from kurtile.sizing import runner  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "kurtile.toml"
LIMITS = ROOT / "signoff" / "kurtile.limits.toml"
CELLS = (bench.SWEPT_CELL, bench.PULSE)


class SweepError(RuntimeError):
    """A corner, netlist or run that the check can't use."""


def corner(name, limits_text):
    """Process, temperature and supply of a corner of the limits file."""
    corners = {c["name"]: c for c in tomllib.loads(limits_text).get("corner", [])}
    if name not in corners:
        raise SweepError(f"no corner {name!r} in the limits file; it has {', '.join(sorted(corners)) or 'none'}")
    found = corners[name]
    return found["process"], found["temp"], found["vdd"]


def verdict(figures):
    """The check's lines and whether it passes: no reversed or dead code in the sweep."""
    count = figures["reversals"]
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 0:
        raise SweepError(f"the sweep gave no count of reversals, but {count!r}")
    lines = [f"{name} = {figures[name]:.6g}" for name in ("range_positive_mv", "range_negative_mv", "step_max_mv",
                                                          "reversals", "mean_step_mv")]
    count = int(count)
    if count:
        lines.append(f"monotonic.py: FAIL, {count} dead or reversed trim codes (a step under a quarter of the mean)")
    else:
        lines.append("monotonic.py: PASS, no dead or reversed trim code")
    return lines, count == 0


def extract(out, signoff):
    """Extracted netlists of Q4 and the pulse generator, by signoff from the build."""
    target = out / "extracted"
    print(f"monotonic.py: extracting {', '.join(CELLS)} into {target}", flush=True)
    done = subprocess.run([signoff, "extract", str(CONFIG), *CELLS, "--to", str(target)], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SweepError(f"{signoff} extract exited with {done.returncode}: {done.stdout[-400:]}{done.stderr[-400:]}")
    paths = [target / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SweepError(f"signoff extract wrote no {', '.join(missing)}")
    return "".join(path.read_text() for path in paths)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep every trim code of the extracted Q4 at one corner and fail "
                                                 "on a dead or reversed code.")
    parser.add_argument("--corner", default="tt_cold", help="a corner of the limits file")
    parser.add_argument("--out", default="build/monotonic", help="folder for the netlists and runs")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    try:
        process, temp, vdd = corner(args.corner, LIMITS.read_text())
        text = extract(out, args.signoff)
        header = runner.models_header(process, temp) + [f".param vdd={vdd:g}"]

        # sweep every code as the trim bench does
        print(f"monotonic.py: sweeping {bench.SWEPT_CELL} at {args.corner}", flush=True)
        runs = bench.Bench(out / "runs", header, text, bench.SWEPT_CELL, vdd)
        lines, passed = verdict(bench.trim_q4(runs))
    except (SweepError, CycleError, runner.RunError, OSError, KeyError) as error:
        print(f"monotonic.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines), flush=True)
    print(f"simulated_ns = {runs.simulated_ns:.1f}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
