"""Drawing canvas and wiring estimate."""

import math
from contextlib import contextmanager
from dataclasses import dataclass, field

import klayout.db as kdb

from kurtile import tech as techmod

WIRING = ("poly", "li1", "met1", "met2", "met3", "met4", "met5")

# property key of the net a polygon belongs to
NET_KEY = "net"

# outer sides in nm of the bands in which an edge's fringe is followed out, the halo closing the last
FRINGE_BANDS = (25, 50, 100, 200, 400, 800)


class DrawError(ValueError):
    """A primitive was asked for something it can't draw legally."""


def snap(value, up=False, step=techmod.GRID):
    """Round a length in nm down, or up, to a multiple of the manufacturing grid."""
    return -(-value // step) * step if up else value // step * step


@dataclass
class DeviceReport:
    """Drawn size, diffusion and centroid of one device."""

    model: str
    w: float
    l: float
    fingers: int
    ad: float = 0.0
    as_: float = 0.0
    pd: float = 0.0
    ps: float = 0.0
    centroid: tuple = (0.0, 0.0)
    finger_centres: list = field(default_factory=list)


@dataclass
class Report:
    """What a primitive reports beside its cell."""

    cell: str
    devices: dict = field(default_factory=dict)
    wiring_ff: dict = field(default_factory=dict)
    ground_ff: dict = field(default_factory=dict)
    coupling_ff: dict = field(default_factory=dict)
    width_um: float = 0.0
    height_um: float = 0.0


class Canvas:
    """One klayout cell with shapes kept per layer and per net."""

    def __init__(self, name, tech=None, layout=None):
        self.tech = tech or techmod.load()
        self.layout = layout or kdb.Layout()
        self.layout.dbu = techmod.DBU_UM
        self.cell = self.layout.create_cell(name)
        self.nets = {}
        self.gates = []
        # frame maps local to cell coordinates: x -> dx + sx * x, y -> dy + sy * y
        self.frame = (0, 1, 0, 1)
        self.diffusion = kdb.Region()
        self.drawn = []
        # cell that shapes go into while a block is drawn as a cell of its own
        self.target = None

    def _x(self, x):
        dx, sx, _, _ = self.frame
        return dx + sx * x

    def _y(self, y):
        _, _, dy, sy = self.frame
        return dy + sy * y

    @contextmanager
    def placed(self, dx=0, dy=0, mirror_x=False, mirror_y=False):
        """Draw inside a frame moved by (dx, dy) and mirrored about its own axes."""
        saved = self.frame
        ox, sx, oy, sy = saved
        self.frame = (ox + sx * dx, -sx if mirror_x else sx, oy + sy * dy, -sy if mirror_y else sy)
        try:
            yield self
        finally:
            self.frame = saved

    @contextmanager
    def child(self, name):
        """Draw a block into a cell of its own, placed here as an instance at the block's left edge.

        Everything drawn meanwhile is kept in this canvas's nets, gates and
        boxes as if drawn here; labels stay in this cell, where the ports are.
        """
        if self.target is not None:
            raise DrawError(f"{name}: a block's cell can't hold another block's cell")
        cell = self.layout.create_cell(name)
        self.target = cell
        try:
            yield cell
        finally:
            self.target = None
        left = cell.bbox().left
        cell.transform(kdb.Trans(-left, 0))
        self.cell.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(left, 0)))

    @contextmanager
    def mirrored_child(self, cell):
        """Draw a block for the books only, and place the mirror of a drawn cell about the axis in its stead.

        The block drawn inside must be the exact mirror image of the cell, as
        the other side of a symmetric pair is; its nets and gates are kept.
        """
        if self.target is not None:
            raise DrawError(f"the mirror of {cell.name} can't stand inside another block's cell")
        scratch = self.layout.create_cell(f"{cell.name}_mirror_scratch")
        self.target = scratch
        try:
            yield
        finally:
            self.target = None
        # place the mirror where the block was drawn, and refuse it unless both are the same shapes
        drawn = scratch.bbox()
        mirror = kdb.Trans(kdb.Trans.M0, 0, 0)
        placed = cell.bbox().transformed(mirror)
        trans = kdb.Trans(kdb.Trans.M0, drawn.left - placed.left, drawn.bottom - placed.bottom)
        for index in self.layout.layer_indexes():
            ours = kdb.Region(cell.begin_shapes_rec(index)).transformed(trans)
            if not (ours ^ kdb.Region(scratch.begin_shapes_rec(index))).is_empty():
                raise DrawError(f"the mirror of {cell.name} differs from the block drawn in its stead "
                                f"on layer {self.layout.get_info(index)}")
        self.layout.delete_cell(scratch.cell_index())
        self.cell.insert(kdb.CellInstArray(cell.cell_index(), trans))

    def mark(self):
        """Remember how many shapes are drawn, for the box of what follows."""
        return len(self.drawn)

    def local_bbox_since(self, mark):
        """Box of the shapes drawn since a mark, in the current frame."""
        box = self.bbox_since(mark)
        dx, sx, dy, sy = self.frame
        xs = sorted(((box.left - dx) * sx, (box.right - dx) * sx))
        ys = sorted(((box.bottom - dy) * sy, (box.top - dy) * sy))
        return kdb.Box(xs[0], ys[0], xs[1], ys[1])

    def bbox_since(self, mark):
        """Box of the shapes drawn since a mark, in cell coordinates."""
        box = kdb.Box()
        for shape in self.drawn[mark:]:
            box += shape
        return box

    def _index(self, spec):
        return self.layout.layer(*spec)

    def box(self, layer, x1, y1, x2, y2, net=None):
        """Draw one rectangle in nm, refusing points off the grid."""
        x1, x2 = sorted((self._x(int(x1)), self._x(int(x2))))
        y1, y2 = sorted((self._y(int(y1)), self._y(int(y2))))
        if any(v % techmod.GRID for v in (x1, y1, x2, y2)):
            raise DrawError(f"{layer} box ({x1},{y1},{x2},{y2}) is off the {techmod.GRID} nm grid")
        if x2 <= x1 or y2 <= y1:
            raise DrawError(f"{layer} box ({x1},{y1},{x2},{y2}) is empty")
        shape = kdb.Box(x1, y1, x2, y2)
        (self.target or self.cell).shapes(self._index(self.tech.layers[layer])).insert(shape)
        self.drawn.append(shape)
        if layer == "diff":
            self.diffusion.insert(shape)
        if net is not None and layer in WIRING:
            self.nets.setdefault(net, {}).setdefault(layer, kdb.Region()).insert(shape)
        return shape

    def centred(self, layer, x, y, width, height, net=None):
        """Draw a rectangle around a centre point."""
        return self.box(layer, x - width // 2, y - height // 2,
                        x + width - width // 2, y + height - height // 2, net)

    def label(self, layer, x1, y1, x2, y2, text):
        """Mark a port with a pin shape and a text on one metal layer."""
        x1, x2 = sorted((self._x(x1), self._x(x2)))
        y1, y2 = sorted((self._y(y1), self._y(y2)))
        self.cell.shapes(self._index(self.tech.pins[layer])).insert(kdb.Box(x1, y1, x2, y2))
        where = kdb.Trans((x1 + x2) // 2, (y1 + y2) // 2)
        self.cell.shapes(self._index(self.tech.labels[layer])).insert(kdb.Text(text, where))

    def gate(self, device, x1, y1, x2, y2):
        """Remember one drawn gate for the centroid report."""
        self.gates.append((device, (self._x(x1) + self._x(x2)) / 2000.0,
                           (self._y(y1) + self._y(y2)) / 2000.0))

    def bbox(self):
        return self.cell.bbox()

    def wiring(self, halo=1000):
        """Estimate wiring capacitance in fF from the kit's coefficients.

        Returns each net's capacitance to substrate and the coupling of each
        pair of nets. Area capacitance counts where no lower conductor lies
        below, and overlap coupling between layers where one does. The fringe
        of every edge is followed out to the halo, or to the nearest shape that
        the edge faces on its own layer, and lands on the highest lower
        conductor below it or on the substrate, spreading as (2/pi) atan(d / g)
        over the gap g down to it. Fringe past the halo goes to the substrate.
        Sidewall coupling on one layer is cap / (spacing + offset) between an
        edge and the nearest facing edge of another net within the halo. Poly
        over diffusion is gate, not wire, but the wires above it couple to it.
        """
        t = self.tech
        regions = self._wiring_regions()
        conductors = self._conductors(regions)
        boxes = {layer: {net: region.bbox() for net, region in by_net.items()}
                 for layer, by_net in conductors.items()}
        coupling = {}

        def add(a, b, af):
            key = tuple(sorted((a, b)))
            coupling[key] = coupling.get(key, 0.0) + af

        # sidewall coupling of nets within a halo on one layer, and the parts of edges that face a shape
        facing = {}
        for layer, by_net in regions.items():
            # skip poly's coupling where the kit states no sidewall coefficient for it
            sidewall = t.sidewall_cap.get(layer) if layer == "poly" else t.sidewall_cap[layer]
            owners = _edge_owners(by_net)
            for a, region in by_net.items():
                near = boxes[layer][a].enlarged(halo, halo)
                others = kdb.Region()
                for b, other in by_net.items():
                    if b != a and near.touches(boxes[layer][b]):
                        others += other
                parts = facing.setdefault((layer, a), [])
                # Take the shapes of every other net in one check, so that a shape between two nets shields them.
                for pair in region.separation_check(others, halo, False, kdb.Metrics.Projection).each():
                    parts.append((pair.distance(), pair.first))
                    if sidewall:
                        cap, offset = sidewall
                        # each pair is found from both of its nets, so each finding adds half
                        add(a, _owner(owners, pair.second),
                            cap * pair.first.length() * 1e-3 / (pair.distance() * 1e-3 + offset) / 2)
                for pair in region.space_check(halo, False, kdb.Metrics.Projection).each():
                    parts += [(pair.distance(), pair.first), (pair.distance(), pair.second)]

        # area and fringe to substrate, and fringe onto lower conductors
        ground = {}
        below = self.diffusion.merged()
        unions = {layer: _union(by_net) for layer, by_net in conductors.items()}
        tagged = {layer: _tagged(by_net) for layer, by_net in conductors.items()}
        for index, layer in enumerate(WIRING):
            by_net = regions.get(layer, {})
            area = _open_area(by_net, below)
            lower_layers = [lower for lower in reversed(WIRING[:index]) if conductors.get(lower)]
            perimeter = t.fringe_cap[layer]
            for net, region in by_net.items():
                af = area.get(net, 0) * 1e-6 * t.area_cap[layer]
                # Follow edges that run one way apart from those that run the other, because the fringe of two
                # facing edges of one net would otherwise share the gap between them.
                reaches = ([], [])
                for (shield, way), edges in _shielded_parts(region, facing.get((layer, net), [])).items():
                    # send the fringe past the halo of an edge that faces nothing to the substrate
                    if shield is None:
                        af += perimeter * edges.length() * 1e-3 * (1 - _fringe_share(t.height[layer], halo))
                    reaches[way].append((halo if shield is None else min(shield, halo), edges))
                for lower, other, share, landed in (landing for some in reaches for landing in _fringe_landings(
                        some, region, lower_layers, unions, tagged, t, layer)):
                    if lower is None:
                        af += perimeter * share * landed
                    elif other != net:
                        add(net, other, t.side_overlap_cap[(layer, lower)] * share * landed)
                ground[net] = ground.get(net, 0.0) + af
            for region in by_net.values():
                below += region
            below.merge()

        # overlap of nets on different layers
        for index, upper in enumerate(WIRING):
            for lower in WIRING[:index]:
                if upper not in regions or lower not in conductors:
                    continue
                cap = t.overlap_cap[(upper, lower)]
                for a, ra in regions[upper].items():
                    for b, rb in conductors[lower].items():
                        if a != b and boxes[upper][a].overlaps(boxes[lower][b]):
                            area = (ra & rb).area() * 1e-6
                            if area:
                                add(a, b, cap * area)

        ground_ff = {net: round(af * 1e-3, 4) for net, af in ground.items()}
        coupling_ff = {f"{a} {b}": round(af * 1e-3, 4) for (a, b), af in sorted(coupling.items())}
        return ground_ff, coupling_ff

    def _wiring_regions(self):
        """Merged shapes of each net on each wiring layer, poly off the diffusion."""
        regions = {}
        for net, layers in self.nets.items():
            for layer, region in layers.items():
                merged = region.merged()
                if layer == "poly":
                    merged = merged - self.diffusion
                regions.setdefault(layer, {})[net] = merged
        return regions

    def _conductors(self, regions):
        """The wiring regions with each net's gates added to its poly, as the wires above see them."""
        conductors = {layer: dict(by_net) for layer, by_net in regions.items()}
        for net, layers in self.nets.items():
            if "poly" not in layers:
                continue
            gates = layers["poly"].merged() & self.diffusion
            if gates.is_empty():
                continue
            poly = conductors.setdefault("poly", {})
            poly[net] = (poly[net] + gates).merged() if net in poly else gates
        return conductors


def _fringe_share(gap, distance):
    """Share of an edge's fringe that lands within a distance in nm of the edge on a conductor a gap in um below."""
    return 2 / math.pi * math.atan(distance * 1e-3 / gap)


def _fringe_landings(reaches, region, lower_layers, unions, tagged, tech, layer):
    """Where the fringe of one net's edges lands, on lower conductors or on the substrate.

    reaches lists (reach in nm, edges). The fringe is followed out in bands,
    each edge as far as its reach. In each band the highest conductor below
    takes the band's share over the gap down to it, and the substrate the
    share over the wire's height where no conductor lies below, each times
    its area in the band over the band's depth. Yields (lower layer, net,
    share, length in um), with None for the layer and net of the substrate.
    """
    if not reaches:
        return
    farthest = max(reach for reach, _ in reaches)
    span = kdb.Box()
    for _, edges in reaches:
        span += edges.bbox()
    span = kdb.Region(span.enlarged(farthest, farthest))
    height = tech.height[layer]
    gaps = {lower: height - tech.height[lower] - tech.thickness[lower] for lower in lower_layers}

    # cut the lower conductors down to the span once, since the bands are small
    near = {lower: (unions[lower] & span,
                    tagged[lower].and_(span, kdb.Region.NoPropertyConstraint)) for lower in lower_layers}
    own = region & span

    # Close a band at every edge's reach too, so that an edge reaches through whole bands only.
    outers = sorted({band for band in FRINGE_BANDS if band < farthest} | {reach for reach, _ in reaches})
    inner, inside = 0, kdb.Region()
    for outer in outers:
        grown = kdb.Region()
        for reach, edges in reaches:
            if reach >= outer:
                grown += edges.extended_out(outer)
        band = grown - inside - own
        inside = grown
        depth = (outer - inner) * 1e3

        # take each lower layer in turn, from the nearest down, and the substrate last
        for lower in lower_layers:
            union, by_net = near[lower]
            reached = band & union
            if reached.is_empty():
                continue
            share = _fringe_share(gaps[lower], outer) - _fringe_share(gaps[lower], inner)
            landed = {}
            for polygon in by_net.and_(reached, kdb.Region.NoPropertyConstraint).each():
                net = polygon.property(NET_KEY)
                landed[net] = landed.get(net, 0) + polygon.area()
            for net, area in sorted(landed.items()):
                yield lower, net, share, area / depth
            band -= reached
        share = _fringe_share(height, outer) - _fringe_share(height, inner)
        yield None, None, share, band.area() / depth
        inner = outer


def _shielded_parts(region, facing):
    """A region's edges by the distance in nm of the nearest shape they face, None where they face none, and by way.

    The way is 0 for an edge that runs right or up and 1 for one that runs
    left or down, so that two facing edges of one outline are never alike.
    """
    edges = region.edges()
    edges.merged_semantics = False
    taken, parts = kdb.Edges(), {}
    for distance, edge in sorted(facing, key=lambda item: item[0]):
        part = (kdb.Edges([edge]) - taken) & edges
        if part.is_empty():
            continue
        taken += part
        for piece in part.each():
            parts.setdefault((distance, _way(piece)), kdb.Edges()).insert(piece)
    for piece in (edges - taken).each():
        parts.setdefault((None, _way(piece)), kdb.Edges()).insert(piece)
    return parts


def _way(edge):
    """0 for an edge that runs right or up, 1 for one that runs left or down."""
    return 0 if edge.dx() > 0 or edge.dy() > 0 else 1


def _edge_owners(by_net):
    """Net of each edge of one layer, by the line that the edge lies on."""
    lines = {}
    for net, region in by_net.items():
        for edge in region.edges().each():
            key, low, high = _line_of(edge)
            lines.setdefault(key, []).append((low, high, net))
    return lines


def _owner(lines, edge):
    """Net whose edge holds a facing edge found by a check."""
    key, low, high = _line_of(edge)
    for start, end, net in lines.get(key, ()):
        if start <= low and high <= end:
            return net
    raise DrawError(f"no net's edge holds the facing edge {edge}")


def _line_of(edge):
    """Line and span of a horizontal or vertical edge."""
    if edge.dx() == 0:
        return ("x", edge.p1.x), min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y)
    if edge.dy() == 0:
        return ("y", edge.p1.y), min(edge.p1.x, edge.p2.x), max(edge.p1.x, edge.p2.x)
    raise DrawError(f"edge {edge} is neither horizontal nor vertical")


def _tagged(by_net):
    """Shapes of every net on one layer, each carrying its net."""
    tagged = kdb.Region()
    for net, region in by_net.items():
        for polygon in region.each():
            tagged.insert(kdb.PolygonWithProperties(polygon, {NET_KEY: net}))
    return tagged


def _union(by_net):
    """Merged shapes of every net on one layer."""
    union = kdb.Region()
    for region in by_net.values():
        union += region
    return union.merged()


def _open_area(by_net, below):
    """Area in nm2 of each net of one layer that lies over no lower conductor.

    The uncovered part is cut from the untagged layer and then given its nets
    by one AND with the tagged layer, because a NOT on the tagged layer is
    several times slower.
    """
    plain, tagged = kdb.Region(), kdb.Region()
    for net, region in by_net.items():
        plain += region
        for polygon in region.each():
            tagged.insert(kdb.PolygonWithProperties(polygon, {NET_KEY: net}))
    area = {}
    for polygon in tagged.and_with(plain - below, kdb.Region.NoPropertyConstraint).each():
        net = polygon.property(NET_KEY)
        area[net] = area.get(net, 0) + polygon.area()
    return area
