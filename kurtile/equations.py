"""Hand equations."""

import math
import numbers
from collections.abc import Mapping
from typing import NamedTuple

# Quantities are in SI units (V, F, C, S, s, J) unless a name says otherwise.
VDD = 1.8

# input units of a comparator side, and on one top plate (1 + 2 + ... + 7)
UNITS_A_SIDE = 8
UNITS_ON_PLATE = 28

# unit capacitors of a half-CDAC: C0 to C7, then CM1 and CM2 of 4C each
DAC_UNITS = 8
COMMON_MODE_UNITS = 4
CDAC_UNITS = DAC_UNITS + 2 * COMMON_MODE_UNITS

TRIM_BRANCHES = 31
TRIM_CODE_LIMIT = 31

# attenuation of the top-plate swing, 16C over 16C plus the plate's parasitics
K = 0.25

# one-branch step window and least range
STEP_LEAST = 1e-3
STEP_GREATEST = 4e-3
RANGE_LEAST = 30e-3

# energy of a decision by part
ENERGY_BUDGET = {"latch": 0.16e-12, "trim": 0.06e-12, "CLK": 0.04e-12, "PHIC": 0.04e-12}

# Mismatch of nfet_01v8 in the sky130A kit's continuous models: the delvto of
# sky130_fd_pr__nfet_01v8 holds a Gaussian term of one sigma
# sw_mm_vth0_sky130_fd_pr__nfet_01v8 / sqrt(l·w·mult), l and w in um, and the
# whole threshold shift is then scaled by a geometry factor
# (0.008·8/l + 0.992)·(0.035·7/w + 0.965)·(0.001·56/(w·l) + 0.999).
KIT_VT_MATCHING = 3.356e-3
KIT_VT_GEOMETRY = ((0.008 * 8, 0.992), (0.035 * 7, 0.965), (0.001 * 56, 0.999))

# The delvto of sky130_fd_pr__pfet_01v8 adds its own Gaussian term,
# sw_mm_vth0_sky130_fd_pr__pfet_01v8 / sqrt(l·w·mult), after the geometry
# factor, so the pfet coefficient does not grow for small devices.
KIT_PFET_VT_MATCHING = 5.856e-3


class TopPlates(NamedTuple):
    """The four top-plate voltages seen by every comparator."""

    vup: float
    vun: float
    vlp: float
    vln: float


class PlateExtreme(NamedTuple):
    """One top-plate voltage with the node, phase and input that give it."""

    volts: float
    node: str
    phase: str
    vip: float


class Span(NamedTuple):
    """The least and greatest top-plate voltages over a set of inputs."""

    least: PlateExtreme
    greatest: PlateExtreme


class Screen(NamedTuple):
    """Outcome of a hand screen: passed only when no fault is listed."""

    passed: bool
    faults: tuple
    figures: dict


def _number(name, value):
    """A finite real number, or ValueError."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _whole(name, value, least, greatest):
    """A whole number within [least, greatest], or ValueError."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    if not least <= value <= greatest:
        raise ValueError(f"{name} must lie in {least}..{greatest}, got {value}")
    return int(value)


def _count(name, value):
    """A whole number of at least one, or ValueError."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise ValueError(f"{name} must be a whole number of at least 1, got {value!r}")
    return int(value)


def _mapping(name, value):
    """A mapping with at least one entry, or ValueError."""
    if not isinstance(value, Mapping) or not value:
        raise ValueError(f"{name} must map names to numbers, got {value!r}")
    return value


def _positive(name, value):
    """A number above zero, or ValueError."""
    value = _number(name, value)
    if not value > 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


def _not_negative(name, value):
    """A number of zero or more, or ValueError."""
    value = _number(name, value)
    if not value >= 0:
        raise ValueError(f"{name} must not be negative, got {value!r}")
    return value


def _attenuation_factor(k):
    """k within (0, 1], or ValueError."""
    k = _number("k", k)
    if not 0 < k <= 1:
        raise ValueError(f"k must lie in (0, 1], got {k!r}")
    return k


def _input(vip, vdd):
    """VIP within [0, VDD], or ValueError."""
    vip = _number("VIP", vip)
    if not 0 <= vip <= vdd:
        raise ValueError(f"VIP must lie in [0, VDD] = [0, {vdd:g}] V, got {vip!r}")
    return vip


def _flag(cm2_sampled_at_vdd):
    """The CM2 rule as True or False, or ValueError."""
    if not isinstance(cm2_sampled_at_vdd, bool):
        raise ValueError(f"cm2_sampled_at_vdd must be True or False, got {cm2_sampled_at_vdd!r}")
    return cm2_sampled_at_vdd


def attenuation(unit_capacitance, parasitic_capacitance):
    """k = 16C/(16C + Cp) of a half-CDAC.

    Cp is the total of the attenuation capacitor CA, wiring and gate load on the
    top plate (kurtile architecture, section CDACs).
    """
    unit = _positive("unit capacitance", unit_capacitance)
    parasitic = _not_negative("parasitic capacitance", parasitic_capacitance)
    return CDAC_UNITS * unit / (CDAC_UNITS * unit + parasitic)


def plate_capacitance(unit_capacitance, k):
    """Total capacitance on a top plate, 16C/k."""
    unit = _positive("unit capacitance", unit_capacitance)
    return CDAC_UNITS * unit / _attenuation_factor(k)


def _held_plate(vi, units_high, k, vdd, cm2_sampled_at_vdd):
    """Top plate of one half-CDAC after sampling VI with the top plate at VDD.

    units_high of C0 to C7 go to VDD in the hold and the rest to VSS; CM1 goes
    from VDD to VSS and CM2 from its sampling level to VSS. Charge on the
    floating top plate is kept, so the plate moves by k times the
    capacitance-weighted bottom-plate step over 16C.
    """
    units = units_high * vdd - DAC_UNITS * vi
    cm1 = COMMON_MODE_UNITS * (0 - vdd)
    cm2 = COMMON_MODE_UNITS * (0 - (vdd if cm2_sampled_at_vdd else 0))
    return vdd + k * (units + cm1 + cm2) / CDAC_UNITS


def _plates(vip, high, k, vdd, cm2_sampled_at_vdd):
    """Top plates for the counts of VDD units of CDACU_P, CDACU_N, CDACL_P, CDACL_N."""
    k = _attenuation_factor(k)
    vdd = _positive("VDD", vdd)
    vip = _input(vip, vdd)
    cm2_sampled_at_vdd = _flag(cm2_sampled_at_vdd)
    vin = vdd - vip
    upper_p, upper_n, lower_p, lower_n = high
    return TopPlates(
        vup=_held_plate(vip, upper_p, k, vdd, cm2_sampled_at_vdd),
        vun=_held_plate(vin, upper_n, k, vdd, cm2_sampled_at_vdd),
        vlp=_held_plate(vip, lower_p, k, vdd, cm2_sampled_at_vdd),
        vln=_held_plate(vin, lower_n, k, vdd, cm2_sampled_at_vdd),
    )


def coarse_top_plates(vip, k, vdd=VDD, cm2_sampled_at_vdd=True):
    """Top plates in the coarse phase (PHIHC) for input VIP, VIN = VDD - VIP.

    Equations 1 to 3 of the paper "A 6-bit, 1-GS/s, 9.9-mW, Interpolated
    Subranging ADC in 65-nm CMOS", Section III-A, with the attenuation k and the
    bottom-plate table of the kurtile architecture, section CDACs: C0 to C7 go
    to VDD on CDACU_P and to VSS on CDACL_P, and the N halves take the
    complement. With the paper's CM2 rule (cm2_sampled_at_vdd=False, CM2 at VSS
    while sampling, the architecture's original table) the P plates are
    VDD + k·(VDD/4 - VIP/2) and VDD - k·(VDD/4 + VIP/2). With CM2 at VDD while
    sampling (Design review, case C4, the default) they are VDD - k·VIP/2 and
    VDD - k·(VDD + VIP)/2.
    """
    return _plates(vip, (8, 0, 0, 8), k, vdd, cm2_sampled_at_vdd)


def fine_top_plates(vip, p, k, vdd=VDD, cm2_sampled_at_vdd=True):
    """Top plates in the fine phase (PHIHF) after a coarse result p.

    p is the number of Tk set, T1 to Tp, as latched from the coarse decision.
    Equations 4 and 5 of the paper, Section III-A, with k and the architecture's
    table: on CDACU_P, C0 and C1 to Cp go to VDD and the rest to VSS; on
    CDACL_P, C1 to Cp go to VDD and C0 with the rest to VSS; the N halves take
    the complement.
    """
    p = _whole("p", p, 0, 7)
    return _plates(vip, (p + 1, 7 - p, p, 8 - p), k, vdd, cm2_sampled_at_vdd)


def common_mode(k, vdd=VDD, cm2_sampled_at_vdd=True):
    """Common mode of the top plates in coarse and fine, the same for every input.

    VDD·(1 - k/4) with the paper's CM2 rule (3/4·VDD at k = 1, equation 3) and
    VDD·(1 - k/2) with CM2 at VDD while sampling.
    """
    return sum(coarse_top_plates(0.0, k, vdd, cm2_sampled_at_vdd)) / 4


def top_plate_span(vips, k, vdd=VDD, cm2_sampled_at_vdd=True):
    """Least and greatest top-plate voltage over the listed inputs.

    Covers all four plates in the coarse phase and in the fine phase for every
    p from 0 to 7, whether or not p is the coarse result of that input, so a
    coarse decision off by a subrange is covered too. Ties keep the first found.
    """
    vips = list(vips)
    if not vips:
        raise ValueError("no input listed for the top-plate span")

    # gather every plate voltage
    found = []
    for vip in vips:
        phases = [("coarse", coarse_top_plates(vip, k, vdd, cm2_sampled_at_vdd))]
        phases += [(f"fine p={p}", fine_top_plates(vip, p, k, vdd, cm2_sampled_at_vdd)) for p in range(8)]
        for phase, plates in phases:
            for node, volts in plates._asdict().items():
                found.append(PlateExtreme(volts, node.upper(), phase, float(vip)))

    # pick both ends
    least = min(found, key=lambda extreme: extreme.volts)
    greatest = max(found, key=lambda extreme: extreme.volts)
    return Span(least, greatest)


def weighted_input(i, plates):
    """i·(VUP - VUN) + (8 - i)·(VLP - VLN), the input of Qi.

    Proportional to the current difference of equations 7 and 8 of the paper,
    Section III-B, with the square-law or linear device of equation 6. OUTP of
    Qi is high when it is positive.
    """
    i = _whole("i", i, 1, 7)
    plates = tuple(plates)
    if len(plates) != 4:
        raise ValueError(f"plates must hold VUP, VUN, VLP and VLN, got {len(plates)} values")
    vup, vun, vlp, vln = (_number(name, value) for name, value in zip(TopPlates._fields, plates))
    return i * (vup - vun) + (UNITS_A_SIDE - i) * (vlp - vln)


def coarse_threshold(i, vdd=VDD):
    """VQC(i) = i/8·VDD, equation 9 of the paper, Section III-B."""
    i = _whole("i", i, 1, 7)
    return i / UNITS_A_SIDE * _positive("VDD", vdd)


def fine_threshold(i, p, vdd=VDD):
    """VQF(i, p) = (8 - i)/8·VQC(p) + i/8·VQC(p + 1), equation 9 of the paper.

    VQC(0) = 0 and VQC(8) = VDD close the subranges at the rails.
    """
    i = _whole("i", i, 1, 7)
    p = _whole("p", p, 0, 7)
    vdd = _positive("VDD", vdd)
    return ((UNITS_A_SIDE - i) * p + i * (p + 1)) / UNITS_A_SIDE * vdd / UNITS_A_SIDE


def _crossing(i, plates_at, vdd):
    """VIP where the weighted input of Qi crosses zero.

    The top plates are affine in VIP, so the line through VIP = 0 and VIP = VDD
    is exact.
    """
    low = weighted_input(i, plates_at(0.0))
    high = weighted_input(i, plates_at(vdd))
    return vdd * low / (low - high)


def solve_coarse_threshold(i, k, vdd=VDD, cm2_sampled_at_vdd=True):
    """Coarse threshold of Qi recomputed from the CDAC top plates (equations 1 to 3 and 7)."""
    vdd = _positive("VDD", vdd)
    return _crossing(i, lambda vip: coarse_top_plates(vip, k, vdd, cm2_sampled_at_vdd), vdd)


def solve_fine_threshold(i, p, k, vdd=VDD, cm2_sampled_at_vdd=True):
    """Fine threshold of Qi after coarse result p, recomputed from equations 4, 5 and 7."""
    vdd = _positive("VDD", vdd)
    return _crossing(i, lambda vip: fine_top_plates(vip, p, k, vdd, cm2_sampled_at_vdd), vdd)


def fine_trim_code(coarse_code, vcm_code):
    """DTFk = (DTCk - DT0k)/8 + DT0k, rounded to the nearest code.

    Equation 16 of the paper, Section III-D, which follows from the offset
    currents of equations 14 and 15 when the threshold moves linearly with the
    code. Halves round away from zero, so codes of either sign round alike.
    """
    coarse = _whole("DTCk", coarse_code, -TRIM_CODE_LIMIT, TRIM_CODE_LIMIT)
    vcm = _whole("DT0k", vcm_code, -TRIM_CODE_LIMIT, TRIM_CODE_LIMIT)

    # count in eighths to keep it exact
    eighths = (coarse - vcm) + 8 * vcm
    whole, rest = divmod(abs(eighths), 8)
    return int(math.copysign(whole + (rest >= 4), eighths))


def kit_vt_coefficient(width, length, model="nfet"):
    """Single-device VT matching coefficient of nfet_01v8 or pfet_01v8 in V·um, from the kit.

    sigma(VT) of one device of width × length um is this over
    sqrt(width·length). For the nfet it is the kit's constant times the kit's
    geometry factor, so it grows for short and narrow devices: at 0.42/0.15 um
    it is about 13.9 mV·um against 3.2 mV·um for a large device (hand
    calculation from the kit's expression). For the pfet it is the kit's
    constant of 5.856 mV·um at every size.
    """
    width = _positive("width", width)
    length = _positive("length", length)
    if model == "pfet":
        return KIT_PFET_VT_MATCHING
    if model != "nfet":
        raise ValueError(f"model must be nfet or pfet, got {model!r}")
    (length_term, length_base), (width_term, width_base), (area_term, area_base) = KIT_VT_GEOMETRY
    factor = ((length_term / length + length_base) * (width_term / width + width_base)
              * (area_term / (width * length) + area_base))
    return KIT_VT_MATCHING * factor


class OffsetTerms(NamedTuple):
    """Input-referred offset sigma of each part and of the whole comparator, in V."""

    input: float
    latch_n: float
    latch_p: float
    total: float


def _device(name, size):
    """Finger width, length and count of a device given as a Size or a (w, l, fingers) triple, or ValueError."""
    if all(hasattr(size, field) for field in ("w", "l", "fingers")):
        width, length, fingers = size.w, size.l, size.fingers
    elif isinstance(size, (tuple, list)) and len(size) == 3:
        width, length, fingers = size
    else:
        raise ValueError(f"{name} must give a finger width, length and count, got {size!r}")
    return (_positive(f"{name} width", width), _positive(f"{name} length", length),
            _count(f"{name} fingers", fingers))


def pair_vt_sigma(width, length, fingers, model="nfet", a_vt=None):
    """Sigma of the VT difference of two devices of `fingers` fingers of width × length um.

    sqrt(2)·a_vt/sqrt(fingers·width·length), with a_vt from
    kit_vt_coefficient for the model unless given.
    """
    width = _positive("width", width)
    length = _positive("length", length)
    fingers = _count("fingers", fingers)
    coefficient = kit_vt_coefficient(width, length, model) if a_vt is None else _positive("A_VT", a_vt)
    return math.sqrt(2) * coefficient / math.sqrt(fingers * width * length)


def latch_offset_sigma(size, gain, model):
    """Input-referred offset sigma of one cross-coupled latch pair, sigma(ΔVT)/A.

    The pair's VT difference, pair_vt_sigma of the size, weighs against the
    differential that the input stage has built on the pair's nodes by the
    time the pair turns on: DP - DN for the NMOS pair, whose sources fall from
    VDD until they are one threshold below OP and ON, and OP - ON for the
    PMOS pair, which turns on once OP and ON have fallen one threshold below
    VDD. gain is that differential over the input, A, so the pair's share at
    the input is sigma(ΔVT)/A.

    To first order, one side's input units with transconductance gm and
    current I_D pull a node of capacitance C down by V in t = C·V/I_D and
    leave the pair of nodes gm·t/C = (gm/I_D)·V times the input apart, so A_n
    is about (gm/I_D)·V_TN of the latch NMOS. On the extracted Q4 at ss -40 C
    the decision left DP - DN at about half of that estimate (Benches guide,
    section Second readings), so a gain read from a simulation of the decision
    is the better argument. A_p can be taken as at least A_n, because the NMOS
    pair amplifies OP - ON further before the PMOS turn on, and A_p = A_n then
    overstates the PMOS term.
    """
    width, length, fingers = _device("latch", size)
    return pair_vt_sigma(width, length, fingers, model) / _positive("latch gain", gain)


def offset_terms(width, length, latch_n, latch_p, gain_n, gain_p, a_vt=None, units=UNITS_A_SIDE, fingers=2):
    """Input-referred offset sigma of the input units, both latch pairs and the comparator.

    sigma = sqrt(sigma_in² + (sigma(ΔVT,n)/A_n)² + (sigma(ΔVT,p)/A_p)²), with
    sigma_in the input term of offset_sigma and the latch terms of
    latch_offset_sigma for the latch NMOS (nfet) and PMOS (pfet) sizes. The
    devices mismatch independently, so the terms add in power. Current-factor
    mismatch, which the kit does not model for these devices, and the tail,
    precharge, output and trim devices are not included. a_vt sets the input
    units' coefficient only; the latch pairs take the kit's.
    """
    inputs = offset_sigma(width, length, a_vt, units, fingers)
    nmos = latch_offset_sigma(latch_n, gain_n, "nfet")
    pmos = latch_offset_sigma(latch_p, gain_p, "pfet")
    return OffsetTerms(inputs, nmos, pmos, math.sqrt(inputs ** 2 + nmos ** 2 + pmos ** 2))


def offset_sigma(width, length, a_vt=None, units=UNITS_A_SIDE, fingers=2, latch_n=None, latch_p=None,
                 gain_n=None, gain_p=None):
    """Sigma of the comparator's input-referred offset from VT mismatch (Pelgrom).

    Each side has `units` input units of `fingers` fingers of width × length um,
    each finger an independent device with sigma(VT) = a_vt/sqrt(width·length).
    With the input applied equally to both pairs every unit has the same gm, so
    the offset is sqrt(2)·a_vt/sqrt(units·fingers·width·length). a_vt is the
    single-device coefficient in V·um; None takes kit_vt_coefficient for the
    finger. The result is at the comparator; divide by k for the ADC input.
    Without the latch arguments the latch is not counted. With the latch NMOS
    and PMOS sizes and their gains A_n and A_p, all four, the result is the
    total of offset_terms.
    """
    latch = (latch_n, latch_p, gain_n, gain_p)
    if any(value is not None for value in latch):
        if any(value is None for value in latch):
            raise ValueError("the latch needs latch_n, latch_p, gain_n and gain_p together")
        return offset_terms(width, length, *latch, a_vt=a_vt, units=units, fingers=fingers).total
    units = _count("units", units)
    fingers = _count("fingers", fingers)
    return pair_vt_sigma(width, length, units * fingers, "nfet", a_vt)


def kickback_dip(charge_per_unit, plate_capacitance, units=UNITS_ON_PLATE):
    """Dip of a top plate when the comparators fire, units·Q/C_plate.

    charge_per_unit is the magnitude of the charge one input unit couples onto
    its gate when CLK rises, taken from simulation at the highest gate voltage
    at ff hot with the cap low (kurtile architecture, section CDACs, budget 4).
    """
    charge = _not_negative("charge per unit", charge_per_unit)
    capacitance = _positive("plate capacitance", plate_capacitance)
    units = _count("units", units)
    return units * charge / capacitance


def trim_step(branch_charge, gm, integration_time):
    """Input-referred threshold step of one trim branch, Q_branch/(gm·t_int).

    An input ΔV applied equally to both pairs gives a differential current
    gm·ΔV, where gm is that of one side's eight units, and over the
    integration time t_int before regeneration a differential charge
    gm·ΔV·t_int. A branch that removes Q_branch from one output node in the
    same window is cancelled by ΔV = Q_branch/(gm·t_int). First order only: the
    branch current and gm are taken as constant, the PHIC pulse as lying wholly
    inside t_int, and charge taken from OP or ON as weighing the same as
    charge taken through DP or DN.
    """
    charge = _not_negative("branch charge", branch_charge)
    gm = _positive("gm", gm)
    time = _positive("integration time", integration_time)
    return charge / (gm * time)


def trim_range(step, branches=TRIM_BRANCHES):
    """Range of one sign of the trim, branches × step."""
    step = _not_negative("trim step", step)
    branches = _count("branches", branches)
    return branches * step


def trim_screen(steps, least=STEP_LEAST, greatest=STEP_GREATEST, range_least=RANGE_LEAST,
                branches=TRIM_BRANCHES):
    """Screen of the one-branch step at each corner, such as ss cold and ff hot.

    Every step must lie in [least, greatest], and the range of the weakest
    corner, branches × its step, must reach range_least.
    """
    steps = _mapping("trim steps by corner", steps)
    steps = {corner: _not_negative(f"trim step at {corner}", step) for corner, step in steps.items()}

    # find both ends
    weakest = min(steps, key=steps.get)
    strongest = max(steps, key=steps.get)
    span = trim_range(steps[weakest], branches)

    # compare with the window
    faults = []
    if steps[weakest] < least:
        faults.append(f"step {steps[weakest] * 1e3:.4g} mV at {weakest} is below {least * 1e3:.4g} mV")
    if steps[strongest] > greatest:
        faults.append(f"step {steps[strongest] * 1e3:.4g} mV at {strongest} is above {greatest * 1e3:.4g} mV")
    if span < range_least:
        faults.append(f"range {span * 1e3:.4g} mV at {weakest} is below {range_least * 1e3:.4g} mV")
    figures = {"weakest": weakest, "strongest": strongest, "range": span}
    return Screen(not faults, tuple(faults), figures)


def switched_energy(capacitances, vdd=VDD):
    """Energy drawn to charge the listed nodes once, the sum of C·VDD².

    capacitances maps node names to farads. This is the charge each node takes
    from its source while that source drives high, times VDD, as the decision
    bench counts it (kurtile architecture, section Benches and figures).
    """
    capacitances = _mapping("node capacitances", capacitances)
    vdd = _positive("VDD", vdd)
    total = sum(_not_negative(f"capacitance of {node}", value) for node, value in capacitances.items())
    return total * vdd ** 2


def energy_screen(by_part, budget=ENERGY_BUDGET):
    """Compare the energy of a decision by part with its budget.

    by_part must name exactly the parts of the budget: latch (latch, reset and
    output buffers), trim (branches and their foot), CLK and PHIC.
    """
    by_part = _mapping("energy by part", by_part)
    missing = sorted(set(budget) - set(by_part))
    unknown = sorted(set(by_part) - set(budget))
    if missing or unknown:
        raise ValueError(f"energy parts must be {sorted(budget)}; missing {missing}, unknown {unknown}")
    energies = {part: _not_negative(f"energy of {part}", value) for part, value in by_part.items()}

    # compare each part
    faults = [f"{part} takes {energies[part] * 1e12:.4g} pJ against {limit * 1e12:.4g} pJ"
              for part, limit in budget.items() if energies[part] > limit]
    figures = {"total": sum(energies.values()), "budget": sum(budget.values())}
    return Screen(not faults, tuple(faults), figures)
