"""Reading extracted netlists."""

import math
import re
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ExtractedError(ValueError):
    """An extracted netlist that is missing or can't be read."""


def _value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match or match.group(2)[:1] not in SCALE:
        raise ExtractedError(f"unreadable value {text!r}")
    value = float(match.group(1)) * SCALE[match.group(2)[:1]]
    if not math.isfinite(value):
        raise ExtractedError(f"value {text!r} is not finite")
    return value


def read(path):
    """Read devices, capacitors and resistors of one flat extracted subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"no extracted netlist at {path}")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    name, ports, devices, caps, resistors, inside = None, None, [], [], [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise ExtractedError(f"unreadable subcircuit line: {line}")
            name, ports, inside = words[1], words[2:], True
        elif head == ".ends":
            inside = False
        elif not inside:
            continue
        elif head.startswith("x"):
            params = dict(w.split("=", 1) for w in words if "=" in w)
            nodes = [w for w in words[1:] if "=" not in w]
            if len(nodes) != 5:
                raise ExtractedError(f"unreadable device line: {line}")
            try:
                values = {k.lower(): _value(v) for k, v in params.items()}
            except ExtractedError as error:
                raise ExtractedError(f"{error} in: {line}") from None
            devices.append({"name": words[0], "d": nodes[0], "g": nodes[1], "s": nodes[2],
                            "b": nodes[3], "model": nodes[4], **values})
        elif head.startswith("c"):
            if len(words) < 4:
                raise ExtractedError(f"unreadable capacitor line: {line}")
            caps.append((words[1], words[2], _value(words[3])))
        elif head.startswith("r"):
            if len(words) < 4:
                raise ExtractedError(f"unreadable resistor line: {line}")
            resistors.append((words[1], words[2], _value(words[3])))
        else:
            raise ExtractedError(f"unexpected line in an extracted netlist: {line}")
    if ports is None:
        raise ExtractedError(f"{path} holds no subcircuit")
    return {"name": name, "ports": ports, "devices": devices, "caps": caps, "resistors": resistors}


def net_capacitance_ff(netlist):
    """Total capacitance on each net, every capacitor counted at both ends, in fF."""
    totals = {}
    for a, b, farads in netlist["caps"]:
        for net in {a, b}:
            totals[net] = totals.get(net, 0.0) + farads * 1e15
    return totals


def net_diffusion_um2(netlist):
    """Source and drain area on each net, summed over devices, in um2."""
    totals = {}
    for dev in netlist["devices"]:
        for terminal, key in (("d", "ad"), ("s", "as")):
            if key not in dev:
                raise ExtractedError(f"{dev['name']} has no {key}")
            totals[dev[terminal]] = totals.get(dev[terminal], 0.0) + dev[key]
    return totals
