"""PHIC pulse generator cell."""

from dataclasses import dataclass, field

from kurtile.primitives import gates, guard_ring
from kurtile.primitives.rows import (check_size, device_tallies, draw_row, finish_report, head_y, island_width,
                                     row_rules, strip_x, via_stack)
from kurtile.primitives.shapes import Canvas, DrawError, snap
from kurtile.tech import GRID


@dataclass
class Column:
    """One gate: its NMOS islands below its PMOS islands, its inputs' bus levels and its output."""

    nmos: list
    pmos: list
    levels: dict
    output: str
    clock: int = None                   # x of the input line, for a gate on the first input
    line: int = None                    # x of the output's line
    edges: dict = field(default_factory=dict)


def _nm(device):
    return round(device.w * 1000), round(device.l * 1000)


def _island(row, device, l, tech):
    """Give an island the rules of its device's finger width."""
    row.rules = row_rules(tech, _nm(device)[0], l)
    return row


def _columns(circ, l, tech):
    """Inverters left to right, each a column, neighbours' inputs on the other bus level."""
    device = circ.device
    try:
        stages = sorted(int(d.name[2:-1]) for d in circ.devices if d.name.startswith("MC") and d.name.endswith("N"))
        pairs = [(device(f"MC{k}N"), device(f"MC{k}P")) for k in stages]
    except (KeyError, ValueError) as error:
        raise DrawError(f"{circ.name} is not a pulse generator: {error}") from None
    if not stages or stages != list(range(1, len(stages) + 1)) or len(pairs) * 2 != len(circ.devices):
        raise DrawError(f"{circ.name}: a pulse generator is inverters MC1 to MCk and nothing else, found {stages}")

    # check finger counts
    for n, p in pairs:
        if n.fingers != p.fingers:
            raise DrawError(f"{n.name} and {p.name} are drawn one above the other and need one finger count")

    # alternate bus levels between gates
    # A bus never shares a level with the bus that ends at its source line.
    return [Column(nmos=[_island(gates.inverter_island(n.name, n.g, "VSS", n.d, n.fingers), n, l, tech)],
                   pmos=[_island(gates.inverter_island(p.name, p.g, "VDD", p.d, p.fingers), p, l, tech)],
                   levels={n.g: index % 2}, output=n.d)
            for index, (n, p) in enumerate(pairs)]


def _place(columns, tech, l):
    """Lay the columns left to right, one x for both rows, and set each output's line on its rightmost strip."""
    space = tech.nm("difftap.3")
    left = snap(l // 2)
    edge = 0
    for column in columns:
        ends = []
        for islands in (column.nmos, column.pmos):
            x = edge
            for row in islands:
                row.x_first = x + row.rules.end + left
                x += island_width(row.rules, len(row.fingers)) + space
            ends.append(x)
        edge = max(ends)
        column.line = max(strip_x(row.rules, row, s) for row in column.nmos + column.pmos
                          for s, net in enumerate(row.strips) if net == column.output)


class _Block:
    """Draws one row of islands, its gate buses and its output stubs, heads toward the channel."""

    def __init__(self, cv, columns, model, l):
        self.cv, self.columns, self.model, self.l = cv, columns, model, l
        self.sign = 1 if model == "nfet" else -1
        self.supply = "VSS" if model == "nfet" else "VDD"
        t = cv.tech
        self.via = t.nm("via.1a_a")
        # measure each via's reach
        self.m1_reach = self.via // 2 + t.nm("via.5a")
        self.m2_reach = self.via // 2 + t.nm("m2.5")
        self.head_reach = t.nm("licon.3") // 2 + t.nm("m1.5")
        # size pads of lone strips
        # A strip that only holds a via needs the via's enclosure and met1's least area.
        strip_w = columns[0].nmos[0].rules.strip_w
        area = round(t.rule("m1.6") * 1e6)
        self.pad = snap(max(2 * self.m1_reach, -(-area // strip_w)), up=True, step=2 * GRID)

    def islands(self, column):
        return column.nmos if self.model == "nfet" else column.pmos

    def bus_y(self, edge, level):
        """Height of a bus level in the cell, edge being the diffusion's head-side edge."""
        rules = self.islands(self.columns[0])[0].rules
        return edge + self.sign * (head_y(rules, level) - rules.w)

    def via_y(self, edge, column):
        """Height of a column's output vias: halfway up its narrowest island."""
        narrowest = min(row.rules.w for row in self.islands(column))
        return edge - self.sign * (narrowest - snap(narrowest // 2))

    def draw(self, edge, tallies):
        """Draw the row with its head-side diffusion edge at height edge."""
        cv = self.cv
        for column in self.columns:
            y = self.via_y(edge, column)
            outputs = []
            for row in self.islands(column):
                rules = row.rules
                row.levels = dict(column.levels)
                row.own_layers = False
                # land outputs on vias
                targets = [s for s, net in enumerate(row.strips) if net == column.output]
                row.targets = {s: self.sign * (y - edge) + rules.w for s in targets}
                with cv.placed(dy=edge - self.sign * rules.w, mirror_y=self.sign < 0):
                    draw_row(cv, rules, row, self.model, tallies)

                # pad outputs and inner strips
                for s, net in enumerate(row.strips):
                    if net == column.output:
                        outputs.append(strip_x(rules, row, s))
                        cv.centred("met1", outputs[-1], y, rules.strip_w, self.pad, net)
                    elif net != self.supply:
                        middle = snap(edge - self.sign * (rules.w // 2), step=2 * GRID)
                        cv.centred("met1", strip_x(rules, row, s), middle, rules.strip_w, self.pad, net)

            # join outputs on met2
            xs = sorted(outputs + [column.line])
            if xs[0] != xs[-1]:
                half = self.columns[0].nmos[0].rules.strip_w // 2
                cv.box("met2", xs[0] - self.m2_reach, y - half, xs[-1] + self.m2_reach, y + half, column.output)
            column.edges[self.model] = y

            # draw input buses
            for net, level in column.levels.items():
                heads = [row.x_first + k * row.rules.pitch for row in self.islands(column)
                         for k, (_, gate) in enumerate(row.fingers) if gate == net]
                source = column.clock if column.clock is not None and net == self.clock else self.source(net)
                y = self.bus_y(edge, level)
                bus_h = self.islands(column)[0].rules.bus_h
                left = min(source - self.m1_reach, heads[0] - self.head_reach)
                right = max(source + self.m1_reach, heads[-1] + self.head_reach)
                cv.box("met1", left, y - bus_h // 2, right, y + bus_h // 2, net)
                cv.centred("via", source, y, self.via, self.via)

    @property
    def clock(self):
        """The first gate's input, which no gate drives."""
        return self.columns[0].nmos[0].fingers[0][1]

    def source(self, net):
        return next(column.line for column in self.columns if column.output == net)

    def layers(self, edge):
        """Implant under the whole row and npc over every head."""
        cv, t = self.cv, self.cv.tech
        rows = [row for column in self.columns for row in self.islands(column)]
        left = snap(self.l // 2)
        x_lo = min(row.x_first - left - row.rules.end for row in rows)
        x_hi = max(row.x_first + (len(row.fingers) - 1) * row.rules.pitch + (self.l - left) + row.rules.end
                   for row in rows)
        widest = max(row.rules.w for row in rows)
        enc = t.nm("nsd.5a")
        implant = "nsdm" if self.model == "nfet" else "psdm"
        cv.box(implant, x_lo - enc, edge + self.sign * enc, x_hi + enc, edge - self.sign * (widest + enc))
        licon, npc = t.nm("licon.3"), t.nm("licon.15")
        cv.box("npc", x_lo, self.bus_y(edge, 0) - self.sign * (licon // 2 + npc),
               x_hi, self.bus_y(edge, 1) + self.sign * (licon // 2 + npc))

    def legs(self, edge, ring):
        """Run each supply strip's met1 away from the channel onto the ring."""
        rw = guard_ring.ring_width(self.cv.tech)
        far = ring.bottom + rw // 2 if self.sign > 0 else ring.top - rw // 2
        for column in self.columns:
            for row in self.islands(column):
                for s, net in enumerate(row.strips):
                    if net == self.supply:
                        x = strip_x(row.rules, row, s)
                        middle = edge - self.sign * (row.rules.w // 2)
                        half = row.rules.strip_w // 2
                        self.cv.box("met1", x - half, min(far, middle), x + half, max(far, middle), net)


def draw(circ, tech=None):
    """Draw the generator: NMOS row in a p-tap ring, PMOS row above in an n-well ring, met2 lines between."""
    cv = Canvas(circ.name, tech)
    t = cv.tech
    lengths = {_nm(d)[1] for d in circ.devices}
    if len(lengths) != 1:
        raise DrawError(f"{circ.name}: every device is drawn at one gate length, found {sorted(lengths)} nm")
    l = lengths.pop()
    for d in circ.devices:
        check_size(t, _nm(d)[0], l, d.fingers)
    columns = _columns(circ, l, t)
    tallies = device_tallies(circ)
    rw = guard_ring.ring_width(t)

    # place the gates
    _place(columns, t, l)

    # set the input lines: CLK of the generator, or A of a lone inverter
    # The first gate's input line stands one pitch left of it, a NAND2's CLK line over its first strip.
    first = columns[0].nmos[0]
    clock = first.fingers[0][1]
    columns[0].clock = strip_x(first.rules, first, 0) - first.rules.pitch
    for column in columns[1:]:
        if clock in column.levels:
            column.clock = strip_x(column.nmos[0].rules, column.nmos[0], 0)

    # draw the NMOS row
    nmos = _Block(cv, columns, "nfet", l)
    pmos = _Block(cv, columns, "pfet", l)
    mark = cv.mark()
    nmos.draw(0, tallies)
    nmos.layers(0)
    n_inner = cv.bbox_since(mark)

    # measure the PMOS row
    scratch = Canvas("scratch", t)
    probe = _Block(scratch, columns, "pfet", l)
    probe.draw(0, device_tallies(circ))
    probe.layers(0)
    below = scratch.bbox().bottom

    # draw the PMOS row above
    # Its ring stands a well margin and a p-tap spacing from the NMOS ring.
    n_outer = guard_ring.outline(t, n_inner)[0]
    gap = snap(t.nm("difftap.10") + t.nm("difftap.11"), up=True)
    p_edge = snap(n_outer.top + gap + rw + guard_ring.CLEARANCE - below, up=True)
    mark = cv.mark()
    pmos.draw(p_edge, tallies)
    pmos.layers(p_edge)
    p_inner = cv.bbox_since(mark)

    # draw both rings
    left, right = min(n_inner.left, p_inner.left), max(n_inner.right, p_inner.right)
    n_inner.left, n_inner.right = left, right
    p_inner.left, p_inner.right = left, right
    n_ring = guard_ring.draw(cv, n_inner, "nfet", "VSS", label=True)
    p_ring = guard_ring.draw(cv, p_inner, "pfet", "VDD", label=True)
    nmos.legs(0, n_ring)
    pmos.legs(p_edge, p_ring)

    # draw output lines
    half = first.rules.strip_w // 2
    for column in columns:
        x = column.line
        cv.box("met2", x - half, column.edges["nfet"] - nmos.m2_reach, x + half,
               column.edges["pfet"] + nmos.m2_reach, column.output)

    # join the input on met3 where more than one gate takes it
    middle = snap((n_ring.top + p_ring.bottom) // 2)
    clocked = [column for column in columns if column.clock is not None]
    for column in clocked:
        x = column.clock
        low, high = nmos.bus_y(0, column.levels[clock]), pmos.bus_y(p_edge, column.levels[clock])
        cv.box("met2", x - half, low - nmos.m2_reach, x + half, high + nmos.m2_reach, clock)
    xs = sorted(column.clock for column in clocked)
    if len(xs) > 1:
        width = t.nm("m3.1")
        for x in xs:
            via_stack(cv, x, middle, "met2", "met3", clock)
        cv.box("met3", xs[0] - width // 2, middle - width // 2, xs[-1] + width // 2, middle + width // 2, clock)
        cv.label("met3", xs[0] - width // 2, middle - width // 2, xs[0] + width // 2, middle + width // 2, clock)
    else:
        cv.label("met2", xs[0] - half, middle - half, xs[0] + half, middle + half, clock)

    # label the ports
    x = columns[-1].line
    cv.label("met2", x - half, middle - half, x + half, middle + half, columns[-1].output)
    return cv, finish_report(cv, circ.name, tallies)
