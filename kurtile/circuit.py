"""Circuit descriptions."""

from dataclasses import dataclass, field

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

# default input unit: two fingers of the kit's smallest width
UNIT_W = 0.42
UNIT_L = 0.15
UNIT_FINGERS = 2


class CircuitError(ValueError):
    """A circuit description that the library refuses."""


@dataclass
class Device:
    """One transistor: terminals, finger size and finger count."""

    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    fingers: int
    dummy: bool = False

    def __post_init__(self):
        if self.model not in MODELS:
            raise CircuitError(f"{self.name}: unknown model {self.model!r}")
        if self.fingers < 1:
            raise CircuitError(f"{self.name}: a device needs at least one finger")


@dataclass
class Circuit:
    """A cell's ports and devices."""

    name: str
    ports: list
    devices: list = field(default_factory=list)

    def device(self, name):
        for d in self.devices:
            if d.name == name:
                return d
        raise KeyError(name)

    def nets(self):
        found = set(self.ports)
        for d in self.devices:
            found.update((d.d, d.g, d.s, d.b))
        return found


def unit_mos(model, w=UNIT_W, l=UNIT_L, fingers=UNIT_FINGERS, name=None):
    """A lone unit MOS with its body on the guard ring."""
    if fingers < 1:
        raise CircuitError("a unit MOS needs at least one finger")
    name = name or f"kt_{'nmos' if model == 'nfet' else 'pmos'}_unit"
    return Circuit(name=name, ports=["D", "G", "S", "B"],
                   devices=[Device("M1", model, "D", "G", "S", "B", w, l, fingers)])


def interp_pair(i, w=UNIT_W, l=UNIT_L, units=8, name=None):
    """Input devices of comparator Qi: m = i units on VUP/VUN, n = 8 - i on VLP/VLN."""
    if not isinstance(i, int) or isinstance(i, bool):
        raise CircuitError(f"comparator index must be an integer, not {i!r}")
    if not 1 <= i <= units - 1:
        raise CircuitError(f"m = {i} leaves a pair empty; m must lie between 1 and {units - 1}")
    if w < UNIT_W - 1e-9:
        raise CircuitError(f"finger width {w} um is under the kit's smallest transistor width {UNIT_W} um")
    m, n = i, units - i
    f = UNIT_FINGERS
    devices = [
        Device("M1", "nfet", "DP", "VUP", "TAIL", "VSS", w, l, f * m),
        Device("M2", "nfet", "DP", "VLP", "TAIL", "VSS", w, l, f * n),
        Device("M3", "nfet", "DN", "VUN", "TAIL", "VSS", w, l, f * m),
        Device("M4", "nfet", "DN", "VLN", "TAIL", "VSS", w, l, f * n),
        Device("MD", "nfet", "TAIL", "VSS", "VSS", "VSS", w, l, 4, dummy=True),
    ]
    return Circuit(name=name or f"kt_interp_pair_{i}",
                   ports=["DP", "DN", "TAIL", "VUP", "VUN", "VLP", "VLN", "VSS"], devices=devices)
