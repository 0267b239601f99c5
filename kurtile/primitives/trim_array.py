"""Trim branch rows."""

import copy
from dataclasses import dataclass, replace

import klayout.db as kdb

from kurtile.primitives import guard_ring
from kurtile.primitives.rows import (Row, check_size, cut_pads, draw_head, draw_row, head_y, row_rules,
                                     strip_contacts, strip_x, via_stack)
from kurtile.primitives.shapes import Canvas, DrawError, snap

# Give the bias line the branch row's first bus level and odd and even enables the next two, because
# neighbouring enable heads lie too close for one level.
LEVEL_BIAS, LEVEL_ODD, LEVEL_EVEN = 0, 1, 2

# Give the hold row's odd and even enables two head levels on each side, for the same reason.
HOLD_ODD, HOLD_EVEN = 0, 1

# Run the enable lines 600 nm past the hold row's ring, which leaves room for their labels.
EXIT = 600


@dataclass
class TrimStack:
    """Where one side's branch row and hold row put their parts, in the branch row's frame.

    The branch row's diffusion runs from y = 0 up, its tracks lie below it and
    the hold row, where the stack has one, stands above it (hold_ring is None
    without one).
    """

    x_lo: int
    x_hi: int
    track_y: dict
    bus_y: dict
    enable_x: dict
    link_x: int
    ring: kdb.Box
    hold_ring: kdb.Box
    edge: int


def branches(side, count, node, foot):
    """Fingers and strips of one side's branch row, in pairs sharing foot strips.

    A branch is the injection device (drain on node, gate on VB) over its
    enable switch (source on foot), so node sees every branch's drain
    whatever the code. The strip between the two devices of a branch is the
    branch's node X.
    """
    fingers, strips = [], [foot]
    j = 1
    while j <= count:
        fingers += [(f"ME{side}{j}", f"T{side}{j}"), (f"MI{side}{j}", "VB")]
        strips += [f"X{side}{j}", node]
        if j + 1 <= count:
            fingers += [(f"MI{side}{j + 1}", "VB"), (f"ME{side}{j + 1}", f"T{side}{j + 1}")]
            strips += [f"X{side}{j + 1}", foot]
        j += 2
    return Row(fingers=fingers, strips=strips, levels={})


def holds(side, count):
    """Islands of one side's hold row: the first hold alone, then pairs sharing a VDD strip.

    Each pair stands under the two enable lines that lie one pitch apart where
    two branch pairs of the branch row meet.
    """
    islands = [Row(fingers=[(f"MH{side}1", f"T{side}1")], strips=["VDD", f"X{side}1"], levels={})]
    for j in range(2, count + 1, 2):
        if j + 1 <= count:
            islands.append(Row(fingers=[(f"MH{side}{j}", f"T{side}{j}"), (f"MH{side}{j + 1}", f"T{side}{j + 1}")],
                               strips=[f"X{side}{j}", "VDD", f"X{side}{j + 1}"], levels={}))
        else:
            islands.append(Row(fingers=[(f"MH{side}{j}", f"T{side}{j}")], strips=[f"X{side}{j}", "VDD"],
                               levels={}))
    return islands


def enable_index(gate):
    """Branch number of an enable net such as TP12."""
    return int("".join(ch for ch in gate if ch.isdigit()))


def levels_of(row, odd, even, bias=None):
    """Bus level of every gate of a row: odd and even enables, and the bias line where the row has one."""
    levels = {} if bias is None else {"VB": bias}
    for _, gate in row.fingers:
        if gate != "VB":
            levels[gate] = odd if enable_index(gate) % 2 else even
    return levels


def hold_rules(tech, size, pitch):
    """Rules of the hold row: the branch row's pitch, and room for a VDD li1 bus under the far heads."""
    w, l = round(size.w * 1000), round(size.l * 1000)
    check_size(tech, w, l, size.fingers)
    if size.fingers != 1:
        raise DrawError(f"a hold device is drawn as one finger under its enable line, not {size.fingers}")
    near = row_rules(tech, w, l, pitch=pitch)
    _, _, li_top = strip_contacts(tech, w)
    bus = li_top + tech.nm("li.3")
    head = bus + tech.nm("li.1") + tech.nm("li.3") + tech.nm("li.5") + tech.nm("licon.3") // 2
    far = replace(near, first_head=max(near.first_head, snap(head - w, up=True)))
    return near, far, (bus, bus + tech.nm("li.1"))


def _hold_row(cv, near, far, bus, tallies, side, count, enable_x):
    """Draw the hold row in the current frame, diffusion from y = 0 up.

    Each hold device's gate stands on its enable line, with a head on each
    side: the enable arrives at the near head (below) and leaves from the far
    head (above), the gate's poly carrying it across the diffusion. Its X
    strip rises on met3 from below.
    """
    t = cv.tech
    licon, npc, enclosure = t.nm("licon.3"), t.nm("licon.15"), t.nm("psd.5a")
    via = t.nm("via.1a_a")
    reach = via // 2 + t.nm("m2.5")
    pad_w = via + 2 * t.nm("via.5a")
    left = snap(near.l // 2)
    right = near.l - left
    islands = holds(side, count)
    ends, heads = [], {}
    ys, _, _ = strip_contacts(t, near.w)
    for row in islands:
        row.levels = levels_of(row, HOLD_ODD, HOLD_EVEN)
        row.own_layers = False
        # Contact the VDD strips on li1 alone, because the heads on both sides leave met1 no way out.
        row.bare = {s for s, net in enumerate(row.strips) if net == "VDD"}
        row.x_first = enable_x[row.fingers[0][1]]
        for k, (_, gate) in enumerate(row.fingers):
            if enable_x[gate] != row.x_first + k * near.pitch:
                raise DrawError(f"hold device of {gate} does not stand on its enable line")
        ends.append(draw_row(cv, far, row, "pfet", tallies))

        # draw near heads turned over
        for k, (_, gate) in enumerate(row.fingers):
            x = row.x_first + k * near.pitch
            with cv.placed(dy=near.w, mirror_y=True):
                y = head_y(near, row.levels[gate])
                cv.box("poly", x - left, -near.endcap, x + right, y + near.head_h // 2, gate)
                draw_head(cv, near, x, y, left, right, gate)
            heads[gate] = (x, near.w - y, head_y(far, row.levels[gate]))

        # raise X and VDD strips
        for s, net in enumerate(row.strips):
            x = strip_x(near, row, s)
            if net == "VDD":
                for y in ys:
                    cv.centred("licon1", x, y, licon, licon)
                cv.box("li1", x - licon // 2, ys[0] - licon // 2 - t.nm("li.5"), x + licon // 2, bus[1], "VDD")
            else:
                via_stack(cv, x, near.w // 2, "met1", "met3", net)

    # land enables on both heads
    for gate, (x, y_near, y_far) in heads.items():
        for y in (y_near, y_far):
            cv.centred("met1", x, y, pad_w, near.bus_h, gate)
            cv.centred("via", x, y, via, via)
            cv.centred("met2", x, y, 2 * 130, 2 * reach, gate)

    # cover row and heads
    x_left = min(a for a, _ in ends)
    x_right = max(b for _, b in ends)
    cv.box("psdm", x_left - enclosure, -enclosure, x_right + enclosure, near.w + enclosure)
    xs = [x for x, _, _ in heads.values()]
    for y1, y2 in ((head_y(far, HOLD_ODD), head_y(far, HOLD_EVEN)),
                   (near.w - head_y(near, HOLD_EVEN), near.w - head_y(near, HOLD_ODD))):
        cv.box("npc", min(xs) - near.head_w // 2 - npc, y1 - licon // 2 - npc,
               max(xs) + near.head_w // 2 + npc, y2 + licon // 2 + npc)
    return heads


def draw(cv, sizes, tallies, side, count, node, foot, x_first, reach_to, land_x, gap, hold=True):
    """Draw one side's branch row, and its hold row where hold is set, with their rings, in the current frame.

    The branch row hangs on node and foot: the node track runs from its left
    end to reach_to (None for the row's own end), and its bias bus from a
    landing at land_x, left of the row, where it rises to met4, to the node
    track's end, where it drops to met2 at link_x. A foot on VSS is tied to
    the row's ring. With hold set, each X strip rises to a hold device in a
    row that stands gap above the branch row's ring; without it, X carries no
    contact. The enable lines leave the stack upwards, named at their ends.
    """
    t = cv.tech
    size = sizes.inject
    if (sizes.enable.w, sizes.enable.l, sizes.enable.fingers) != (size.w, size.l, size.fingers):
        raise DrawError(f"the enable switch ({sizes.enable.w}/{sizes.enable.l}) must match the injection device "
                        f"({size.w}/{size.l}), because both share one branch row")
    w, l = round(size.w * 1000), round(size.l * 1000)
    check_size(t, w, l, size.fingers)
    if size.fingers != 1:
        raise DrawError(f"an injection device is drawn as one finger a branch, not {size.fingers}")
    rules = row_rules(t, w, l)
    mark = cv.mark()

    # draw the branch row
    row = branches(side, count, node, foot)
    row.levels = levels_of(row, LEVEL_ODD, LEVEL_EVEN, bias=LEVEL_BIAS)
    row.x_first = x_first
    if not hold:
        row.bare = {s for s, net in enumerate(row.strips) if net.startswith("X")}
    track_y = {node: -rules.endcap - 170, foot: -rules.endcap - 170 - rules.track_pitch}
    row.targets = {k: track_y[net] for k, net in enumerate(row.strips) if net in track_y}
    draw_row(cv, rules, row, "nfet", tallies)

    # draw node and foot tracks
    half = rules.strip_w // 2
    via = t.nm("via.1a_a")
    reach = via // 2 + t.nm("m2.5")
    pad_w = via + 2 * t.nm("via.5a")
    x_lo = strip_x(rules, row, 0) - reach
    x_end = strip_x(rules, row, len(row.strips) - 1) + reach
    x_hi = x_end if reach_to is None else max(x_end, reach_to)
    cv.box("met2", x_lo, track_y[node] - half, x_hi, track_y[node] + half, node)
    cv.box("met2", x_lo, track_y[foot] - half, x_end, track_y[foot] + half, foot)

    # draw the bias bus
    bus_y = {"VB": head_y(rules, LEVEL_BIAS)}
    y = bus_y["VB"]
    cv.box("met1", land_x - 300, y - rules.bus_h // 2, x_hi, y + rules.bus_h // 2, "VB")
    via_stack(cv, land_x, y, "met1", "met4", "VB")
    link_x = x_hi - 200
    via_stack(cv, link_x, y, "met1", "met2", "VB")

    # raise X strips and enables
    for s, net in enumerate(row.strips):
        if net.startswith("X") and hold:
            via_stack(cv, strip_x(rules, row, s), w // 2, "met1", "met3", net)
    enable_x, enable_y = {}, {}
    for k, (_, gate) in enumerate(row.fingers):
        if gate.startswith(f"T{side}"):
            x = row.x_first + k * rules.pitch
            y = head_y(rules, row.levels[gate])
            cv.centred("met1", x, y, pad_w, rules.bus_h, gate)
            cv.centred("via", x, y, via, via)
            cv.centred("met2", x, y, 2 * 130, 2 * reach, gate)
            enable_x[gate], enable_y[gate] = x, y
    if len(enable_x) != count:
        raise DrawError(f"branch row {side} has {len(enable_x)} enable lines, not {count}")
    ring = guard_ring.draw(cv, cv.local_bbox_since(mark), "nfet", "VSS", label=False)
    rw = guard_ring.ring_width(t)

    # tie a VSS foot to the ring
    if foot == "VSS":
        size, (pad_w, pad_h), _ = cut_pads(t, "via")
        y = track_y[foot]
        cv.box("met2", ring.left, y - half, ring.right, y + half, foot)
        for x in (ring.left + rw // 2, ring.right - rw // 2):
            cv.centred("via", x, y, size, size)
            cv.centred("met1", x, y, pad_w, pad_h, foot)

    # run the enable lines straight out where there is no hold row
    if not hold:
        edge = ring.top + EXIT
        for gate, x in enable_x.items():
            cv.box("met2", x - 130, enable_y[gate], x + 130, edge, gate)
            cv.label("met2", x - 130, edge - 260, x + 130, edge, gate)
        return TrimStack(x_lo=x_lo, x_hi=x_hi, track_y=track_y, bus_y=bus_y, enable_x=enable_x, link_x=link_x,
                         ring=ring, hold_ring=None, edge=edge)

    # measure, then place hold row
    near, far, bus = hold_rules(t, sizes.hold, rules.pitch)
    scratch = Canvas("scratch", t)
    _hold_row(scratch, near, far, bus, copy.deepcopy(tallies), side, count, enable_x)
    bottom = scratch.bbox().bottom
    hold_y = snap(ring.top + gap + t.nm("difftap.10") + guard_ring.CLEARANCE + rw - bottom, up=True)
    mark = cv.mark()
    with cv.placed(dy=hold_y):
        heads = _hold_row(cv, near, far, bus, tallies, side, count, enable_x)
        hold_ring = guard_ring.draw(cv, cv.local_bbox_since(mark), "pfet", "VDD", label=False)
        cv.box("li1", hold_ring.left + rw // 2, bus[0], hold_ring.right - rw // 2, bus[1], "VDD")
    hold_ring = kdb.Box(hold_ring.left, hold_ring.bottom + hold_y, hold_ring.right, hold_ring.top + hold_y)

    # run the enable lines
    edge = hold_ring.top + EXIT
    for gate, x in enable_x.items():
        _, y_near, y_far = heads[gate]
        cv.box("met2", x - 130, enable_y[gate], x + 130, hold_y + y_near, gate)
        cv.box("met2", x - 130, hold_y + y_far, x + 130, edge, gate)
        cv.label("met2", x - 130, edge - 260, x + 130, edge, gate)

    # run the X lines
    for s, net in enumerate(row.strips):
        if net.startswith("X"):
            x = strip_x(rules, row, s)
            cv.box("met3", x - 165, w // 2, x + 165, hold_y + near.w // 2, net)
    return TrimStack(x_lo=x_lo, x_hi=x_hi, track_y=track_y, bus_y=bus_y, enable_x=enable_x, link_x=link_x,
                     ring=ring, hold_ring=hold_ring, edge=edge)
