"""Energy-by-part sensing tests."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import energy  # noqa: E402

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
SIZE = "ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15"

# one device of every part in both orientations, with devices of no part between them
DEVICES = [
    f"X0 op CLK VDD VDD {PFET} {SIZE}",
    f"X1 VDD CLK on VDD {PFET} {SIZE}",
    f"X2 dp CLK VDD VDD {PFET} {SIZE}",
    f"X3 VDD CLK dn VDD {PFET} {SIZE}",
    f"X4 op on VDD VDD {PFET} {SIZE}",
    f"X5 VDD op on VDD {PFET} {SIZE}",
    f"X6 OUTP op VDD VDD {PFET} {SIZE}",
    f"X7 VDD on OUTN VDD {PFET} {SIZE}",
    f"X8 vb VSS VDD VDD {PFET} {SIZE}",
    f"X9 op CLK yp VDD {PFET} {SIZE}",
    f"X10 yn CLK on VDD {PFET} {SIZE}",
    f"X11 on op dp VSS {NFET} {SIZE}",
    f"X12 VDD VDD VDD VDD {PFET} {SIZE}",
    f"X13 OUTP op VSS VSS {NFET} {SIZE}",
    "C0 op VSS 1.5f",
]
PARTS_OF = {"reset_outputs": 2, "reset_drains": 2, "latch": 2, "buffers": 2, "bias": 1, "taps": 2}


def netlist(devices=DEVICES, name="kt_comparator_q4"):
    return "\n".join(["* extracted", f".subckt {name} VDD VSS CLK OUTP OUTN", *devices, f".ends {name}", ""])


@pytest.mark.parametrize("words, expected", [
    (("op", "CLK", "VDD"), ("reset_outputs", "s")),
    (("VDD", "CLK", "on"), ("reset_outputs", "d")),
    (("dn", "CLK", "VDD"), ("reset_drains", "s")),
    (("op", "on", "VDD"), ("latch", "s")),
    (("VDD", "op", "on"), ("latch", "d")),
    (("OUTN", "on", "VDD"), ("buffers", "s")),
    (("VDD", "VSS", "vb"), ("bias", "d")),
    (("op", "CLK", "yp"), ("taps", "d")),
    (("yn", "CLK", "on"), ("taps", "s")),
    (("op__a_12_40", "CLK", "VDD__7"), ("reset_outputs", "s")),
    (("on", "op", "dp"), None),
    (("VDD", "VDD", "VDD"), None),
])
def test_part_of_each_device(words, expected):
    print(f"{' '.join(words)} -> {expected}", flush=True)
    assert energy.part_of(*words) == expected


@pytest.mark.parametrize("words, message", [
    (("op", "op", "VDD"), "between VDD and OP with its gate on OP"),
    (("VDD", "CLK", "tail"), "between VDD and TAIL"),
    (("op", "PHIC", "yp"), "gate on PHIC"),
    (("__x", "CLK", "VDD"), "names no net"),
])
def test_part_of_refuses_an_unknown_device(words, message):
    print(f"{' '.join(words)} must be refused", flush=True)
    with pytest.raises(energy.EnergyError, match=message):
        energy.part_of(*words)


def test_sensed_copy_of_every_part():
    print("sensing a comparator with every part", flush=True)
    copy, sources = energy.sensed(netlist(), "kt_comparator_q4")
    print(copy, flush=True)
    assert {part: len(names) for part, names in sources.items()} == PARTS_OF
    assert copy.splitlines()[0] == ".subckt kt_comparator_q4_sensed VDD VSS CLK OUTP OUTN"
    assert "vsense1 VDD sense1 0" in copy and f"X0 op CLK sense1 VDD {PFET} {SIZE}" in copy
    assert "vsense2 VDD sense2 0" in copy and f"X1 sense2 CLK on VDD {PFET} {SIZE}" in copy
    assert f"X11 on op dp VSS {NFET} {SIZE}" in copy and "C0 op VSS 1.5f" in copy


def test_sensed_tap_at_its_output():
    copy, sources = energy.sensed(netlist(), "kt_comparator_q4")
    taps = sources["taps"]
    print(f"taps sensed by {taps}", flush=True)
    lines = copy.splitlines()
    for name in taps:
        source = next(line for line in lines if line.startswith(name + " "))
        assert source.split()[1] in ("op", "on")


def test_sensed_without_drain_precharge():
    print("a comparator without DP and DN precharge switches", flush=True)
    devices = [line for line in DEVICES if " dp CLK " not in line and " CLK dn " not in line]
    _, sources = energy.sensed(netlist(devices), "kt_comparator_q4")
    assert "reset_drains" not in sources and len(sources["latch"]) == 2


@pytest.mark.parametrize("dropped", ["X8 ", "X9 "])
def test_sensed_refuses_a_missing_part(dropped):
    print(f"comparator without {dropped.strip()}", flush=True)
    devices = [line for line in DEVICES if not line.startswith(dropped)]
    if dropped == "X9 ":
        devices = [line for line in devices if not line.startswith("X10 ")]
    with pytest.raises(energy.EnergyError, match="has no device of"):
        energy.sensed(netlist(devices), "kt_comparator_q4")


@pytest.mark.parametrize("text, message", [
    (netlist(name="kt_comparator_q3"), "no subcircuit kt_comparator_q4"),
    (netlist().replace(".ends kt_comparator_q4", ""), "has no .ends"),
    (netlist() + netlist(), "defined twice"),
    (netlist([f"X0 op CLK {PFET} {SIZE}"] + DEVICES[1:]), "unreadable device line"),
    (netlist().replace(".ends", ".subckt other\n.ends"), "another .subckt"),
])
def test_sensed_refuses_a_garbled_netlist(text, message):
    print(f"garbled netlist: {message}", flush=True)
    with pytest.raises(energy.EnergyError, match=message):
        energy.sensed(text, "kt_comparator_q4")


@pytest.mark.parametrize("element", [
    f"X20 op CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt {SIZE}",
    "M1 op CLK VDD VDD pmos w=1 l=0.15",
    "V1 op VDD 0",
    "X21 op VDD nokit_cell",
])
def test_sensed_refuses_an_element_no_part_holds(element):
    print(f"comparator holding {element}", flush=True)
    with pytest.raises(energy.EnergyError, match="neither a device"):
        energy.sensed(netlist(DEVICES + [element]), "kt_comparator_q4")


def test_sensed_copy_ends_under_its_own_name():
    copy, _ = energy.sensed(netlist(DEVICES + ["* a comment", "R0 op op__1 12.5"]), "kt_comparator_q4")
    lines = copy.splitlines()
    print(lines[-3:], flush=True)
    assert lines[-1] == ".ends kt_comparator_q4_sensed" and "R0 op op__1 12.5" in lines
    assert sum(line.startswith(".ends") for line in lines) == 1


def test_sensed_joins_continuation_lines():
    text = netlist().replace(f"X0 op CLK VDD VDD {PFET} {SIZE}", f"X0 op CLK VDD VDD {PFET}\n+ {SIZE}")
    _, sources = energy.sensed(text, "kt_comparator_q4")
    assert len(sources["reset_outputs"]) == 2


def test_control_lines_sum_each_part():
    lines, vectors = energy.control_lines({"latch": ["vsense4", "vsense5"], "bias": ["vsense9"]})
    print(lines, flush=True)
    assert lines == ["let part_latch = i(v.x1.vsense4) + i(v.x1.vsense5)", "let part_bias = i(v.x1.vsense9)"]
    assert vectors == ["part_latch", "part_bias"]
    with pytest.raises(energy.EnergyError, match="no sensed source"):
        energy.control_lines({"latch": []})


CHARGES = {"reset_outputs": 3e-13, "taps": 1e-13, "reset_drains": 2e-13, "latch": 1e-13, "buffers": 1e-13,
           "bias": 5e-14}
SOURCES = {"supply": 1e-12, "clock": 2e-13, "phic": 4e-14, "code": 1e-14}


def test_split_by_hand():
    # 10 decisions at 1.8 V: 0.18 pJ a pC; outputs (0.3 - 0.1) pC, rest of the supply (1 - 0.75) pC
    energies = energy.split(CHARGES, SOURCES, 1.8, 10)
    print(energies, flush=True)
    assert energies == pytest.approx({"outputs": 0.036, "taps": 0.018, "drains": 0.036, "latch": 0.018,
                                      "buffers": 0.018, "bias": 0.009, "supply_rest": 0.045, "clock": 0.036,
                                      "phic": 0.0072, "code": 0.0018})
    assert sum(energies.values()) == pytest.approx(sum(SOURCES.values()) * 1.8 / 10 * 1e12)


@pytest.mark.parametrize("charges, sources, decisions, message", [
    ({key: value for key, value in CHARGES.items() if key != "taps"}, SOURCES, 10, "no charge of taps"),
    (CHARGES, {key: value for key, value in SOURCES.items() if key != "clock"}, 10, "no charge of clock"),
    (CHARGES, SOURCES, 0, "no decision"),
])
def test_split_refuses_missing_charge(charges, sources, decisions, message):
    print(message, flush=True)
    with pytest.raises(energy.EnergyError, match=message):
        energy.split(charges, sources, 1.8, decisions)


@pytest.mark.parametrize("supply, refused", [(0.75e-12 - 5e-15, False), (0.75e-12 - 6e-15, True)])
def test_split_refuses_a_negative_part(supply, refused):
    # the sensed supply parts draw 0.75 pC, so the rest is supply - 0.75 pC: -0.9 fJ is kept, -1.08 fJ refused
    print(f"supply {supply * 1e12:.5f} pC", flush=True)
    sources = dict(SOURCES, supply=supply)
    if refused:
        with pytest.raises(energy.EnergyError, match="negative parts: supply_rest"):
            energy.split(CHARGES, sources, 1.8, 10)
    else:
        assert energy.split(CHARGES, sources, 1.8, 10)["supply_rest"] == pytest.approx(-0.0009)


@pytest.mark.parametrize("taps, reset_outputs", [(3.1e-13, 3e-13), (3e-13, 3.1e-13)])
def test_split_refuses_taps_over_the_output_switches(taps, reset_outputs):
    # taps that drew more than the output switches leave the outputs' part at -1.8 fJ; the other order is kept
    charges = dict(CHARGES, taps=taps, reset_outputs=reset_outputs)
    if taps > reset_outputs:
        with pytest.raises(energy.EnergyError, match="outputs -1.80 fJ"):
            energy.split(charges, SOURCES, 1.8, 10)
    else:
        assert energy.split(charges, SOURCES, 1.8, 10)["outputs"] == pytest.approx(0.0018)


def test_split_without_drain_precharge():
    charges = {key: value for key, value in CHARGES.items() if key != "reset_drains"}
    energies = energy.split(charges, SOURCES, 1.8, 10)
    assert "drains" not in energies and energies["supply_rest"] == pytest.approx(0.081)
