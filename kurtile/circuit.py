"""Circuit descriptions."""

from dataclasses import dataclass, field

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

# the kit's smallest transistor width
LEAST_W = 0.42

# default input unit: two fingers of 0.8/0.18 um, from trial 19 of the sizing study (Sizing guide)
UNIT_W = 0.8
UNIT_L = 0.18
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
    if w < LEAST_W - 1e-9:
        raise CircuitError(f"finger width {w} um is under the kit's smallest transistor width {LEAST_W} um")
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


@dataclass
class Size:
    """Finger width and length in um and finger count of one device."""

    w: float
    l: float
    fingers: int


# trim schemes: branches on the output over a foot that PHIC grounds, or behind a tap that CLK opens in reset
TRIM_SCHEMES = ("reset_tap", "mirror_foot")


@dataclass
class ComparatorSizes:
    """Device sizes and trim scheme of one comparator."""

    unit_w: float = UNIT_W
    unit_l: float = UNIT_L
    tail: Size = field(default_factory=lambda: Size(1.0, 0.15, 6))
    # Draw the latch rows in 1 um fingers, half as many, because their shorter tracks and buses took
    # 9 fF off OP and ON and the latch PMOS doubled (attempt 5, Benches guide).
    latch_n: Size = field(default_factory=lambda: Size(1.0, 0.15, 8))
    latch_p: Size = field(default_factory=lambda: Size(1.0, 0.15, 4))
    reset_out: Size = field(default_factory=lambda: Size(1.0, 0.15, 6))
    reset_drain: Size = field(default_factory=lambda: Size(1.0, 0.15, 2))
    inverter_n: Size = field(default_factory=lambda: Size(1.0, 0.15, 2))
    inverter_p: Size = field(default_factory=lambda: Size(1.0, 0.15, 2))
    trim_scheme: str = "reset_tap"
    inject: Size = field(default_factory=lambda: Size(0.42, 0.15, 1))
    enable: Size = field(default_factory=lambda: Size(0.42, 0.15, 1))
    hold: Size = field(default_factory=lambda: Size(0.42, 0.15, 1))
    foot: Size = field(default_factory=lambda: Size(0.42, 0.15, 4))
    tap: Size = field(default_factory=lambda: Size(0.42, 0.15, 2))
    gate: Size = field(default_factory=lambda: Size(0.42, 0.15, 4))
    bias_source: Size = field(default_factory=lambda: Size(0.42, 4.0, 2))
    bias_diode: Size = field(default_factory=lambda: Size(0.42, 0.15, 2))
    bias_cap: Size = field(default_factory=lambda: Size(0.42, 5.0, 24))


TRIM_BRANCHES = 31


def trim_ports(side):
    """Enable lines of one side, TP1 to TP31 or TN1 to TN31."""
    return [f"T{side}{j}" for j in range(1, TRIM_BRANCHES + 1)]


def comparator(i, sizes=None, name=None, bias=True):
    """Comparator Qi: interpolating pair, clocked tail, StrongARM latch, trim and output inverters."""
    sizes = sizes or ComparatorSizes()
    pair = interp_pair(i, w=sizes.unit_w, l=sizes.unit_l)
    devices = list(pair.devices)

    def add(name, model, d, g, s, size, b=None):
        body = b or ("VSS" if model == "nfet" else "VDD")
        devices.append(Device(name, model, d, g, s, body, size.w, size.l, size.fingers))

    # clocked tail and latch
    add("MT", "nfet", "TAIL", "CLK", "VSS", sizes.tail)
    add("MN1", "nfet", "OP", "ON", "DP", sizes.latch_n)
    add("MN2", "nfet", "ON", "OP", "DN", sizes.latch_n)
    add("MP1", "pfet", "OP", "ON", "VDD", sizes.latch_p)
    add("MP2", "pfet", "ON", "OP", "VDD", sizes.latch_p)

    # precharge switches
    add("MR1", "pfet", "OP", "CLK", "VDD", sizes.reset_out)
    add("MR2", "pfet", "ON", "CLK", "VDD", sizes.reset_out)
    add("MR3", "pfet", "DP", "CLK", "VDD", sizes.reset_drain)
    add("MR4", "pfet", "DN", "CLK", "VDD", sizes.reset_drain)

    # output inverters
    add("MOPN", "nfet", "OUTP", "OP", "VSS", sizes.inverter_n)
    add("MOPP", "pfet", "OUTP", "OP", "VDD", sizes.inverter_p)
    add("MONN", "nfet", "OUTN", "ON", "VSS", sizes.inverter_n)
    add("MONP", "pfet", "OUTN", "ON", "VDD", sizes.inverter_p)

    # trim branches
    if sizes.trim_scheme not in TRIM_SCHEMES:
        raise CircuitError(f"unknown trim scheme {sizes.trim_scheme!r}; known: {', '.join(TRIM_SCHEMES)}")
    for side, node in (("P", "OP"), ("N", "ON")):
        if sizes.trim_scheme == "reset_tap":
            # the tap joins the output to the branches while CLK resets it, and PHIC lets the current through
            add(f"MS{side}", "pfet", node, "CLK", f"Y{side}", sizes.tap)
            add(f"MQ{side}", "nfet", f"Y{side}", "PHIC", f"Z{side}", sizes.gate)
            for j, enable in enumerate(trim_ports(side), start=1):
                add(f"MI{side}{j}", "nfet", f"Z{side}", "VB", f"X{side}{j}", sizes.inject)
                add(f"ME{side}{j}", "nfet", f"X{side}{j}", enable, "VSS", sizes.enable)
        else:
            # injection on the output, enable to the side's foot, hold to VDD while disabled
            for j, enable in enumerate(trim_ports(side), start=1):
                add(f"MI{side}{j}", "nfet", node, "VB", f"X{side}{j}", sizes.inject)
                add(f"ME{side}{j}", "nfet", f"X{side}{j}", enable, f"F{side}", sizes.enable)
                add(f"MH{side}{j}", "pfet", f"X{side}{j}", enable, "VDD", sizes.hold)
            add(f"MF{side}", "nfet", f"F{side}", "PHIC", "VSS", sizes.foot)

    # bias: a long pfet source into a diode that the injection devices mirror, on a MOS reservoir
    if bias:
        add("MBS", "pfet", "VB", "VSS", "VDD", sizes.bias_source)
        add("MBD", "nfet", "VB", "VB", "VSS", sizes.bias_diode)
        add("MBC", "nfet", "VSS", "VB", "VSS", sizes.bias_cap)

    ports = (["VDD", "VSS", "CLK", "PHIC", "VUP", "VUN", "VLP", "VLN", "OUTP", "OUTN"]
             + trim_ports("P") + trim_ports("N") + ([] if bias else ["VB"]))
    return Circuit(name=name or f"kt_comparator_q{i}", ports=ports, devices=devices)


@dataclass
class PulseSizes:
    """Device sizes of the PHIC generator: three inverters, each a size of its own."""

    first_n: Size = field(default_factory=lambda: Size(0.42, 0.15, 1))
    first_p: Size = field(default_factory=lambda: Size(0.84, 0.15, 1))
    buffer_n: Size = field(default_factory=lambda: Size(0.42, 0.15, 2))
    buffer_p: Size = field(default_factory=lambda: Size(0.84, 0.15, 2))
    driver_n: Size = field(default_factory=lambda: Size(0.84, 0.15, 2))
    driver_p: Size = field(default_factory=lambda: Size(1.8, 0.15, 2))


def pulse(sizes=None, name="kt_pulse"):
    """PHIC generator: CLK inverted through three inverters, so PHIC is high while the comparators reset."""
    sizes = sizes or PulseSizes()
    devices = []

    def add(name, model, d, g, s, size):
        body = "VSS" if model == "nfet" else "VDD"
        devices.append(Device(name, model, d, g, s, body, size.w, size.l, size.fingers))

    # invert, buffer and drive
    for stage, (a, y, n, p) in enumerate((("CLK", "D1", sizes.first_n, sizes.first_p),
                                          ("D1", "D2", sizes.buffer_n, sizes.buffer_p),
                                          ("D2", "PHIC", sizes.driver_n, sizes.driver_p)), start=1):
        add(f"MC{stage}N", "nfet", y, a, "VSS", n)
        add(f"MC{stage}P", "pfet", y, a, "VDD", p)
    return Circuit(name=name, ports=["VDD", "VSS", "CLK", "PHIC"], devices=devices)


def latch(sizes=None, name="kt_latch", tap=True):
    """The comparator's latch block: cross-coupled pairs, precharge switches, output inverters and reset taps."""
    sizes = sizes or ComparatorSizes()
    whole = comparator(4, sizes, bias=False)
    kept = {"MN1", "MN2", "MP1", "MP2", "MR1", "MR2", "MR3", "MR4", "MOPN", "MOPP", "MONN", "MONP"}
    if tap:
        kept |= {"MSP", "MSN"}
    devices = [d for d in whole.devices if d.name in kept]
    ports = ["VDD", "VSS", "CLK", "OP", "ON", "DP", "DN", "OUTP", "OUTN"] + (["YP", "YN"] if tap else [])
    return Circuit(name=name, ports=ports, devices=devices)


def diff_pair(sizes=None, name="kt_diff_pair"):
    """The latch's NMOS cross-coupled pair on its own, in common centroid."""
    sizes = sizes or ComparatorSizes()
    size = sizes.latch_n
    devices = [Device("MN1", "nfet", "OP", "ON", "DP", "VSS", size.w, size.l, size.fingers),
               Device("MN2", "nfet", "ON", "OP", "DN", "VSS", size.w, size.l, size.fingers)]
    return Circuit(name=name, ports=["OP", "ON", "DP", "DN", "VSS"], devices=devices)


def trim_bank(sizes=None, name="kt_trim_bank"):
    """One side's reset-tap trim bank: 31 branches from ZP through an injection device and an enable to VSS."""
    sizes = sizes or ComparatorSizes()
    devices = []
    for j, enable in enumerate(trim_ports("P"), start=1):
        devices.append(Device(f"MIP{j}", "nfet", "ZP", "VB", f"XP{j}", "VSS", sizes.inject.w, sizes.inject.l,
                              sizes.inject.fingers))
        devices.append(Device(f"MEP{j}", "nfet", f"XP{j}", enable, "VSS", "VSS", sizes.enable.w, sizes.enable.l,
                              sizes.enable.fingers))
    return Circuit(name=name, ports=["ZP", "VB", "VSS"] + trim_ports("P"), devices=devices)


def inverter(n=None, p=None, name="kt_inverter"):
    """One inverter, sized as the comparator's output buffers unless given."""
    sizes = ComparatorSizes()
    n, p = n or sizes.inverter_n, p or sizes.inverter_p
    devices = [Device("MC1N", "nfet", "Y", "A", "VSS", "VSS", n.w, n.l, n.fingers),
               Device("MC1P", "pfet", "Y", "A", "VDD", "VDD", p.w, p.l, p.fingers)]
    return Circuit(name=name, ports=["VDD", "VSS", "A", "Y"], devices=devices)
