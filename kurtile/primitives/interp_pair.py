"""Interpolating input pair."""

from dataclasses import dataclass

import klayout.db as kdb

from kurtile.primitives import guard_ring
from kurtile.primitives.shapes import Canvas, DrawError
from kurtile.primitives.rows import (Row, check_size, device_tallies, draw_row, via_stack,
                                         finish_report, head_y, row_rules, strip_x)

COLUMNS = 16
SWAP = {"DP": "DN", "DN": "DP", "VUP": "VUN", "VUN": "VUP", "VLP": "VLN", "VLN": "VLP",
        "M1": "M3", "M3": "M1", "M2": "M4", "M4": "M2"}
GATES = {"M1": "VUP", "M2": "VLP", "M3": "VUN", "M4": "VLN", "MD": "VSS"}
DRAINS = {"M1": "DP", "M2": "DP", "M3": "DN", "M4": "DN"}

# bus level of each gate above row 0; row 1 takes the swapped names
LEVELS = {"VUP": 0, "VUN": 1, "VLP": 2, "VLN": 3, "VSS": 4}
# tracks between the rows, from row 0 down: DP, DN, TAIL, DP, DN
TRACKS = ("DP", "DN", "TAIL", "DP", "DN")


def swap(name):
    return SWAP.get(name, name)


def units_of(circuit):
    """Read m and n from the description and refuse a pair that can't be drawn."""
    fingers = {d.name: d.fingers for d in circuit.devices}
    for name in ("M1", "M2", "M3", "M4"):
        if name not in fingers:
            raise DrawError(f"{circuit.name} has no device {name}")
        if fingers[name] % 2:
            raise DrawError(f"{name} has {fingers[name]} fingers; a unit is two fingers, "
                            "so every input device needs an even count")
    if fingers["M1"] != fingers["M3"] or fingers["M2"] != fingers["M4"]:
        raise DrawError("the positive and negative sides must hold equal devices")
    m, n = fingers["M1"] // 2, fingers["M2"] // 2
    if m + n != COLUMNS // 2:
        raise DrawError(f"m + n = {m + n}; each side holds exactly {COLUMNS // 2} units")
    if m < 1 or n < 1:
        raise DrawError(f"m = {m}, n = {n}; both pairs need at least one unit")
    sizes = {(d.w, d.l) for d in circuit.devices}
    if len(sizes) != 1:
        raise DrawError("every finger of the pair must have the same size")
    return m, n


def spread(m, slots):
    """Slots taken by M1 on the positive half of row 0, spread evenly."""
    return [s for s in range(slots) if (s + 1) * m // slots > s * m // slots]


def placement(m):
    """Device of each finger of both rows; a unit of M1 sits at (r, c) and (1 - r, 15 - c)."""
    half = COLUMNS // 2
    taken = set(spread(m, half))
    row0 = ["M1" if c in taken else "M2" for c in range(half)]
    row0 += [swap(row0[COLUMNS - 1 - c]) for c in range(half, COLUMNS)]
    row1 = [swap(d) for d in row0]
    return [row0, row1]


def centroid_faults(report, tolerance_um=0.005, devices=("M1", "M2", "M3", "M4")):
    """Name each pair of input devices whose centroids lie more than the tolerance apart."""
    missing = [d for d in devices if d not in report.devices]
    if missing:
        raise DrawError(f"the report has no centroid for {', '.join(missing)}")
    faults = []
    for k, first in enumerate(devices):
        for second in devices[k + 1:]:
            (x1, y1), (x2, y2) = report.devices[first].centroid, report.devices[second].centroid
            apart = ((x1 - x2) ** 2 + (y1 - y2) ** 2) ** 0.5
            if apart > tolerance_um + 1e-9:
                faults.append(f"{first} and {second} centroids lie {apart * 1000:.1f} nm apart")
    return faults


@dataclass
class Placed:
    """Where the pair put what the comparator joins, with the axis at y = 0."""

    ring: object
    tail_x: tuple
    verticals: dict
    ends: dict


def draw(circuit, tech=None, pattern=None):
    """Draw the pair of comparator Qi as a cell of its own."""
    cv = Canvas(circuit.name, tech)
    tallies = device_tallies(circuit)
    draw_into(cv, circuit, tallies, pattern)
    return cv, finish_report(cv, circuit.name, tallies)


def draw_into(cv, circuit, tallies, pattern=None, labels=("DP", "DN", "TAIL", "VUP", "VUN", "VLP", "VLN", "VSS")):
    """Draw the pair in two rows of 16 fingers with end dummies, its tail track on y = 0."""
    t = cv.tech
    m, _ = units_of(circuit)
    dev = circuit.device("M1")
    w, l = round(dev.w * 1000), round(dev.l * 1000)
    check_size(t, w, l, dev.fingers)
    rules = row_rules(t, w, l)
    pattern = pattern or placement(m)
    track_pitch = rules.track_pitch
    track_y = [-rules.endcap - 170 - k * track_pitch for k in range(len(TRACKS))]
    mark = cv.mark()
    with cv.placed(dy=-track_y[2]):
        placed = _draw_local(cv, rules, tallies, pattern, track_y, w, mark, labels)
    return placed


def _draw_local(cv, rules, tallies, pattern, track_y, w, mark, labels):
    """Draw the pair in row 0's frame, the tail track at track_y[2]."""
    t = cv.tech
    track_pitch = rules.track_pitch
    mirror = 2 * track_y[2]

    # row 0 as drawn, row 1 as its mirror with the sides swapped
    x_first = -(COLUMNS + 1) * rules.pitch // 2
    rows = []
    for r in range(2):
        names = pattern[r] if r == 0 else [swap(d) for d in pattern[r]]
        fingers = [("MD", "VSS")] + [(d, GATES[d]) for d in names] + [("MD", "VSS")]
        strips = ["VSS"]
        for s in range(1, len(fingers)):
            left, right = fingers[s - 1][0], fingers[s][0]
            if (s - 1) % 2 == 0:
                strips.append("TAIL")
            else:
                if DRAINS[left] != DRAINS[right]:
                    raise DrawError(f"fingers {s - 1} and {s} share a drain strip but not a drain")
                strips.append(DRAINS[left])
        strips.append("VSS")
        targets = {s: track_y[TRACKS.index(net)] for s, net in enumerate(strips) if net in TRACKS}
        row = Row(fingers=[(d if r == 0 else swap(d), g if r == 0 else swap(g)) for d, g in fingers],
                  strips=[n if r == 0 else swap(n) for n in strips],
                  levels={(g if r == 0 else swap(g)): v for g, v in LEVELS.items()},
                  targets=targets, x_first=x_first)
        with cv.placed(dy=0 if r == 0 else mirror, mirror_y=r == 1):
            draw_row(cv, rules, row, "nfet", tallies)
        rows.append(row)

    # strip and via positions
    xs = [strip_x(rules, rows[0], s) for s in range(len(rows[0].strips))]
    half_w = rules.strip_w // 2
    via = t.nm("via.1a_a")
    reach = via // 2 + t.nm("m2.5")
    inner = xs[0] - half_w - t.nm("m1.2") - half_w
    outer = inner - track_pitch

    # drain tracks of equal length and tail track; each side of the pair has one inner and one outer join
    def track(y, x1, x2, net):
        cv.box("met2", x1, y - half_w, x2, y + half_w, net)

    y3, y4 = mirror - track_y[1], mirror - track_y[0]
    joins = {"DP": (outer, -inner), "DN": (inner, -outer)}
    spans = {"DP": (track_y[0], y3), "DN": (track_y[1], y4)}
    for net, (left, right) in joins.items():
        for y in spans[net]:
            track(y, outer - reach, -outer + reach, net)
        for x in (left, right):
            ya, yb = spans[net]
            cv.box("met1", x - half_w, yb - reach, x + half_w, ya + reach, net)
            cv.centred("via", x, ya, via, via)
            cv.centred("via", x, yb, via, via)
    track(track_y[2], xs[1] - reach, xs[-2] + reach, "TAIL")

    # gate verticals outside the joins: VUP and VLP left, VUN and VLN right
    side = [outer - reach - 500 - k * 700 for k in range(2)]
    verticals = {"VUP": side[0], "VLP": side[1], "VUN": -side[0], "VLN": -side[1]}
    x_bus = max(abs(x) for x in verticals.values()) + reach
    # on met3, so lines along the axis can leave the pair on met2
    # each line spans every gate level on both sides, so its shape is symmetric about the axis
    reach_up = head_y(rules, max(v for n, v in LEVELS.items() if n != "VSS"))
    for net, x in verticals.items():
        ya = head_y(rules, LEVELS[net])
        yb = mirror - head_y(rules, LEVELS[swap(net)])
        cv.box("met3", x - 165, mirror - reach_up - 180, x + 165, reach_up + 180, net)
        for y in (ya, yb):
            via_stack(cv, x, y, "met1", "met3", net)
        if net in labels:
            cv.label("met3", x - 165, mirror - reach_up - 180, x + 165, reach_up + 180, net)

    # gate buses of both rows, full width
    for net, level in LEVELS.items():
        if net == "VSS":
            continue
        for y, name in ((head_y(rules, level), net), (mirror - head_y(rules, level), swap(net))):
            cv.box("met1", -x_bus, y - rules.bus_h // 2, x_bus, y + rules.bus_h // 2, name)

    # guard ring, with the dummy gate buses run out to it
    ring = guard_ring.draw(cv, cv.local_bbox_since(mark), "nfet", "VSS", label="VSS" in labels)
    rw = guard_ring.ring_width(t)
    for y in (head_y(rules, LEVELS["VSS"]), mirror - head_y(rules, LEVELS["VSS"])):
        cv.box("met1", ring.left + rw, y - rules.bus_h // 2, ring.right - rw, y + rules.bus_h // 2, "VSS")

    # outer strips of the dummies run out to the ring beside each row
    for y in (w // 2, mirror - w // 2):
        for x1, x2 in ((ring.left + rw, xs[0]), (xs[-1], ring.right - rw)):
            cv.box("met1", x1, y - rules.bus_h // 2, x2, y + rules.bus_h // 2, "VSS")

    # ports on the tracks
    for y, x1, net in ((track_y[0], outer - reach, "DP"), (track_y[1], -outer + reach - 2 * half_w, "DN"),
                       (track_y[2], xs[1] - reach, "TAIL")):
        if net in labels:
            cv.label("met2", x1, y - half_w, x1 + 2 * half_w, y + half_w, net)
    axis = track_y[2]
    ends = {"DP": -outer + reach, "DN": -outer + reach}
    return Placed(ring=kdb.Box(ring.left, ring.bottom - axis, ring.right, ring.top - axis),
                  tail_x=(xs[1] - reach, xs[-2] + reach), verticals=verticals, ends=ends)
