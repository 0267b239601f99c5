"""ngspice batch runner."""

import math
import numbers
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "kurtile.limits.toml"

# borrow the signoff benches' measure reader
sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402

# start-up settings of every run, as signoff gives its own runs
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]
ONE_THREAD = re.compile(r"(?m)^\s*set\s+num_threads\s*=\s*1\s*$")

# log lines that make a run worthless; failed measures are sorted out first
FAILED_MEASURE = re.compile(r"^\s*(?:error:\s*measure\s+(\w+)|\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*failed!)", re.I)
TROUBLE = re.compile(r"\berror\b|\bfatal\b|simulation\(s\) aborted|interrupted|timestep too small|"
                     r"no such command|is not a valid .* line, ignored|undefined parameter|unable to open|"
                     r"too (?:few|many) parameters|no simulations run|can't find|cannot open", re.I)
ANALYSIS = re.compile(r"^Doing analysis at TEMP", re.M)

# passive corners spelt as the kit's file names
PARAMETER_FILE = {"typ": "nom", "low": "low", "high": "high"}
RESCAP_FILE = {"typ": "typical", "low": "low", "high": "high"}


class RunError(RuntimeError):
    """A run that could not give trustworthy measures."""


def run(deck_text, folder, name="run", may_fail=()):
    """Run a deck with ngspice in folder and return its measures as {name: value}.

    may_fail lists measures whose failure the caller reads as a result, such
    as an output edge that never came; any other failed measure, error line,
    non-zero exit or unreadable value raises RunError.
    """
    folder = Path(folder)
    allowed = {measure.lower() for measure in may_fail}

    # refuse a deck that may run on many threads
    if not ONE_THREAD.search(deck_text):
        raise RunError(f"deck {name} has no 'set num_threads=1' in its .control")
    program = shutil.which("ngspice")
    if program is None:
        raise RunError("ngspice is not on PATH")

    # write the deck and its start-up file
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")

    # run in the folder on one thread
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        done = subprocess.run([program, "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True,
                              errors="replace")
    except OSError as error:
        raise RunError(f"ngspice could not start: {error}") from None
    text = done.stdout + ("\n" + done.stderr if done.stderr else "")
    log.write_text(text)

    # judge the log
    trouble = troubles(text, allowed)
    if done.returncode != 0:
        first = trouble[0] if trouble else "no error line"
        raise RunError(f"ngspice exited with {done.returncode} on {deck}: {first}; see {log}")
    if trouble:
        raise RunError(f"ngspice reported on {deck}: {'; '.join(trouble[:3])}; see {log}")
    if not ANALYSIS.search(text):
        raise RunError(f"deck {deck} ran no analysis; see {log}")

    # read the measures
    try:
        found = post.measures(text)
    except post.PostError as error:
        raise RunError(f"{error}; see {log}") from None
    if not found:
        raise RunError(f"deck {deck} printed no measure; see {log}")
    return found


def troubles(text, allowed=()):
    """Lines of a log that make it worthless; a failed measure in allowed is not among them."""
    found = []
    for line in text.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed:
            measure = (failed.group(1) or failed.group(2)).lower()
            if measure not in allowed:
                found.append(line.strip())
        elif TROUBLE.search(line):
            found.append(line.strip())
    return found


def corner_passives(corner):
    """Resistor and capacitor corners of a process, from the project's limits file."""
    try:
        limits = tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"can't read the corners of {LIMITS}: {error}") from None

    # gather that process's corners
    passives = {(entry.get("res", "typ"), entry.get("cap", "typ"))
                for entry in limits.get("corner", []) if entry.get("process") == corner}
    if not passives:
        known = sorted({entry.get("process") for entry in limits.get("corner", [])})
        raise RunError(f"corner {corner!r} is not a process of {LIMITS.name}; known: {', '.join(known)}")
    if len(passives) > 1:
        raise RunError(f"the corners of process {corner} in {LIMITS.name} disagree on res and cap: {sorted(passives)}")
    res, cap = passives.pop()
    if res not in PARAMETER_FILE or cap not in PARAMETER_FILE:
        raise RunError(f"process {corner}: res {res!r} or cap {cap!r} is not one of {sorted(PARAMETER_FILE)}")
    return res, cap


def models_header(corner, temp):
    """Lines that load the kit's models at a process corner of the limits file, with seed and temperature."""
    if isinstance(temp, bool) or not isinstance(temp, numbers.Real) or not math.isfinite(temp):
        raise RunError(f"temperature must be a finite number, got {temp!r}")
    res, cap = corner_passives(corner)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    kit = Path(root) / "sky130A" / "libs.tech" / "combined"

    # list files in the kit's section order
    continuous = kit / "continuous"
    files = [continuous / f"parameters_fet_{corner}.spice",
             continuous / f"parameters_res_{PARAMETER_FILE[res]}.spice",
             continuous / f"parameters_cap_{PARAMETER_FILE[cap]}.spice"]
    files += [continuous / f"models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    rescap = f"res_{RESCAP_FILE[res]}__cap_{RESCAP_FILE[cap]}"
    files += [kit / "corners" / f"{corner}.spice", kit / "corners" / corner / "specialized_cells.spice",
              kit / "rescap" / f"{rescap}.spice", kit / "rescap" / f"{rescap}__lin.spice"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise RunError(f"kit files missing for corner {corner}: {', '.join(missing)}")

    # add the section's switches
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {path}" for path in files]
    lines += [".option seed=1", f".temp {temp:g}"]
    return lines
