"""Comparator cell."""

import copy
from dataclasses import dataclass

import klayout.db as kdb

from kurtile import circuit as circuits
from kurtile.primitives import guard_ring, interp_pair, latch, trim_array
from kurtile.primitives.rows import (TRACK_PITCH, Row, check_size, cut_pads, device_tallies, draw_facing,
                                     draw_mirrored, draw_row, facing_track, finish_report, head_y, island_width,
                                     min_area_side, row_rules, via_stack)
from kurtile.primitives.shapes import Canvas, DrawError, snap

# Keep 800 nm between the rings of neighbouring blocks.
RING_GAP = 800

# Exchange the nodes and devices of the blocks that share PHIC across the axis between their two rows.
FEET = {"FP": "FN", "FN": "FP", "MFP": "MFN", "MFN": "MFP", "MUP": "MUN", "MUN": "MUP",
        "YP": "YN", "YN": "YP", "ZP": "ZN", "ZN": "ZP", "MQP": "MQN", "MQN": "MQP"}

# Land a branch row's bias bus this far left of its first finger.
LAND = 1400

# devices that every trim scheme's drawing holds
CORE = {"MBS", "MBD", "MBC", "MT", "MN1", "MN2", "MP1", "MP2", "MR1", "MR2", "MR3", "MR4",
        "MOPN", "MOPP", "MONN", "MONP", "M1", "M2", "M3", "M4", "MD"}


@dataclass
class Trim:
    """The trim that a description asks for, as the drawing reads it.

    switch is the P side's device in the block that shares PHIC across the
    axis, with its drain and source nets: the PHIC switch MQP (YP to ZP) of
    the reset tap, or the foot MFP (FP to VSS or TAIL).
    """

    scheme: str
    switch: str
    size: circuits.Size
    drain: str
    source: str
    tap: circuits.Size = None
    pulled: bool = False

    def tracks(self):
        """Tracks of the switches' block from its rows outwards: drain, source, VSS and VB."""
        return [self.drain, self.source] + (["VSS"] if self.source != "VSS" else []) + ["VB"]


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


def _bias_pmos(cv, sizes, tallies, bias_track):
    """Current source of VB: MBS with its gate on VSS, one finger a row, VB level with the trim switches' VB track."""
    rules = _rules_of(cv, sizes.bias_source)
    source = Row(fingers=[("MBS", "VSS")] * _halves(sizes.bias_source, "the bias source"), strips=[], levels={})
    source.strips = ["VDD" if k % 2 == 0 else "VB" for k in range(len(source.fingers) + 1)]
    return draw_mirrored(cv, rules, "pfet", tallies, [source], {}, {"VSS": 0}, {"VDD": 0, "VB": bias_track},
                         [("VSS", "right", "full")])


def _port_stack(cv, x, net):
    """Take a net from its column's stub on the axis up to met4, with met3 of the least area."""
    side = min_area_side(cv.tech, "met3")
    cv.centred("met3", x, 0, side, side, net)
    via_stack(cv, x, 0, "met3", "met4", net)


def _pull(cv, size, tallies):
    """Pull-ups of the feet: MUP above the axis and MUN below, sharing their PHIC gate."""
    rules = _rules_of(cv, size)
    pull = Row(fingers=[("MUP", "PHIC")] * size.fingers, strips=[], levels={})
    pull.strips = ["VDD" if k % 2 == 0 else "FP" for k in range(len(pull.fingers) + 1)]
    geometry = draw_facing(cv, rules, "pfet", tallies, [pull], FEET, ["FP", "VDD"], [("PHIC", "right")])
    _port_stack(cv, geometry.column_x["PHIC"], "PHIC")
    return geometry


def _bias_nmos(cv, sizes, tallies, trim):
    """Trim switches and bias diode: the P side's switch above the axis and the N side's below, then MBD over both.

    The switches are the PHIC switches MQP and MQN of the reset taps, or the
    feet MFP and MFN. The rows share their gates across the axis, so PHIC
    reaches both switches on one short bus. The switches take the fewest
    strips of their drain node, the source strips at both ends.
    """
    rules = _rules_of(cv, trim.size)
    switches = Row(fingers=[(trim.switch, "PHIC")] * trim.size.fingers, strips=[], levels={})
    switches.strips = [trim.source if k % 2 == 0 else trim.drain for k in range(len(switches.fingers) + 1)]

    # Put an odd diode finger in the upper row, which leaves the only asymmetry on VB, in the bias block.
    count = sizes.bias_diode.fingers
    diode = Row(fingers=[("MBD", "VB")] * (count - count // 2), strips=[], levels={},
                rules=_rules_of(cv, sizes.bias_diode), lower=count // 2)
    diode.strips = ["VSS" if k % 2 == 0 else "VB" for k in range(len(diode.fingers) + 1)]
    # Put the Y column outermost, so that its line leaves the block rightwards without crossing the Z column.
    rising = ["ZP", "YP"] if trim.scheme == "reset_tap" else [trim.drain]
    columns = [("PHIC", "left"), ("VB", "right")] + [(net, "right") for net in rising] \
        + ([("TAIL", "right")] if trim.source == "TAIL" else [])
    geometry = draw_facing(cv, rules, "nfet", tallies, [switches, diode], FEET, trim.tracks(), columns)

    # add stubs and landings
    for net in rising:
        via_stack(cv, geometry.column_x[net], -geometry.track_y[net], "met2", "met3", FEET[net])
    _port_stack(cv, geometry.column_x["PHIC"], "PHIC")
    if trim.source == "TAIL":
        via_stack(cv, geometry.column_x["TAIL"], 0, "met2", "met3", "TAIL")
    return geometry


@dataclass
class Reservoir:
    """Where one side's half of the reservoir put its parts, in its own frame."""

    buses: list
    tracks: list
    column_x: int


def _reservoir(cv, sizes, tallies, per_row):
    """One side's half of the reservoir MBC: rows of per_row fingers in pairs facing a shared VB bus.

    The lower row of a pair has its heads above, the upper row its heads
    below, on the same line; neighbouring pairs share a VSS track. A met3
    column on the left joins the VB buses.
    """
    rules = _rules_of(cv, sizes.bias_cap)
    count = _halves(sizes.bias_cap, "the reservoir")
    rows = [per_row] * (count // per_row) + ([count % per_row] if count % per_row else [])
    clear = rules.strip_w // 2 + rules.endcap + 170
    heads = head_y(rules, 0)
    pitch = 2 * (heads + clear)
    x_first = rules.end + snap(rules.l // 2)
    buses, tracks = set(), set()

    # draw the paired rows
    for index, fingers in enumerate(rows):
        pair, upper = divmod(index, 2)
        base = pair * pitch
        row = Row(fingers=[("MBC", "VB")] * fingers, strips=["VSS"] * (fingers + 1), levels={"VB": 0},
                  x_first=x_first)
        row.targets = {k: -clear for k in range(fingers + 1)}
        with cv.placed(dy=base + 2 * heads if upper else base, mirror_y=bool(upper)):
            draw_row(cv, rules, row, "nfet", tallies)
        buses.add(base + heads)
        tracks.add(base + 2 * heads + clear if upper else base - clear)

    # draw tracks, buses and column
    column = -600
    right = island_width(rules, per_row) + 300
    half = rules.strip_w // 2
    for y in sorted(tracks):
        cv.box("met2", column - 400, y - half, right, y + half, "VSS")
    for y in sorted(buses):
        cv.box("met1", column - 400, y - rules.bus_h // 2, right, y + rules.bus_h // 2, "VB")
        via_stack(cv, column, y, "met1", "met3", "VB")
    cv.box("met3", column - 165, min(buses) - 180, column + 165, max(buses) + 180, "VB")
    # Pad a column of one bus to met3's minimum area, which its via's pad alone misses.
    if len(buses) == 1:
        side = min_area_side(cv.tech, "met3")
        cv.centred("met3", column, min(buses), side, side, "VB")
    return Reservoir(buses=sorted(buses), tracks=sorted(tracks), column_x=column)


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
        # measure the block apart
        scratch = Canvas("scratch", self.cv.tech)
        geometry = draw(scratch, copy.deepcopy(self.tallies))
        inner = scratch.bbox()
        outer = inner if own_ring else guard_ring.outline(self.cv.tech, inner)[0]
        well = self.cv.tech.nm("difftap.10") if model == "pfet" else 0
        dx = self.x + well - outer.left

        # draw it in place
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

        # Fill the gap between two neighbouring wells, because they would otherwise lie closer than the kit allows.
        if model == "pfet" and self.rings and self.rings[-1][1] == "pfet":
            last = self.rings[-1][0]
            self.cv.box("nwell", last.right + well, max(last.bottom, placed.bottom) - well,
                        placed.left - well, min(last.top, placed.top) + well)
        self.rings.append((placed, model))
        self.x = placed.right + well + RING_GAP
        return geometry, dx, placed


def _bridge(cv, left, right, net):
    """Join two neighbouring rings of one net with met1 across the gap between them."""
    rw = guard_ring.ring_width(cv.tech)
    bottom = max(left.bottom, right.bottom) + rw
    top = min(left.top, right.top) - rw
    cv.box("met1", left.right - rw, bottom, right.left + rw, bottom + rw, net)
    cv.box("met1", left.right - rw, top - rw, right.left + rw, top, net)


def _mirror(box):
    """A box's mirror image about the axis."""
    return kdb.Box(box.left, -box.top, box.right, -box.bottom)


def _branches(kinds):
    """Names of both sides' branch devices of some kinds, such as "IE" for MIP1 to MEN31."""
    return {f"M{kind}{side}{j}" for kind in kinds for side in "PN" for j in range(1, circuits.TRIM_BRANCHES + 1)}


def _refuse(circ, holds, required, drawn):
    """Refuse a description that lacks a device of the drawing or has one the drawing has no place for."""
    names = {d.name for d in circ.devices}
    missing = sorted(required - names)
    unknown = sorted(names - drawn)
    if missing or unknown:
        raise DrawError(f"{circ.name}: the drawing holds {holds}; it lacks {', '.join(missing) or 'nothing'} "
                        f"and has no place for {', '.join(unknown) or 'nothing'}")


def _terminals(circ, name, drain, gate, source):
    """Refuse a trim device whose drain, gate or source is not where the drawing puts it."""
    device = circ.device(name)
    if (device.d, device.g, device.s) != (drain, gate, source):
        raise DrawError(f"{circ.name}: the drawing puts {name} from {drain} (gate {gate}) to {source}, not "
                        f"{device.d} (gate {device.g}) to {device.s}")


def _scheme(circ, sizes):
    """Read the trim from the description: a reset tap and a PHIC switch a side, or a foot a side.

    A description with a tap or a PHIC switch is drawn as the reset-tap
    trim, any other as the mirror-foot trim; devices that the drawing of
    that trim has no place for are refused.
    """
    names = {d.name for d in circ.devices}
    if names & {"MSP", "MSN", "MQP", "MQN"}:
        _refuse(circ, "the bias, a reset tap and a PHIC switch a side and two devices a branch",
                {"MBS", "MBD", "MBC", "MSP", "MSN", "MQP", "MQN", "MIP1", "MIN1"},
                CORE | {"MSP", "MSN", "MQP", "MQN"} | _branches("IE"))
        for side, node in (("P", "OP"), ("N", "ON")):
            _terminals(circ, f"MS{side}", node, "CLK", f"Y{side}")
            _terminals(circ, f"MQ{side}", f"Y{side}", "PHIC", f"Z{side}")
            for j in range(1, circuits.TRIM_BRANCHES + 1):
                _terminals(circ, f"MI{side}{j}", f"Z{side}", "VB", f"X{side}{j}")
                _terminals(circ, f"ME{side}{j}", f"X{side}{j}", f"T{side}{j}", "VSS")
        return Trim(scheme="reset_tap", switch="MQP", size=sizes.gate, drain="YP", source="ZP", tap=sizes.tap)

    # read the feet and their pull-ups
    _refuse(circ, "the bias, a foot a side and a hold device a branch",
            {"MBS", "MBD", "MBC", "MFP", "MFN", "MHP1", "MHN1"},
            CORE | {"MFP", "MFN", "MUP", "MUN"} | _branches("IEH"))
    foot_to = circ.device("MFP").s
    if circ.device("MFN").s != foot_to or foot_to not in ("VSS", "TAIL"):
        raise DrawError(f"{circ.name}: both feet must pull to VSS or TAIL")
    pulled = "MUP" in names
    if pulled != ("MUN" in names):
        raise DrawError(f"{circ.name}: a pull-up on one side only")
    return Trim(scheme="mirror_foot", switch="MFP", size=sizes.foot, drain="FP", source=foot_to, pulled=pulled)


def _place_reservoir(cv, sizes, tallies, left, floor, bus, ceiling):
    """Find the fewest fingers a row that keep the reservoir under the ceiling, with a VB bus at height bus.

    The reservoir stands right of left and above floor. Returns the fingers
    a row and the move of the block's frame.
    """
    count = _halves(sizes.bias_cap, "the reservoir")
    for per_row in range(1, count + 1):
        scratch = Canvas("scratch", cv.tech)
        geometry = _reservoir(scratch, sizes, copy.deepcopy(tallies), per_row)
        outer = guard_ring.outline(cv.tech, scratch.bbox())[0]

        # take the lowest clear move
        moves = [bus - y for y in geometry.buses if bus - y + outer.bottom >= floor]
        if not moves:
            raise DrawError("the reservoir's VB bus can't meet the bias bus above the PMOS block")
        dy = min(moves)
        if dy + outer.top <= ceiling or per_row == count:
            return per_row, left - outer.left, dy


def draw(circ, tech=None, sizes=None):
    """Draw comparator Qi: bias, trim switches, tail, pair, latch, output inverters, trim rows and their rings."""
    sizes = sizes or circuits.ComparatorSizes()
    trim = _scheme(circ, sizes)
    taps = trim.scheme == "reset_tap"
    cv = Canvas(circ.name, tech)
    tallies = device_tallies(circ)
    assembly = Assembly(cv)
    assembly.tallies = tallies
    pair_circuit = circuits.interp_pair(int(circ.name.rsplit("q", 1)[1]), w=sizes.unit_w, l=sizes.unit_l)
    rw = guard_ring.ring_width(cv.tech)

    # place the axis blocks
    tracks = {net: facing_track(_rules_of(cv, trim.size), k) for k, net in enumerate(trim.tracks())}
    bias_p, bias_p_dx, bias_p_ring = assembly.place(lambda c, t: _bias_pmos(c, sizes, t, tracks["VB"]), "pfet",
                                                    "VDD", ties=[("VDD", (0,))])
    if trim.pulled:
        device = circ.device("MUP")
        size = circuits.Size(device.w, device.l, device.fingers)
        vdd = facing_track(_rules_of(cv, size), 1)
        pull, pull_dx, pull_ring = assembly.place(lambda c, t: _pull(c, size, t), "pfet", "VDD",
                                                  ties=[("VDD", (vdd, -vdd))])
    bias_n, bias_n_dx, bias_n_ring = assembly.place(lambda c, t: _bias_nmos(c, sizes, t, trim), "nfet", "VSS",
                                                    ties=[("VSS", (tracks["VSS"], -tracks["VSS"]))])
    tail, tail_dx, tail_ring = assembly.place(lambda c, t: _tail(c, sizes, t), "nfet", "VSS",
                                              ties=[("VSS", (TRACK_PITCH, -TRACK_PITCH))], label=True)
    with cv.child(f"{pair_circuit.name}_core"):
        pair, pair_dx, pair_ring = assembly.place(
            lambda c, t: interp_pair.draw_into(c, pair_circuit, t, labels=("VUP", "VUN", "VLP", "VLN")),
            "nfet", "VSS", own_ring=True)
    shield = latch.LINES["SHIELD"]
    with cv.child("kt_latch_core"):
        nmos, nmos_dx, nmos_ring = assembly.place(lambda c, t: latch.draw_nmos(c, sizes, t), "nfet", "VSS",
                                                  ties=[("VSS", (0, shield, -shield))])
        pmos, pmos_dx, pmos_ring = assembly.place(lambda c, t: latch.draw_pmos(c, sizes, t, tap=trim.tap),
                                                  "pfet", "VDD", ties=[("VDD", (0, shield, -shield))], label=True)
        latch_geometry = join_latch(cv, nmos, nmos_dx, pmos, pmos_dx, pmos_ring, taps)
    axis = list(assembly.rings)
    for left, right in ((bias_n_ring, tail_ring), (tail_ring, pair_ring), (pair_ring, nmos_ring)):
        _bridge(cv, left, right, "VSS")
    if trim.pulled:
        _bridge(cv, bias_p_ring, pull_ring, "VDD")

    # run lines between blocks
    lines = latch.LINES
    ends = {"nmos": nmos_dx + nmos.x_lo, "pmos": pmos_dx + pmos.x_lo}
    runs = [("TAIL", 0, tail_dx + tail.x_hi, pair_dx + pair.tail_x[0] + 200),
            ("DN", lines["DN"], pair_dx + pair.ends["DN"] - 300, ends["nmos"]),
            ("DP", -lines["DN"], pair_dx + pair.ends["DP"] - 300, ends["nmos"]),
            ("DP", lines["DP"], pair_dx + pair.ends["DP"] - 300, ends["pmos"]),
            ("DN", -lines["DP"], pair_dx + pair.ends["DN"] - 300, ends["pmos"])]
    for y in (tracks["VB"], -tracks["VB"]):
        runs.append(("VB", y, bias_p_dx + bias_p.x_hi, bias_n_dx + bias_n.x_lo))
    if trim.pulled:
        runs += [("FP", tracks["FP"], pull_dx + pull.x_hi, bias_n_dx + bias_n.x_lo),
                 ("FN", -tracks["FP"], pull_dx + pull.x_hi, bias_n_dx + bias_n.x_lo)]
    if trim.source == "TAIL":
        runs.append(("TAIL", 0, bias_n_dx + bias_n.column_x["TAIL"], tail_dx + tail.x_lo))
    for net, y, x1, x2 in runs:
        cv.box("met2", x1, y - 130, x2, y + 130, net)

    # run the clock line from the tail to the latch
    clock_left = tail_dx + tail.column_x["CLK"]
    via_stack(cv, clock_left, 0, "met3", "met4", "CLK")
    cv.box("met4", clock_left - 165, -165, latch_geometry["clock_x"][0] + 165, 165, "CLK")

    # join the PHIC stacks
    phic = [bias_n_dx + bias_n.column_x["PHIC"]] + ([pull_dx + pull.column_x["PHIC"]] if trim.pulled else [])
    pad = min_area_side(cv.tech, "met4")
    cv.box("met4", min(phic) - pad // 2, -pad // 2, max(phic) + pad // 2, pad // 2, "PHIC")

    # place the trim stacks
    top = max(box.top for box, _ in axis)
    row_y = top + RING_GAP + 2000
    trim_rules = row_rules(cv.tech, round(sizes.inject.w * 1000), round(sizes.inject.l * 1000))
    if taps:
        # Start the branch rows at the cell's left edge, because that leaves the reservoir room right of them.
        x_first = snap(min(box.left for box, _ in axis) + LAND + 300 + guard_ring.CLEARANCE + rw, up=True)
        reach_to = None
    else:
        # End the branch rows just before the latch's columns, where OP and ON rise to them.
        columns_x = [nmos_dx + x for _, x in nmos.columns]
        reach_to = max(columns_x) + 400
        width = trim_rules.end * 2 + 2 * circuits.TRIM_BRANCHES * trim_rules.l \
            + (2 * circuits.TRIM_BRANCHES - 1) * trim_rules.gap
        x_first = snap(min(columns_x) - 1000 - width + trim_rules.end + trim_rules.l // 2)
    land_x = x_first - LAND
    # Draw the N stack as the P stack's mirror image, unshifted, because that balances OP and ON best.
    # Place the N bank as a mirrored instance of the P bank's cell, which holds its exact mirror image.
    stacks, bank = {}, None
    for side, output, sign in (("P", "OP", 1), ("N", "ON", -1)):
        node, foot = (f"Z{side}", "VSS") if taps else (output, f"F{side}")
        drawing = cv.child("kt_trim_bank_core") if bank is None else cv.mirrored_child(bank)
        with drawing as made, cv.placed(dy=sign * row_y, mirror_y=sign < 0):
            stacks[side] = trim_array.draw(cv, sizes, tallies, side, circuits.TRIM_BRANCHES, node, foot, x_first,
                                           reach_to, land_x, RING_GAP, hold=not taps)
        bank = bank or made
    stack = stacks["P"]
    ring = kdb.Box(stack.ring.left, row_y + stack.ring.bottom, stack.ring.right, row_y + stack.ring.top)
    rings = {"P": ring, "N": _mirror(ring)}
    assembly.rings += [(rings[side], "nfet") for side in "PN"]
    hold, holds = ring, {}
    if stack.hold_ring is not None:
        box = stack.hold_ring
        hold = kdb.Box(box.left, row_y + box.bottom, box.right, row_y + box.top)
        holds = {"P": hold, "N": _mirror(hold)}
        assembly.rings += [(holds[side], "pfet") for side in "PN"]

    # join trim rings to blocks
    for side, sign in (("P", 1), ("N", -1)):
        for block in (bias_n_ring, tail_ring, pair_ring, nmos_ring):
            if block.right < rings[side].left + 1000 or block.left > rings[side].right - 1000:
                continue
            x = snap((max(block.left, rings[side].left) + min(block.right, rings[side].right)) // 2)
            y1, y2 = (block.top - rw, rings[side].bottom + rw) if sign > 0 else (rings[side].top - rw,
                                                                                  block.bottom + rw)
            cv.box("met1", x - 300, y1, x + 300, y2, "VSS")

    if not taps:
        # raise the output columns
        for net, sign in (("OP", 1), ("ON", -1)):
            x = nmos_dx + nmos.column_x[net]
            y = sign * (row_y + stack.track_y["OP"])
            cv.box("met3", x - 165, min(0, y) - 180 if sign < 0 else 0, x + 165,
                   max(0, y) + 180 if sign > 0 else 0, net)
            via_stack(cv, x, y, "met2", "met3", net)

        # raise the shields
        top_shield = row_y + stack.track_y["FP"]
        for net, x in nmos.columns:
            if net == "VSS":
                cv.box("met3", nmos_dx + x - 165, -top_shield, nmos_dx + x + 165, top_shield, "VSS")

    # Take VB up on met3 only to between the rings, then on met4, because met3 carries the mirror-foot X lines.
    x = bias_n_dx + bias_n.column_x["VB"]
    switch = snap((top + min(ring.bottom, hold.bottom)) // 2)
    bias_bus = row_y + stack.bus_y["VB"]
    cv.box("met3", x - 165, -switch - 180, x + 165, switch + 180, "VB")
    for sign in (1, -1):
        y1, y2 = sorted((sign * switch, sign * bias_bus))
        via_stack(cv, x, sign * switch, "met3", "met4", "VB")
        cv.box("met4", x - 165, y1 - 165, x + 165, y2 + 165, "VB")
        cv.box("met4", min(x, land_x) - 165, sign * bias_bus - 165, max(x, land_x) + 165, sign * bias_bus + 165, "VB")

    # raise the branch rows' nodes: the feet, or the Z nodes of the PHIC switches
    rise = "ZP" if taps else "FP"
    x = bias_n_dx + bias_n.column_x[rise]
    for net, sign in ((rise, 1), (FEET[rise], -1)):
        y = sign * (row_y + stack.track_y[rise])
        cv.box("met3", x - 165, min(sign * tracks[rise], y) - 180, x + 165, max(sign * tracks[rise], y) + 180, net)
        via_stack(cv, x, y, "met2", "met3", net)
        if x < stack.x_lo:
            cv.box("met2", x - 185, y - 130, stack.x_lo + 10, y + 130, net)
        elif x > stack.x_hi:
            cv.box("met2", stack.x_hi - 10, y - 130, x + 185, y + 130, net)

    # Run Y from the PHIC switches to the taps on met2 just above the axis blocks, below the rings over them.
    if taps:
        line = top + RING_GAP // 2
        if line + 130 + cv.tech.nm("m2.2") > ring.bottom:
            raise DrawError("the Y lines find no room between the axis blocks and the branch rows")
        x_switch = bias_n_dx + bias_n.column_x["YP"]
        x_tap = latch_geometry["tap_x"]
        for net, sign in (("YP", 1), ("YN", -1)):
            for x, y in ((x_switch, tracks["YP"]), (x_tap, latch.TAP_LINE)):
                cv.box("met3", x - 165, min(sign * y, sign * line) - 180, x + 165, max(sign * y, sign * line) + 180,
                       net)
                via_stack(cv, x, sign * line, "met2", "met3", net)
            cv.box("met2", x_switch - 185, sign * line - 130, x_tap + 185, sign * line + 130, net)

    # land the bias source's gate
    for net, x in bias_p.columns:
        if net == "VSS":
            x += bias_p_dx
            for sign in (1, -1):
                y = sign * (bias_n_ring.top - rw // 2)
                land = bias_n_ring.left + rw // 2
                cv.box("met3", x - 165, min(0, y) - 180, x + 165, max(0, y) + 180, "VSS")
                cv.box("met3", x - 165, y - 165, land + 245, y + 165, "VSS")
                via_stack(cv, land, y, "met1", "met3", "VSS")

    # join the wells on met4
    wells = [bias_p_ring, pmos_ring]
    for sign, side in ((1, "P"), (-1, "N")):
        ends = [(snap((well.left + well.right) // 2), sign * (well.top - rw // 2)) for well in wells]
        y_line = sign * (max(well.top for well in wells) - rw // 2)
        for x, y in ends:
            via_stack(cv, x, y, "met1", "met4", "VDD")
            cv.box("met4", x - 165, min(y, y_line) - 165, x + 165, max(y, y_line) + 165, "VDD")
        cv.box("met4", min(x for x, _ in ends) - 165, y_line - 165, max(x for x, _ in ends) + 165, y_line + 165,
               "VDD")
        if not holds:
            continue

        # Land on the hold ring's outer corner, because the X lines enter it from the branch row.
        x0, y0 = ends[1]
        x1 = holds[side].right - rw // 2
        y1 = holds[side].top - rw // 2 if sign > 0 else holds[side].bottom + rw // 2
        via_stack(cv, x1, y1, "met1", "met4", "VDD")
        cv.box("met4", x0 - 165, min(y0, y1) - 165, x0 + 165, max(y0, y1) + 165, "VDD")
        cv.box("met4", x1 - 165, y1 - 165, x0 + 165, y1 + 165, "VDD")

    # place the reservoir
    left = max(ring.right, hold.right) + RING_GAP
    floor = max([box.top for box, _ in axis if box.right > left] + [0]) + RING_GAP
    if taps:
        # Keep the reservoir a ring gap above every axis block, because the Y lines run over all of them.
        floor = max(floor, top + RING_GAP)
    per_row, dx, dy = _place_reservoir(cv, sizes, tallies, left, floor, bias_bus, row_y + stack.edge)
    for side, sign in (("P", 1), ("N", -1)):
        mark = cv.mark()
        with cv.placed(dx=dx, dy=sign * dy, mirror_y=sign < 0):
            reservoir = _reservoir(cv, sizes, tallies, per_row)
            inner = guard_ring.draw(cv, cv.local_bbox_since(mark), "nfet", "VSS", label=False)
            _tie(cv, inner, reservoir.tracks, "VSS")
        box = cv.bbox_since(mark)
        assembly.rings.append((box, "nfet"))
        _bridge(cv, rings[side], box, "VSS")
        y = sign * bias_bus
        cv.box("met2", stack.link_x - 130, y - 130, dx + reservoir.column_x + 185, y + 130, "VB")

    # label the ports
    cv.label("met4", phic[0] - 165, -165, phic[0] + 165, 165, "PHIC")
    cv.label("met4", clock_left - 165, -165, clock_left + 165, 165, "CLK")
    return cv, finish_report(cv, circ.name, tallies)


def join_latch(cv, nmos, nmos_dx, pmos, pmos_dx, pmos_ring, tap):
    """Join the latch's NMOS and PMOS blocks: outputs and shields between them, the clock columns, OUTP and OUTN.

    Returns the x of the clock columns and of the tap's Y column.
    """
    lines = latch.LINES
    mirror = {"OP": "ON", "ON": "OP", "OUTP": "OUTN"}
    start, end = nmos_dx + nmos.x_hi, pmos_dx + pmos.x_lo

    # run the outputs and the shields between them
    for net in ("OP", "ON", "OUTP"):
        for name, y in ((net, lines[net]), (mirror[net], -lines[net])):
            cv.box("met2", start, y - 130, end, y + 130, name)
    for y in (lines["SHIELD"], -lines["SHIELD"]):
        cv.box("met2", start, y - 130, pmos_ring.left - 300, y + 130, "VSS")

    # join the clock columns on met4
    clocks = [pmos_dx + x for net, x in pmos.columns if net == "CLK"]
    clock_right = max(clocks + [pmos_dx + x for _, x in pmos.columns])
    for x in clocks:
        via_stack(cv, x, 0, "met3", "met4", "CLK")
    cv.box("met4", min(clocks) - 165, -165, clock_right + 165, 165, "CLK")

    # take YN up to met3 beside YP's column
    tap_x = None
    if tap:
        tap_x = pmos_dx + pmos.column_x["YP"]
        via_stack(cv, tap_x, -latch.TAP_LINE, "met2", "met3", "YN")

    # name the buffered outputs
    out_x = pmos_dx + pmos.x_hi - 400
    for net, y in (("OUTP", lines["OUTP"]), ("OUTN", -lines["OUTP"])):
        cv.label("met2", out_x - 260, y - 130, out_x, y + 130, net)
    return {"clock_x": sorted(clocks), "tap_x": tap_x}
