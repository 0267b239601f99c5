"""Input pair offset second reading.

Runs the kit's mismatch models on the schematic of interpolating pair Q4 at
the library's unit, one ngspice run a seed, and compares the sigma of the
input-referred offset with the Pelgrom screen of the sizing loop,
``equations.offset_sigma``. The drains are held at one voltage and the tail
carries a fixed current, so the offset is the differential input that the
current difference asks for: (I(DP) - I(DN)) over the pair's differential
transconductance, read from a second operating point 1 mV apart.
"""

import argparse
import math
import statistics
import sys
from pathlib import Path

from kurtile import circuit, equations, netlist
from kurtile.sizing import runner

CELL = 4
SEEDS = tuple(range(1, 31))
TAIL_UA = 200
DRAIN_V = 1.0
STEP_MV = 1.0


class OffsetError(runner.RunError):
    """A deck that can't be written, or runs that can't give a sigma."""


def deck(pair_text, seed, vcm, corner="tt", temp=27):
    """One seed of the pair with the kit's mismatch switched on, at two differential inputs."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise OffsetError(f"seed must be a whole number of at least 1, got {seed!r}")
    name = f"kt_interp_pair_{CELL}"
    if f".subckt {name} " not in pair_text:
        raise OffsetError(f"the pair netlist defines no .subckt {name}")

    # switch the kit's mismatch on and set this run's seed
    header = []
    for line in runner.models_header(corner, temp):
        if line == ".param MC_MM_SWITCH=0":
            line = ".param MC_MM_SWITCH=1"
        elif line.startswith(".option seed="):
            line = f".option seed={seed}"
        header.append(line)
    if ".param MC_MM_SWITCH=1" not in header or f".option seed={seed}" not in header:
        raise OffsetError("the models header has no mismatch switch or seed line to set")

    # hold the drains, feed the tail, split the input
    lines = [f"* kurtile pair offset: {name}, seed {seed}, {corner} {temp:g} C", *header, pair_text,
             f"Vdp dp 0 {DRAIN_V:g}", f"Vdn dn 0 {DRAIN_V:g}", f"Itail tail 0 {TAIL_UA:g}u",
             f"Vcm cm 0 {vcm:g}", "Evp vp cm vid 0 0.5", "Evn vn cm vid 0 -0.5", "Vid vid 0 0",
             f"X1 dp dn tail vp vn vp vn 0 {name}",
             ".control", "set num_threads=1", "op",
             "let idiff0 = -i(Vdp) + i(Vdn)", "print idiff0", f"alter Vid = {STEP_MV / 1000:g}", "op",
             "let idiff1 = -i(Vdp) + i(Vdn)", "print idiff1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_mv(measures):
    """Input-referred offset in mV from the two current differences of one seed."""
    for key in ("idiff0", "idiff1"):
        if key not in measures or not math.isfinite(measures[key]):
            raise OffsetError(f"the run printed no finite {key}")
    slope = (measures["idiff1"] - measures["idiff0"]) / STEP_MV
    if slope <= 0:
        raise OffsetError(f"the pair's current difference does not rise with its input ({slope:g} A/mV)")
    return -measures["idiff0"] / slope


def sigma_mv(offsets):
    """Sample standard deviation of the offsets of at least two seeds."""
    values = list(offsets)
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise OffsetError(f"a sigma needs at least two finite offsets, got {values!r}")
    return statistics.stdev(values)


def compare(folder, seeds=SEEDS):
    """Offsets of every seed, their sigma and the Pelgrom screen, in mV."""
    folder = Path(folder)
    pair = circuit.interp_pair(CELL)
    text = netlist.schematic(pair)
    vcm = equations.common_mode(equations.K)
    offsets = []
    for seed in seeds:
        found = runner.run(deck(text, seed, vcm), folder / f"seed_{seed:02d}", "offset")
        offsets.append(offset_mv(found))
        print(f"seed {seed}: offset {offsets[-1]:+.3f} mV", flush=True)
    hand = equations.offset_sigma(circuit.UNIT_W, circuit.UNIT_L) * 1000
    return offsets, sigma_mv(offsets), hand


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the pair's mismatch offset with the Pelgrom screen.")
    parser.add_argument("--out", default="build/offsetcheck")
    args = parser.parse_args(argv)
    try:
        offsets, sigma, hand = compare(args.out)
    except runner.RunError as error:
        print(f"offsetcheck: {error}", file=sys.stderr)
        return 1
    print(f"pair Q4 offset at tt 27 C over {len(offsets)} seeds: sigma {sigma:.2f} mV, mean "
          f"{statistics.mean(offsets):+.2f} mV; Pelgrom screen {hand:.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
