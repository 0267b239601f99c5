"""Wiring estimate tests."""

import dataclasses
import json
import math

import klayout.db as kdb
import pytest

from kurtile import circuit
from kurtile.cells import comparator
from kurtile.primitives import interp_pair
from kurtile.primitives.rows import cut_pads, min_area_side, via_stack
from kurtile.primitives.shapes import Canvas, DrawError, _line_of, snap

# agreement with a kept case: 1 %, or 0.01 fF for values under 1 fF
RELATIVE = 0.01
ABSOLUTE_FF = 0.01

# the latch rows of 0.5 um fingers that the comparator's cases were written with, before attempt 5
LATCH_OF_CASES = {"latch_n": circuit.Size(0.5, 0.15, 16), "latch_p": circuit.Size(0.5, 0.15, 4),
                  "reset_out": circuit.Size(0.5, 0.15, 10), "reset_drain": circuit.Size(0.5, 0.15, 2),
                  "inverter_n": circuit.Size(0.5, 0.15, 4), "inverter_p": circuit.Size(0.5, 0.15, 4)}

# the trim devices and bias that the cases were written with, before attempt 5 of the trim rows
TRIM_OF_CASES = {"inject": circuit.Size(0.42, 0.15, 1), "enable": circuit.Size(0.42, 0.15, 1),
                 "bias_diode": circuit.Size(0.42, 0.15, 2), "bias_source": circuit.Size(0.42, 4.0, 2)}

# the comparator's cases: Q4 with those latch rows and trim devices, the other default sizes and each trim scheme
SCHEMES = {scheme: dataclasses.replace(circuit.ComparatorSizes(), trim_scheme=scheme, **LATCH_OF_CASES,
                                       **TRIM_OF_CASES)
           for scheme in ("mirror_foot", "reset_tap")}


def drawn_comparator(scheme):
    """Draw comparator Q4 with the sizes of its case and one trim scheme."""
    sizes = SCHEMES[scheme]
    return lambda kit: comparator.draw(circuit.comparator(4, sizes=sizes), kit, sizes=sizes)


# each case's file name and its drawing
CELLS = {"kt_comparator_q4": drawn_comparator("mirror_foot"),
         "kt_comparator_q4_reset_tap": drawn_comparator("reset_tap"),
         "kt_interp_pair_4": lambda kit: interp_pair.draw(circuit.interp_pair(4), kit)}

# rules that differed when a case was written: the pair's case had a via2 landing pad on met2 290 nm tall
WRITTEN_WITH = {"kt_interp_pair_4": {"via2.4": 0.045}}


def estimate(kit, shapes):
    """Draw (layer, x1, y1, x2, y2, net) boxes in nm on an empty canvas and estimate them."""
    cv = Canvas("kt_hand", kit)
    for layer, x1, y1, x2, y2, net in shapes:
        cv.box(layer, x1, y1, x2, y2, net)
    return cv.wiring()


def substrate_ff(kit, layer, area_um2, perimeter_um):
    """Area and fringe capacitance to substrate in fF."""
    return (area_um2 * kit.area_cap[layer] + perimeter_um * kit.fringe_cap[layer]) * 1e-3


def sidewall_ff(kit, layer, length_um, spacing_um):
    """Sidewall coupling of two facing edges in fF."""
    cap, offset = kit.sidewall_cap[layer]
    return cap * length_um / (spacing_um + offset) * 1e-3


def share(gap_um, distance_um):
    """Share of an edge's fringe that lands within a distance of it on a conductor a gap below."""
    return 2 / math.pi * math.atan(distance_um / gap_um)


def gap(kit, upper, lower):
    """Gap in um from the bottom of one layer down to the top of another."""
    return kit.height[upper] - kit.height[lower] - kit.thickness[lower]


# against the kept cases

@pytest.fixture(scope="module", params=sorted(CELLS))
def kept(request, kit, cases):
    """A kept case and the estimate drawn now for its cell, on the geometry the case was written from."""
    name = request.param
    case = json.loads((cases / "wiring" / f"{name}.json").read_text())

    # draw with the rules the case was written with
    then = dataclasses.replace(kit, rules={**kit.rules, **WRITTEN_WITH.get(name, {})})
    print(f"drawing {name} for its kept case, rules changed: {WRITTEN_WITH.get(name, {})}", flush=True)
    _, report = CELLS[name](then)
    return name, case, report


def test_case_names_its_source(kept):
    name, case, report = kept
    print(f"{name}: {case.get('written_by')}", flush=True)
    assert next(iter(case)) == "written_by"
    assert case["cell"] == report.cell


@pytest.mark.parametrize("kind", ["ground_ff", "coupling_ff"])
def test_same_nets_as_case(kept, kind):
    name, case, report = kept
    now, then = set(getattr(report, kind)), set(case[kind])
    print(f"{name} {kind}: {len(now)} now, {len(then)} kept", flush=True)
    assert now - then == set(), "appeared"
    assert then - now == set(), "disappeared"


@pytest.mark.parametrize("kind", ["ground_ff", "coupling_ff"])
def test_values_agree_with_case(kept, kind):
    name, case, report = kept
    now = getattr(report, kind)
    off = {key: (value, now.get(key)) for key, value in case[kind].items()
           if now.get(key) != pytest.approx(value, rel=RELATIVE, abs=ABSOLUTE_FF)}
    print(f"{name} {kind}: {len(case[kind])} values, {len(off)} off", flush=True)
    assert off == {}


# small cases worked by hand

def test_isolated_box(kit):
    ground, coupling = estimate(kit, [("met1", 0, 0, 2000, 500, "A")])
    hand = substrate_ff(kit, "met1", 2.0 * 0.5, 2 * (2.0 + 0.5))
    print(f"met1 2 x 0.5 um: {ground['A']} fF, by hand {hand:.4f} fF", flush=True)
    assert ground["A"] == pytest.approx(hand, abs=1e-4)
    assert coupling == {}


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
@pytest.mark.parametrize("spacing", [300, 600])
def test_parallel_wires(kit, first, second, spacing):
    ground, coupling = estimate(kit, [("met1", 0, 0, 10000, 300, first),
                                      ("met1", 0, 300 + spacing, 10000, 600 + spacing, second)])
    hand = sidewall_ff(kit, "met1", 10.0, spacing / 1000)
    print(f"met1 wires 10 um long, {spacing} nm apart, {first} drawn first: {coupling} fF, "
          f"by hand {hand:.4f} fF", flush=True)
    assert list(coupling) == ["A B"]
    assert coupling["A B"] == pytest.approx(hand, abs=1e-4)

    # the facing edges keep the fringe that lands short of the other wire
    facing = kit.fringe_cap["met1"] * 10.0 * share(kit.height["met1"], spacing / 1000) * 1e-3
    for net in "AB":
        print(f"{net}: {ground[net]} fF, by hand {substrate_ff(kit, 'met1', 3.0, 10.6) + facing:.4f} fF", flush=True)
        assert ground[net] == pytest.approx(substrate_ff(kit, "met1", 3.0, 10.6) + facing, abs=1e-4)


def test_wires_of_one_net_face_each_other(kit):
    ground, coupling = estimate(kit, [("met1", 0, 0, 10000, 300, "A"), ("met1", 0, 600, 10000, 900, "A")])
    facing = kit.fringe_cap["met1"] * 2 * 10.0 * share(kit.height["met1"], 0.3) * 1e-3
    hand = 2 * substrate_ff(kit, "met1", 3.0, 10.6) + facing
    print(f"two met1 wires of A 300 nm apart: {ground} fF, by hand {hand:.4f} fF", flush=True)
    assert coupling == {}
    assert ground["A"] == pytest.approx(hand, abs=1e-4)


@pytest.mark.parametrize("spacing, coupled", [(995, True), (1000, False)])
def test_wires_at_halo(kit, spacing, coupled):
    _, coupling = estimate(kit, [("met1", 0, 0, 10000, 300, "A"),
                                 ("met1", 0, 300 + spacing, 10000, 600 + spacing, "B")])
    print(f"met1 wires {spacing} nm apart against a 1000 nm halo: {coupling}", flush=True)
    assert ("A B" in coupling) == coupled
    if coupled:
        assert coupling["A B"] == pytest.approx(sidewall_ff(kit, "met1", 10.0, spacing / 1000), abs=1e-4)


@pytest.mark.parametrize("order", [("A", "S", "B"), ("B", "S", "A")])
def test_wire_between_shields(kit, order):
    # A and B lie 900 nm apart, inside the halo, with S between them
    heights = {"A": 0, "S": 600, "B": 1200}
    _, coupling = estimate(kit, [("met1", 0, heights[net], 10000, heights[net] + 300, net) for net in order])
    print(f"met1 wires drawn {' '.join(order)}: {coupling} fF", flush=True)
    assert sorted(coupling) == ["A S", "B S"]
    for pair in ("A S", "B S"):
        assert coupling[pair] == pytest.approx(sidewall_ff(kit, "met1", 10.0, 0.3), abs=1e-4)


def test_box_over_box(kit):
    ground, coupling = estimate(kit, [("met1", 0, 0, 1800, 1800, "A"),
                                      ("met2", 400, 400, 1400, 1400, "B")])

    # the met1 reaches 400 nm past every edge of the met2, which sends its fringe there onto the met1
    onto = share(gap(kit, "met2", "met1"), 0.4)
    hand = 1.0 * kit.overlap_cap[("met2", "met1")] + 4.0 * kit.side_overlap_cap[("met2", "met1")] * onto
    print(f"met2 1 x 1 um inside met1 1.8 x 1.8 um: {coupling} fF, by hand {hand * 1e-3:.4f} fF", flush=True)
    assert coupling == {"A B": pytest.approx(hand * 1e-3, abs=1e-4)}
    assert ground["A"] == pytest.approx(substrate_ff(kit, "met1", 3.24, 7.2), abs=1e-4)
    past = kit.fringe_cap["met2"] * 4.0 * (1 - share(kit.height["met2"], 0.4)) * 1e-3
    assert ground["B"] == pytest.approx(past, abs=1e-4)


def test_same_net_over_itself(kit):
    ground, coupling = estimate(kit, [("met1", 0, 0, 1800, 1800, "A"),
                                      ("met2", 400, 400, 1400, 1400, "A")])
    print(f"met2 over met1 of one net: {ground} fF, coupling {coupling}", flush=True)
    assert coupling == {}
    past = kit.fringe_cap["met2"] * 4.0 * (1 - share(kit.height["met2"], 0.4)) * 1e-3
    assert ground["A"] == pytest.approx(substrate_ff(kit, "met1", 3.24, 7.2) + past, abs=1e-4)


def test_wire_partly_shielded(kit):
    # li1 crosses under the middle 2 um of a 10 um met1 wire and reaches 1 um past both its long edges
    ground, coupling = estimate(kit, [("met1", 0, 0, 10000, 500, "A"),
                                      ("li1", 4000, -1000, 6000, 1500, "B")])

    # area off the li1, the fringe of the open parts of the long edges and the end edges, and the fringe of the
    # crossing parts that lands past the halo
    past = kit.fringe_cap["met1"] * 2 * 2.0 * (1 - share(kit.height["met1"], 1.0)) * 1e-3
    hand = substrate_ff(kit, "met1", 8.0 * 0.5, 2 * 0.5 + 2 * 8.0) + past
    print(f"met1 wire over li1 in its middle: {ground['A']} fF, by hand {hand:.4f} fF", flush=True)
    assert ground["A"] == pytest.approx(hand, abs=1e-4)

    # overlap, and the fringe of the crossing parts out to the halo
    onto = 2 * 2.0 * kit.side_overlap_cap[("met1", "li1")] * share(gap(kit, "met1", "li1"), 1.0)
    hand = (2.0 * 0.5 * kit.overlap_cap[("met1", "li1")] + onto) * 1e-3
    print(f"coupling {coupling} fF, by hand {hand:.4f} fF", flush=True)
    assert coupling == {"A B": pytest.approx(hand, abs=1e-4)}


def test_gate_takes_fringe_of_wire_beside_it(kit):
    # a 200 nm gate G on diffusion, and li1 of S over the diffusion 200 nm left of it
    ground, coupling = estimate(kit, [("diff", 0, 0, 2000, 1000, None),
                                      ("poly", 900, -200, 1100, 1200, "G"),
                                      ("li1", 500, 0, 700, 1000, "S")])
    hand = 1.0 * kit.side_overlap_cap[("li1", "poly")] * (share(gap(kit, "li1", "poly"), 0.4)
                                                         - share(gap(kit, "li1", "poly"), 0.2)) * 1e-3
    print(f"li1 200 nm beside a gate: {coupling} fF, by hand {hand:.4f} fF", flush=True)
    assert coupling == {"G S": pytest.approx(hand, abs=1e-4)}


def test_diagonal_edge_refused():
    print("taking the line of a diagonal edge", flush=True)
    with pytest.raises(DrawError, match="neither horizontal nor vertical"):
        _line_of(kdb.Edge(0, 0, 100, 100))


# missing coefficients

@pytest.mark.parametrize("table", ["area_cap", "fringe_cap", "sidewall_cap", "height"])
def test_missing_coefficient_fails(kit, table):
    partial = dataclasses.replace(kit, **{table: {k: v for k, v in getattr(kit, table).items() if k != "met1"}})
    print(f"estimate with no met1 entry in {table}", flush=True)
    with pytest.raises(KeyError):
        estimate(partial, [("met1", 0, 0, 10000, 300, "A"), ("met1", 0, 600, 10000, 900, "B")])


@pytest.mark.parametrize("table", ["overlap_cap", "side_overlap_cap"])
def test_missing_overlap_coefficient_fails(kit, table):
    partial = dataclasses.replace(kit, **{table: {k: v for k, v in getattr(kit, table).items()
                                                  if k != ("met2", "met1")}})
    print(f"estimate with no met2 over met1 entry in {table}", flush=True)
    with pytest.raises(KeyError):
        estimate(partial, [("met1", 0, 0, 2000, 2000, "A"), ("met2", 500, 500, 1500, 1500, "B")])


def test_missing_thickness_fails(kit):
    partial = dataclasses.replace(kit, thickness={k: v for k, v in kit.thickness.items() if k != "met1"})
    print("estimate of met2 over met1 with no met1 thickness", flush=True)
    with pytest.raises(KeyError):
        estimate(partial, [("met1", 0, 0, 2000, 2000, "A"), ("met2", 500, 500, 1500, 1500, "B")])


# via landing pads from the kit's rules

@pytest.mark.parametrize("value, down, up", [(10, 10, 10), (11, 10, 15), (14, 10, 15), (-1, -5, 0), (-6, -10, -5)])
def test_snap(value, down, up):
    print(f"snap {value}: down {snap(value)}, up {snap(value, up=True)}", flush=True)
    assert (snap(value), snap(value, up=True)) == (down, up)


def test_cut_pads_by_hand(kit):
    # cut plus twice the enclosure, the larger enclosure on the left and right
    hand = {"via": (150, (150 + 2 * 85, 150 + 2 * 55), (150 + 2 * 85, 150 + 2 * 55)),
            "via2": (200, (200 + 2 * 85, 200 + 2 * 40), (200 + 2 * 85, 200 + 2 * 65)),
            "via3": (200, (200 + 2 * 90, 200 + 2 * 60), (200 + 2 * 65, 200 + 2 * 65))}
    for cut, pads in hand.items():
        print(f"{cut}: {cut_pads(kit, cut)}, by hand {pads}", flush=True)
        assert cut_pads(kit, cut) == pads


@pytest.mark.parametrize("area_um2, side", [(0.24, 490), (0.2401, 490), (0.240101, 495), (0.0676, 260)])
def test_min_area_side(kit, area_um2, side):
    print(f"met3 minimum area {area_um2} um2: side {side} nm", flush=True)
    rules = dataclasses.replace(kit, rules={**kit.rules, "m3.6": area_um2})
    assert min_area_side(rules, "met3") == side


def test_pads_off_grid_round_up(kit):
    rules = dataclasses.replace(kit, rules={**kit.rules, "via.4a": 0.0575})
    print(f"via with a 57.5 nm met1 enclosure: {cut_pads(rules, 'via')}", flush=True)
    assert cut_pads(rules, "via")[1] == (320, 270)


def test_missing_pad_rule_fails(kit):
    rules = dataclasses.replace(kit, rules={k: v for k, v in kit.rules.items() if k != "via3.5"})
    print("via3 pads without via3.5", flush=True)
    with pytest.raises(KeyError, match="via3.5"):
        cut_pads(rules, "via3")


def test_stack_keeps_minimum_areas(kit):
    cv = Canvas("kt_hand", kit)
    via_stack(cv, 0, 0, "met1", "met4", "A")
    areas = {layer: cv.nets["A"][layer].merged().area() / 1e6 for layer in ("met1", "met2", "met3", "met4")}
    print(f"met1 to met4 stack, pad areas {areas} um2", flush=True)
    assert areas["met2"] >= kit.rule("m2.6")
    assert areas["met3"] == pytest.approx(0.49 * 0.49)
    assert areas["met4"] == pytest.approx(0.33 * 0.33)
