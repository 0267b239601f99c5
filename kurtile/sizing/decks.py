"""Pre-layout sizing decks."""

import math
import numbers

from kurtile import circuit, equations
from kurtile.sizing import runner

# kickback bench: one plate of input units, drains like DP and sources like TAIL
KICK_EDGE_NS = 0.5
KICK_HIGH_NS = 1.25
KICK_STOP_NS = 3.0
KICK_STEP_PS = 5
DRAIN_FALL_PS = 100
TAIL_LEVEL = 1.15
TAIL_FALL_PS = 100
RESET_RISE_PS = 400
# the tail dips about 70 mV below VSS when CLK falls
TAIL_DIP = -0.07
TAIL_SETTLE_NS = 0.6

# the plate as kit MIM units: the nominal area coefficient and width offset of
# sky130_fd_pr__cap_mim_m3_1 (parameters_cap_nom.spice), C = ca·(w + dw)·(l + dw)
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_CA_NOM_FF_UM2 = 2.0
MIM_DW_NOM_UM = 0.15


class DeckError(runner.RunError):
    """A deck that can't be written, or measures that can't give a figure."""


def _number(name, value):
    """A finite number, or DeckError."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise DeckError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _positive(name, value):
    """A number above zero, or DeckError."""
    value = _number(name, value)
    if value <= 0:
        raise DeckError(f"{name} must be positive, got {value!r}")
    return value


def _need(measures, name):
    """One measure as a finite number, or DeckError."""
    if name not in measures:
        raise DeckError(f"the run printed no measure {name}")
    return _number(f"measure {name}", measures[name])


def subckt_ports(netlist_text, cell_name):
    """Ports of cell_name's .subckt line, continuation lines included."""
    lines = netlist_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != cell_name.lower():
            continue
        ports = words[2:]
        for follow in lines[index + 1:]:
            if not follow.startswith("+"):
                break
            ports += follow[1:].split()
        return [port for port in ports if "=" not in port]
    raise DeckError(f"the netlist defines no .subckt {cell_name}")


def _units(count, unit_w, unit_l):
    """Input units on the plate, two fingers each, drains on dp and sources on tail."""
    model = circuit.MODELS["nfet"]
    return [f"Xu{index} dp plate tail 0 {model} w={unit_w:g} l={unit_l:g} m=2 mult=2"
            for index in range(1, count + 1)]


def mim_side_um(unit_ff):
    """Side of a square kit MIM unit of unit_ff fF at the nominal corner, in um."""
    unit_ff = _positive("MIM unit capacitance", unit_ff)
    side = math.sqrt(unit_ff / MIM_CA_NOM_FF_UM2) - MIM_DW_NOM_UM
    if side <= 0:
        raise DeckError(f"a MIM unit of {unit_ff} fF has no drawable side")
    return side


def plate_lines(plate_pf, mim_unit_ff=None, net="plate"):
    """The plate: an ideal capacitor, or whole kit MIM units whose value follows the corner's cap files."""
    plate_pf = _positive("plate capacitance", plate_pf)
    if mim_unit_ff is None:
        return [f"Cplate {net} 0 {plate_pf:g}p"]
    side = mim_side_um(mim_unit_ff)
    count = plate_pf * 1000 / mim_unit_ff
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise DeckError(f"a plate of {plate_pf:g} pF is not a whole number of {mim_unit_ff:g} fF units")
    return [f"Xplate{index} {net} 0 {MIM_MODEL} w={side:.4f} l={side:.4f}" for index in range(1, round(count) + 1)]


def kickback_deck(unit_w, unit_l, plate_pf, units=equations.UNITS_ON_PLATE, corner="ff", temp=125,
                  gate_v=equations.VDD, mim_unit_ff=None):
    """One top plate of plate_pf pF, precharged to gate_v and floating, under the gates of units input units.

    This is the one-plate bench of the Design review of the architecture,
    finding R2. With mim_unit_ff the plate is drawn from kit MIM units of that
    nominal value, so at ff, whose cap corner is low in the limits file, the
    plate takes its low value; without it the plate is an ideal capacitor.

    The drains fall like DP and the sources like TAIL when CLK rises, and both
    return in reset, the tail after a dip below VSS; ideal sources drive them.
    """
    unit_w = _positive("unit width", unit_w)
    unit_l = _positive("unit length", unit_l)
    plate_pf = _positive("plate capacitance", plate_pf)
    gate_v = _positive("gate voltage", gate_v)
    if isinstance(units, bool) or not isinstance(units, numbers.Integral) or units < 1:
        raise DeckError(f"units must be a whole number of at least 1, got {units!r}")
    vdd = equations.VDD
    fall = KICK_EDGE_NS + KICK_HIGH_NS

    # shape drain and tail
    drain = [(0, vdd), (KICK_EDGE_NS, vdd), (KICK_EDGE_NS + DRAIN_FALL_PS / 1000, 0),
             (fall, 0), (fall + RESET_RISE_PS / 1000, vdd)]
    tail = [(0, TAIL_LEVEL), (KICK_EDGE_NS, TAIL_LEVEL), (KICK_EDGE_NS + TAIL_FALL_PS / 1000, 0),
            (fall, 0), (fall + RESET_RISE_PS / 1000, TAIL_DIP), (fall + TAIL_SETTLE_NS, TAIL_LEVEL)]

    def pwl(points):
        return "pwl(" + " ".join(f"{time:.4f}n {level:g}" for time, level in points) + ")"

    # add models, plate and units
    models = runner.models_header(corner, temp)
    lines = [f"* kurtile sizing kickback bench: {units} units of {unit_w:g}/{unit_l:g} um on {plate_pf:g} pF "
             f"at {corner} {temp:g} C", *models,
             *plate_lines(plate_pf, mim_unit_ff), f".ic v(plate)={gate_v:g}",
             *_units(units, unit_w, unit_l),
             f"Vdp dp 0 {pwl(drain)}", f"Vtail tail 0 {pwl(tail)}"]

    # measure level and extremes
    control = [".control", "set num_threads=1", f"tran {KICK_STEP_PS}p {KICK_STOP_NS}n",
               f"meas tran plate_level find v(plate) at={KICK_EDGE_NS}n",
               f"meas tran plate_low min v(plate) from={KICK_EDGE_NS}n to={KICK_STOP_NS}n",
               f"meas tran plate_high max v(plate) from={KICK_EDGE_NS}n to={KICK_STOP_NS}n",
               ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def kickback_figure(measures):
    """The plate's largest excursion from its precharged level, in mV."""
    level = _need(measures, "plate_level")
    low, high = _need(measures, "plate_low"), _need(measures, "plate_high")
    if low > high:
        raise DeckError(f"plate low {low} V lies above plate high {high} V")
    return max(level - low, high - level) * 1000
