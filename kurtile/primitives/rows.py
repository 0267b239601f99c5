"""Shared-diffusion rows and blocks."""

import math
from dataclasses import dataclass, field, replace

from kurtile.primitives.shapes import DeviceReport, DrawError, Report, snap
from kurtile.tech import GRID

# Space met2 tracks 420 nm apart, which leaves more than m2.2 between a via2 landing pad and the next track.
TRACK_PITCH = 420

# List each cut's width, then the lower and upper metal's enclosure all round and on one pair of sides.
# Give both pads of via2 the via2.5 enclosure, because the deck checks it on met2 although its message names met3.
CUT_RULES = {"via": ("via.1a_a", "via.4a", "via.5a", "m2.4", "m2.5"),
             "via2": ("via2.1a_a", "via2.4", "via2.5", "m3.4", "via2.5"),
             "via3": ("via3.1_a", "via3.4", "via3.5", "m4.3", "m4.3")}

# Pad metals to these minimum areas: met2 and met3 where a via stack only passes through, met4 under a lone port.
MIN_AREA = {"met2": "m2.6", "met3": "m3.6", "met4": "m4.4a"}


@dataclass
class RowRules:
    """Pitches of one row in nm, worked out from the kit's rules."""

    w: int
    l: int
    pitch: int
    end: int
    gap: int
    head_w: int
    head_h: int
    bus_pitch: int
    bus_h: int
    first_head: int
    strip_w: int
    endcap: int
    track_pitch: int


def row_rules(tech, w, l, pitch=None):
    """Derive row pitches from the finger size and the kit's rules.

    A pitch wider than the least one widens the strips, so that the fingers
    of this row can stand over those of another row.
    """
    licon = tech.nm("licon.3")
    gap = 2 * tech.nm("licon.11") + licon
    # keep half pitches on grid
    if (l + gap) % (2 * GRID):
        gap += GRID
    if pitch is not None:
        if pitch < l + gap or pitch % (2 * GRID):
            raise DrawError(f"a pitch of {pitch} nm is under {l + gap} nm or off the grid for a {l} nm gate")
        gap = pitch - l
    # Keep the end strips' contacts half a pitch from the gate, so that a widened pitch moves them out too.
    end = max(tech.nm("poly.7"), tech.nm("licon.11") + licon + tech.nm("licon.5c"),
              (l + gap) // 2 + licon // 2 + tech.nm("licon.5c") - (l - snap(l // 2)))
    head_w = licon + 2 * tech.nm("licon.8")
    head_h = licon + 2 * tech.nm("licon.8a")
    bus_h = licon + 2 * tech.nm("m1.5")
    # Space the bus levels so that diagonal poly heads of neighbouring fingers stay poly.2 apart.
    pitch = l + gap
    dx = pitch - head_w
    dy = tech.nm("poly.2") ** 2 - dx ** 2
    head_gap = 0 if dy <= 0 else int(dy ** 0.5) + GRID
    bus_pitch = snap(max(bus_h + tech.nm("m1.2"), head_h + head_gap), up=True, step=2 * GRID)
    strip_w = tech.nm("via.1a_a") + 2 * tech.nm("m2.4")
    # Put the first head clear of the diffusion, of the implant over it and of the strips' li1, as licon.14,
    # licon.9 and li.3 ask.
    li_over = tech.nm("li.5") - tech.nm("licon.5c")
    first_head = max(tech.nm("licon.14") + 20, tech.nm("psd.5a") + tech.nm("licon.9") + 20,
                     li_over + tech.nm("li.3") + tech.nm("li.5")) + licon // 2
    return RowRules(w=w, l=l, pitch=pitch, end=end, gap=gap, head_w=head_w, head_h=head_h,
                    bus_pitch=bus_pitch, bus_h=bus_h, first_head=first_head,
                    strip_w=strip_w, endcap=tech.nm("poly.8"), track_pitch=TRACK_PITCH)


def aligned_rules(tech, rules, w, l):
    """Rules of an island narrower than its row, with its gate heads on the row's bus levels.

    The island's diffusion starts where the row's does, and its first head
    moves out by the difference in width.
    """
    own = row_rules(tech, w, l)
    if w > rules.w:
        raise DrawError(f"an island {w} nm wide can't stand in a row {rules.w} nm wide")
    if own.bus_pitch > rules.bus_pitch:
        raise DrawError(f"an island with {l} nm gates needs bus levels {own.bus_pitch} nm apart, "
                        f"more than its row's {rules.bus_pitch} nm")
    return replace(own, first_head=rules.first_head + rules.w - w, bus_pitch=rules.bus_pitch)


def check_size(tech, w, l, fingers):
    """Refuse a finger size or count the kit can't build."""
    if w < round(tech.wmin * 1000):
        raise DrawError(f"finger width {w / 1000:.3f} um is under the kit's {tech.wmin} um")
    if l < round(tech.lmin * 1000):
        raise DrawError(f"gate length {l / 1000:.3f} um is under the kit's {tech.lmin} um")
    if w % GRID or l % GRID:
        raise DrawError(f"finger width and length must lie on the {GRID} nm grid")
    if fingers < 1:
        raise DrawError("a device needs at least one finger")


@dataclass
class Row:
    """One diffusion row: fingers, the nets of the strips between them and where each strip goes."""

    fingers: list                       # (device, gate net) for each finger, left to right
    strips: list                        # net of each strip, one more than fingers
    levels: dict                        # gate net to bus level above the row
    targets: dict = field(default_factory=dict)   # strip index to local y of its via
    x_first: int = 0
    bare: set = field(default_factory=set)        # strip indices drawn without contacts
    own_layers: bool = True             # implant and npc drawn for this row alone
    rules: object = None                # an island's own rules where its gate length differs
    lower: int = None                   # fingers kept in the lower row of a block with shared gates, all if None


def head_y(rules, level):
    """Local y of the head of a gate at one bus level."""
    return rules.w + rules.first_head + level * rules.bus_pitch


def strip_x(rules, row, s):
    """Centre of the contacts in strip s."""
    return row.x_first + s * rules.pitch - rules.pitch // 2


def _contacts_along(length, size, space, margin):
    """Centres of as many contacts as fit in a span, the group centred."""
    count = max(1, (length - 2 * margin + space) // (size + space))
    if size + 2 * margin > length:
        return []
    used = count * size + (count - 1) * space
    start = snap((length - used) // 2) + size // 2
    return [start + k * (size + space) for k in range(count)]


def strip_contacts(tech, w):
    """Heights of a strip's contacts and the bottom and top of its li1, in a row's frame."""
    licon = tech.nm("licon.3")
    ys = _contacts_along(w, licon, tech.nm("licon.2"), tech.nm("licon.5c"))
    if not ys:
        raise DrawError(f"finger width {w} nm holds no contact")
    return ys, ys[0] - licon // 2 - tech.nm("li.5"), ys[-1] + licon // 2 + tech.nm("li.5")


def draw_head(cv, rules, x, y, left, right, net):
    """Draw one gate head at (x, y): poly pad, contact, li1 and mcon."""
    t = cv.tech
    licon = t.nm("licon.3")
    if rules.l > rules.head_w:
        cv.box("poly", x - left, y - rules.head_h // 2, x + right, y + rules.head_h // 2, net)
    else:
        cv.centred("poly", x, y, rules.head_w, rules.head_h, net)
    cv.centred("licon1", x, y, licon, licon)
    cv.centred("li1", x, y, licon, licon + 2 * t.nm("li.5"), net)
    cv.centred("mcon", x, y, licon, licon)


def draw_row(cv, rules, row, model, devices):
    """Draw one row in the canvas frame and add its diffusion to the device reports."""
    t = cv.tech
    w, l, pitch = rules.w, rules.l, rules.pitch
    n = len(row.fingers)
    licon = t.nm("licon.3")
    # Put the gate edges on the grid with the odd half to the right, because a length may be an odd number of grids.
    left = snap(l // 2)
    right = l - left
    x_left = row.x_first - left - rules.end
    x_right = row.x_first + (n - 1) * pitch + right + rules.end

    # draw diffusion and implant
    cv.box("diff", x_left, 0, x_right, w)
    implant = "nsdm" if model == "nfet" else "psdm"
    enc = t.nm("nsd.5a")
    if row.own_layers:
        cv.box(implant, x_left - enc, -enc, x_right + enc, w + enc)

    # draw gates and heads
    for k, (device, net) in enumerate(row.fingers):
        x = row.x_first + k * pitch
        level = row.levels[net]
        yh = head_y(rules, level)
        cv.box("poly", x - left, -rules.endcap, x + right, yh + rules.head_h // 2, net)
        cv.gate(device, x - left, 0, x + right, w)
        draw_head(cv, rules, x, yh, left, right, net)
        if k + 1 < n and row.fingers[k + 1][1] == net:
            cv.box("poly", x, yh - rules.head_h // 2, x + pitch, yh + rules.head_h // 2, net)

    # cover heads with npc
    levels = sorted({row.levels[net] for _, net in row.fingers})
    npc = t.nm("licon.15")
    if row.own_layers:
        cv.box("npc", row.x_first - rules.head_w // 2 - npc, head_y(rules, levels[0]) - licon // 2 - npc,
               row.x_first + (n - 1) * pitch + rules.head_w // 2 + npc,
               head_y(rules, levels[-1]) + licon // 2 + npc)

    # draw source and drain strips
    ys, li_bottom, li_top = strip_contacts(t, w)
    # Keep the mcons within the licon span, so that met1 stays clear of the gate buses.
    span_bottom = ys[0] - licon // 2
    mcon_ys = [span_bottom + c for c in _contacts_along(ys[-1] + licon // 2 - span_bottom, licon, t.nm("ct.2"), 0)]
    m1_top = mcon_ys[-1] + licon // 2 + t.nm("m1.5")
    via = t.nm("via.1a_a")
    for s, net in enumerate(row.strips):
        x = strip_x(rules, row, s)
        if s in row.bare:
            continue
        for y in ys:
            cv.centred("licon1", x, y, licon, licon)
        cv.box("li1", x - licon // 2, li_bottom, x + licon // 2, li_top, net)
        for y in mcon_ys:
            cv.centred("mcon", x, y, licon, licon)
        target = row.targets.get(s)
        bottom = min(mcon_ys[0] - licon // 2 - t.nm("m1.5"),
                     target - via // 2 - t.nm("m2.5") if target is not None else 10 ** 9)
        cv.box("met1", x - rules.strip_w // 2, bottom, x + rules.strip_w // 2, m1_top, net)
        if target is not None:
            cv.centred("via", x, target, via, via)

    # tally AD, AS, PD, PS
    for k, (device, _) in enumerate(row.fingers):
        rep = devices[device]
        drain, source = rep.drain, rep.source
        for side, s in (("left", k), ("right", k + 1)):
            net = row.strips[s]
            end = s in (0, n)
            width = rules.end if end else rules.gap
            share = 1 if end else 2
            area = width * w / share * 1e-6
            # Count the whole strip outline, gate edges included, because Magic does.
            perim = (2 * width + 2 * w) / share * 1e-3
            is_drain = net == drain and (net != source or side == "left")
            if is_drain:
                rep.ad += area
                rep.pd += perim
            else:
                rep.as_ += area
                rep.ps += perim
    return x_left, x_right


@dataclass
class Tally(DeviceReport):
    drain: str = ""
    source: str = ""


def device_tallies(circuit):
    """Start an empty diffusion tally for each device of a circuit."""
    return {d.name: Tally(model=d.model, w=d.w, l=d.l, fingers=d.fingers,
                          drain=d.d, source=d.s) for d in circuit.devices}


def finish_report(cv, name, tallies):
    """Turn the tallies and drawn gates into the primitive's report."""
    report = Report(cell=name)
    for device, tally in tallies.items():
        points = [(x, y) for d, x, y in cv.gates if d == device]
        if len(points) != tally.fingers:
            raise DrawError(f"{device} has {len(points)} drawn fingers, its description {tally.fingers}")
        cx = sum(p[0] for p in points) / len(points)
        cy = sum(p[1] for p in points) / len(points)
        report.devices[device] = DeviceReport(
            model=tally.model, w=tally.w, l=tally.l, fingers=tally.fingers,
            ad=round(tally.ad, 6), as_=round(tally.as_, 6), pd=round(tally.pd, 6),
            ps=round(tally.ps, 6), centroid=(round(cx, 4), round(cy, 4)), finger_centres=points)
    box = cv.bbox()
    report.width_um = box.width() / 1000
    report.height_um = box.height() / 1000
    report.ground_ff, report.coupling_ff = cv.wiring()
    report.wiring_ff = dict(report.ground_ff)
    for pair, value in report.coupling_ff.items():
        for net in pair.split():
            report.wiring_ff[net] = round(report.wiring_ff.get(net, 0.0) + value, 4)
    return report


def island_width(rules, fingers):
    """Width of the diffusion of one island of a number of fingers."""
    return 2 * rules.end + fingers * rules.l + (fingers - 1) * rules.gap


@dataclass
class Mirrored:
    """Where a two-row mirrored block put its parts, in the block's frame."""

    x_lo: int
    x_hi: int
    row_y: int
    bus_y: dict
    column_x: dict
    top: int
    bottom: int
    columns: list


def layout_row(rules, tech, islands, x_start=0):
    """Set x_first of islands laid rightwards from x_start; return the right edge."""
    space = tech.nm("difftap.3")
    edge = x_start
    for row in islands:
        own = row.rules or rules
        if head_y(own, 0) != head_y(rules, 0):
            raise DrawError("islands of one row must put their gate heads on the row's bus levels")
        left = snap(own.l // 2)
        row.x_first = edge + own.end + left
        edge += island_width(own, len(row.fingers)) + space
    return edge - space


def cut_pads(tech, cut):
    """Size of a cut and (width, height) of its lower and upper landing pads, in nm.

    A pad is the cut plus twice its enclosure, rounded up to the grid, with
    the larger enclosure on the left and right.
    """
    size, *enclosures = (tech.nm(rule) for rule in CUT_RULES[cut])
    lower_all, lower_pair, upper_all, upper_pair = enclosures
    pad = lambda pair, all_round: (snap(size + 2 * pair, up=True), snap(size + 2 * all_round, up=True))
    return size, pad(lower_pair, lower_all), pad(upper_pair, upper_all)


def min_area_side(tech, layer):
    """Side in nm of the smallest square pad that keeps a metal's minimum area."""
    area = round(tech.rule(MIN_AREA[layer]) * 1e6)
    return snap(math.isqrt(area - 1) + 1, up=True)


def via_stack(cv, x, y, bottom, top, net):
    """Draw vias from a metal up to a higher one at one point, with landing pads."""
    order = ["met1", "met2", "met3", "met4"]
    cuts = {"met1": "via", "met2": "via2", "met3": "via3"}
    pads = {}
    for lower in order[order.index(bottom):order.index(top)]:
        cut = cuts[lower]
        upper = order[order.index(lower) + 1]
        size, lower_pad, upper_pad = cut_pads(cv.tech, cut)
        cv.centred(cut, x, y, size, size)
        for layer, (width, height) in ((lower, lower_pad), (upper, upper_pad)):
            cv.centred(layer, x, y, width, height, net)
            pads.setdefault(layer, []).append((width, height))

    # Pad a metal that the stack only passes through out to its minimum area, which two pads may miss.
    for layer, drawn in pads.items():
        if len(drawn) < 2:
            continue
        (w1, h1), (w2, h2) = drawn
        if w1 * h1 + w2 * h2 - min(w1, w2) * min(h1, h2) < round(cv.tech.rule(MIN_AREA[layer]) * 1e6):
            side = min_area_side(cv.tech, layer)
            cv.centred(layer, x, y, side, side, net)


def draw_mirrored(cv, rules, model, tallies, islands, swap, levels, tracks, columns, shields=(), local=()):
    """Draw row 0 above the axis and row 1 as its mirror below, the nets of row 1 swapped.

    tracks maps each net of row 0's strips to the height of its met2 track
    above the axis (0 for a net shared on the axis). Row 1's strip of a net
    X lands on the track of swap(X) mirrored below. levels gives each gate net
    of row 0 its bus level above the row. columns lists (net, side) for met3
    columns that join a net's tracks and buses, with side "left" or "right".
    shields lists (net, height) for supply tracks that no strip lands on,
    drawn above the axis and mirrored below. The tracks of the nets in local,
    and their twins' below, run only as far as their strips and columns,
    where every other track runs the block's whole width.
    """
    t = cv.tech
    flip = lambda net: swap.get(net, net)
    half = rules.strip_w // 2
    via = t.nm("via.1a_a")
    reach = via // 2 + t.nm("m2.5")

    # place row 0 above tracks
    top_track = max(list(tracks.values()) + [height for _, height in shields])
    row_y = top_track + half + rules.endcap + 170
    right = layout_row(rules, t, islands)
    width = right
    shift = snap(-width // 2)
    for row in islands:
        row.x_first += shift
    x_lo, x_hi = shift, shift + width

    # draw both rows
    for r in range(2):
        nets = (lambda n: n) if r == 0 else flip
        for row in islands:
            drawn = Row(fingers=[(d if r == 0 else flip(d), nets(g)) for d, g in row.fingers],
                        strips=[nets(n) for n in row.strips],
                        levels={nets(g): v for g, v in levels.items()},
                        bare=set(row.bare), own_layers=False, x_first=row.x_first)
            drawn.targets = {k: tracks[row.strips[k]] - row_y for k in range(len(row.strips))
                             if k not in row.bare}
            with cv.placed(dy=row_y if r == 0 else -row_y, mirror_y=r == 1):
                draw_row(cv, row.rules or rules, drawn, model, tallies)

    # cover rows with implant, npc
    enc = t.nm("nsd.5a")
    implant = "nsdm" if model == "nfet" else "psdm"
    licon = t.nm("licon.3")
    npc = t.nm("licon.15")
    used = sorted(set(levels.values()))
    for sign in (1, -1):
        with cv.placed(dy=sign * row_y, mirror_y=sign < 0):
            cv.box(implant, x_lo - enc, -enc, x_hi + enc, rules.w + enc)
            cv.box("npc", x_lo, head_y(rules, used[0]) - licon // 2 - npc,
                   x_hi, head_y(rules, used[-1]) + licon // 2 + npc)

    # place the columns
    pitch = 700
    column_x, placed, full = {}, [], set()
    sides = {"left": x_lo - 600, "right": x_hi + 600}
    for column in columns:
        net, side = column[:2]
        x = sides[side]
        column_x.setdefault(net, x)
        placed.append((net, x))
        if len(column) > 2 and column[2] == "full":
            full.add(x)
        sides[side] += -pitch if side == "left" else pitch
    span_lo = min([x_lo - 300] + [x - 400 for _, x in placed])
    span_hi = max([x_hi + 300] + [x + 400 for _, x in placed])

    # draw the gate buses
    bus_y = {}
    for net, level in levels.items():
        y = row_y + head_y(rules, level)
        for name, height in ((net, y), (flip(net), -y)):
            cv.box("met1", span_lo, height - rules.bus_h // 2, span_hi, height + rules.bus_h // 2, name)
            bus_y.setdefault(name, []).append(height)

    # draw the tracks
    track_at = {}
    for net, y in list(tracks.items()) + list(shields):
        track_at.setdefault(net, set()).add(y)
        track_at.setdefault(flip(net), set()).add(-y)
    ends = {}
    for net in local:
        xs = [strip_x(row.rules or rules, row, s) for row in islands for s, name in enumerate(row.strips)
              if name == net and s not in row.bare]
        xs_column = [x for name, x in placed if name == net]
        if not xs:
            raise DrawError(f"local track {net} has no strip to join")
        ends[net] = ends[flip(net)] = (min([x - reach for x in xs] + [x - 200 for x in xs_column]),
                                       max([x + reach for x in xs] + [x + 200 for x in xs_column]))
    for net, heights in track_at.items():
        x1, x2 = ends.get(net, (span_lo, span_hi))
        for y in heights:
            cv.box("met2", x1, y - half, x2, y + half, net)

    # join tracks and buses
    reach_y = max(abs(y) for heights in bus_y.values() for y in heights)
    for net, x in placed:
        points = [(y, "met2") for y in track_at.get(net, ())] + [(y, "met1") for y in bus_y.get(net, ())]
        if not points:
            raise DrawError(f"column {net} has nothing to join")
        ys = [y for y, _ in points]
        if x in full:
            ys += [-reach_y, reach_y]
        cv.box("met3", x - 165, min(ys) - 180, x + 165, max(ys) + 180, net)
        for y, layer in points:
            via_stack(cv, x, y, layer, "met3", net)

    top = row_y + head_y(rules, used[-1]) + rules.head_h // 2
    return Mirrored(x_lo=span_lo, x_hi=span_hi, row_y=row_y, bus_y=bus_y, column_x=column_x,
                    top=top, bottom=-top, columns=placed)


@dataclass
class Facing:
    """Where a two-row block with shared gates put its parts, in the block's frame."""

    x_lo: int
    x_hi: int
    track_y: dict
    column_x: dict


def facing_track(rules, index):
    """Height above the axis of the index-th track outside row 0 of a block with shared gates."""
    return rules.w + rules.first_head + rules.strip_w // 2 + rules.endcap + 170 + index * rules.track_pitch


def draw_facing(cv, rules, model, tallies, islands, swap, tracks, columns):
    """Draw row 0 above the axis and row 1 as its mirror below, their gates shared across the axis.

    Both rows turn their heads to the axis, where they meet, so the finger of
    row 0 and the one below it in row 1 share one gate, and each gate net
    needs a single met1 bus on the axis. tracks lists the nets of row 0's
    strips, each with a met2 track outside the row, the first nearest; row 1's
    strip of a net X lands on the track of swap(X) mirrored below. columns
    lists (net, side) for met3 columns beside the rows, side "left" or
    "right", that join a net's tracks and its bus on the axis.
    """
    t = cv.tech
    flip = lambda net: swap.get(net, net)
    gates = {gate for row in islands for _, gate in row.fingers}
    twins = sorted(gate for gate in gates if flip(gate) != gate)
    if twins:
        raise DrawError(f"gates shared across the axis can't carry twin nets: {', '.join(twins)}")
    height = {net: facing_track(rules, k) for k, net in enumerate(tracks)}
    half = rules.strip_w // 2
    axis = rules.w + rules.first_head

    # centre the islands
    width = layout_row(rules, t, islands)
    shift = snap(-width // 2)
    for row in islands:
        row.x_first += shift
    x_lo, x_hi = shift, shift + width

    # draw both rows
    for r in range(2):
        nets = (lambda n: n) if r == 0 else flip
        for row in islands:
            kept = len(row.fingers) if r == 0 or row.lower is None else row.lower
            if kept == 0:
                continue
            drawn = Row(fingers=[(d if r == 0 else flip(d), g) for d, g in row.fingers[:kept]],
                        strips=[nets(n) for n in row.strips[:kept + 1]], levels={g: 0 for g in gates},
                        bare=set(row.bare), own_layers=False, x_first=row.x_first)
            drawn.targets = {k: axis - height[row.strips[k]] for k in range(kept + 1) if k not in row.bare}
            with cv.placed(dy=axis if r == 0 else -axis, mirror_y=r == 0):
                draw_row(cv, row.rules or rules, drawn, model, tallies)

    # cover rows and heads
    enc = t.nm("nsd.5a")
    implant = "nsdm" if model == "nfet" else "psdm"
    licon, npc = t.nm("licon.3"), t.nm("licon.15")
    for sign in (1, -1):
        with cv.placed(dy=sign * axis, mirror_y=sign > 0):
            cv.box(implant, x_lo - enc, -enc, x_hi + enc, rules.w + enc)
    heads = {}
    for row in islands:
        for k, (_, gate) in enumerate(row.fingers):
            heads.setdefault(gate, []).append(row.x_first + k * (row.rules or rules).pitch)
    xs = [x for found in heads.values() for x in found]
    cv.box("npc", min(xs) - rules.head_w // 2 - npc, -licon // 2 - npc, max(xs) + rules.head_w // 2 + npc,
           licon // 2 + npc)

    # place the columns
    pitch = 700
    column_x, sides = {}, {"left": x_lo - 600, "right": x_hi + 600}
    for net, side in columns:
        column_x[net] = sides[side]
        sides[side] += -pitch if side == "left" else pitch
    span_lo = min([x_lo - 300] + [x - 400 for x in column_x.values()])
    span_hi = max([x_hi + 300] + [x + 400 for x in column_x.values()])

    # run the gate buses
    for gate, found in heads.items():
        ends = [x + sign * rules.head_w for x in found for sign in (-1, 1)]
        if gate in column_x:
            ends += [column_x[gate] + sign * 200 for sign in (-1, 1)]
        cv.box("met1", min(ends), -rules.bus_h // 2, max(ends), rules.bus_h // 2, gate)

    # draw the tracks
    for net, y in height.items():
        for name, level in ((net, y), (flip(net), -y)):
            cv.box("met2", span_lo, level - half, span_hi, level + half, name)

    # join tracks and buses
    for net, x in column_x.items():
        points = [(y, "met2") for name, y in height.items() if name == net]
        points += [(-y, "met2") for name, y in height.items() if flip(name) == net]
        if net in heads:
            points.append((0, "met1"))
        if not points:
            raise DrawError(f"column {net} has nothing to join")
        ys = [y for y, _ in points]
        cv.box("met3", x - 165, min(ys) - 180, x + 165, max(ys) + 180, net)
        for y, layer in points:
            via_stack(cv, x, y, layer, "met3", net)
    return Facing(x_lo=span_lo, x_hi=span_hi, track_y=height, column_x=column_x)
