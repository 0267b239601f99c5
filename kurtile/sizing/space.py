"""Sizing space and hand screens."""

from dataclasses import replace

from kurtile import equations
from kurtile.circuit import TRIM_SCHEMES, ComparatorSizes, Size

# choices of each sized quantity; finger counts keep the drawing's symmetry rules
CHOICES = {
    "unit_w": (0.42, 0.5, 0.6, 0.8),
    "unit_l": (0.15, 0.18, 0.25),
    "tail_fingers": (2, 4, 6, 8),
    "latch_n_fingers": (4, 8, 12, 16),
    "latch_p_fingers": (4, 12),
    "reset_out_fingers": (2, 6, 10),
    "inverter_fingers": (2, 4),
    "cdac_unit_ff": (40, 70, 100, 150, 200),
    "trim_scheme": TRIM_SCHEMES,
    "inject_l": (0.15, 0.18, 0.25, 0.5),
    "bias_source_l": (2.0, 4.0, 8.0),
    "bias_diode_fingers": (1, 2, 4, 6),
    "bias_cap_fingers": (12, 24, 36),
    "foot_fingers": (2, 4),
}

# the library's current sizes, as a point of the space: the input units and tail of trial 19 of the first study
# with seed 11, its CDAC unit raised from 40 to 150 fF so that the one-plate kickback bench stays under the limit
# with the plate at the PDK's low MIM corner (Sizing guide, section Kickback), the latch rows of attempt 5 in
# 1 um fingers (Benches guide, section Attempts on the decision rows), and the trim of the trim-scheme study
DEFAULT = {"unit_w": 0.8, "unit_l": 0.18, "tail_fingers": 6, "latch_n_fingers": 8, "latch_p_fingers": 4,
           "reset_out_fingers": 6, "inverter_fingers": 2, "cdac_unit_ff": 150, "trim_scheme": "reset_tap",
           "inject_l": 0.15, "bias_source_l": 4.0, "bias_diode_fingers": 2, "bias_cap_fingers": 24,
           "foot_fingers": 4}

# the offset that 30 seeds must keep inside a 30 mV trim range, as three sigma
OFFSET_SIGMA_LIMIT_MV = 10.0

# The latch pairs' VT differences are divided by the input's gain when they turn on. The NMOS gain is the
# DP - DN of 2.45 mV that a 1 mV input left in the decision of the extracted Q4 at ss -40 C (Benches guide,
# section Second readings). The PMOS pair turns on later with more gain, so taking the same for it overstates it.
LATCH_GAIN = 2.45


class SpaceError(ValueError):
    """A point outside the sizing space."""


def check(point):
    """Refuse a point with a missing, extra or unknown value."""
    missing = sorted(set(CHOICES) - set(point))
    extra = sorted(set(point) - set(CHOICES))
    if missing or extra:
        raise SpaceError(f"point lacks {missing} or has unknown {extra}")
    for name, value in point.items():
        if value not in CHOICES[name]:
            raise SpaceError(f"{name} = {value} is not one of {CHOICES[name]}")
    return point


def sizes(point):
    """The comparator sizes of a point of the space."""
    check(point)
    base = ComparatorSizes()
    return replace(base,
                   unit_w=point["unit_w"], unit_l=point["unit_l"],
                   tail=Size(base.tail.w, base.tail.l, point["tail_fingers"]),
                   latch_n=Size(base.latch_n.w, base.latch_n.l, point["latch_n_fingers"]),
                   latch_p=Size(base.latch_p.w, base.latch_p.l, point["latch_p_fingers"]),
                   reset_out=Size(base.reset_out.w, base.reset_out.l, point["reset_out_fingers"]),
                   inverter_n=Size(base.inverter_n.w, base.inverter_n.l, point["inverter_fingers"]),
                   inverter_p=Size(base.inverter_p.w, base.inverter_p.l, point["inverter_fingers"]),
                   trim_scheme=point["trim_scheme"],
                   inject=Size(base.inject.w, point["inject_l"], base.inject.fingers),
                   enable=Size(base.enable.w, point["inject_l"], base.enable.fingers),
                   bias_diode=Size(base.bias_diode.w, point["inject_l"], point["bias_diode_fingers"]),
                   bias_source=Size(base.bias_source.w, point["bias_source_l"], base.bias_source.fingers),
                   bias_cap=Size(base.bias_cap.w, base.bias_cap.l, point["bias_cap_fingers"]),
                   foot=Size(base.foot.w, base.foot.l, point["foot_fingers"]),
                   gate=Size(base.gate.w, base.gate.l, point["foot_fingers"]))


def plate_pf(point):
    """Capacitance of one top plate, 16 units over k, in pF."""
    return equations.plate_capacitance(point["cdac_unit_ff"] * 1e-15, equations.K) * 1e12


def screen(point, latch_gain=LATCH_GAIN):
    """Hand screens of a point: offset sigma of the input units and both latch pairs, in mV, and whether it passes."""
    drawn = sizes(point)
    terms = equations.offset_terms(drawn.unit_w, drawn.unit_l, drawn.latch_n, drawn.latch_p, latch_gain, latch_gain)
    sigma_mv = terms.total * 1000
    return {"offset_sigma_mv": sigma_mv, "offset_input_mv": terms.input * 1000,
            "offset_latch_n_mv": terms.latch_n * 1000, "offset_latch_p_mv": terms.latch_p * 1000,
            "offset_ok": sigma_mv <= OFFSET_SIGMA_LIMIT_MV}
