"""Extracted netlist reader."""

import math
import re
from pathlib import Path

# scale suffixes as ngspice reads them, any letters after one being units
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)")


class ExtractedError(ValueError):
    """An extracted netlist that is missing or can't be read."""


def number(text):
    """Value of a SPICE number with its scale suffix, in base units."""
    match = NUMBER.fullmatch(text.lower())
    if not match or (match.group(3) and not match.group(2)):
        raise ExtractedError(f"unreadable value {text!r}")
    value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise ExtractedError(f"value {text!r} is not finite")
    return value


def _statements(path):
    """Line number and text of each statement, continuation lines joined and comments dropped."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractedError(f"can't read {path}: {error}") from None
    statements, open_statement = [], False
    for index, raw in enumerate(text.splitlines(), start=1):
        if raw.startswith("+"):
            # refuse a continuation of a comment or blank line, whose statement would be ambiguous
            if not open_statement:
                raise ExtractedError(f"{path.name} line {index}: continuation of no statement: {raw}")
            statements[-1][1] += " " + raw[1:]
        elif not raw.strip() or raw.lstrip().startswith("*"):
            open_statement = False
        else:
            statements.append([index, raw])
            open_statement = True
    return statements


def _device(words, line):
    """Nodes, model and parameters of one device line."""
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5:
        raise ExtractedError(f"unreadable device line: {line}")
    device = {"name": words[0], "d": nodes[0], "g": nodes[1], "s": nodes[2], "b": nodes[3], "model": nodes[4]}
    for word in words[1:]:
        if "=" not in word:
            continue
        key, text = word.split("=", 1)
        key = key.lower()
        if not key or key in device:
            raise ExtractedError(f"unreadable or repeated parameter {word!r} in: {line}")
        try:
            device[key] = number(text)
        except ExtractedError as error:
            raise ExtractedError(f"{error} in: {line}") from None
    return device


def _element(words, line, kind):
    """Both nodes and the value of one capacitor or resistor line."""
    if len(words) != 4:
        raise ExtractedError(f"unreadable {kind} line: {line}")
    try:
        return words[1], words[2], number(words[3])
    except ExtractedError as error:
        raise ExtractedError(f"{error} in: {line}") from None


def read(path, cell=None):
    """Devices, capacitors and resistors of the one flat subcircuit cell of an extracted netlist.

    cell defaults to the file's stem, the name that signoff gives each file.
    """
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"no extracted netlist at {path}")
    cell = path.stem if cell is None else cell
    name, ports, ended = None, None, False
    devices, caps, resistors, names = [], [], [], set()
    for index, line in _statements(path):
        words = line.split()
        head = words[0].lower()
        where = f"{path.name} line {index}"

        # open the one subcircuit
        if head == ".subckt":
            if ports is not None:
                place = "a second" if ended else "a nested"
                raise ExtractedError(f"{where}: {place} subcircuit: {line}")
            if len(words) < 2 or any("=" in word for word in words):
                raise ExtractedError(f"{where}: unreadable subcircuit line: {line}")
            if words[1] != cell:
                raise ExtractedError(f"{where}: subcircuit {words[1]} where {cell} was expected")
            name, ports = words[1], words[2:]
            continue

        # close it
        if head == ".ends":
            if ports is None or ended:
                raise ExtractedError(f"{where}: .ends outside a subcircuit")
            if words[1:] not in ([], [name]):
                raise ExtractedError(f"{where}: {line} does not close subcircuit {name}")
            ended = True
            continue
        if ports is None or ended:
            raise ExtractedError(f"{where}: line outside the subcircuit: {line}")

        # read one element
        if head in names:
            raise ExtractedError(f"{where}: element {words[0]} appears twice")
        names.add(head)
        if head.startswith("x"):
            devices.append(_device(words, line))
        elif head.startswith("c"):
            caps.append(_element(words, line, "capacitor"))
        elif head.startswith("r"):
            resistors.append(_element(words, line, "resistor"))
        else:
            raise ExtractedError(f"{where}: unexpected line in an extracted netlist: {line}")

    if ports is None:
        raise ExtractedError(f"{path} holds no subcircuit")
    if not ended:
        raise ExtractedError(f"{path}: subcircuit {name} has no .ends, so the file may be cut short")
    return {"name": name, "ports": ports, "devices": devices, "caps": caps, "resistors": resistors}


def net_of(node):
    """The net of a node: R and C extraction names the pieces of net OP op__a_7471_824t24 and the like."""
    net = node.split("__", 1)[0]
    if not net:
        raise ExtractedError(f"node {node!r} names no net")
    return net


def net_capacitance_ff(netlist):
    """Total capacitance on each net, every capacitor counted at both ends, in fF.

    The pieces of a net count as the net, and a capacitor between two pieces
    of one net loads no net.
    """
    totals = {}
    for first, second, farads in netlist["caps"]:
        nets = {net_of(first), net_of(second)}
        if len(nets) == 1 and first != second:
            continue
        for net in nets:
            totals[net] = totals.get(net, 0.0) + farads * 1e15
    return totals


def net_diffusion_um2(netlist):
    """Source and drain area on each net, summed over devices and over the pieces of a net, in um2."""
    totals = {}
    for device in netlist["devices"]:
        for terminal, key in (("d", "ad"), ("s", "as")):
            if key not in device:
                raise ExtractedError(f"{device['name']} has no {key}")
            net = net_of(device[terminal])
            totals[net] = totals.get(net, 0.0) + device[key]
    return totals
