"""Comparator cell."""

import copy

import klayout.db as kdb

from kurtile import circuit as circuits
from kurtile.primitives import guard_ring, interp_pair, latch, trim_array
from kurtile.primitives.rows import (TRACK_PITCH, Row, check_size, cut_pads, device_tallies, draw_mirrored,
                                     finish_report, row_rules, via_stack)
from kurtile.primitives.shapes import Canvas, DrawError, snap

# space between the guard rings of neighbouring blocks, in nm
RING_GAP = 800


def _tail(cv, sizes, tallies):
    """Clocked tail in two mirrored rows, TAIL on the axis."""
    rules = _rules_of(cv, sizes.tail)
    half = _halves(sizes.tail, "the tail")
    strips = ["VSS" if k % 2 == 0 else "TAIL" for k in range(half + 1)]
    islands = [Row(fingers=[("MT", "CLK")] * half, strips=strips, levels={})]
    return draw_mirrored(cv, rules, "nfet", tallies, islands, {}, {"CLK": 0},
                         {"TAIL": 0, "VSS": TRACK_PITCH}, [("CLK", "left")])


def _rules_of(cv, size):
    w, l = round(size.w * 1000), round(size.l * 1000)
    check_size(cv.tech, w, l, size.fingers)
    return row_rules(cv.tech, w, l)


def _halves(size, label):
    if size.fingers % 2:
        raise DrawError(f"{label} is drawn in two mirrored rows and needs an even finger count, not {size.fingers}")
    return size.fingers // 2


def _bias_pmos(cv, sizes, tallies):
    """PMOS of the bias line: the current source of VB and the PHIC inverter's pull-up."""
    rules = _rules_of(cv, sizes.gate_inv_p)
    source = Row(fingers=[("MBS", "VSS")] * _halves(sizes.bias_source, "the bias source"),
                 strips=[], levels={}, rules=_rules_of(cv, sizes.bias_source))
    source.strips = ["VDD" if k % 2 == 0 else "VB" for k in range(len(source.fingers) + 1)]
    inverter = Row(fingers=[("MGIP", "PHIC")] * _halves(sizes.gate_inv_p, "the PHIC inverter"), strips=[], levels={})
    inverter.strips = ["VDD" if k % 2 == 0 else "PHICB" for k in range(len(inverter.fingers) + 1)]
    tracks = {"VDD": 0, "VB": TRACK_PITCH, "PHICB": 2 * TRACK_PITCH}
    return draw_mirrored(cv, rules, "pfet", tallies, [inverter, source], {}, {"VSS": 0, "PHIC": 1}, tracks,
                         [("PHIC", "left"), ("VSS", "right", "full")])


def _bias_nmos(cv, sizes, tallies):
    """NMOS of the bias line: the diode, the reservoir, the pass and pull-down of VBL and the inverter."""
    rules = _rules_of(cv, sizes.bias_diode)
    for size, label in ((sizes.gate_pass, "the pass switch"), (sizes.gate_pull, "the pull-down"),
                        (sizes.gate_inv_n, "the PHIC inverter")):
        if _halves(size, label) != 1 or (size.w, size.l) != (sizes.bias_diode.w, sizes.bias_diode.l):
            raise DrawError(f"{label} is drawn as one finger a row of the bias diode's size")
    if _halves(sizes.bias_diode, "the bias diode") != 1:
        raise DrawError("the bias diode is drawn as one finger a row")

    # diode, pass, pull-down and inverter share one island: VSS VB VBL VSS PHICB
    gates = Row(fingers=[("MBD", "VB"), ("MGP", "PHIC"), ("MGD", "PHICB"), ("MGIN", "PHIC")],
                strips=["VSS", "VB", "VBL", "VSS", "PHICB"], levels={})
    reservoir = Row(fingers=[("MBC", "VB")] * _halves(sizes.bias_cap, "the reservoir"), strips=[], levels={},
                    rules=_rules_of(cv, sizes.bias_cap))
    reservoir.strips = ["VSS"] * (len(reservoir.fingers) + 1)
    tracks = {"VSS": 0, "VB": TRACK_PITCH, "PHICB": 2 * TRACK_PITCH, "VBL": 3 * TRACK_PITCH}
    levels = {"VB": 0, "PHIC": 1, "PHICB": 2}
    columns = [("PHIC", "left"), ("VB", "left"), ("PHICB", "right"), ("VBL", "right")]
    return draw_mirrored(cv, rules, "nfet", tallies, [gates, reservoir], {}, levels, tracks, columns)


def _tie(cv, ring, heights, net):
    """Run a block's met2 tracks of a supply out to its ring and via them down onto it."""
    rw = guard_ring.ring_width(cv.tech)
    size, (pad_w, pad_h), _ = cut_pads(cv.tech, "via")
    for y in heights:
        cv.box("met2", ring.left, y - 130, ring.right, y + 130, net)
        for x in (ring.left + rw // 2, ring.right - rw // 2):
            cv.centred("via", x, y, size, size)
            cv.centred("met1", x, y, pad_w, pad_h, net)


class Assembly:
    """Places blocks left to right along the axis, each in its guard ring."""

    def __init__(self, cv):
        self.cv = cv
        self.x = 0
        self.rings = []

    def place(self, draw, model, ring_net, ties=(), label=False, own_ring=False):
        """Draw one block right of the last, ring included, and return its geometry and ring.

        A block that draws its own ring (own_ring) is measured as drawn.
        """
        # measure the block in a scratch canvas first
        scratch = Canvas("scratch", self.cv.tech)
        geometry = draw(scratch, copy.deepcopy(self.tallies))
        inner = scratch.bbox()
        outer = inner if own_ring else guard_ring.outline(self.cv.tech, inner)[0]
        well = self.cv.tech.nm("difftap.10") if model == "pfet" else 0
        dx = self.x + well - outer.left

        # draw it for real
        mark = self.cv.mark()
        with self.cv.placed(dx=dx):
            geometry = draw(self.cv, self.tallies)
            if own_ring:
                ring = self.cv.local_bbox_since(mark)
            else:
                ring = guard_ring.draw(self.cv, self.cv.local_bbox_since(mark), model, ring_net, label=label)
            for net, heights in ties:
                _tie(self.cv, ring, heights, net)
        placed = kdb.Box(ring.left + dx, ring.bottom, ring.right + dx, ring.top)
        self.rings.append((placed, model))
        self.x = placed.right + well + RING_GAP
        return geometry, dx, placed


def _bridge(cv, left, right, net):
    """Join two neighbouring NMOS rings with met1 across the gap between them."""
    rw = guard_ring.ring_width(cv.tech)
    bottom = max(left.bottom, right.bottom) + rw
    top = min(left.top, right.top) - rw
    cv.box("met1", left.right - rw, bottom, right.left + rw, bottom + rw, net)
    cv.box("met1", left.right - rw, top - rw, right.left + rw, top, net)


def draw(circ, tech=None, sizes=None):
    """Draw comparator Qi: tail, pair, latch, output inverters, trim rows and their rings."""
    sizes = sizes or circuits.ComparatorSizes()
    cv = Canvas(circ.name, tech)
    tallies = device_tallies(circ)
    assembly = Assembly(cv)
    assembly.tallies = tallies
    pair_circuit = circuits.interp_pair(int(circ.name.rsplit("q", 1)[1]), w=sizes.unit_w, l=sizes.unit_l)

    # blocks along the axis: bias PMOS and NMOS, tail, pair, NMOS latch, PMOS latch
    bias_p, bias_p_dx, bias_p_ring = assembly.place(lambda c, t: _bias_pmos(c, sizes, t), "pfet", "VDD",
                                                    ties=[("VDD", (0,))])
    bias_n, bias_n_dx, bias_n_ring = assembly.place(lambda c, t: _bias_nmos(c, sizes, t), "nfet", "VSS",
                                                    ties=[("VSS", (0,))])
    tail, tail_dx, tail_ring = assembly.place(lambda c, t: _tail(c, sizes, t), "nfet", "VSS",
                                              ties=[("VSS", (TRACK_PITCH, -TRACK_PITCH))], label=True)
    pair, pair_dx, pair_ring = assembly.place(
        lambda c, t: interp_pair.draw_into(c, pair_circuit, t, labels=("VUP", "VUN", "VLP", "VLN")),
        "nfet", "VSS", own_ring=True)
    shield = latch.LINES["SHIELD"]
    nmos, nmos_dx, nmos_ring = assembly.place(lambda c, t: latch.draw_nmos(c, sizes, t), "nfet", "VSS",
                                              ties=[("VSS", (0, shield, -shield))])
    pmos, pmos_dx, pmos_ring = assembly.place(lambda c, t: latch.draw_pmos(c, sizes, t), "pfet", "VDD",
                                              ties=[("VDD", (0, shield, -shield))], label=True)
    for left, right in ((bias_n_ring, tail_ring), (tail_ring, pair_ring), (pair_ring, nmos_ring)):
        _bridge(cv, left, right, "VSS")

    # lines between the blocks
    lines = latch.LINES
    mirror = {"TAIL": "TAIL", "DN": "DP", "DP": "DN", "OP": "ON", "ON": "OP", "OUTP": "OUTN"}
    ends = {"nmos": nmos_dx + nmos.x_lo, "pmos": pmos_dx + pmos.x_lo}
    runs = [("TAIL", 0, tail_dx + tail.x_hi, pair_dx + pair.tail_x[0] + 200),
            ("DN", lines["DN"], pair_dx + pair.ends["DN"] - 300, ends["nmos"]),
            ("DP", -lines["DN"], pair_dx + pair.ends["DP"] - 300, ends["nmos"]),
            ("DP", lines["DP"], pair_dx + pair.ends["DP"] - 300, ends["pmos"]),
            ("DN", -lines["DP"], pair_dx + pair.ends["DN"] - 300, ends["pmos"])]
    for net in ("OP", "ON", "OUTP"):
        runs.append((net, lines[net], nmos_dx + nmos.x_hi, ends["pmos"]))
        runs.append((mirror[net], -lines[net], nmos_dx + nmos.x_hi, ends["pmos"]))
    for y in (shield, -shield):
        runs.append(("VSS", y, nmos_dx + nmos.x_hi, pmos_ring.left - 300))
    for net, height in (("VB", TRACK_PITCH), ("PHICB", 2 * TRACK_PITCH)):
        for y in (height, -height):
            runs.append((net, y, bias_p_dx + bias_p.x_hi, bias_n_dx + bias_n.x_lo))
    for net, y, x1, x2 in runs:
        cv.box("met2", x1, y - 130, x2, y + 130, net)

    # clock on met4 along the axis, from the tail's column to the precharge column
    clock_left = tail_dx + tail.column_x["CLK"]
    clocks = [pmos_dx + x for net, x in pmos.columns if net == "CLK"]
    clock_right = max(clocks + [pmos_dx + x for _, x in pmos.columns])
    for x in [clock_left] + clocks:
        via_stack(cv, x, 0, "met3", "met4", "CLK")
    cv.box("met4", clock_left - 165, -165, clock_right + 165, 165, "CLK")

    # PHIC on met4 along the axis between the two bias blocks
    phic = [bias_p_dx + bias_p.column_x["PHIC"], bias_n_dx + bias_n.column_x["PHIC"]]
    for x in phic:
        via_stack(cv, x, 0, "met3", "met4", "PHIC")
    cv.box("met4", phic[0] - 165, -165, phic[1] + 165, 165, "PHIC")

    # trim rows above and below, injection and enable devices sharing one gate size
    top = max(box.top for box, _ in assembly.rings)
    size = sizes.inject
    if (sizes.enable.w, sizes.enable.l) != (size.w, size.l):
        raise DrawError(f"the enable switch ({sizes.enable.w}/{sizes.enable.l}) must match the injection device "
                        f"({size.w}/{size.l}), because both share one trim row")
    row_y = top + RING_GAP + 2000
    rise_to = row_y + 3600
    rows, trim_rings = {}, {}
    columns_x = [nmos_dx + x for _, x in nmos.columns]
    reach_to = max(columns_x) + 400

    # the rows end just before the latch's columns, so the OP and ON tracks span only the branches
    trim_rules = row_rules(cv.tech, round(size.w * 1000), round(size.l * 1000))
    width = trim_rules.end * 2 + 2 * circuits.TRIM_BRANCHES * trim_rules.l \
        + (2 * circuits.TRIM_BRANCHES - 1) * trim_rules.gap
    x_first = snap(min(columns_x) - 1000 - width + trim_rules.end + trim_rules.l // 2)
    bias_x = x_first - 1400
    rw = guard_ring.ring_width(cv.tech)
    # the ON row sits shifted by the distance between the two columns, so each column lands alike
    shift = nmos.column_x["ON"] - nmos.column_x["OP"]
    for side, node, sign in (("P", "OP", 1), ("N", "ON", -1)):
        mark = cv.mark()
        moved = 0 if sign > 0 else shift
        with cv.placed(dx=moved, dy=sign * row_y, mirror_y=sign < 0):
            row = trim_array.draw(cv, size, tallies, side, circuits.TRIM_BRANCHES, node,
                                  x_first, rise_to - row_y, reach_to=reach_to)

            # the gated bias bus runs out to a landing left of the branches
            y = row.bus_y["VBL"]
            cv.box("met1", bias_x - 300, y - 145, row.x_lo + 10, y + 145, "VBL")
            via_stack(cv, bias_x, y, "met1", "met4", "VBL")
            ring = guard_ring.draw(cv, cv.local_bbox_since(mark), "nfet", "VSS", label=False)
            _tie(cv, ring, (row.track_y["VSS"],), "VSS")
        rows[side] = row
        trim_rings[side] = cv.bbox_since(mark)
        assembly.rings.append((trim_rings[side], "nfet"))
    trim = rows["P"]

    # trim rings joined to the rings of the NMOS blocks below them
    for side, sign in (("P", 1), ("N", -1)):
        ring = trim_rings[side]
        for block in (bias_n_ring, tail_ring, pair_ring, nmos_ring):
            if block.right < ring.left + 1000 or block.left > ring.right - 1000:
                continue
            x = snap((max(block.left, ring.left) + min(block.right, ring.right)) // 2)
            y1, y2 = (block.top - rw, ring.bottom + rw) if sign > 0 else (ring.top - rw, block.bottom + rw)
            cv.box("met1", x - 300, y1, x + 300, y2, "VSS")

    # OP column up to the OP row's track, ON column down to the ON row's
    for net, side, sign in (("OP", "P", 1), ("ON", "N", -1)):
        x = nmos_dx + nmos.column_x[net]
        y = sign * (row_y + rows[side].track_y[net])
        cv.box("met3", x - 165, min(0, y) - 180 if sign < 0 else 0, x + 165, max(0, y) + 180 if sign > 0 else 0, net)
        via_stack(cv, x, y, "met2", "met3", net)

    # the gated bias line up and down from its driver, then across on met4 to both rows' landings
    x = bias_n_dx + bias_n.column_x["VBL"]
    y = row_y + trim.bus_y["VBL"]
    cv.box("met3", x - 165, -y - 180, x + 165, y + 180, "VBL")
    for height, land in ((y, bias_x), (-y, bias_x + shift)):
        via_stack(cv, x, height, "met3", "met4", "VBL")
        cv.box("met4", min(x, land) - 165, height - 165, max(x, land) + 165, height + 165, "VBL")

    # shields beside the outputs reach the rows' VSS tracks
    top_vss = row_y + trim.track_y["VSS"]
    for net, x in nmos.columns:
        if net == "VSS":
            cv.box("met3", nmos_dx + x - 165, -top_vss - 180, nmos_dx + x + 165, top_vss + 180, "VSS")
            for y in (top_vss, -top_vss):
                via_stack(cv, nmos_dx + x, y, "met2", "met3", "VSS")

    # the bias source's gate column lands on the bias NMOS block's ring, above and below
    for net, x in bias_p.columns:
        if net == "VSS":
            x += bias_p_dx
            for sign in (1, -1):
                y = sign * (bias_n_ring.top - rw // 2)
                land = bias_n_ring.left + rw // 2
                cv.box("met3", x - 165, min(0, y) - 180, x + 165, max(0, y) + 180, "VSS")
                cv.box("met3", x - 165, y - 165, land + 245, y + 165, "VSS")
                via_stack(cv, land, y, "met1", "met3", "VSS")

    # VDD of the bias PMOS well joins the PMOS block's ring on two mirrored met4 lines
    for sign in (1, -1):
        ends = [(snap((ring.left + ring.right) // 2), sign * (ring.top - rw // 2)) for ring in (bias_p_ring, pmos_ring)]
        y_line = sign * (max(bias_p_ring.top, pmos_ring.top) - rw // 2)
        for x, y in ends:
            via_stack(cv, x, y, "met1", "met4", "VDD")
            cv.box("met4", x - 165, min(y, y_line) - 165, x + 165, max(y, y_line) + 165, "VDD")
        cv.box("met4", ends[0][0] - 165, y_line - 165, ends[1][0] + 165, y_line + 165, "VDD")

    # enable lines out to the edges, named there
    edge = rise_to + 1200
    for side, sign in (("P", 1), ("N", -1)):
        for net, x in rows[side].rise_x.items():
            x += 0 if sign > 0 else shift
            y1, y2 = sorted((sign * (rise_to - 200), sign * edge))
            cv.box("met2", x - 130, y1, x + 130, y2, net)
            cv.label("met2", x - 130, y2 - 260 if sign > 0 else y1, x + 130, y2 if sign > 0 else y1 + 260, net)

    # ports on the axis blocks
    cv.label("met4", phic[0] - 165, -165, phic[0] + 165, 165, "PHIC")
    cv.label("met4", clock_left - 165, -165, clock_left + 165, 165, "CLK")
    if "VBL" in circ.ports:
        x = bias_n_dx + bias_n.column_x["VBL"]
        cv.label("met3", x - 165, -200, x + 165, 200, "VBL")
    out_x = pmos_dx + pmos.x_hi - 400
    for net, y in (("OUTP", lines["OUTP"]), ("OUTN", -lines["OUTP"])):
        cv.label("met2", out_x - 260, y - 130, out_x, y + 130, net)
    return cv, finish_report(cv, circ.name, tallies)
