"""Decision and trim bench tests."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import cycles  # noqa: E402
from cycles import Reading, Run  # noqa: E402

VDD = 1.8
# charge of each sensed part a window, within the stand-in's 1e-13 C of supply
SENSED = {"reset_outputs": 3e-14, "taps": 1e-14, "reset_drains": 2e-14, "latch": 1e-14, "buffers": 1e-14,
          "bias": 5e-15}


class Stand:
    """A stand-in comparator: threshold by code, outputs that follow the decision, fixed charge a window."""

    def __init__(self, law, delay_ps=300.0, wrong_cycles=(), charge=1e-13, pulse_charge=7e-13, late=(), parts=None,
                 clock=0.0, code=0.0):
        self.law, self.delay_ps, self.wrong_cycles = law, delay_ps, set(wrong_cycles)
        self.charge, self.pulse_charge, self.late = charge, pulse_charge, set(late)
        self.clock, self.code = clock, code
        self.parts = parts
        self.sense = ("stand", [], []) if parts is not None else None
        self.vdd = VDD
        self.calls = 0
        self.simulated_ns = 0.0

    def __call__(self, program, windows=()):
        self.calls += 1
        readings = []
        for index, cycle in enumerate(program):
            difference = 0.4 * math.tanh(0.01 * (self.law(cycle.code) - cycle.input_mv) / 0.4)
            positive = difference < 0
            if (self.calls, index) in self.wrong_cycles:
                positive = not positive
            delay = 1e12 if (self.calls, index) in self.late else self.delay_ps
            readings.append(Reading(difference, delay if positive else 1e12, 1e12 if positive else delay,
                                    VDD if positive else 0.0, 0.0 if positive else VDD))
        run = Run(readings)
        run.charge = {"ivdd": [self.charge] * len(windows), "iclk": [self.clock] * len(windows),
                      "icode": [self.code] * len(windows)}
        run.pulse_charge = [self.pulse_charge] * len(windows)
        run.parts = {part: [value] * len(windows) for part, value in (self.parts or {}).items()}
        run.phic_ps = (200.0, 150.0)
        return run


def test_decision_figures_of_a_clean_cell():
    print("stand-in with thresholds at 2 mV a code", flush=True)
    stand = Stand(lambda code: 2.0 * code)
    figures = bench.decision_cell(stand)
    print(figures, flush=True)
    assert figures["errors"] == 0
    assert figures["clock_to_output_ps"] == [300.0, 300.0]
    assert figures["clock_to_output_trimmed_ps"] == [300.0] * 4
    assert figures["threshold_plus_mv"] == pytest.approx(62.0, abs=0.05)
    assert figures["threshold_minus_mv"] == pytest.approx(-62.0, abs=0.05)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-9)


def test_energy_by_hand():
    # two windows of four decisions, each window 0.1 pC of VDD and 0.7 pC of the generator shared by seven:
    # (2 x 0.1 + 2 x 0.7 / 7) pC x 1.8 V / 8 decisions = 0.09 pJ
    print("energy of the timed run", flush=True)
    assert bench.decision_cell(Stand(lambda code: 2.0 * code))["energy_pj"] == pytest.approx(0.09)


def test_energy_parts_by_hand():
    # four windows of four decisions at 1.8 V, so a part's charge a window of q gives q x 4 x 1.8 / 16 = 0.45 q;
    # the outputs lose the taps' 10 fC, and the supply's rest is 100 - 75 fC a window
    print("energy by part of the timed run", flush=True)
    figures = bench.decision_cell(Stand(lambda code: 2.0 * code, parts=SENSED))
    parts = figures["energy_parts_pj"]
    print(parts, flush=True)
    expected = {"outputs": 0.009, "taps": 0.0045, "drains": 0.009, "latch": 0.0045, "buffers": 0.0045,
                "bias": 0.00225, "supply_rest": 0.01125, "clock": 0.0, "phic": 0.045, "code": 0.0}
    assert parts == pytest.approx(expected)
    assert sum(parts.values()) == pytest.approx(figures["energy_pj"])


def test_code_zero_energy_by_hand(monkeypatch, capsys):
    # one window of four decisions: (0.1 + 0.7 / 7) pC x 1.8 V / 4 = 0.09 pJ, and the taps' 10 fC give 4.5 fJ
    print("code-0 run of the study", flush=True)
    monkeypatch.setattr(bench, "Bench", lambda *args, **kwargs: Stand(lambda code: 2.0 * code, parts=SENSED))
    bench.code_zero("folder", [], "", "", VDD)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    print(printed, flush=True)
    assert float(printed["energy_pj"]) == pytest.approx(0.09)
    assert float(printed["energy_taps_pj"]) == pytest.approx(0.0045)
    assert printed["errors"] == "0"


def test_code_zero_unsensed_gives_the_total_only(monkeypatch, capsys):
    print("bench.py code_zero --unsensed on a stand-in", flush=True)
    made = {}

    def stand(folder, header, text, cell, vdd, include=None, sensed=False):
        made["sensed"] = sensed
        return Stand(lambda code: 2.0 * code)

    monkeypatch.setattr(bench, "Bench", stand)
    monkeypatch.setattr(bench, "environment", lambda: ("folder", [], "", "", VDD))
    assert bench.main(["code_zero", "--unsensed"]) == 0
    printed = capsys.readouterr().out
    print(printed, flush=True)
    assert made == {"sensed": False} and "energy_pj = 0.09" in printed and "energy_taps_pj" not in printed


def test_energy_parts_keep_clock_and_code_apart():
    # 20 fC of clock and 30 fC of code lines a window give 9 and 13.5 fJ a decision
    figures = bench.decision_cell(Stand(lambda code: 2.0 * code, parts=SENSED, clock=2e-14, code=3e-14))
    parts = figures["energy_parts_pj"]
    print(parts, flush=True)
    assert parts["clock"] == pytest.approx(0.009) and parts["code"] == pytest.approx(0.0135)
    assert sum(parts.values()) == pytest.approx(figures["energy_pj"])


def test_offset_sign_follows_the_threshold():
    print("thresholds at +0.4 mV and at -0.4 mV at code 0", flush=True)
    up = bench.decision_cell(Stand(lambda code: 0.4 + 2.0 * code))["offset_mv"]
    down = bench.decision_cell(Stand(lambda code: -0.4 + 2.0 * code))["offset_mv"]
    assert up == pytest.approx(0.4, abs=0.01) and down == pytest.approx(-0.4, abs=0.01)


@pytest.mark.parametrize("call, cycle", [(1, 0), (1, 1), (1, 3)])
def test_wrong_decision_is_counted(call, cycle):
    print(f"wrong outputs in run {call}, cycle {cycle}", flush=True)
    stand = Stand(lambda code: 2.0 * code, wrong_cycles=[(call, cycle)])
    assert bench.decision_cell(stand)["errors"] == 1


def test_late_trimmed_edge_fails_plainly():
    print("a trimmed edge that never comes", flush=True)

    class Late(Stand):
        def __call__(self, program, windows=()):
            run = super().__call__(program, windows)
            if windows:
                first = run.readings[1]
                run.readings[1] = Reading(first.difference, 1e12, first.outn_ps, first.outp_v, first.outn_v)
            return run

    figures = bench.decision_cell(Late(lambda code: 2.0 * code))
    assert max(figures["clock_to_output_trimmed_ps"]) >= 1e12


@pytest.mark.parametrize("levels", [(0.0, 1.8), (1.8, 0.0)])
def test_wrong_reading_in_either_order(levels):
    print(f"OUTP {levels[0]} V, OUTN {levels[1]} V", flush=True)
    reading = Reading(0.0, 0.0, 0.0, *levels)
    positive = levels[0] > levels[1]
    assert bench.wrong(reading, 1, VDD) is not positive
    assert bench.wrong(reading, -1, VDD) is positive


@pytest.mark.parametrize("high, counted", [(0.9 + 1e-6, False), (0.9 - 1e-6, True)])
def test_wrong_just_past_half_supply(high, counted):
    print(f"expected output at {high} V", flush=True)
    assert bench.wrong(Reading(0.0, 0.0, 0.0, high, 0.0), 1, VDD) is counted


def test_trim_figures_of_a_linear_stand_in():
    print("trim bench of a stand-in with 1.5 mV steps", flush=True)
    figures = bench.trim_q4(Stand(lambda code: 0.2 + 1.5 * code))
    assert figures["range_positive_mv"] == pytest.approx(46.5, abs=0.1)
    assert figures["range_negative_mv"] == pytest.approx(46.5, abs=0.1)
    assert figures["step_max_mv"] == pytest.approx(1.5, abs=0.05)
    assert figures["reversals"] == 0


def test_history_of_a_stand_in_that_ignores_phic():
    # PHIC held low makes no difference to a stand-in that ignores it, so the held-low codes move as trimmed
    print("history bench of a stand-in with 1.5 mV steps", flush=True)
    figures = bench.history_q4(Stand(lambda code: 0.2 + 1.5 * code))
    assert figures["memory_mv"] == pytest.approx(0.0, abs=0.02)
    assert figures["phic_low_mv"] == pytest.approx(46.5, abs=0.1)
    assert figures["code_zero_mv"] == pytest.approx(0.2, abs=0.02)


class Remembering(Stand):
    """A stand-in whose threshold moves by shift_mv after a decision above it, and that trims only with PHIC."""

    def __init__(self, law, shift_mv=0.0, held=lambda code: 0.2):
        super().__init__(law)
        self.shift_mv, self.held = shift_mv, held

    def __call__(self, program, windows=()):
        readings, high = [], False
        base = super().__call__(program, windows)
        for cycle, reading in zip(program, base.readings):
            threshold = (self.law(cycle.code) if cycle.phic else self.held(cycle.code)) + (self.shift_mv if high
                                                                                           else 0.0)
            difference = 0.4 * math.tanh(0.01 * (threshold - cycle.input_mv) / 0.4)
            high = difference < 0
            readings.append(Reading(difference, 300.0 if high else 1e12, 1e12 if high else 300.0,
                                    VDD if high else 0.0, 0.0 if high else VDD))
        base.readings = readings
        return base


@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_memory_of_either_sign(shift):
    # +200 mV is a decision above the threshold, so the threshold after it is shift higher
    print(f"stand-in whose threshold moves {shift} mV after a high decision", flush=True)
    figures = bench.history_q4(Remembering(lambda code: 0.2 + 1.5 * code, shift_mv=shift))
    assert figures["memory_mv"] == pytest.approx(0.3, abs=0.02)


def test_phic_low_against_steady_code_zero():
    # with PHIC held low, codes of either sign load the output and move the threshold by 0.1 mV a code
    print("stand-in whose held-low threshold follows the code by 0.1 mV a code", flush=True)
    figures = bench.history_q4(Remembering(lambda code: 0.2 + 1.5 * code, held=lambda code: 0.2 + 0.1 * code))
    assert figures["phic_low_mv"] == pytest.approx(3.1, abs=0.02)
    assert figures["memory_mv"] == pytest.approx(0.0, abs=0.02)


def test_phic_low_of_a_clean_trim():
    print("stand-in whose held-low threshold is code 0's at every code", flush=True)
    figures = bench.history_q4(Remembering(lambda code: 0.2 + 1.5 * code))
    assert figures["phic_low_mv"] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("guesses", [None, [-46.3, 0.2, 46.7]])
def test_end_cell_ranges(guesses):
    # a stand-in with 1.5 mV steps above code 0 and 1.4 mV below, with and without the swept cell's guesses
    print(f"end cell from guesses {guesses}", flush=True)
    positive, negative = bench.trim_end(Stand(lambda code: 0.2 + (1.5 if code > 0 else 1.4) * code), guesses)
    assert positive == pytest.approx(46.5, abs=0.1) and negative == pytest.approx(43.4, abs=0.1)


def test_dead_code_counts_as_a_reversal():
    print("stand-in whose code 10 adds nothing", flush=True)
    law = lambda code: 1.5 * code - (1.5 if code >= 10 else 0.0)  # noqa: E731
    assert bench.trim_q4(Stand(law))["reversals"] == 1


def test_command_outside_signoff_fails(tmp_path):
    print("bench.py trim without signoff's environment", flush=True)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "bench.py"), "trim"], capture_output=True,
                          text=True, env={"PATH": "/usr/bin:/bin"}, cwd=tmp_path)
    print(done.stderr, flush=True)
    assert done.returncode == 1 and "SIGNOFF_DIR" in done.stderr


def test_command_refuses_an_unknown_bench():
    print("bench.py with an unknown bench", flush=True)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "bench.py"), "nosuch"], capture_output=True,
                          text=True)
    assert done.returncode == 2


@pytest.mark.parametrize("words", [["trim", "kt_comparator_q4"], ["decision", "kt_comparator_q8"],
                                   ["decision", "nokit_comparator"], ["code_zero", "--sensed"],
                                   ["code_zero", "--unsensed", "kt_comparator_q4"], ["trim", "--unsensed"]])
def test_command_refuses_a_cell_it_has_no_use_for(words):
    print(f"bench.py {' '.join(words)}", flush=True)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "bench.py"), *words], capture_output=True,
                          text=True)
    assert done.returncode == 2 and "usage" in done.stderr


def test_decision_on_named_cells_only(monkeypatch, capsys):
    # the stand-ins record which cells the decision bench asked for
    asked = []

    def stand(folder, header, text, cell, vdd, include=None, sensed=False):
        asked.append(cell)
        made = Stand(lambda code: 0.2 + 1.5 * code)
        made.simulated_ns = 10.0
        return made

    monkeypatch.setattr(bench, "Bench", stand)
    monkeypatch.setattr(bench, "environment", lambda: ("folder", [], "", "", VDD))
    assert bench.main(["decision", "kt_comparator_q4"]) == 0
    print(capsys.readouterr().out, flush=True)
    print(f"cells run: {asked}", flush=True)
    assert asked == ["kt_comparator_q4"]


def test_command_with_a_missing_netlist_fails(tmp_path):
    print("bench.py decision with a header but no netlist file", flush=True)
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
           "SIGNOFF_NETLIST": str(tmp_path / "absent.spice"), "SIGNOFF_VDD": "1.8"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "bench.py"), "decision"], capture_output=True,
                          text=True, env=env)
    assert done.returncode == 1 and "absent.spice" in done.stderr


def test_stand_in_counts_its_runs():
    stand = Stand(lambda code: 0.0)
    cycles.search(stand, [cycles.Target(0)])
    print(f"{stand.calls} runs for one threshold", flush=True)
    assert 2 <= stand.calls <= 4


@pytest.mark.parametrize("name", sorted(bench.BENCHES))
def test_each_command_prints_its_figures(name, monkeypatch, capsys):
    # every cell is a stand-in with 1.5 mV steps, so each command runs whole without ngspice
    print(f"bench.py {name} on stand-ins", flush=True)

    def stand(folder, header, text, cell, vdd, include=None, sensed=False):
        made = Stand(lambda code: 0.2 + 1.5 * code, parts=SENSED if sensed else None)
        made.simulated_ns = 10.0
        return made

    monkeypatch.setattr(bench, "Bench", stand)
    simulated = bench.BENCHES[name]("folder", [], "", "", VDD)
    printed = capsys.readouterr().out
    print(printed, flush=True)
    names = {line.split(" = ")[0] for line in printed.splitlines() if " = " in line}
    expected = {"decision": {"clock_to_output_ps", "clock_to_output_trimmed_ps", "errors", "energy_pj",
                             "energy_outputs_pj", "energy_taps_pj", "energy_latch_pj", "energy_supply_rest_pj"},
                "trim": {"range_positive_mv", "range_negative_mv", "step_max_mv", "reversals"},
                "history": {"memory_mv", "phic_low_mv"},
                "code_zero": {"clock_to_output_ps", "errors", "energy_pj", "energy_taps_pj"}}[name]
    assert expected <= names and simulated > 0


@pytest.mark.parametrize("figures", [{"errors": None}, {}])
def test_emit_refuses_a_missing_figure(figures, capsys):
    print(f"figures {figures}", flush=True)
    with pytest.raises(cycles.CycleError, match="gave no errors"):
        bench.emit("kt_comparator_q4", figures, ("errors",))


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_emit_refuses_a_figure_that_is_not_finite(value, capsys):
    print(f"energy_pj = {value} after a good errors figure", flush=True)
    with pytest.raises(cycles.CycleError, match="energy_pj"):
        bench.emit("kt_comparator_q4", {"errors": 0, "energy_pj": value}, ("errors", "energy_pj"))
    assert not [line for line in capsys.readouterr().out.splitlines() if line.startswith("errors = ")]
