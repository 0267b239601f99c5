"""Primitive cells."""

from kurtile import circuit as circuits
from kurtile.cells import comparator
from kurtile.primitives import diff_pair, guard_ring, latch, trim_array
from kurtile.primitives.rows import (cut_pads, device_tallies, draw_mirrored, finish_report, min_area_side,
                                     via_stack)
from kurtile.primitives.shapes import Canvas, DrawError, snap

# Land a trim bank's bias line this far left of its first finger, as in the comparator.
LAND = 1400


def _pin(cv, layer, x, y, net, cut="via2"):
    """Label a port over the landing pad of a cut on a metal at a point."""
    _, _, (width, height) = cut_pads(cv.tech, cut)
    cv.label(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2, net)


def draw_diff_pair(circ, tech=None, sizes=None):
    """Draw the latch's NMOS pair alone: ABBA above the axis, BAAB below, columns joining each net, in a p-tap ring."""
    sizes = sizes or circuits.ComparatorSizes()
    cv = Canvas(circ.name, tech)
    tallies = device_tallies(circ)
    rules = comparator._rules_of(cv, sizes.latch_n)
    if {d.name for d in circ.devices} != {"MN1", "MN2"}:
        raise DrawError(f"{circ.name}: a pair cell holds MN1 and MN2 only")

    # draw both rows and join each net on a column
    islands = diff_pair.islands(("MN1", "ON", "DP", "OP"), ("MN2", "OP", "DN", "ON"), sizes.latch_n.fingers)
    lines = latch.LINES
    tracks = {net: lines[net] for net in ("DN", "DP", "OP", "ON")}
    columns = [("DP", "left"), ("DN", "left"), ("OP", "right"), ("ON", "right")]
    mark = cv.mark()
    block = draw_mirrored(cv, rules, "nfet", tallies, islands, latch.SWAP, {"ON": 0, "OP": 1}, tracks, columns)
    guard_ring.draw(cv, cv.local_bbox_since(mark), "nfet", "VSS", label=True)

    # label the columns at their own tracks
    for net, x in block.columns:
        _pin(cv, "met3", x, lines[net], net)
    return cv, finish_report(cv, circ.name, tallies)


def draw_trim_bank(circ, tech=None, sizes=None):
    """Draw one side's trim bank alone, as the comparator draws its P side, with its ports named."""
    sizes = sizes or circuits.ComparatorSizes()
    cv = Canvas(circ.name, tech)
    tallies = device_tallies(circ)
    rw = guard_ring.ring_width(cv.tech)
    x_first = snap(LAND + 300 + guard_ring.CLEARANCE + rw, up=True)
    stack = trim_array.draw(cv, sizes, tallies, "P", circuits.TRIM_BRANCHES, "ZP", "VSS", x_first, None,
                            x_first - LAND, 800, hold=False)

    # label the node track, the bias landing and the ring
    half = 130
    y = stack.track_y["ZP"]
    cv.label("met2", stack.x_lo, y - half, stack.x_lo + 2 * half, y + half, "ZP")
    side = min_area_side(cv.tech, "met4")
    x, y = x_first - LAND, stack.bus_y["VB"]
    cv.centred("met4", x, y, side, side, "VB")
    cv.label("met4", x - side // 2, y - side // 2, x + side // 2, y + side // 2, "VB")
    ring = stack.ring
    cv.label("met1", ring.left, ring.bottom, ring.right, ring.bottom + rw, "VSS")
    return cv, finish_report(cv, circ.name, tallies)


def draw_latch(circ, tech=None, sizes=None):
    """Draw the latch block alone: the NMOS and PMOS blocks as the comparator places them, DP and DN joined left."""
    sizes = sizes or circuits.ComparatorSizes()
    names = {d.name for d in circ.devices}
    tap = sizes.tap if {"MSP", "MSN"} <= names else None
    cv = Canvas(circ.name, tech)
    tallies = device_tallies(circ)
    assembly = comparator.Assembly(cv)
    assembly.tallies = tallies
    shield = latch.LINES["SHIELD"]
    nmos, nmos_dx, nmos_ring = assembly.place(lambda c, t: latch.draw_nmos(c, sizes, t), "nfet", "VSS",
                                              ties=[("VSS", (0, shield, -shield))], label=True)
    pmos, pmos_dx, pmos_ring = assembly.place(lambda c, t: latch.draw_pmos(c, sizes, t, tap=tap), "pfet",
                                              "VDD", ties=[("VDD", (0, shield, -shield))], label=True)
    geometry = comparator.join_latch(cv, nmos, nmos_dx, pmos, pmos_dx, pmos_ring, tap is not None)

    # join DP and DN left of the NMOS ring, each on a met3 column over its track above and its track below
    lines = latch.LINES
    nmos_end, pmos_end = nmos_dx + nmos.x_lo, pmos_dx + pmos.x_lo
    for net, x, upper, upper_end, lower, lower_end in (
            ("DP", nmos_ring.left - 1500, lines["DP"], pmos_end, -lines["DN"], nmos_end),
            ("DN", nmos_ring.left - 800, lines["DN"], nmos_end, -lines["DP"], pmos_end)):
        cv.box("met2", x - 185, upper - 130, upper_end, upper + 130, net)
        cv.box("met2", x - 185, lower - 130, lower_end, lower + 130, net)
        cv.box("met3", x - 165, lower - 180, x + 165, upper + 180, net)
        for y in (upper, lower):
            via_stack(cv, x, y, "met2", "met3", net)
        _pin(cv, "met3", x, upper, net)

    # label the ports
    x = snap((nmos_ring.right + pmos_ring.left) // 2)
    for net, y in (("OP", lines["OP"]), ("ON", lines["ON"])):
        cv.label("met2", x - 130, y - 130, x + 130, y + 130, net)
    side = min_area_side(cv.tech, "met4")
    x = geometry["clock_x"][0]
    cv.centred("met4", x, 0, side, side, "CLK")
    cv.label("met4", x - side // 2, -side // 2, x + side // 2, side // 2, "CLK")
    if tap is not None:
        # Pad each tap's met3 outwards to the least area, because the CLK column stands too close for a square.
        x = geometry["tap_x"]
        tall = snap(-(-round(cv.tech.rule("m3.6") * 1e6) // 330), up=True)
        for net, sign in (("YP", 1), ("YN", -1)):
            y = sign * latch.TAP_LINE
            cv.box("met3", x - 165, y - sign * 165, x + 165, y - sign * 165 + sign * tall, net)
            _pin(cv, "met3", x, y, net)
    return cv, finish_report(cv, circ.name, tallies)
