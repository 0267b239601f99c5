"""Hand equation tests."""

import math
import re

import pytest

from kurtile import equations as eq
from kurtile import tech

VDD = 1.8
RULES = {"C4": True, "original": False}


def close(value, expected, tolerance=1e-12):
    return math.isclose(value, expected, rel_tol=0, abs_tol=tolerance)


# thresholds from the CDAC charge

@pytest.mark.parametrize("rule", RULES)
@pytest.mark.parametrize("k", [0.25, 1.0])
def test_coarse_thresholds_land_at_eighths(k, rule):
    for i in range(1, 8):
        solved = eq.solve_coarse_threshold(i, k, cm2_sampled_at_vdd=RULES[rule])
        print(f"k={k} CM2 {rule}: Q{i} coarse threshold {solved:.9f} V, i/8·VDD = {i / 8 * VDD:.9f} V",
              flush=True)
        assert close(solved, i / 8 * VDD)
        assert close(solved, eq.coarse_threshold(i))


@pytest.mark.parametrize("rule", RULES)
@pytest.mark.parametrize("k", [0.25, 1.0])
@pytest.mark.parametrize("i, p", [(1, 0), (4, 3), (7, 7), (3, 5)])
def test_fine_thresholds_lie_i_eighths_into_subrange(i, p, k, rule):
    # VQC(p) + i/8·(VQC(p + 1) - VQC(p)), with VQC(p) = p/8·VDD
    expected = p / 8 * VDD + i / 8 * (VDD / 8)
    solved = eq.solve_fine_threshold(i, p, k, cm2_sampled_at_vdd=RULES[rule])
    print(f"k={k} CM2 {rule}: Q{i} after p={p} fine threshold {solved:.9f} V, expected {expected:.9f} V",
          flush=True)
    assert close(solved, expected)
    assert close(eq.fine_threshold(i, p), expected)


@pytest.mark.parametrize("i", [1, 4, 7])
def test_outn_side_above_threshold(i):
    # OUTP high below the threshold, so Tk (set by OUTN) above it
    threshold = eq.coarse_threshold(i)
    below = eq.weighted_input(i, eq.coarse_top_plates(threshold - 1e-3, 0.25))
    above = eq.weighted_input(i, eq.coarse_top_plates(threshold + 1e-3, 0.25))
    print(f"Q{i}: weighted input {below * 1e3:.4f} mV at 1 mV below, {above * 1e3:.4f} mV at 1 mV above",
          flush=True)
    assert below > 0 > above


# top plates, worked by hand

def test_coarse_upper_plate_at_zero_input():
    # original rule: VDD·(1 + k/4) = 1.8 × 1.0625 = 1.9125 V; C4 rule: VDD - k·0/2 = 1.8 V
    original = eq.coarse_top_plates(0.0, 0.25, cm2_sampled_at_vdd=False).vup
    c4 = eq.coarse_top_plates(0.0, 0.25).vup
    print(f"CDACU_P at VIP = 0, k = 0.25: {original:.6f} V original, {c4:.6f} V C4", flush=True)
    assert close(original, 1.9125)
    assert close(c4, 1.8)


def test_coarse_lower_plate_at_full_input():
    # C4 rule: VDD - k·(VDD + VDD)/2 = VDD·(1 - k) = 1.8 × 0.75 = 1.35 V
    # original rule: VDD - k·(VDD/4 + VDD/2) = 1.8 × 0.8125 = 1.4625 V
    c4 = eq.coarse_top_plates(VDD, 0.25).vlp
    original = eq.coarse_top_plates(VDD, 0.25, cm2_sampled_at_vdd=False).vlp
    print(f"CDACL_P at VIP = VDD, k = 0.25: {c4:.6f} V C4, {original:.6f} V original", flush=True)
    assert close(c4, 1.35)
    assert close(original, 1.4625)


def test_negative_halves_take_the_complement():
    # VIP = 0.6, VIN = 1.2, k = 0.25, C4 rule
    # CDACU_N: C0 to C7 to VSS, VDD - k·(VDD + VIN)/2 = 1.8 - 0.125 × 3.0 = 1.425 V
    # CDACL_N: C0 to C7 to VDD, VDD - k·VIN/2 = 1.8 - 0.125 × 1.2 = 1.65 V
    plates = eq.coarse_top_plates(0.6, 0.25)
    print(f"VIP = 0.6 V, k = 0.25, C4: {plates}", flush=True)
    assert close(plates.vun, 1.425)
    assert close(plates.vln, 1.65)


def test_paper_equations_at_full_attenuation():
    # k = 1, original rule, VI = 0.6 V, VCM = 3/4·1.8 = 1.35 V
    # (1) VU = 1.35 - (0.6 - 1.8)/2 = 1.95 V; (2) VL = 1.35 - 0.3 = 1.05 V
    # (4) p = 3: VU = 1.35 - (0.6 - 4/8·1.8)/2 = 1.5 V
    # (5) p = 3: VL = 1.35 - (0.6 - 3/8·1.8)/2 = 1.3875 V
    coarse = eq.coarse_top_plates(0.6, 1.0, cm2_sampled_at_vdd=False)
    fine = eq.fine_top_plates(0.6, 3, 1.0, cm2_sampled_at_vdd=False)
    print(f"k = 1, VI = 0.6 V: coarse {coarse}, fine p=3 {fine}", flush=True)
    assert close(coarse.vup, 1.95) and close(coarse.vlp, 1.05)
    assert close(fine.vup, 1.5) and close(fine.vlp, 1.3875)


def test_common_mode():
    # C4: 1.8 × (1 - 0.125) = 1.575 V; original: 1.8 × (1 - 0.0625) = 1.6875 V; k = 1: 3/4·1.8 = 1.35 V
    figures = (eq.common_mode(0.25), eq.common_mode(0.25, cm2_sampled_at_vdd=False),
               eq.common_mode(1.0, cm2_sampled_at_vdd=False))
    print(f"common mode: {figures}", flush=True)
    assert close(figures[0], 1.575)
    assert close(figures[1], 1.6875)
    assert close(figures[2], 1.35)

    # hold it in every phase and input
    for vip in (0.0, 0.7, VDD):
        fine = [eq.fine_top_plates(vip, p, 0.25) for p in range(8)]
        for plates in [eq.coarse_top_plates(vip, 0.25)] + fine:
            assert close((plates.vup + plates.vun) / 2, 1.575)
            assert close((plates.vlp + plates.vln) / 2, 1.575)


def test_weighted_input_in_coarse():
    # k·(i·VDD - 8·VIP) = 0.25 × (3 × 1.8 - 8 × 0.5) = 0.35 V
    value = eq.weighted_input(3, eq.coarse_top_plates(0.5, 0.25))
    print(f"Q3 at VIP = 0.5 V, k = 0.25: weighted input {value:.6f} V", flush=True)
    assert close(value, 0.35)


def test_attenuation_and_plate():
    # 16 × 70 fF = 1.12 pF; with Cp = 3.36 pF, k = 1.12/4.48 = 0.25; plate 1.12 pF/0.25 = 4.48 pF
    k = eq.attenuation(70e-15, 3.36e-12)
    plate = eq.plate_capacitance(70e-15, 0.25)
    print(f"C = 70 fF, Cp = 3.36 pF: k = {k:.6f}, plate {plate * 1e12:.4f} pF", flush=True)
    assert close(k, 0.25)
    assert close(plate, 4.48e-12, 1e-24)


# worst cases over inputs

@pytest.mark.parametrize("rule, least, greatest", [("C4", 1.35, 1.8), ("original", 1.4625, 1.9125)])
@pytest.mark.parametrize("vips", [[0.0, VDD], [VDD, 0.0]])
def test_span_over_rail_inputs(vips, rule, least, greatest):
    # least VDD·(1 - k) or VDD·(1 - 3k/4), greatest VDD or VDD·(1 + k/4), at k = 0.25
    span = eq.top_plate_span(vips, 0.25, cm2_sampled_at_vdd=RULES[rule])
    print(f"CM2 {rule}, inputs {vips}: {span}", flush=True)
    assert close(span.least.volts, least)
    assert close(span.greatest.volts, greatest)


@pytest.mark.parametrize("vips", [[0.3, 1.2], [1.2, 0.3]])
def test_span_inner_inputs_either_order(vips):
    # original rule, k = 0.25: CDACU_P coarse or fine p=7 at VIP = 0.3 is
    # VDD + k·(VDD/4 - 0.15) = 1.8 + 0.25 × 0.3 = 1.875 V; the least is CDACU_N
    # coarse at VIN = 1.5, VDD - k·(VDD/4 + 0.75) = 1.8 - 0.25 × 1.2 = 1.5 V
    span = eq.top_plate_span(vips, 0.25, cm2_sampled_at_vdd=False)
    print(f"inputs {vips}: {span}", flush=True)
    assert close(span.greatest.volts, 1.875) and span.greatest.vip == 0.3
    assert close(span.least.volts, 1.5) and span.least.vip == 0.3


def test_span_without_inputs_fails():
    print("top-plate span over no input", flush=True)
    with pytest.raises(ValueError, match="no input"):
        eq.top_plate_span([], 0.25)


# fine trim code

@pytest.mark.parametrize("coarse, vcm, expected", [
    (20, 4, 6),      # 16/8 + 4 = 6
    (8, 4, 5),       # 4/8 + 4 = 4.5, away from zero
    (-8, -4, -5),    # -4/8 - 4 = -4.5, away from zero
    (11, 0, 1),      # 11/8 = 1.375
    (-13, 0, -2),    # -13/8 = -1.625
    (31, -31, -23),  # 62/8 - 31 = -23.25
    (0, 0, 0),
])
def test_fine_trim_code(coarse, vcm, expected):
    code = eq.fine_trim_code(coarse, vcm)
    print(f"DTC = {coarse}, DT0 = {vcm}: DTF = {code}", flush=True)
    assert code == expected


@pytest.mark.parametrize("coarse, vcm", [(32, 0), (0, -32), (3.0, 0), ("4", 0), (None, 0), (True, 0)])
def test_fine_trim_code_refuses(coarse, vcm):
    print(f"DTC = {coarse!r}, DT0 = {vcm!r} refused", flush=True)
    with pytest.raises(ValueError, match="DTCk|DT0k"):
        eq.fine_trim_code(coarse, vcm)


# screens

def test_offset_sigma_hand():
    # A_VT = 5 mV·um, 8 units of 2 fingers of 0.42 × 0.15 um a side: area 16 × 0.063 = 1.008 um²
    # sqrt(2) × 5 mV·um / sqrt(1.008 um²) = 7.0711/1.00399 = 7.0430 mV
    sigma = eq.offset_sigma(0.42, 0.15, a_vt=5e-3)
    print(f"offset sigma at A_VT = 5 mV·um: {sigma * 1e3:.4f} mV", flush=True)
    assert close(sigma, 7.0430e-3, 1e-7)


def test_kit_vt_coefficient_hand():
    # 3.356 mV·um × (0.064/0.15 + 0.992)(0.245/0.42 + 0.965)(0.056/0.063 + 0.999)
    # = 3.356 × 1.418667 × 1.548333 × 1.887889 = 3.356 × 4.146885 = 13.9169 mV·um
    # offset: sqrt(2) × 13.9169 / 1.00399 = 19.603 mV
    coefficient = eq.kit_vt_coefficient(0.42, 0.15)
    sigma = eq.offset_sigma(0.42, 0.15)
    print(f"kit coefficient at 0.42/0.15 um: {coefficient * 1e3:.4f} mV·um, "
          f"offset sigma {sigma * 1e3:.3f} mV", flush=True)
    assert close(coefficient, 13.9169e-3, 1e-7)
    assert close(sigma, 19.603e-3, 1e-6)


def test_kit_states_the_mismatch_terms():
    # read both terms from the kit, not from the module
    models = tech.kit_root() / "libs.tech" / "combined" / "continuous"
    constants = (models / "models_global.spice").read_text()
    found = re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*([0-9.eE+-]+)", constants)
    fets = (models / "models_fet.spice").read_text()
    start = fets.index(".subckt  sky130_fd_pr__nfet_01v8  d g s b")
    delvto = re.search(r"\+ delvto = \{swx_vth\*(.+?)\}\n", fets[start:])
    print(f"kit constant {found and found.group(1)}, geometry {delvto and delvto.group(1)}", flush=True)
    assert found and float(found.group(1)) == eq.KIT_VT_MATCHING
    term = "sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    assert term in fets
    terms = re.findall(r"\(([0-9.]+)\*([0-9.]+)/(?:l|w|\(w\*l\))\+([0-9.]+)\)", delvto.group(1))
    assert [(float(a) * float(b), float(c)) for a, b, c in terms] == list(eq.KIT_VT_GEOMETRY)


def test_kickback_hand():
    # 28 units × 2 fC = 56 fC on 4.5 pF: 56e-15/4.5e-12 = 12.444 mV
    dip = eq.kickback_dip(2e-15, 4.5e-12)
    print(f"kickback of 56 fC on 4.5 pF: {dip * 1e3:.4f} mV", flush=True)
    assert close(dip, 12.4444e-3, 1e-7)


def test_trim_step_and_range_hand():
    # 2 fC / (2 mS × 250 ps) = 2e-15/5e-13 = 4 mV; 31 × 1.2 mV = 37.2 mV
    step = eq.trim_step(2e-15, 2e-3, 250e-12)
    span = eq.trim_range(1.2e-3)
    print(f"trim step {step * 1e3:.4f} mV, range of 1.2 mV steps {span * 1e3:.4f} mV", flush=True)
    assert close(step, 4e-3)
    assert close(span, 37.2e-3)


def test_switched_energy_hand():
    # 10 fF × 1.8² V² = 32.4 fJ; two nodes of 10 fF and 5 fF: 15 fF × 3.24 = 48.6 fJ
    one = eq.switched_energy({"OP": 10e-15})
    two = eq.switched_energy({"OP": 10e-15, "ON": 5e-15})
    print(f"switched energy {one * 1e15:.4f} fJ and {two * 1e15:.4f} fJ", flush=True)
    assert close(one, 32.4e-15, 1e-20)
    assert close(two, 48.6e-15, 1e-20)


@pytest.mark.parametrize("steps", [{"ss cold": 1.2e-3, "ff hot": 3.9e-3},
                                   {"ff hot": 3.9e-3, "ss cold": 1.2e-3}])
def test_trim_screen_passes_either_order(steps):
    screen = eq.trim_screen(steps)
    print(f"trim screen {steps}: {screen}", flush=True)
    assert screen.passed
    assert screen.figures["weakest"] == "ss cold" and screen.figures["strongest"] == "ff hot"
    assert close(screen.figures["range"], 37.2e-3)


@pytest.mark.parametrize("steps, word", [
    ({"ss cold": 0.9e-3, "ff hot": 3.0e-3}, "below"),
    ({"ff hot": 3.0e-3, "ss cold": 0.9e-3}, "below"),
    ({"ss cold": 1.5e-3, "ff hot": 4.1e-3}, "above"),
    ({"ff hot": 4.1e-3, "ss cold": 1.5e-3}, "above"),
])
def test_trim_screen_fails_either_order(steps, word):
    screen = eq.trim_screen(steps)
    print(f"trim screen {steps}: {screen.faults}", flush=True)
    assert not screen.passed and any(word in fault for fault in screen.faults)


@pytest.mark.parametrize("step, passed", [(4e-3, True), (4.0001e-3, False), (1e-3, True), (0.9999e-3, False)])
def test_trim_screen_step_limits(step, passed):
    screen = eq.trim_screen({"tt": step})
    print(f"one-branch step {step * 1e3} mV: {screen.faults}", flush=True)
    assert screen.passed is passed


@pytest.mark.parametrize("range_least, passed", [(31e-3, True), (31.001e-3, False)])
def test_trim_screen_range_limit(range_least, passed):
    # 31 × 1 mV = 31 mV against the least range
    screen = eq.trim_screen({"ss cold": 1e-3}, range_least=range_least)
    print(f"range 31 mV against {range_least * 1e3} mV: {screen.faults}", flush=True)
    assert screen.passed is passed


BUDGET_PASS = {"latch": 0.16e-12, "trim": 0.06e-12, "CLK": 0.04e-12, "PHIC": 0.04e-12}


def test_energy_screen_at_budget():
    screen = eq.energy_screen(BUDGET_PASS)
    print(f"energy at budget: {screen}", flush=True)
    assert screen.passed and close(screen.figures["total"], 0.3e-12, 1e-18)


@pytest.mark.parametrize("part", list(BUDGET_PASS))
def test_energy_screen_just_past(part):
    by_part = dict(BUDGET_PASS, **{part: BUDGET_PASS[part] + 0.0001e-12})
    screen = eq.energy_screen(by_part)
    print(f"{part} 0.1 fJ past its budget: {screen.faults}", flush=True)
    assert not screen.passed and len(screen.faults) == 1 and screen.faults[0].startswith(part)


@pytest.mark.parametrize("by_part, word", [
    ({"latch": 0.1e-12, "trim": 0.05e-12, "CLK": 0.03e-12}, "missing"),
    (dict(BUDGET_PASS, reset=0.01e-12), "unknown"),
    (dict(BUDGET_PASS, trim=-0.01e-12), "negative"),
    (dict(BUDGET_PASS, CLK=float("nan")), "finite"),
    (dict(BUDGET_PASS, PHIC="0.04"), "finite"),
    ({}, "map"),
    ([0.16e-12, 0.06e-12, 0.04e-12, 0.04e-12], "map"),
])
def test_energy_screen_garbled(by_part, word):
    print(f"energy by part {by_part!r} refused", flush=True)
    with pytest.raises(ValueError, match=word):
        eq.energy_screen(by_part)


# refused inputs

@pytest.mark.parametrize("k", [1.0, 1e-9])
def test_k_limits_pass(k):
    print(f"k = {k} accepted", flush=True)
    assert eq.coarse_top_plates(0.9, k).vup > 0


@pytest.mark.parametrize("k", [1.0001, 0.0, -0.25, float("nan"), "0.25", None, True])
def test_k_refused(k):
    print(f"k = {k!r} refused", flush=True)
    with pytest.raises(ValueError, match="k must"):
        eq.coarse_top_plates(0.9, k)
    with pytest.raises(ValueError, match="k must"):
        eq.solve_coarse_threshold(4, k)


@pytest.mark.parametrize("i", [1, 7])
def test_i_limits_pass(i):
    print(f"i = {i} accepted", flush=True)
    assert close(eq.solve_coarse_threshold(i, 0.25), eq.coarse_threshold(i))
    assert eq.fine_threshold(i, 0) > 0


@pytest.mark.parametrize("i", [0, 8, -1, 3.0, "3", None, True])
def test_i_refused(i):
    print(f"i = {i!r} refused", flush=True)
    for call in (lambda: eq.coarse_threshold(i), lambda: eq.fine_threshold(i, 2),
                 lambda: eq.solve_coarse_threshold(i, 0.25), lambda: eq.solve_fine_threshold(i, 2, 0.25),
                 lambda: eq.weighted_input(i, eq.coarse_top_plates(0.9, 0.25))):
        with pytest.raises(ValueError, match="i must"):
            call()


@pytest.mark.parametrize("p", [0, 7])
def test_p_limits_pass(p):
    print(f"p = {p} accepted", flush=True)
    assert close(eq.solve_fine_threshold(4, p, 0.25), eq.fine_threshold(4, p))


@pytest.mark.parametrize("p", [-1, 8, 2.5, "2", None])
def test_p_refused(p):
    print(f"p = {p!r} refused", flush=True)
    for call in (lambda: eq.fine_top_plates(0.9, p, 0.25), lambda: eq.fine_threshold(4, p),
                 lambda: eq.solve_fine_threshold(4, p, 0.25)):
        with pytest.raises(ValueError, match="p must"):
            call()


@pytest.mark.parametrize("vip", [0.0, VDD])
def test_input_limits_pass(vip):
    print(f"VIP = {vip} V accepted", flush=True)
    assert eq.coarse_top_plates(vip, 0.25).vup > 0


@pytest.mark.parametrize("vip", [-0.001, VDD + 0.001, float("inf"), "0.9"])
def test_input_refused(vip):
    print(f"VIP = {vip!r} refused", flush=True)
    with pytest.raises(ValueError, match="VIP must"):
        eq.coarse_top_plates(vip, 0.25)
    with pytest.raises(ValueError, match="VIP must"):
        eq.top_plate_span([0.9, vip], 0.25)


@pytest.mark.parametrize("call, word", [
    (lambda: eq.attenuation(-70e-15, 3e-12), "unit capacitance"),
    (lambda: eq.attenuation(0.0, 3e-12), "unit capacitance"),
    (lambda: eq.attenuation(70e-15, -1e-15), "parasitic capacitance"),
    (lambda: eq.plate_capacitance(-70e-15, 0.25), "unit capacitance"),
    (lambda: eq.kickback_dip(2e-15, -4.5e-12), "plate capacitance"),
    (lambda: eq.kickback_dip(2e-15, 0.0), "plate capacitance"),
    (lambda: eq.kickback_dip(-2e-15, 4.5e-12), "charge"),
    (lambda: eq.switched_energy({"OP": 10e-15, "ON": -1e-15}), "capacitance of ON"),
    (lambda: eq.switched_energy({}), "map"),
    (lambda: eq.offset_sigma(-0.42, 0.15), "width"),
    (lambda: eq.offset_sigma(0.42, 0.15, a_vt=0.0), "A_VT"),
    (lambda: eq.offset_sigma(0.42, 0.15, units=0), "units"),
    (lambda: eq.trim_step(2e-15, 0.0, 250e-12), "gm"),
    (lambda: eq.trim_step(2e-15, 2e-3, -1e-12), "integration time"),
    (lambda: eq.trim_range(1e-3, branches=0), "branches"),
    (lambda: eq.trim_screen({}), "map"),
    (lambda: eq.trim_screen({"ss cold": -1e-3}), "negative"),
    (lambda: eq.weighted_input(4, (1.8, 1.7, 1.6)), "VUP, VUN, VLP and VLN"),
    (lambda: eq.weighted_input(4, (1.8, 1.7, 1.6, "1.5")), "finite"),
    (lambda: eq.coarse_top_plates(0.9, 0.25, cm2_sampled_at_vdd="yes"), "True or False"),
    (lambda: eq.coarse_top_plates(0.9, 0.25, vdd=0.0), "VDD"),
])
def test_garbled_or_negative_refused(call, word):
    print(f"refused: {word}", flush=True)
    with pytest.raises(ValueError, match=word):
        call()
