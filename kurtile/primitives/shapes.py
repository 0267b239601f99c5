"""Drawing canvas and wiring estimate."""

from contextlib import contextmanager
from dataclasses import dataclass, field

import klayout.db as kdb

from kurtile import tech as techmod

WIRING = ("poly", "li1", "met1", "met2", "met3", "met4", "met5")

# property key of the net a polygon belongs to
NET_KEY = "net"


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
        below, and fringe counts on every edge that no lower conductor overlaps
        anywhere along it. Sidewall coupling on one layer is cap / (spacing +
        offset) for spacings under the halo, and overlap coupling is counted
        between layers. Poly over diffusion is gate, not wire.
        """
        t = self.tech
        regions = self._wiring_regions()
        boxes = {layer: {net: region.bbox() for net, region in by_net.items()}
                 for layer, by_net in regions.items()}
        coupling = {}

        def add(a, b, af):
            key = tuple(sorted((a, b)))
            coupling[key] = coupling.get(key, 0.0) + af

        # substrate, each layer against the conductors below it
        ground = {}
        below = self.diffusion.merged()
        for layer in WIRING:
            by_net = regions.get(layer, {})
            area, length = _open_area(by_net, below), _open_edges(by_net, below)
            for net in by_net:
                af = (area.get(net, 0) * 1e-6 * t.area_cap[layer]
                      + length.get(net, 0) * 1e-3 * t.fringe_cap[layer])
                ground[net] = ground.get(net, 0.0) + af
            for region in by_net.values():
                below += region
            below.merge()

        # sidewall coupling of nets within a halo on one layer
        for layer, by_net in regions.items():
            # skip poly where the kit states no sidewall coefficient for it
            if layer == "poly" and layer not in t.sidewall_cap:
                continue
            cap, offset = t.sidewall_cap[layer]
            nets = sorted(by_net)
            for i, a in enumerate(nets):
                near = boxes[layer][a].enlarged(halo, halo)
                for b in nets[i + 1:]:
                    if not near.touches(boxes[layer][b]):
                        continue
                    pairs = by_net[a].separation_check(by_net[b], halo, False, kdb.Metrics.Projection)
                    for pair in pairs.each():
                        length = pair.first.length() * 1e-3
                        add(a, b, cap * length / (pair.distance() * 1e-3 + offset))

        # overlap of nets on different layers
        for index, upper in enumerate(WIRING):
            for lower in WIRING[:index]:
                if upper not in regions or lower not in regions:
                    continue
                cap = t.overlap_cap[(upper, lower)]
                for a, ra in regions[upper].items():
                    for b, rb in regions[lower].items():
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


def _open_edges(by_net, below):
    """Length in nm of each net's edges on one layer that no lower conductor overlaps.

    Only whole edges count, found as the edges that come back unchanged from
    the outside part. Edges.outside gives the same edges but is two orders of
    magnitude slower against a large merged region.
    """
    owners = {}
    edges = kdb.Edges()
    edges.merged_semantics = False
    for net, region in by_net.items():
        for edge in region.edges().each():
            if edge not in owners:
                edges.insert(edge)
            owners.setdefault(edge, []).append(net)
    length = {}
    for edge in edges.in_(edges.outside_part(below)).each():
        for net in owners[edge]:
            length[net] = length.get(net, 0) + edge.length()
    return length
