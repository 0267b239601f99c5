"""Energy by part of a comparator."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kurtile.extracted import ExtractedError, net_of  # noqa: E402

# parts fed from VDD, each by the devices between VDD and one of its nets
SUPPLY_PARTS = ("reset_outputs", "reset_drains", "latch", "buffers", "bias")
# the reset taps draw from OP and ON, so they are sensed at that end
TAP_PART = "taps"
PARTS = SUPPLY_PARTS + (TAP_PART,)
# a comparator without DP and DN precharge switches has no reset_drains part
OPTIONAL_PARTS = ("reset_drains",)
MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
SUFFIX = "_sensed"
# elements that the copy may hold besides devices of the two models
PASSIVE = ("c", "r")
# The parts are clipped one by one and the supply as a whole, so a part can read slightly negative; a part
# below this is refused as a split that went wrong.
LEAST_PART_PJ = -0.001


class EnergyError(ValueError):
    """A comparator netlist whose devices can't be given a part."""


def _words(line):
    return line.split()


def subckt_lines(text, cell):
    """Lines of cell's subcircuit from .subckt to .ends, continuation lines joined."""
    joined = text.replace("\n+", " ").splitlines()
    start = None
    for index, line in enumerate(joined):
        words = _words(line)
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            if start is not None:
                raise EnergyError(f"subcircuit {cell} is defined twice")
            start = index
    if start is None:
        raise EnergyError(f"no subcircuit {cell} in the netlist")
    for index in range(start + 1, len(joined)):
        words = _words(joined[index])
        if words and words[0].lower() == ".subckt":
            raise EnergyError(f"subcircuit {cell} holds another .subckt before its .ends")
        if words and words[0].lower() == ".ends":
            return joined[start:index + 1]
    raise EnergyError(f"subcircuit {cell} has no .ends")


def _terminals(words, line):
    """Drain, gate, source and body nodes and the model of one device line."""
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5:
        raise EnergyError(f"unreadable device line: {line}")
    return nodes


def part_of(drain, gate, source):
    """Part and sensed terminal ("d" or "s") of one device, or None for a device that draws from no part."""
    try:
        d, g, s = (net_of(node).upper() for node in (drain, gate, source))
    except ExtractedError as error:
        raise EnergyError(str(error)) from None
    if d == s:
        return None

    # reset taps between an output and its Y node
    for output, tap in (("OP", "YP"), ("ON", "YN")):
        if {d, s} == {output, tap}:
            if g != "CLK":
                raise EnergyError(f"a device between {output} and {tap} has its gate on {g}, not CLK")
            return TAP_PART, "d" if d == output else "s"
    if "VDD" not in (d, s):
        return None

    # devices fed from VDD, by the net they drive
    terminal = "d" if d == "VDD" else "s"
    other = s if terminal == "d" else d
    if other in ("OP", "ON") and g == "CLK":
        return "reset_outputs", terminal
    if other in ("DP", "DN") and g == "CLK":
        return "reset_drains", terminal
    if other in ("OP", "ON") and g == {"OP": "ON", "ON": "OP"}[other]:
        return "latch", terminal
    if other in ("OUTP", "OUTN") and g in ("OP", "ON"):
        return "buffers", terminal
    if other == "VB":
        return "bias", terminal
    raise EnergyError(f"no part for a device between VDD and {other} with its gate on {g}")


def sensed(text, cell):
    """A copy of cell's subcircuit with a zero-volt source in series with the sensed terminal of every part's device.

    Returns the copy's text, named cell + SUFFIX with the same ports, and the
    sources of each part, as their names inside the copy.
    """
    lines = subckt_lines(text, cell)
    header = _words(lines[0])
    copy = [" ".join([header[0], cell + SUFFIX] + header[2:])]
    sources = {part: [] for part in PARTS}
    count = 0
    for line in lines[1:-1]:
        words = _words(line)
        if not words or words[0].startswith("*"):
            copy.append(line)
            continue

        # refuse an element that no part can hold, since its charge would fall into the supply's rest unseen
        kind = words[0][0].lower()
        if kind in PASSIVE:
            copy.append(line)
            continue
        if kind != "x" or not any(model in words for model in MODELS):
            raise EnergyError(f"{cell}: {words[0]} is neither a device of {' or '.join(MODELS)} nor a capacitor"
                              f" or resistor: {line}")

        # sense the device's terminal of its part
        drain, gate, source, _, _ = _terminals(words, line)
        found = part_of(drain, gate, source)
        if found is None:
            copy.append(line)
            continue
        part, terminal = found
        count += 1
        name = f"vsense{count}"
        position = 1 if terminal == "d" else 3
        node = words[position]
        words[position] = f"sense{count}"
        copy.append(f"{name} {node} sense{count} 0")
        copy.append(" ".join(words))
        sources[part].append(name)

    copy.append(f".ends {cell}{SUFFIX}")

    # refuse a comparator that lacks a part
    missing = [part for part in PARTS if not sources[part] and part not in OPTIONAL_PARTS]
    if missing:
        raise EnergyError(f"{cell} has no device of {', '.join(missing)}")
    sources = {part: names for part, names in sources.items() if names}
    return "\n".join(copy) + "\n", sources


def control_lines(sources, instance="x1"):
    """ngspice lines that sum each part's sensed current into a vector part_NAME, and the vectors' names."""
    lines, vectors = [], []
    for part, names in sources.items():
        if not names:
            raise EnergyError(f"part {part} has no sensed source")
        vector = f"part_{part}"
        lines.append(f"let {vector} = " + " + ".join(f"i(v.{instance}.{name})" for name in names))
        vectors.append(vector)
    return lines, vectors


def split(charges, sources, vdd, decisions):
    """Energy of each part a decision in pJ.

    charges: charge of each sensed part, and sources: charge of the bench's
    supply ("supply"), clock ("clock"), share of the PHIC generator ("phic")
    and code lines ("code"), all in C over windows holding decisions
    decisions. The taps draw through the output precharge switches, so their
    share is taken out of the outputs', and the supply's charge that no sensed
    part drew is its rest.
    """
    if decisions <= 0:
        raise EnergyError("the windows hold no decision")
    missing = [part for part in PARTS if part not in charges and part not in OPTIONAL_PARTS]
    missing += [source for source in ("supply", "clock", "phic", "code") if source not in sources]
    if missing:
        raise EnergyError(f"no charge of {', '.join(missing)}")
    picojoules = vdd / decisions * 1e12
    energies = {"outputs": (charges["reset_outputs"] - charges[TAP_PART]) * picojoules,
                "taps": charges[TAP_PART] * picojoules}
    for part in ("reset_drains", "latch", "buffers", "bias"):
        if part in charges:
            energies["drains" if part == "reset_drains" else part] = charges[part] * picojoules
    drawn = sum(charges[part] for part in SUPPLY_PARTS if part in charges)
    energies["supply_rest"] = (sources["supply"] - drawn) * picojoules
    for source in ("clock", "phic", "code"):
        energies[source] = sources[source] * picojoules
    below = {part: value for part, value in energies.items() if value < LEAST_PART_PJ}
    if below:
        text = ", ".join(f"{part} {value * 1000:.2f} fJ" for part, value in below.items())
        raise EnergyError(f"the split gave negative parts: {text}")
    return energies
