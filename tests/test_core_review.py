"""Core 2 study tests."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import core_review  # noqa: E402
import decks  # noqa: E402
from core_review import CycleError  # noqa: E402

from kurtile import circuit, netlist  # noqa: E402
from kurtile.primitives.shapes import DeviceReport, Report  # noqa: E402

# unequal wiring on the twins, so that a swap of DP and DN shows
GROUND = {"DP": 2.0, "DN": 6.0, "OP": 1.0, "ON": 1.0, "TAIL": 3.0, "DPX": 0.9}
COUPLING = {"DP OP": 0.4, "DN ON": 0.8, "DN DP": 1.6, "CLK DP": 0.1, "CLK DN": 0.3, "ON OP": 5.0, "CLK TAIL": 0.7,
            "DPX ON": 0.5}
VDD = 1.8


def drawn():
    """Q4's circuit and a made-up drawing report for it."""
    circ = circuit.comparator(4)
    devices = {device.name: DeviceReport(device.model, device.w, device.l, device.fingers, ad=0.1, as_=0.2, pd=1.0,
                                         ps=2.0) for device in circ.devices}
    return circ, Report(cell=circ.name, devices=devices, ground_ff=dict(GROUND), coupling_ff=dict(COUPLING))


def parsed(text, cell):
    """Device names and wiring capacitors {sorted nets: fF} of one subcircuit."""
    devices, caps, inside = [], {}, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words and words[0] == ".ends":
            break
        elif inside and words and words[0].startswith("X"):
            devices.append(words[0][1:])
        elif inside and words and words[0].startswith("Cw"):
            caps[tuple(sorted(words[1:3]))] = float(words[3].rstrip("f"))
    return devices, caps


# netlist builder

def test_core1_is_the_drawn_netlist_renamed():
    circ, report = drawn()
    text = core_review.core(circ, report, "core1")
    plain = netlist.prelayout(circ, report)
    assert parsed(text, "core1") == parsed(plain, circ.name)


def test_core2_drops_exactly_the_drain_switches():
    circ, report = drawn()
    devices, caps = parsed(core_review.core(circ, report, "core2a", drop=core_review.RESET_SWITCHES), "core2a")
    assert sorted(devices) == sorted(device.name for device in circ.devices if device.name not in ("MR3", "MR4"))
    assert "MR1" in devices and "MR2" in devices
    assert caps == parsed(netlist.prelayout(circ, report), circ.name)[1]


def test_core2b_halves_exactly_the_dp_and_dn_wiring():
    circ, report = drawn()
    _, caps = parsed(core_review.core(circ, report, "core2b", core_review.RESET_SWITCHES, 0.5), "core2b")
    # the writer gives the twins the mean of their substrate estimates, (2 + 6) / 2 halved
    assert caps[("DP", "VSS")] == pytest.approx(2.0) and caps[("DN", "VSS")] == pytest.approx(2.0)
    assert caps[("DP", "OP")] == pytest.approx(0.2) and caps[("DN", "ON")] == pytest.approx(0.4)
    assert caps[("DN", "DP")] == pytest.approx(0.8)
    assert caps[("CLK", "DP")] == pytest.approx(0.05) and caps[("CLK", "DN")] == pytest.approx(0.15)
    for nets, value in ((("ON", "OP"), 5.0), (("CLK", "TAIL"), 0.7), (("OP", "VSS"), 1.0), (("TAIL", "VSS"), 3.0),
                        (("DPX", "VSS"), 0.9), (("DPX", "ON"), 0.5)):
        assert caps[nets] == pytest.approx(value)
    assert report.ground_ff == GROUND and report.coupling_ff == COUPLING


def test_a_device_the_circuit_lacks_is_refused():
    circ, report = drawn()
    with pytest.raises(CycleError, match="no device MR9"):
        core_review.core(circ, report, "core2a", drop=("MR3", "MR9"))


# deck

def test_deck_ties_each_code_to_its_trim_lines():
    circ, _ = drawn()
    instances = [("core2b", 31, core_review.sequence(1, 1)), ("core1", -3, core_review.sequence(1, 1))]
    text = core_review.deck("test", "tt_cold", instances, circ.ports, circuit.pulse().ports)
    joined = text.replace("\n+", " ")
    first = next(line for line in joined.splitlines() if line.startswith("X0 "))
    second = next(line for line in joined.splitlines() if line.startswith("X1 "))
    assert first.split()[11:73] == ["0"] * 31 + ["vdd0"] * 31 and first.split()[-1] == "core2b"
    assert second.split()[11:73] == ["vdd1"] * 3 + ["0"] * 59 and second.split()[-1] == "core1"
    assert "set num_threads=1" in text and "tran 5p 29.250n 0 10p" in text
    assert re.search(r"^\.lib .*sky130\.lib\.spice\" tt$", text, re.M) and ".temp -40" in text


def test_a_code_past_31_is_refused():
    circ, _ = drawn()
    core_review.instance_nets(0, -31, circ.ports)
    with pytest.raises(CycleError):
        core_review.instance_nets(0, 32, circ.ports)


def test_a_deck_without_pdk_root_fails(monkeypatch):
    circ, _ = drawn()
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CycleError, match="PDK_ROOT"):
        core_review.deck("test", "tt_cold", [("core1", 0, core_review.sequence(1, 1))], circ.ports, ["VDD"])


def test_a_corner_the_specification_lacks_is_refused():
    with pytest.raises(CycleError, match="no corner nokit_cold"):
        core_review.corner("nokit_cold")


# readings

TIME = np.arange(0, core_review.STOP_NS + 0.001, 0.005) * 1e-9


def waveform(differences, fall_v=1.2):
    """OP and ON of instance 0: OP + ON falls by fall_v over 0.6 ns after each test cycle's edge.

    OP - ON grows linearly to differences[cycle] mV at the point where the
    sum has fallen by 0.6 V, so a reading at another point would differ.
    """
    total = np.full(TIME.shape, 2 * VDD)
    split = np.zeros(TIME.shape)
    for cycle, value in differences.items():
        since = TIME - decks.rise(cycle) * 1e-9
        ramp = np.clip(since / 0.6e-9, 0, 1) * (since < 1.2e-9)
        total -= fall_v * ramp
        split += value * 1e-3 * ramp * fall_v / core_review.SUM_DROP_V
    return {"time": TIME, "v(x0.op)": (total + split) / 2, "v(x0.on)": (total - split) / 2}


def test_linear_threshold_by_hand():
    # OP - ON of -2 mV at +1 mV and +6 mV at -1 mV: the line crosses zero at -1 + 6 / 4 = 0.5 mV
    cycles = core_review.AFTER_HIGH + core_review.AFTER_LOW
    above = waveform(dict.fromkeys(cycles, -2.0))
    below = waveform(dict.fromkeys(cycles, 6.0))
    found = core_review.thresholds(above, below, 0, dict.fromkeys(cycles, 1.0), dict.fromkeys(cycles, -1.0), VDD)
    assert found == pytest.approx(dict.fromkeys(cycles, 0.5), abs=1e-6)


def test_threshold_about_a_centre_by_hand():
    # about 10 mV: -3 mV at 11 mV and +1 mV at 9 mV cross zero at 9 + 2 / 4 = 9.5 mV
    cycles = core_review.AFTER_HIGH + core_review.AFTER_LOW
    found = core_review.thresholds(waveform(dict.fromkeys(cycles, -3.0)), waveform(dict.fromkeys(cycles, 1.0)), 0,
                                   dict.fromkeys(cycles, 11.0), dict.fromkeys(cycles, 9.0), VDD)
    assert found[5] == pytest.approx(9.5, abs=1e-6)


def test_the_sum_must_fall_past_its_limit():
    cycles = {5: -2.0}
    core_review.difference(waveform(cycles, fall_v=0.601), 0, 5, VDD)
    with pytest.raises(CycleError, match="never fell by 0.6 V"):
        core_review.difference(waveform(cycles, fall_v=0.599), 0, 5, VDD)


def test_memory_in_both_orders():
    assert core_review.memory({5: 3.0, 9: 5.0, 7: -1.0, 11: -3.0}) == pytest.approx(6.0)
    assert core_review.memory({5: -1.0, 9: -3.0, 7: 3.0, 11: 5.0}) == pytest.approx(-6.0)


def test_memory_from_waveforms_in_both_orders():
    # after +200 mV OP - ON reads 4 mV lower on both sides, so the threshold lies 1 mV higher
    high, low = core_review.AFTER_HIGH, core_review.AFTER_LOW
    for first, second, sign in ((high, low, 1), (low, high, -1)):
        above = waveform({**dict.fromkeys(first, 2.0), **dict.fromkeys(second, -2.0)})
        below = waveform({**dict.fromkeys(first, 10.0), **dict.fromkeys(second, 6.0)})
        found = core_review.thresholds(above, below, 0, dict.fromkeys(high + low, 1.0),
                                       dict.fromkeys(high + low, -1.0), VDD)
        assert core_review.memory(found) == pytest.approx(sign * 1.0, abs=1e-6)


def test_memory_needs_every_test_cycle():
    with pytest.raises(CycleError, match=r"cycles \[11\]"):
        core_review.memory({5: 1.0, 9: 1.0, 7: 0.0})


def test_energy_counts_only_charge_delivered():
    waves = {"time": TIME, "ivdd0": np.full(TIME.shape, 1e-3), "iclk0": np.full(TIME.shape, -1e-3)}
    assert core_review.energy(waves, 0, 2, VDD) == pytest.approx(VDD * 2.5, rel=1e-6)


def test_reset_difference_reads_before_the_edge():
    dp = np.where(TIME < decks.rise(5) * 1e-9, 1.01, 1.5)
    waves = {"time": TIME, "v(x0.dp)": dp, "v(x0.dn)": np.ones(TIME.shape)}
    assert core_review.reset_difference(waves, 0, 5) == pytest.approx(10.0)


# decisions

def outputs(first_ns, second_ns):
    """OUTP rising at first_ns after cycle 5's edge and OUTN at second_ns, None for never."""
    waves = {"time": TIME}
    for name, delay in (("v(outp0)", first_ns), ("v(outn0)", second_ns)):
        rising = np.inf if delay is None else (decks.rise(5) + delay) * 1e-9
        waves[name] = np.where(TIME >= rising, VDD, 0.0)
    return waves


def test_decision_goes_to_the_first_output_in_both_orders():
    assert core_review.decision(outputs(0.3, 0.5), 0, 5, VDD) == 1
    assert core_review.decision(outputs(0.5, 0.3), 0, 5, VDD) == -1
    assert core_review.decision(outputs(None, 0.3), 0, 5, VDD) == -1
    assert core_review.decision(outputs(None, None), 0, 5, VDD) == 0


def test_an_edge_before_the_window_belongs_to_the_cycle_before():
    # the window opens 0.1 ns before the rising edge
    assert core_review.decision(outputs(-0.09, 0.3), 0, 5, VDD) == 1
    assert core_review.decision(outputs(-0.11, 0.3), 0, 5, VDD) == -1


def test_bracket_in_both_orders():
    decided = {1.0: [-1, -1], 3.0: [-1, -1], 5.0: [1, 1], 7.0: [1, 1]}
    assert core_review.bracket(decided) == ((3.0, 5.0), [])
    assert core_review.bracket(dict(reversed(decided.items()))) == ((3.0, 5.0), [])


def test_bracket_leaves_out_split_and_undecided_inputs():
    decided = {3.0: [-1, -1], 4.0: [1, -1], 4.5: [0, 0], 5.0: [1, 1]}
    assert core_review.bracket(decided) == ((3.0, 5.0), [4.0, 4.5])


def test_bracket_refuses_contradicting_decisions():
    with pytest.raises(CycleError, match="went to OUTN"):
        core_review.bracket({5.0: [-1, -1], 3.0: [1, 1]})


def test_memory_bracket_takes_the_positive_threshold_in_both_orders():
    assert core_review.memory_bracket((3.0, 5.0), (None, 1.0)) == (6.0, 10.0)
    assert core_review.memory_bracket((None, 1.0), (3.0, 5.0)) == (6.0, 10.0)
    with pytest.raises(CycleError):
        core_review.memory_bracket((3.0, 5.0), (2.0, 4.0))
    with pytest.raises(CycleError):
        core_review.memory_bracket((None, 1.0), (None, 1.0))
    with pytest.raises(CycleError):
        core_review.memory_bracket((3.0, None), (None, 1.0))


# waveform files

def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(CycleError, match="no waveform file"):
        core_review.read(tmp_path)


def test_a_garbled_waveform_file_fails(tmp_path):
    (tmp_path / core_review.WAVES).write_text("time v(x0.op)\n0 1.8\n1e-12 1.8\n2e-12 abc\n")
    with pytest.raises(CycleError, match="unreadable"):
        core_review.read(tmp_path)
    (tmp_path / core_review.WAVES).write_text("time v(x0.op)\n0 1.8\n1e-12\n2e-12 1.7\n")
    with pytest.raises(CycleError, match="do not match"):
        core_review.read(tmp_path)


def test_a_waveform_file_is_read(tmp_path):
    (tmp_path / core_review.WAVES).write_text("time v(x0.op)\n0 1.8\n1e-12 1.7\n2e-12 1.6\n")
    assert list(core_review.read(tmp_path)["v(x0.op)"]) == [1.8, 1.7, 1.6]


def test_a_missing_vector_fails():
    waves = waveform({5: 1.0})
    del waves["v(x0.on)"]
    with pytest.raises(CycleError, match=r"no v\(x0.on\)"):
        core_review.difference(waves, 0, 5, VDD)
    with pytest.raises(CycleError, match="no iclk0"):
        core_review.energy({"time": TIME, "ivdd0": np.zeros(TIME.shape)}, 0, 2, VDD)
