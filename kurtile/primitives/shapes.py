"""Drawing canvas and contact stacks."""

from dataclasses import dataclass, field

import klayout.db as kdb

from kurtile import tech as techmod

WIRING = ("poly", "li1", "met1", "met2", "met3", "met4", "met5")


class DrawError(ValueError):
    """A primitive was asked for something it can't draw legally."""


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
        self.frame = (0, 1)

    def _y(self, y):
        offset, sign = self.frame
        return offset + sign * y

    def _index(self, spec):
        return self.layout.layer(*spec)

    def box(self, layer, x1, y1, x2, y2, net=None):
        """Draw one rectangle in nm, refusing points off the grid."""
        x1, x2 = sorted((int(x1), int(x2)))
        y1, y2 = sorted((self._y(int(y1)), self._y(int(y2))))
        if any(v % techmod.GRID for v in (x1, y1, x2, y2)):
            raise DrawError(f"{layer} box ({x1},{y1},{x2},{y2}) is off the {techmod.GRID} nm grid")
        if x2 <= x1 or y2 <= y1:
            raise DrawError(f"{layer} box ({x1},{y1},{x2},{y2}) is empty")
        shape = kdb.Box(x1, y1, x2, y2)
        self.cell.shapes(self._index(self.tech.layers[layer])).insert(shape)
        if net is not None and layer in WIRING:
            self.nets.setdefault(net, {}).setdefault(layer, kdb.Region()).insert(shape)
        return shape

    def centred(self, layer, x, y, width, height, net=None):
        """Draw a rectangle around a centre point."""
        return self.box(layer, x - width // 2, y - height // 2,
                        x + width - width // 2, y + height - height // 2, net)

    def label(self, layer, x1, y1, x2, y2, text):
        """Mark a port with a pin shape and a text on one metal layer."""
        y1, y2 = sorted((self._y(y1), self._y(y2)))
        self.cell.shapes(self._index(self.tech.pins[layer])).insert(kdb.Box(x1, y1, x2, y2))
        where = kdb.Trans((x1 + x2) // 2, (y1 + y2) // 2)
        self.cell.shapes(self._index(self.tech.labels[layer])).insert(kdb.Text(text, where))

    def gate(self, device, x1, y1, x2, y2):
        """Remember one drawn gate for the centroid report."""
        self.gates.append((device, (x1 + x2) / 2000.0, (self._y(y1) + self._y(y2)) / 2000.0))

    def bbox(self):
        return self.cell.bbox()

    def wiring_ff(self, exclude=None):
        """Estimate each net's capacitance to substrate from its drawn wires."""
        result = {}
        for net, layers in self.nets.items():
            total = 0.0
            for layer, region in layers.items():
                merged = region.merged()
                if exclude is not None and layer in exclude:
                    merged = merged - exclude[layer]
                area_um2 = merged.area() * 1e-6
                perimeter_um = merged.perimeter() * 1e-3
                total += (area_um2 * self.tech.area_cap[layer]
                          + perimeter_um * self.tech.fringe_cap[layer])
            result[net] = round(total * 1e-3, 4)
        return result
