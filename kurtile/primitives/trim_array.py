"""Trim injection array."""

from dataclasses import dataclass

from kurtile.primitives.rows import Row, check_size, cut_pads, draw_row, head_y, row_rules, strip_x
from kurtile.primitives.shapes import DrawError

# bus levels above the row: the gated bias line, then odd and even enables
LEVEL_BIAS, LEVEL_ODD, LEVEL_EVEN = 0, 1, 2


@dataclass
class TrimRow:
    """Where one trim row put its parts, in the row's frame (diffusion from y = 0 up)."""

    x_lo: int
    x_hi: int
    track_y: dict
    bus_y: dict
    rise_x: dict
    top: int


def branches(side, count, node):
    """Fingers and strips of one side's branches, in pairs sharing VSS strips.

    A branch is the injection device (drain on the output node, gate on the
    gated bias line) over its enable switch, so the output node sees every
    branch's drain whatever the code. The strip between the two devices of a
    branch carries no contact.
    """
    fingers, strips, bare = [], ["VSS"], set()
    j = 1
    while j <= count:
        first = j
        fingers += [(f"ME{side}{first}", f"T{side}{first}"), (f"MI{side}{first}", "VBL")]
        strips += [f"X{side}{first}", node]
        bare.add(len(strips) - 2)
        if j + 1 <= count:
            second = j + 1
            fingers += [(f"MI{side}{second}", "VBL"), (f"ME{side}{second}", f"T{side}{second}")]
            strips += [f"X{side}{second}", "VSS"]
            bare.add(len(strips) - 2)
        j += 2
    return Row(fingers=fingers, strips=strips, levels={}, bare=bare)


def levels_of(row):
    """Bus level of every gate of a trim row."""
    levels = {"VBL": LEVEL_BIAS}
    for _, gate in row.fingers:
        if gate not in levels:
            index = int("".join(ch for ch in gate if ch.isdigit()))
            levels[gate] = LEVEL_ODD if index % 2 else LEVEL_EVEN
    return levels


def draw(cv, size, tallies, side, count, node, x_first, rise_to, reach_to=None):
    """Draw one side's trim row in the current frame, tracks below and enable lines rising above."""
    t = cv.tech
    w, l = round(size.w * 1000), round(size.l * 1000)
    check_size(t, w, l, 1)
    rules = row_rules(t, w, l)
    row = branches(side, count, node)
    row.levels = levels_of(row)
    row.x_first = x_first
    row.own_layers = True
    pitch = rules.track_pitch
    track_y = {node: -rules.endcap - 170, "VSS": -rules.endcap - 170 - pitch}
    row.targets = {k: track_y[net] for k, net in enumerate(row.strips) if k not in row.bare}
    draw_row(cv, rules, row, "nfet", tallies)

    # tracks and buses over the row's width
    half = rules.strip_w // 2
    via, (pad_w, _), _ = cut_pads(t, "via")
    reach = via // 2 + t.nm("m2.5")
    x_lo = strip_x(rules, row, 0) - reach
    x_hi = strip_x(rules, row, len(row.strips) - 1) + reach
    if reach_to is not None:
        x_hi = max(x_hi, reach_to)
    for net, y in track_y.items():
        cv.box("met2", x_lo, y - half, x_hi, y + half, net)
    bus_y = {"VBL": head_y(rules, LEVEL_BIAS)}
    cv.box("met1", x_lo, bus_y["VBL"] - rules.bus_h // 2, x_hi, bus_y["VBL"] + rules.bus_h // 2, "VBL")

    # enable lines up from their heads
    rise_x = {}
    for k, (_, gate) in enumerate(row.fingers):
        if gate.startswith(f"T{side}"):
            x = row.x_first + k * rules.pitch
            y = head_y(rules, row.levels[gate])
            cv.centred("met1", x, y, pad_w, rules.bus_h, gate)
            cv.centred("via", x, y, via, via)
            cv.box("met2", x - 130, y - reach, x + 130, rise_to, gate)
            rise_x[gate] = x
    if len(rise_x) != count:
        raise DrawError(f"trim row {side} has {len(rise_x)} enable lines, not {count}")
    top = head_y(rules, LEVEL_EVEN) + rules.head_h // 2
    return TrimRow(x_lo=x_lo, x_hi=x_hi, track_y=track_y, bus_y=bus_y, rise_x=rise_x, top=top)
