"""Second-reading tests."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crosscheck  # noqa: E402
from crosscheck import CrossError  # noqa: E402
from cycles import Cycle  # noqa: E402

CELL = """* two cells
.subckt other A B
X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
.subckt kt_comparator_q4 VDD VSS CLK PHIC VUP VUN VLP VLN OUTP OUTN
X1 dp VUP tail VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.18
X2 tail VLN dn VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.18
X3 VDD CLK op VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
X4 on CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
X5 op CLK yp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X6 yn CLK on VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X7 zp vb xp1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 xn1 vb zn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 op on dp VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X10 dp on op VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X11 on op dn VSS
+ sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X12 zp vb xp10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends kt_comparator_q4
"""


# model header

def test_supply_of_a_header():
    print("vdd from the .param line", flush=True)
    assert crosscheck.supply(".include x.spice\n.temp -40\n.param vdd=1.8\n") == 1.8


@pytest.mark.parametrize("text, message", [(".temp 27\n", "0 times"), (".param vdd=1.8\n.param vdd=1.6\n", "2 times"),
                                           (".param vdd=high\n", "not a number"), (".param vdd=18\n", "not a supply")])
def test_missing_or_garbled_supply_fails(text, message):
    print(f"header {text!r}", flush=True)
    with pytest.raises(CrossError, match=message):
        crosscheck.supply(text)


# devices of the hand estimate

def test_roles_by_nets():
    print("one device of each part, the latch finger listed with its source on the drain node", flush=True)
    parts = crosscheck.roles(CELL, "kt_comparator_q4")
    names = {part: [name for name, _ in found] for part, found in parts.items()}
    assert names == {"pair_p": ["x1"], "pair_n": ["x2"], "precharge_p": ["x3"], "precharge_n": ["x4"],
                     "tap_p": ["x5"], "tap_n": ["x6"], "branch_p": ["x7"], "branch_n": ["x8"],
                     "latch_p": ["x9"], "latch_n": ["x11"]}
    assert parts["tap_n"][0][1] == "sky130_fd_pr__pfet_01v8"


def test_missing_part_fails():
    print("netlist without the N side's tap", flush=True)
    with pytest.raises(CrossError, match="tap_n"):
        crosscheck.roles(CELL.replace("X6 yn CLK on", "X6 yn CLK vdd"), "kt_comparator_q4")


def test_missing_cell_or_garbled_device_fails():
    print("no such cell, and a device line without its model", flush=True)
    with pytest.raises(CrossError, match="no devices"):
        crosscheck.devices(CELL, "kt_comparator_q9")
    with pytest.raises(CrossError, match="lacks"):
        crosscheck.devices(CELL.replace("X3 VDD CLK op VDD sky130_fd_pr__pfet_01v8", "X3 VDD CLK w=1"),
                           "kt_comparator_q4")


def test_vector_name_of_a_device():
    assert crosscheck.vector("x13", "sky130_fd_pr__nfet_01v8", "gm") == "@m.x1.x13.msky130_fd_pr__nfet_01v8[gm]"


def test_insert_before_needs_exactly_one_marker():
    print("lines before the tran line, and a deck with none or two", flush=True)
    assert crosscheck.insert_before("a\ntran 1p 2n\nb", "tran ", ["save x"]) == "a\nsave x\ntran 1p 2n\nb"
    for deck in ("a\nb", "tran 1\ntran 2"):
        with pytest.raises(CrossError, match="not one"):
            crosscheck.insert_before(deck, "tran ", ["save x"])


# bisection

def test_inside_leaves_no_gap_wider_than_the_width():
    print("inputs inside 0 to 0.35 mV and 0 to 1 mV at 0.1 mV", flush=True)
    assert crosscheck.inside(0.0, 0.35, 0.1, 14) == pytest.approx([0.0875, 0.175, 0.2625])
    assert crosscheck.inside(0.0, 1.0, 0.1, 14) == pytest.approx([0.1 * k for k in range(1, 10)])
    assert len(crosscheck.inside(0.0, 100.0, 0.1, 14)) == 14


@pytest.mark.parametrize("low, high", [(1.0, 1.0), (2.0, 1.0), (-math.inf, 1.0)])
def test_inside_of_no_bracket_fails(low, high):
    with pytest.raises(CrossError):
        crosscheck.inside(low, high, 0.1, 14)


@pytest.mark.parametrize("order", [1, -1])
def test_narrow_takes_the_highest_outn_and_the_lowest_outp(order):
    print(f"trials in {'rising' if order > 0 else 'falling'} order", flush=True)
    trials = [(1.0, -1), (2.0, -1), (2.5, 0), (3.0, 1), (4.0, 1)][::order]
    assert crosscheck.narrow(-math.inf, math.inf, trials) == (2.0, 3.0)


def test_narrow_keeps_a_bracket_that_decisions_do_not_enter():
    assert crosscheck.narrow(2.0, 3.0, [(1.0, -1), (4.0, 1)]) == (2.0, 3.0)


@pytest.mark.parametrize("trials, message", [([(3.0, -1), (2.0, 1)], "contradict"),
                                             ([(2.0, -1), (3.0, 1), (3.5, 0)], "undecided"),
                                             ([(2.0, 2)], "outcome"), ([(math.nan, 1)], "outcome")])
def test_contradicting_or_garbled_trials_fail(trials, message):
    print(f"trials {trials}", flush=True)
    with pytest.raises(CrossError, match=message):
        crosscheck.narrow(-math.inf, math.inf, trials)


def comparator(threshold):
    """Decisions of a comparator without noise: OUTP above its threshold, OUTN below."""
    def decide(inputs):
        decide.calls += 1
        return [1 if level > threshold else -1 for level in inputs]
    decide.calls = 0
    return decide


@pytest.mark.parametrize("threshold", [12.345, -40.01])
@pytest.mark.parametrize("most, rounds", [(14, 3), (2, 8)])
def test_bisection_finds_the_threshold(threshold, most, rounds):
    print(f"bisection of a threshold at {threshold} mV, {most} trials a round", flush=True)
    decide = comparator(threshold)
    value, (low, high), count = crosscheck.bisect(decide, (-64.0, 64.0), 0.1, most, 9)
    assert low < threshold <= high and high - low <= 0.1
    assert value == pytest.approx(threshold, abs=0.05)
    assert decide.calls == rounds and count <= most * rounds


def test_bisection_stops_at_the_width_and_not_just_past_it():
    print("a bracket of exactly 0.1 mV, and one of 0.1001 mV after the only round", flush=True)
    assert crosscheck.bisect(comparator(0.05), (0.0, 0.1), 0.1, 2, 1)[1] == (0.0, 0.1)
    with pytest.raises(CrossError, match="still"):
        crosscheck.bisect(comparator(0.05), (0.0, 0.1001), 0.1, 2, 1)


def test_bisection_of_a_threshold_outside_the_start_fails():
    print("threshold at 70 mV, start at +-64 mV", flush=True)
    with pytest.raises(CrossError, match="outside"):
        crosscheck.bisect(comparator(70.0), (-64.0, 64.0), 0.1, 14, 6)


def test_bisection_with_lost_outcomes_fails():
    print("a run that returns one outcome too few", flush=True)
    with pytest.raises(CrossError, match="outcomes"):
        crosscheck.bisect(lambda inputs: [1] * (len(inputs) - 1), (-64.0, 64.0), 0.1, 14, 6)


def test_trial_program_leads_every_level_alike():
    print("three trials, each led by +50 and -50 mV at code 16", flush=True)
    lead = [Cycle(50.0, 16), Cycle(-50.0, 16)]
    program, places = crosscheck.trial_program([1.0, 2.0, 3.0], lead)
    assert [cycle.input_mv for cycle in program] == [50.0, -50.0, 1.0, 50.0, -50.0, 2.0, 50.0, -50.0, 3.0]
    assert places == [2, 5, 8] and all(cycle.code == 16 for cycle in program)
    for levels, cycles_before in (([], lead), ([1.0], [])):
        with pytest.raises(CrossError, match="needs"):
            crosscheck.trial_program(levels, cycles_before)


def test_leads_follow_the_search():
    print("leads about 30 mV", flush=True)
    assert [cycle.input_mv for cycle in crosscheck.above_lead(30.0)] == [80.0, -20.0]
    below = [cycle.input_mv for cycle in crosscheck.below_lead(30.0)]
    assert below == [80.0, -20.0, 30.0 + crosscheck.SEARCH_NARROW_MV]


# threshold verdict

@pytest.mark.parametrize("interpolated, bisected, passed", [
    (15.49, 15.0, True), (15.0, 15.49, True), (15.51, 15.0, False), (15.0, 15.51, False),
    (-15.0, 15.0, False), (30.0, 15.0, False), (7.5, 15.0, False), (1.01, 1.01, True), (1.0, 1.0, False),
    (-1.0, -1.0, False)])
def test_threshold_verdict(interpolated, bisected, passed):
    print(f"interpolated {interpolated} mV, bisected {bisected} mV", flush=True)
    difference, verdict, reason = crosscheck.threshold_verdict(interpolated, bisected, 0.5)
    assert difference == pytest.approx(interpolated - bisected)
    assert verdict is passed and (reason == "") is passed


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "15"])
def test_threshold_verdict_of_a_garbled_reading_fails(value):
    with pytest.raises(CrossError):
        crosscheck.threshold_verdict(value, 15.0, 0.5)


# hand estimate

def test_hand_step_by_hand():
    # 2 mV x (1000 uA / 4000 uS = 0.25 V) / 1 V = 0.5 mV
    print("hand step of round numbers", flush=True)
    assert crosscheck.hand_step(2.0, 1000.0, 4000.0, 1.0) == pytest.approx(0.5)
    # 2.754 mV x (1154.5 / 5119.3 = 0.225519 V) / 1.0283 V = 0.60399 mV
    assert crosscheck.hand_step(2.754, 1154.5, 5119.3, 1.0283) == pytest.approx(0.60399, abs=1e-5)
    # a droop of the other output gives the step of the other sign
    assert crosscheck.hand_step(-2.0, 1000.0, 4000.0, 1.0) == pytest.approx(-0.5)


@pytest.mark.parametrize("args", [(2.0, 1000.0, 0.0, 1.0), (2.0, -1.0, 4000.0, 1.0), (2.0, 1000.0, 4000.0, 0.0),
                                  (math.nan, 1000.0, 4000.0, 1.0), (2.0, None, 4000.0, 1.0)])
def test_hand_step_of_garbled_figures_fails(args):
    print(f"hand step of {args}", flush=True)
    with pytest.raises(CrossError):
        crosscheck.hand_step(*args)


@pytest.mark.parametrize("bench, passed", [(1.5, True), (1.5001, False), (1 / 1.5, True), (0.6666, False),
                                           (-1.0, False), (0.0, False)])
def test_step_ratio_at_the_factor(bench, passed):
    print(f"bench step {bench} against a hand step of 1", flush=True)
    pairs = [("other", 1.0, 1.0), ("this", bench, 1.0)]
    worst, ratio, verdict = crosscheck.worst_ratio(pairs, 1.5)
    assert verdict is passed and worst[0] == "this" and ratio == pytest.approx(bench)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_ratio_in_either_order(order):
    print(f"ratios 0.8 and 1.3 in {'this' if order > 0 else 'reversed'} order", flush=True)
    pairs = [("low", 0.8, 1.0), ("high", 1.3, 1.0)][::order]
    assert crosscheck.worst_ratio(pairs, 1.5)[0][0] == "high"
    pairs = [("low", 0.7, 1.0), ("high", 1.3, 1.0)][::order]
    assert crosscheck.worst_ratio(pairs, 1.5)[0][0] == "low"


@pytest.mark.parametrize("pairs", [[], [("nan", math.nan, 1.0)], [("inf", 1.0, math.inf)]])
def test_worst_ratio_of_no_or_garbled_steps_fails(pairs):
    with pytest.raises(CrossError):
        crosscheck.worst_ratio(pairs, 1.5)


def test_turn_on_by_hand():
    # the source falls 1.8 V in 1 ns under a gate at 1.8 V, so vgs reaches 0.8 V at 0.444 ns with the source at 1.0 V
    print("latch NMOS turning on along a falling source", flush=True)
    time_s = np.linspace(0, 1e-9, 101)
    source = 1.8 - 1.8 * time_s / 1e-9
    when, level = crosscheck.turn_on(time_s, np.full(101, 1.8), source, np.full(101, 0.8), 0.0, 1e-9)
    assert when == pytest.approx(0.8 / 1.8 * 1e-9) and level == pytest.approx(1.0)
    with pytest.raises(CrossError, match="never"):
        crosscheck.turn_on(time_s, np.full(101, 1.8), source, np.full(101, 1.9), 0.0, 1e-9)


def test_peak_inside_its_window():
    print("largest current between two times", flush=True)
    time_s = np.arange(6.0)
    current = np.array([9.0, 1.0, 3.0, 2.0, 1.0, 8.0])
    assert crosscheck.peak(time_s, current, 0.0, 4.0) == 2
    with pytest.raises(CrossError, match="no sample"):
        crosscheck.peak(time_s, current, 5.0, 5.0)


# measures

LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
outp_rise           =  1.388584e-08
outn_rise           =  1.888297e-08
simulated_ns = 20.600
"""


def test_meas_lines_by_hand():
    print("two measures of an ngspice log", flush=True)
    assert crosscheck.meas_values(LOG, ["outp_rise", "outn_rise"]) == {"outp_rise": 1.388584e-08,
                                                                      "outn_rise": 1.888297e-08}


@pytest.mark.parametrize("text, message", [
    (LOG.replace("outn_rise           =  1.888297e-08\n", ""), "0 times"),
    (LOG + "outp_rise = 1e-8\n", "2 times"),
    (LOG.replace("1.888297e-08", "nan"), "unreadable"),
    (LOG.replace("outn_rise           =  1.888297e-08", "meas tran outn_rise when v(outn)=0.9 failed!"), "failed"),
    ("", "0 times")])
def test_missing_or_garbled_meas_fails(text, message):
    print(f"log with {message}", flush=True)
    with pytest.raises(CrossError, match=message):
        crosscheck.meas_values(text, ["outp_rise", "outn_rise"])


@pytest.mark.parametrize("second, passed", [(102.0, True), (98.0, True), (102.01, False), (97.99, False)])
def test_delay_difference_at_the_tolerance(second, passed):
    print(f"meas 100 ps against a reading of {second} ps", flush=True)
    worst, difference, verdict = crosscheck.worst_difference([("close", 100.0, 100.5), ("edge", 100.0, second)], 2.0)
    assert worst[0] == "edge" and verdict is passed and difference == pytest.approx(100.0 - second)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_delay_difference_in_either_order(order):
    pairs = [("small", 100.0, 101.0), ("large", 100.0, 97.0)][::order]
    assert crosscheck.worst_difference(pairs, 2.0)[0][0] == "large"


@pytest.mark.parametrize("pairs", [[], [("nan", math.nan, 100.0)]])
def test_worst_difference_of_no_or_garbled_edges_fails(pairs):
    with pytest.raises(CrossError):
        crosscheck.worst_difference(pairs, 2.0)


def test_missing_inputs_fail(tmp_path):
    print("a header that is not there", flush=True)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELL)
    assert crosscheck.main(["delay", "--header", str(tmp_path / "none.spice"), "--netlist", str(netlist),
                            "--out", str(tmp_path / "runs")]) == 1


def test_netlist_without_the_pulse_generator_fails(tmp_path):
    print("a netlist without kt_pulse", flush=True)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8\n")
    netlist.write_text(CELL)
    assert crosscheck.main(["delay", "--header", str(header), "--netlist", str(netlist),
                            "--out", str(tmp_path / "runs")]) == 1


# verdicts on the figures of the ss_cold run of `make crosscheck` (Benches guide, section Second readings), two
# of them listed misses

@pytest.mark.xfail(strict=False, reason="ss_cold: the search's pair mixes a decision after OUTN and one after OUTP, "
                   "whose thresholds lie 1.59 mV apart at code +16, so its 30.11 mV is 0.83 mV above the 29.28 mV "
                   "that bisection finds after the search's lead")
def test_threshold_of_code_16_at_ss_cold():
    print("interpolated 30.1126 mV, bisected 29.2785 mV", flush=True)
    assert crosscheck.threshold_verdict(30.1126, 29.2785, crosscheck.THRESHOLD_TOLERANCE_MV)[1]


@pytest.mark.xfail(strict=False, reason="ss_cold: the hand estimate of 0.60 mV a branch is 3.0 and 1.8 times below "
                   "the search's steps of 1.83 and 1.10 mV; the pair builds about half the drain differential that "
                   "gm V / I_D gives, and the droop keeps acting after the latch's NMOS turn on")
def test_one_branch_step_at_ss_cold():
    print("search steps 1.8261 and 1.1027 mV, hand steps 0.6040 and 0.6097 mV", flush=True)
    pairs = [("code 0 to +1", 1.8261, 0.6040), ("code -1 to 0", 1.1027, 0.6097)]
    assert crosscheck.worst_ratio(pairs, crosscheck.STEP_FACTOR)[2]


def test_threshold_of_code_16_against_both_histories_at_ss_cold():
    # the judged reading: the search's pair against the mean of the bisections after each of its histories
    print("interpolated 30.1126 mV, bisected 29.2785 and 30.8711 mV", flush=True)
    assert crosscheck.threshold_verdict(30.1126, (29.2785 + 30.8711) / 2, crosscheck.THRESHOLD_TOLERANCE_MV)[1]
