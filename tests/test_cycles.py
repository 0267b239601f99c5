"""Cycle-by-cycle comparator run tests."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cycles  # noqa: E402
from cycles import Cycle, CycleError, Reading, Run, Target  # noqa: E402

from kurtile import circuit, netlist  # noqa: E402


def model(thresholds, memory_mv=0.0, gain=0.01, limit=0.4):
    """A stand-in simulation: the differential falls with the input through each code's threshold.

    A decision above the threshold leaves the next one's threshold memory_mv higher.
    """
    calls = []

    def simulate(program, windows=()):
        calls.append(list(program))
        readings, last = [], 0
        for cycle in program:
            threshold = thresholds(cycle.code) + memory_mv * last
            difference = limit * math.tanh(gain * (threshold - cycle.input_mv) / limit)
            last = 1 if difference < 0 else -1
            readings.append(Reading(difference, 300.0, 300.0, 0.0, 0.0))
        return Run(readings)

    simulate.calls = calls
    return simulate


# zero crossing

def test_zero_by_hand():
    # +0.02 at 3 mV and -0.01 at 6 mV: the line falls 0.01 a mV, so it crosses at 5 mV
    print("zero between (3 mV, +0.02) and (6 mV, -0.01)", flush=True)
    assert cycles.zero(3.0, 0.02, 6.0, -0.01) == pytest.approx(5.0)
    assert cycles.zero(6.0, -0.01, 3.0, 0.02) == pytest.approx(5.0)


def test_zero_of_equal_readings_refused():
    print("two equal differentials", flush=True)
    with pytest.raises(CycleError, match="equal"):
        cycles.zero(1.0, 0.01, 2.0, 0.01)


@pytest.mark.parametrize("pair, expected", [
    (((4.0, -0.01), (2.0, 0.01)), 3.0),
    (((2.0, 0.01), (4.0, -0.01)), 3.0),
    (((4.0, 0.01), (2.0, 0.02)), 6.0),
    (((4.0, 0.019), (2.0, 0.02)), 4.0 + 12.0),
    (((4.0, -0.02), (2.0, -0.01)), 0.0),
    (((4.0, -0.02), (2.0, -0.019)), 2.0 - 12.0),
    (((4.0, 0.02), (2.0, 0.01)), 4.0 + 12.0),
])
def test_next_guess_extrapolates_within_a_bound(pair, expected):
    # a line falling 0.005 a mV through (4, 0.01) crosses zero at 6 mV; a nearly flat one is held to 12 mV past
    print(f"pair {pair}", flush=True)
    assert cycles.next_guess(pair, 12.0) == pytest.approx(expected)


# threshold search

def test_search_finds_every_code_of_a_sweep():
    print("sweep of 63 codes on a stand-in with 1.8 mV steps", flush=True)
    simulate = model(lambda code: 0.3 + 1.8 * code)
    targets = [Target(code) for code in range(-31, 32)]
    found, runs = cycles.search(simulate, targets)
    assert found == pytest.approx([0.3 + 1.8 * code for code in range(-31, 32)], abs=0.02)
    print(f"{len(runs)} runs, {sum(len(call) for call in simulate.calls)} cycles", flush=True)
    assert len(runs) <= 4


def test_search_with_uneven_steps():
    # steps of 1 mV for negative codes and 3 mV for positive ones
    print("sweep with steps that differ by a factor of three", flush=True)
    law = lambda code: code * (1.0 if code < 0 else 3.0)  # noqa: E731
    found, _ = cycles.search(model(law), [Target(code) for code in range(-31, 32)])
    assert found == pytest.approx([law(code) for code in range(-31, 32)], abs=0.05)


def test_search_settles_a_far_threshold():
    print("threshold at +150 mV against a guess of 62 mV", flush=True)
    found, _ = cycles.search(model(lambda code: 150.0 if code == 31 else 0.0), [Target(31), Target(0)])
    assert found == pytest.approx([150.0, 0.0], abs=0.05)


def test_history_targets_see_their_preceding_decisions():
    # a decision above the threshold raises the next threshold by 0.5 mV
    print("memory of 0.5 mV, thresholds after +200 and after -200 mV", flush=True)
    simulate = model(lambda code: 10.0, memory_mv=0.5)
    targets = [Target(0, before_above=200.0, before_below=200.0), Target(0, before_above=-200.0, before_below=-200.0)]
    found, _ = cycles.search(simulate, targets, guesses=[10.0, 10.0])
    assert found[0] - found[1] == pytest.approx(1.0, abs=0.02)


def test_search_that_never_settles_fails():
    print("a stand-in whose differential flips sign at random", flush=True)
    generator = np.random.default_rng(3)

    def noisy(program, windows=()):
        return Run([Reading(float(generator.normal(0, 0.01)), 0, 0, 0, 0) for _ in program])

    with pytest.raises(CycleError, match="did not settle"):
        cycles.search(noisy, [Target(0)], passes=3)


def test_search_needs_targets_and_matching_guesses():
    print("no target, and two guesses for one target", flush=True)
    with pytest.raises(CycleError, match="no threshold"):
        cycles.search(model(lambda code: 0.0), [])
    with pytest.raises(CycleError, match="2 guesses for 1"):
        cycles.search(model(lambda code: 0.0), [Target(0)], guesses=[0.0, 1.0])


@pytest.mark.parametrize("code", [32, -32, 1.5, True])
def test_code_out_of_range_refused(code):
    print(f"code {code!r}", flush=True)
    with pytest.raises(CycleError, match="trim code"):
        cycles.pair_cycles(Target(code), 0.0, 1.0)


def test_pair_order_with_preceding_decisions():
    print("pair after -200 and +200 mV", flush=True)
    pair, places = cycles.pair_cycles(Target(31, before_above=-200.0, before_below=200.0), 60.0, 1.0)
    assert [cycle.input_mv for cycle in pair] == [-200.0, 61.0, 200.0, 59.0]
    assert places == (1, 3) and all(cycle.code == 31 for cycle in pair)


# reading a pair

def reading(trace, difference=0.0):
    return Reading(difference, 0.0, 0.0, 0.0, 0.0, tuple(trace))


def test_pair_read_at_the_latest_point_under_the_limit():
    # both differentials stay under 0.3 V up to the third point
    print("pair traces that part after three points", flush=True)
    above = reading([-0.01, -0.05, -0.2, -0.6])
    below = reading([0.01, 0.04, 0.1, 0.5])
    assert cycles.pair_point(above, below) == (-0.2, 0.1)
    assert cycles.pair_point(below, above) == (0.1, -0.2)


def test_pair_without_a_point_under_the_limit_takes_the_common_mode_sample():
    print("pair traces that start over the limit", flush=True)
    assert cycles.pair_point(reading([-0.5, -0.9], -0.02), reading([0.4, 0.8], 0.03)) == (-0.02, 0.03)


def test_pair_of_uneven_traces_takes_the_common_mode_sample():
    print("pair traces of two lengths", flush=True)
    assert cycles.pair_point(reading([-0.01], -0.02), reading([0.01, 0.02], 0.03)) == (-0.02, 0.03)


# trim figures

def sweep(steps):
    thresholds, level = {-31: 0.0}, 0.0
    for code, step in zip(range(-30, 32), steps):
        level += step
        thresholds[code] = level
    return thresholds


# 61 steps of 2 mV and one of s: the mean is (122 + s) / 62, which is 4 s at s = 122 / 247
QUARTER = 122 / 247


@pytest.mark.parametrize("step, counted", [(QUARTER - 1e-6, 1), (QUARTER + 1e-6, 0)])
def test_reversal_just_past_a_quarter_of_the_mean_step(step, counted):
    print(f"one step of {step:.6f} mV among steps of 2 mV", flush=True)
    figures = cycles.trim_figures(sweep([2.0] * 61 + [step]))
    assert figures["mean_step_mv"] / 4 == pytest.approx(QUARTER, abs=1e-6)
    assert figures["reversals"] == counted


@pytest.mark.parametrize("order", [(2.0, 4.5), (4.5, 2.0)])
def test_largest_step_in_either_order(order):
    print(f"steps {order} among steps of 2 mV", flush=True)
    steps = [2.0] * 30 + list(order) + [2.0] * 30
    assert cycles.trim_figures(sweep(steps))["step_max_mv"] == pytest.approx(4.5)


def test_negative_step_counts_as_reversal_and_as_size():
    print("one step of -5 mV", flush=True)
    figures = cycles.trim_figures(sweep([2.0] * 30 + [-5.0] + [2.0] * 31))
    assert figures["reversals"] == 1 and figures["step_max_mv"] == pytest.approx(5.0)


def test_sweep_with_a_missing_code_fails():
    print("sweep without code 7", flush=True)
    thresholds = sweep([2.0] * 62)
    thresholds.pop(7)
    with pytest.raises(CycleError, match="every code"):
        cycles.trim_figures(thresholds)


def test_falling_sweep_fails():
    print("thresholds that fall with the code", flush=True)
    with pytest.raises(CycleError, match="fall"):
        cycles.trim_figures(sweep([-2.0] * 62))


def test_ranges_by_hand_and_missing_end():
    print("ranges of a sweep of 2 mV steps", flush=True)
    thresholds = sweep([2.0] * 62)
    assert cycles.ranges(thresholds) == pytest.approx((62.0, 62.0))
    thresholds.pop(-31)
    with pytest.raises(CycleError, match="-31"):
        cycles.ranges(thresholds)


# waveforms

def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    return path


NAMES = ["time", "v(clk)", "v(x1.op)", "v(x1.on)", "v(outp)", "v(outn)", "v(phic)", "ivdd", "ivddp", "iclk",
         "icode"]


def one_cycle_waves(tmp_path, fall_op=True):
    """Cycle 0: OP falls from 1.8 V to 0 between 0.6 and 0.8 ns, ON stays; OUTP rises from 0.7 to 0.9 ns."""
    times = np.linspace(0, 3.1e-9, 3101)
    op = np.interp(times, [0, 0.6e-9, 0.8e-9, 3.1e-9], [1.8, 1.8, 0.0 if fall_op else 1.8, 0.0 if fall_op else 1.8])
    on = np.full_like(times, 1.8)
    outp = np.interp(times, [0, 0.7e-9, 0.9e-9, 3.1e-9], [0, 0, 1.8, 1.8]) if fall_op else np.zeros_like(times)
    outn = np.zeros_like(times)
    current = np.interp(times, [0, 1e-9, 2e-9, 3.1e-9], [0, 1e-3, -1e-3, 0])
    rows = [[t, 0, a, b, c, d, 0, i, i, i, i] for t, a, b, c, d, i in zip(times, op, on, outp, outn, current)]
    return write(tmp_path / "waves.txt", NAMES, rows)


def test_readings_by_hand(tmp_path):
    # the common mode (OP + ON) / 2 falls by 0.6 V to 1.2 V when OP reaches 0.6 V
    print("one cycle with OP falling and OUTP rising", flush=True)
    waves = cycles.read_waves(one_cycle_waves(tmp_path))
    reading = cycles.readings(waves, [Cycle(1.0)], 1.8)[0]
    assert reading.difference == pytest.approx(0.6 - 1.8, abs=1e-3)
    # the trace starts at the clock edge, 10 ps a point: OP - ON is 0 until 0.6 ns, then falls 9 mV a ps
    edge_ns = cycles.rise(0)
    for k in (0, 5, 10):
        at_ns = edge_ns + k * cycles.TRACE_STEP_PS / 1000
        expected = -1.8 * min(max((at_ns - 0.6) / 0.2, 0), 1)
        assert reading.trace[k] == pytest.approx(expected, abs=1e-3)
    edge = (cycles.rise(0) + 0.015) * 1e-9
    assert reading.outp_ps == pytest.approx((0.8e-9 - edge) * 1e12, abs=0.5)
    assert reading.outn_ps == cycles.decks.NO_EDGE_S * 1e12
    assert reading.outp_v == pytest.approx(1.8) and reading.outn_v == pytest.approx(0.0)


def test_cycle_without_a_falling_common_mode_fails(tmp_path):
    print("outputs that never leave VDD", flush=True)
    waves = cycles.read_waves(one_cycle_waves(tmp_path, fall_op=False))
    with pytest.raises(CycleError, match="never fell"):
        cycles.readings(waves, [Cycle(1.0)], 1.8)


def test_charge_of_a_triangle_by_hand(tmp_path):
    # the current rises to 1 mA at 1 ns and falls to -1 mA at 2 ns: the positive part is a triangle
    # of 1 mA over 0 to 1.5 ns, so 0.75 pC
    print("charge of a triangular current", flush=True)
    waves = cycles.read_waves(one_cycle_waves(tmp_path))
    assert cycles.charge(waves, "ivdd", 0.0, 3.0) == pytest.approx(0.75e-12, rel=1e-3)
    assert cycles.charge(waves, "ivdd", 0.0, 1.0) == pytest.approx(0.5e-12, rel=1e-3)


def test_simulate_shares_the_generator_and_reads_the_parts(tmp_path, monkeypatch):
    # constant currents over a 2.5 ns window: the supply 1 mA, the generator's supply 2 mA and clock 3 mA,
    # the clock 4 mA, the code lines 5 mA and one part 6 mA, so each charge is its current times 2.5 ns
    print("one run of written waveforms with a sensed part", flush=True)
    times = np.linspace(0, 3.1e-9, 3101)
    op = np.interp(times, [0, 0.6e-9, 0.8e-9, 3.1e-9], [1.8, 1.8, 0.0, 0.0])
    outp = np.interp(times, [0, 0.7e-9, 0.9e-9, 3.1e-9], [0, 0, 1.8, 1.8])
    names = NAMES[:8] + ["ivddp", "iclk", "iclkp", "icode", "part_taps"]
    rows = [[t, 0, a, 1.8, c, 0, 0, 1e-3, 2e-3, 4e-3, 3e-3, 5e-3, 6e-3] for t, a, c in zip(times, op, outp)]

    def run(text, folder, name):
        Path(folder).mkdir(parents=True, exist_ok=True)
        write(Path(folder) / cycles.WAVES, names, rows)

    monkeypatch.setattr(cycles.runner, "run", run)
    start = cycles.rise(0) - cycles.WINDOW_LEAD_NS
    assert start > 0 and start + 2.5 < 3.1
    result = cycles.simulate("deck", tmp_path / "run", "run", [Cycle(1.0, phic=False)], 1.8, windows=[(0, 1)], skip=0)
    print(result.charge, result.pulse_charge, result.parts, flush=True)
    assert result.charge["ivdd"][0] == pytest.approx(2.5e-12, rel=1e-6)
    assert result.charge["iclk"][0] == pytest.approx(10e-12, rel=1e-6)
    assert result.charge["icode"][0] == pytest.approx(12.5e-12, rel=1e-6)
    assert result.pulse_charge[0] == pytest.approx(12.5e-12, rel=1e-6)
    assert result.parts == {"taps": [pytest.approx(15e-12, rel=1e-6)]}


def test_charge_of_a_vector_not_written_fails(tmp_path):
    print("charge of the generator's clock in a run that did not write it", flush=True)
    waves = cycles.read_waves(one_cycle_waves(tmp_path))
    with pytest.raises(CycleError, match="wrote no iclkp"):
        cycles.charge(waves, "iclkp", 0.0, 3.0)


@pytest.mark.parametrize("text, message", [
    ("time v(a)\n0 1\n1e-9 zz\n2e-9 3\n", "unreadable"),
    ("time v(a)\n0 1\n1e-9 2 3\n2e-9 3\n", "do not match"),
    ("time v(a)\n0 1\n2e-9 2\n1e-9 3\n", "does not increase"),
    ("time v(a)\n0 1\n", "too few"),
    ("time v(a)\n0 1\n1e-9 nan\n2e-9 3\n", "not finite"),
])
def test_garbled_waves_fail(tmp_path, text, message):
    print(f"waveform file {text!r}", flush=True)
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(CycleError, match=message):
        cycles.read_waves(path)


def test_missing_waves_fail(tmp_path):
    print("no waveform file", flush=True)
    with pytest.raises(CycleError, match="no waveform"):
        cycles.read_waves(tmp_path / "absent.txt")


# decks

def netlists():
    comparator = circuit.comparator(4)
    return netlist.schematic(comparator) + netlist.schematic(circuit.pulse()), comparator.name


def test_deck_drives_codes_and_ports():
    print("deck of two cycles at codes +3 and -2", flush=True)
    text, name = netlists()
    deck = cycles.deck("test", ["* models"], text, name, [Cycle(1.0, 3), Cycle(-1.0, -2)], "kt_pulse")
    lines = deck.splitlines()
    tn = {line.split()[0]: line for line in lines if line.startswith("Vtn")}
    tp = {line.split()[0]: line for line in lines if line.startswith("Vtp")}
    assert "{vdd}" in tn["Vtn3"].split("pwl(")[1].split()[1] and tn["Vtn4"].endswith("pwl(0 0)")
    assert tp["Vtp2"].startswith("Vtp2 tp2 0 pwl(0 0 ") and tp["Vtp3"].endswith("pwl(0 0)")
    assert any(line.startswith("Xpulse vddp 0 clkp phic kt_pulse") for line in lines)
    clocks = [line.split(None, 3)[3] for line in lines if line.split()[0] in ("Vclk", "Vclkp")]
    assert len(clocks) == 2 and clocks[0] == clocks[1] and "iclkp" in deck
    assert "set num_threads=1" in deck and "wrdata waves.txt" in deck
    assert sum(line.startswith("Xphicload") for line in lines) == 1
    assert "option trtol=1" in deck and "tran 50p" in deck


def test_deck_of_a_sensed_copy():
    print("deck of a sensed copy of the comparator", flush=True)
    text, name = netlists()
    sense = (name + "_sensed", ["let part_bias = i(v.x1.vsense1)"], ["part_bias"])
    deck = cycles.deck("test", ["* models"], text, name, [Cycle(1.0)], "kt_pulse", sense=sense)
    lines = deck.splitlines()
    assert any(line.endswith(f" {name}_sensed") for line in lines)
    assert "let part_bias = i(v.x1.vsense1)" in lines
    assert next(line for line in lines if line.startswith("wrdata")).endswith(" part_bias")


def test_deck_refuses_unknown_ports():
    print("comparator with an unknown port", flush=True)
    text, name = netlists()
    text = text.replace(" VUP ", " VUPX ", 1)
    with pytest.raises(CycleError, match="VUPX"):
        cycles.deck("test", [], text, name, [Cycle(1.0)], "kt_pulse")


def test_deck_refuses_a_missing_cell():
    print("netlist without the pulse generator", flush=True)
    comparator = circuit.comparator(4)
    with pytest.raises(CycleError, match="kt_pulse"):
        cycles.deck("test", [], netlist.schematic(comparator), comparator.name, [Cycle(1.0)], "kt_pulse")


def test_phic_held_low_by_the_bench():
    print("run with PHIC held low in every cycle", flush=True)
    text, name = netlists()
    deck = cycles.deck("test", [], text, name, [Cycle(0.0, 3, phic=False)] * 2, "kt_pulse")
    assert "Vphic phic 0 0" in deck and "Xpulse" not in deck


def test_phic_held_low_in_part_of_a_run_refused():
    print("run with PHIC held low in one cycle of two", flush=True)
    text, name = netlists()
    with pytest.raises(CycleError, match="every cycle or in none"):
        cycles.deck("test", [], text, name, [Cycle(0.0), Cycle(0.0, phic=False)], "kt_pulse")


def test_warm_up_takes_the_first_code():
    print("warm-up before a program at code -5", flush=True)
    full = cycles.warmed([Cycle(3.0, -5), Cycle(4.0, 2)], count=4)
    assert [cycle.code for cycle in full] == [-5] * 5 + [2]
    assert [cycle.input_mv for cycle in full[:4]] == [50.0, -50.0, 50.0, -50.0]


def test_phic_timing_by_hand(tmp_path):
    # CLK rises at 0.5 ns and falls at 1.75 ns; PHIC falls 80 ps after the rise and rises 60 ps after the fall,
    # each edge 20 ps from rail to rail, so each crosses half the supply 10 ps into its edge
    print("PHIC edges 80 ps and 60 ps after CLK's", flush=True)
    times = np.linspace(0, 3.1e-9, 3101)
    clock = np.interp(times, [0, 0.49e-9, 0.51e-9, 1.74e-9, 1.76e-9, 3.1e-9], [0, 0, 1.8, 1.8, 0, 0])
    phic = np.interp(times, [0, 0.57e-9, 0.59e-9, 1.80e-9, 1.82e-9, 3.1e-9], [1.8, 1.8, 0, 0, 1.8, 1.8])
    rows = [[t, c, 1.8, 1.8, 0, 0, p, 0, 0, 0, 0] for t, c, p in zip(times, clock, phic)]
    waves = cycles.read_waves(write(tmp_path / "waves.txt", NAMES, rows))
    fall, rise = cycles.phic_timing(waves, 0, 1.8)
    assert fall == pytest.approx(80.0, abs=0.5) and rise == pytest.approx(60.0, abs=0.5)


def test_phic_without_edges_fails(tmp_path):
    print("PHIC that never moves", flush=True)
    waves = cycles.read_waves(one_cycle_waves(tmp_path))
    with pytest.raises(CycleError, match="lacks an edge"):
        cycles.phic_timing(waves, 0, 1.8)


def test_phic_load_copies_the_cells_phic_gates():
    # the default comparator has one PHIC switch of 4 fingers a side, so six more comparators add 48 gates
    print("PHIC load of six more default comparators", flush=True)
    text, name = netlists()
    lines = cycles.phic_load(text, name)
    devices = [line for line in lines if line.startswith("Xphicload")]
    assert len(devices) == 1
    assert " phic " in devices[0] and "m=48 mult=48" in devices[0]


def test_phic_load_adds_up_each_size_apart():
    # two sizes on PHIC, one of them twice with multipliers 1 and 3, give two devices of 6 x 4 and 6 x 2
    print("PHIC load of a cell with two gate sizes", flush=True)
    text = (".subckt kt_two A PHIC B\nX1 A PHIC 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1\n"
            "X2 A PHIC 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3\n"
            "X3 B PHIC 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n.ends\n")
    devices = [line for line in cycles.phic_load(text, "kt_two") if line.startswith("Xphicload")]
    assert len(devices) == 2
    assert "w=0.42 l=0.15 m=24 mult=24" in devices[0]
    assert "w=1 l=0.15 m=12 mult=12" in devices[1]


def test_phic_load_of_a_cell_without_phic_fails():
    print("a cell with no PHIC gate", flush=True)
    text = ".subckt kt_other A B\\nX1 A B 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\\n.ends\\n"
    with pytest.raises(CycleError, match="no device with its gate on PHIC"):
        cycles.phic_load(text, "kt_other")


def test_decisions_overrule_a_misleading_differential():
    # the differential crosses zero 2 mV below the true threshold, while the outputs decide at the true one
    print("differential 2 mV off the decisions, threshold at 10 mV", flush=True)

    def simulate(program, windows=()):
        readings = []
        for cycle in program:
            difference = 0.01 * (8.0 - cycle.input_mv)
            up = cycle.input_mv > 10.0
            readings.append(Reading(difference, 300.0, 300.0, 1.8 if up else 0.0, 0.0 if up else 1.8))
        return Run(readings)

    found, runs = cycles.search(simulate, [Target(0)], narrow_mv=1.0, tolerance_mv=0.1)
    print(f"threshold {found[0]:.3f} mV after {len(runs)} runs", flush=True)
    assert found[0] == pytest.approx(10.0, abs=0.1)


@pytest.mark.parametrize("levels, expected", [((1.8, 0.0), 1), ((0.0, 1.8), -1), ((0.5, 0.4), 0), ((1.7, 1.6), 0)])
def test_outcome_of_a_reading(levels, expected):
    print(f"OUTP {levels[0]} V, OUTN {levels[1]} V", flush=True)
    assert cycles.outcome(Reading(0.0, 0.0, 0.0, *levels), 1.8) == expected


@pytest.mark.parametrize("end, expected", [(-0.02, 1), (0.02, -1), (0.005, 0), (-0.005, 0)])
def test_undecided_reading_goes_by_the_end_of_its_trace(end, expected):
    print(f"outputs still low, OP - ON at the trace's end {end} V", flush=True)
    assert cycles.outcome(Reading(0.0, 0.0, 0.0, 0.1, 0.1, (0.0, end)), 1.8) == expected


def test_pairs_follow_a_decision_below_their_guess():
    # the first pair is led by two cycles about its guess, and a jump of 8 codes by six, each ending below
    print("cycles of a run at codes 0, 2 and 12", flush=True)
    seen = []

    def simulate_cycles(program, windows=()):
        seen.extend(program)
        raise CycleError("stop after the program is written")

    targets = [Target(0), Target(2), Target(12)]
    with pytest.raises(CycleError, match="stop"):
        cycles.measure_pairs(simulate_cycles, targets, [1.0, 4.0, 20.0], [3.0, 3.0, 3.0])
    inputs = [cycle.input_mv for cycle in seen]
    assert inputs[:4] == [51.0, -49.0, 4.0, -2.0]
    assert inputs[4:6] == [7.0, 1.0]
    assert inputs[6:12] == [70.0, -30.0, 70.0, -30.0, 70.0, -30.0]
    assert inputs[12:] == [23.0, 17.0]
    assert [cycle.code for cycle in seen] == [0] * 4 + [2] * 2 + [12] * 8


def test_history_pairs_get_no_leading_cycles():
    # a pair with its own preceding decisions needs no lead, and settles about 0 after a jump
    print("cycles of two history targets at codes 31 and -31", flush=True)
    seen = []

    def simulate_cycles(program, windows=()):
        seen.extend(program)
        raise CycleError("stop after the program is written")

    targets = [Target(31, before_above=-200.0, before_below=200.0), Target(-31, before_above=-200.0,
                                                                          before_below=200.0)]
    with pytest.raises(CycleError, match="stop"):
        cycles.measure_pairs(simulate_cycles, targets, [60.0, -60.0], [1.0, 1.0])
    inputs = [cycle.input_mv for cycle in seen]
    assert inputs[:4] == [-200.0, 61.0, 200.0, 59.0]
    assert inputs[4:10] == [50.0, -50.0] * 3
    assert inputs[10:] == [-200.0, -59.0, 200.0, -61.0]


@pytest.mark.xfail(strict=False, reason="listed miss: a threshold that moves between runs is found at the edge of "
                   "the first run's bracket, because the search keeps the decisions of every pass and clamps its "
                   "guesses inside them, so no later decision contradicts the stale one")
def test_threshold_that_moves_between_passes_still_settles():
    # the threshold lies at 10 mV in the first run and at 6 mV after it; the search should settle at 6 mV
    print("threshold at 10 mV in run 1 and 6 mV after", flush=True)
    calls = []

    def simulate(program, windows=()):
        calls.append(len(program))
        threshold = 10.0 if len(calls) == 1 else 6.0
        readings = []
        for cycle in program:
            up = cycle.input_mv > threshold
            # a differential that never straddles, so only the decisions narrow the threshold
            readings.append(Reading(-0.001 if up else 0.5, 300.0, 300.0, 1.8 if up else 0.0, 0.0 if up else 1.8))
        return Run(readings)

    found, runs = cycles.search(simulate, [Target(0)], guesses=[9.0], narrow_mv=1.0, tolerance_mv=0.1)
    print(f"threshold {found[0]:.3f} mV after {len(runs)} runs", flush=True)
    assert found[0] == pytest.approx(6.0, abs=0.15)


def test_pair_that_decides_backwards_fails():
    # the input above the guess decides low and the one below decides high: no threshold lies between them
    print("pair deciding backwards", flush=True)

    def simulate(program, windows=()):
        readings = []
        for cycle in program:
            up = cycle.input_mv < 5.0
            readings.append(Reading(0.5, 300.0, 300.0, 1.8 if up else 0.0, 0.0 if up else 1.8))
        return Run(readings)

    with pytest.raises(CycleError, match="in one pair"):
        cycles.search(simulate, [Target(0)], guesses=[5.0], narrow_mv=1.0, tolerance_mv=0.1)


@pytest.mark.parametrize("last, centre, value, expected", [
    (None, 49.0, 49.5, 49.5),
    (None, 49.0, 47.99, 47.99),
    ((49.015, 49.5), 49.489, 49.09, 49.275),
    ((49.489, 49.09), 49.015, 49.5, 49.275),
    ((10.0, 11.0), 11.0, 11.0, 11.0),
])
def test_next_centre(last, centre, value, expected):
    # the second and third cases are a swing seen in the sizing study, taken in both orders
    print(f"after {last}, pair at {centre} gave {value}", flush=True)
    assert cycles.next_centre(last, centre, value) == pytest.approx(expected, abs=0.002)


def test_swinging_interpolation_settles():
    # the differential leans 0.25 mV towards the side of the nearer decision, so plain re-centring swings
    print("threshold at 49.3 mV read 0.25 mV off towards the nearer decision", flush=True)

    def simulate(program, windows=()):
        readings = []
        for cycle in program:
            up = cycle.input_mv > 49.3
            readings.append(Reading(0.01 * (49.3 - cycle.input_mv), 300.0, 300.0, 1.8 if up else 0.0,
                                    0.0 if up else 1.8))
        return Run(readings)

    def leaning(program, windows=()):
        run = simulate(program, windows)
        centre = (program[-1].input_mv + program[-2].input_mv) / 2
        lean = 0.0025 if centre > 49.3 else -0.0025
        run.readings = [Reading(r.difference + lean, *list(vars(r).values())[1:]) for r in run.readings]
        return run

    found, runs = cycles.search(leaning, [Target(0)], guesses=[50.0], narrow_mv=1.0, tolerance_mv=0.2)
    print(f"threshold {found[0]:.3f} mV after {len(runs)} runs", flush=True)
    assert found[0] == pytest.approx(49.3, abs=0.3) and len(runs) <= 6


def test_timed_pair_keeps_its_step():
    # the first run decides at 10.0 mV and every later one at 9.6 mV, so the first run's bracket goes stale; this
    # case keeps its 1 mV pair, while the CI case that narrowed a timed pair (Q2 at ff -40 C) is not reproduced here
    print("threshold at 10.0 mV in run 1 and 9.6 mV after, pairs of 1 mV", flush=True)
    calls = []

    def simulate(program, windows=()):
        calls.append(1)
        threshold = 10.0 if len(calls) == 1 else 9.6
        readings = []
        for cycle in program:
            up = cycle.input_mv > threshold
            readings.append(Reading(0.01 * (threshold - cycle.input_mv), 300.0, 300.0, 1.8 if up else 0.0,
                                    0.0 if up else 1.8))
        return Run(readings)

    where = {}
    cycles.search(simulate, [Target(0)], guesses=[10.5], narrow_mv=1.0, tolerance_mv=0.2, where=where)
    run, above, below, _ = where[0]
    program_inputs = [r.difference for r in (run.readings[above], run.readings[below])]
    print(f"last pair's differentials {program_inputs}", flush=True)
    assert program_inputs[1] - program_inputs[0] == pytest.approx(0.02, abs=1e-6)


def test_instance_lines_of_one_subcircuit():
    # a continued instance line is joined, and devices of another subcircuit are left out
    print("two subcircuits, one instance line continued", flush=True)
    text = (".subckt kt_a A B\nX1 A B 0 0 sky130_fd_pr__nfet_01v8\n+ w=1 l=0.15\n.ends\n"
            ".subckt kt_b A\nX2 A A 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    assert cycles.instance_lines(text, "kt_a") == [["X1", "A", "B", "0", "0", "sky130_fd_pr__nfet_01v8", "w=1",
                                                    "l=0.15"]]
    assert cycles.instance_lines(text, "kt_none") == []
