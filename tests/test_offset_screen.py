"""Offset screen tests."""

import math
import re

import pytest

from kurtile import equations as eq
from kurtile import tech
from kurtile.circuit import ComparatorSizes, Size
from kurtile.sizing import space

DRAWN = ComparatorSizes()
GAIN = 2.45


def close(value, expected, tolerance=1e-12):
    return math.isclose(value, expected, rel_tol=0, abs_tol=tolerance)


def point(**changes):
    return dict(space.DEFAULT, **changes)


# hand values

def test_drawn_sizes_hand():
    # input: 3.356 mV·um × (0.064/0.18 + 0.992)(0.245/0.8 + 0.965)(0.056/0.144 + 0.999) = 7.97911 mV·um,
    #   sqrt(2) × 7.97911 / sqrt(16 × 0.8 × 0.18) = 11.28417 / 1.517893 = 7.43409 mV
    # latch NMOS: 3.356 × (0.064/0.15 + 0.992)(0.245/1.0 + 0.965)(0.056/0.15 + 0.999) = 7.90587 mV·um,
    #   sqrt(2) × 7.90587 / sqrt(8 × 1.0 × 0.15) / 2.45 = 10.20641 / 2.45 = 4.16588 mV
    # latch PMOS: sqrt(2) × 5.856 / sqrt(4 × 1.0 × 0.15) / 2.45 = 10.69155 / 2.45 = 4.36390 mV
    # total: sqrt(7.43409² + 4.16588² + 4.36390²) = sqrt(91.6639) = 9.57413 mV
    def nfet(width, length):
        return 3.356e-3 * (0.064 / length + 0.992) * (0.245 / width + 0.965) * (0.056 / (width * length) + 0.999)

    inputs = math.sqrt(2) * nfet(0.8, 0.18) / math.sqrt(16 * 0.8 * 0.18)
    nmos = math.sqrt(2) * nfet(1.0, 0.15) / math.sqrt(8 * 1.0 * 0.15) / GAIN
    pmos = math.sqrt(2) * 5.856e-3 / math.sqrt(4 * 1.0 * 0.15) / GAIN
    terms = eq.offset_terms(DRAWN.unit_w, DRAWN.unit_l, DRAWN.latch_n, DRAWN.latch_p, GAIN, GAIN)
    print(f"drawn sizes at gain {GAIN}: input {terms.input * 1e3:.5f} mV, latch NMOS {terms.latch_n * 1e3:.5f} mV, "
          f"latch PMOS {terms.latch_p * 1e3:.5f} mV, total {terms.total * 1e3:.5f} mV", flush=True)
    assert close(terms.input, inputs) and close(terms.latch_n, nmos) and close(terms.latch_p, pmos)
    assert close(terms.total, math.sqrt(inputs ** 2 + nmos ** 2 + pmos ** 2))
    assert close(terms.total, 9.57413e-3, 1e-8)


def test_old_call_unchanged_and_latch_call_gives_total():
    alone = eq.offset_sigma(0.8, 0.18)
    counted = eq.offset_sigma(0.8, 0.18, latch_n=DRAWN.latch_n, latch_p=DRAWN.latch_p, gain_n=GAIN, gain_p=GAIN)
    terms = eq.offset_terms(0.8, 0.18, DRAWN.latch_n, DRAWN.latch_p, GAIN, GAIN)
    print(f"input units alone {alone * 1e3:.5f} mV, with the latch {counted * 1e3:.5f} mV", flush=True)
    assert close(alone, 7.43409e-3, 1e-8) and alone == terms.input
    assert counted == terms.total


def test_size_as_triple_or_size():
    print("latch NMOS as a Size and as a triple", flush=True)
    drawn = eq.latch_offset_sigma(Size(1.0, 0.15, 8), GAIN, "nfet")
    assert drawn == eq.latch_offset_sigma((1.0, 0.15, 8), GAIN, "nfet")


def test_kit_states_the_pfet_term():
    # read the pfet constant from the kit, and that its term is added after the geometry factor
    models = tech.kit_root() / "libs.tech" / "combined" / "continuous"
    constants = (models / "models_global.spice").read_text()
    found = re.search(r"sw_mm_vth0_sky130_fd_pr__pfet_01v8\s*=\s*([0-9.eE+-]+)", constants)
    fets = (models / "models_fet.spice").read_text()
    start = fets.index(".subckt  sky130_fd_pr__pfet_01v8  d g s b")
    delvto = re.search(r"\+ delvto = \{(.+?)\}\n", fets[start:])
    print(f"kit constant {found and found.group(1)}, delvto {delvto and delvto.group(1)}", flush=True)
    assert found and float(found.group(1)) == eq.KIT_PFET_VT_MATCHING
    assert delvto.group(1).endswith(
        ")+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)")
    assert eq.kit_vt_coefficient(0.42, 0.15, "pfet") == eq.kit_vt_coefficient(5.0, 2.0, "pfet")


# screen limit

@pytest.mark.parametrize("changes, passed", [
    ({"unit_l": 0.15, "latch_n_fingers": 12, "latch_p_fingers": 12}, True),
    ({"unit_w": 0.5, "unit_l": 0.25, "latch_n_fingers": 8, "latch_p_fingers": 12}, False),
    ({"unit_l": 0.15, "latch_n_fingers": 8, "latch_p_fingers": 12}, False),
])
def test_screen_just_inside_and_past_the_limit(changes, passed):
    figures = space.screen(point(**changes))
    print(f"{changes}: offset sigma {figures['offset_sigma_mv']:.4f} mV against {space.OFFSET_SIGMA_LIMIT_MV} mV",
          flush=True)
    assert figures["offset_ok"] is passed
    assert abs(figures["offset_sigma_mv"] - space.OFFSET_SIGMA_LIMIT_MV) < 0.3


def test_screen_fails_a_point_that_the_input_units_alone_pass():
    # 0.8/0.15 um units give 7.2 mV alone, and the latch of attempt 5 takes the point past the limit
    chosen = point(unit_l=0.15)
    alone = eq.offset_sigma(chosen["unit_w"], chosen["unit_l"]) * 1e3
    figures = space.screen(chosen)
    print(f"input units alone {alone:.3f} mV, screen {figures['offset_sigma_mv']:.3f} mV", flush=True)
    assert alone < space.OFFSET_SIGMA_LIMIT_MV and not figures["offset_ok"]


def test_screen_reads_the_latch_of_the_point():
    drawn = space.screen(space.DEFAULT)
    stronger = space.screen(point(latch_n_fingers=16, latch_p_fingers=12))
    print(f"drawn latch {drawn['offset_sigma_mv']:.4f} mV, 16 and 12 fingers {stronger['offset_sigma_mv']:.4f} mV",
          flush=True)
    assert close(drawn["offset_sigma_mv"], 9.57413, 1e-5)
    assert drawn["offset_input_mv"] == stronger["offset_input_mv"]
    assert stronger["offset_latch_n_mv"] < drawn["offset_latch_n_mv"]
    assert stronger["offset_latch_p_mv"] < drawn["offset_latch_p_mv"]


@pytest.mark.xfail(strict=True, reason="the screen gives 9.57 mV for the drawing of attempt 5 and passes it, while "
                   "the mismatch bench gave 11.74 mV over 30 samples at tt -40 C, past the 10 mV limit; its NMOS "
                   "gain was read at ss -40 C and the PMOS gain is not known")
def test_screen_fails_the_drawing_that_the_mismatch_bench_failed():
    figures = space.screen(space.DEFAULT)
    print(f"screen {figures['offset_sigma_mv']:.2f} mV, mismatch bench 11.74 mV", flush=True)
    assert not figures["offset_ok"]


# sense of each argument

@pytest.mark.parametrize("model, smaller, larger", [
    ("nfet", (1.0, 0.15, 8), (1.0, 0.15, 12)),
    ("nfet", (1.0, 0.15, 8), (2.0, 0.15, 8)),
    ("nfet", (1.0, 0.15, 8), (1.0, 0.3, 8)),
    ("pfet", (1.0, 0.15, 4), (1.0, 0.15, 12)),
    ("pfet", (1.0, 0.15, 4), (1.0, 0.3, 4)),
])
def test_larger_latch_device_gives_smaller_sigma(model, smaller, larger):
    small = eq.latch_offset_sigma(smaller, GAIN, model)
    large = eq.latch_offset_sigma(larger, GAIN, model)
    print(f"{model} {smaller}: {small * 1e3:.4f} mV, {larger}: {large * 1e3:.4f} mV", flush=True)
    assert large < small


@pytest.mark.parametrize("model, size", [("nfet", (1.0, 0.15, 8)), ("pfet", (1.0, 0.15, 4))])
def test_larger_gain_gives_smaller_latch_term(model, size):
    low = eq.latch_offset_sigma(size, 2.0, model)
    high = eq.latch_offset_sigma(size, 4.0, model)
    print(f"{model} {size}: gain 2 {low * 1e3:.4f} mV, gain 4 {high * 1e3:.4f} mV", flush=True)
    assert close(high, low / 2)
    drawn = space.screen(space.DEFAULT)["offset_sigma_mv"]
    assert space.screen(space.DEFAULT, latch_gain=4.0)["offset_sigma_mv"] < drawn


@pytest.mark.parametrize("gains", [(2.0, 5.0), (5.0, 2.0)])
def test_each_gain_divides_its_own_pair_in_either_order(gains):
    gain_n, gain_p = gains
    terms = eq.offset_terms(0.8, 0.18, DRAWN.latch_n, DRAWN.latch_p, gain_n, gain_p)
    print(f"gains {gains}: NMOS {terms.latch_n * 1e3:.4f} mV, PMOS {terms.latch_p * 1e3:.4f} mV", flush=True)
    assert close(terms.latch_n, eq.pair_vt_sigma(1.0, 0.15, 8, "nfet") / gain_n)
    assert close(terms.latch_p, eq.pair_vt_sigma(1.0, 0.15, 4, "pfet") / gain_p)


@pytest.mark.parametrize("sizes", [((1.0, 0.15, 8), (1.0, 0.15, 4)), ((1.0, 0.15, 4), (1.0, 0.15, 8))])
def test_each_size_goes_to_its_own_pair_in_either_order(sizes):
    latch_n, latch_p = sizes
    terms = eq.offset_terms(0.8, 0.18, latch_n, latch_p, GAIN, GAIN)
    print(f"NMOS {latch_n}, PMOS {latch_p}: {terms.latch_n * 1e3:.4f} and {terms.latch_p * 1e3:.4f} mV", flush=True)
    assert close(terms.latch_n, eq.latch_offset_sigma(latch_n, GAIN, "nfet"))
    assert close(terms.latch_p, eq.latch_offset_sigma(latch_p, GAIN, "pfet"))


# garbled inputs

@pytest.mark.parametrize("call, word", [
    (lambda: eq.latch_offset_sigma((1.0, 0.15, 8), 0.0, "nfet"), "latch gain"),
    (lambda: eq.latch_offset_sigma((1.0, 0.15, 8), -2.45, "nfet"), "latch gain"),
    (lambda: eq.latch_offset_sigma((1.0, 0.15, 8), float("nan"), "nfet"), "latch gain"),
    (lambda: eq.latch_offset_sigma((1.0, 0.15, 8), "2.45", "nfet"), "latch gain"),
    (lambda: eq.latch_offset_sigma((0.0, 0.15, 8), GAIN, "nfet"), "latch width"),
    (lambda: eq.latch_offset_sigma((1.0, -0.15, 8), GAIN, "nfet"), "latch length"),
    (lambda: eq.latch_offset_sigma((float("nan"), 0.15, 8), GAIN, "nfet"), "latch width"),
    (lambda: eq.latch_offset_sigma((1.0, "0.15", 8), GAIN, "nfet"), "latch length"),
    (lambda: eq.latch_offset_sigma((1.0, 0.15, 0), GAIN, "nfet"), "latch fingers"),
    (lambda: eq.latch_offset_sigma((1.0, 0.15, 2.5), GAIN, "nfet"), "latch fingers"),
    (lambda: eq.latch_offset_sigma((1.0, 0.15), GAIN, "nfet"), "finger width, length and count"),
    (lambda: eq.latch_offset_sigma("1.0/0.15", GAIN, "nfet"), "finger width, length and count"),
    (lambda: eq.latch_offset_sigma((1.0, 0.15, 8), GAIN, "nokit"), "nfet or pfet"),
    (lambda: eq.kit_vt_coefficient(1.0, 0.15, "nokit"), "nfet or pfet"),
    (lambda: eq.offset_sigma(0.8, 0.18, latch_n=(1.0, 0.15, 8)), "together"),
    (lambda: eq.offset_sigma(0.8, 0.18, latch_n=(1.0, 0.15, 8), latch_p=(1.0, 0.15, 4), gain_n=GAIN), "together"),
    (lambda: eq.offset_sigma(0.8, 0.18, fingers=0), "fingers"),
    (lambda: eq.offset_terms(0.8, 0.18, (1.0, 0.15, 8), (1.0, 0.15, 4), GAIN, None), "latch gain"),
    (lambda: space.screen(point(latch_n_fingers=5)), "latch_n_fingers"),
    (lambda: space.screen(space.DEFAULT, latch_gain=0.0), "latch gain"),
    (lambda: space.screen(space.DEFAULT, latch_gain=float("nan")), "latch gain"),
])
def test_garbled_refused(call, word):
    print(f"refused: {word}", flush=True)
    with pytest.raises(ValueError, match=word):
        call()


def test_screen_refuses_a_point_without_its_latch():
    chosen = dict(space.DEFAULT)
    del chosen["latch_p_fingers"]
    print("point without latch_p_fingers", flush=True)
    with pytest.raises(space.SpaceError, match="latch_p_fingers"):
        space.screen(chosen)
