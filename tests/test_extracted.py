"""Extracted netlist reader tests."""

import pytest

from kurtile import extracted
from kurtile.extracted import ExtractedError


@pytest.fixture(scope="session")
def folder(cases):
    """The folder of hand-made extracted netlists."""
    return cases / "extracted"


def test_small_netlist(cases):
    netlist = extracted.read(cases / "extracted_small.spice", cell="kt_small")
    caps = extracted.net_capacitance_ff(netlist)
    areas = extracted.net_diffusion_um2(netlist)
    print(f"ports {netlist['ports']}, capacitance {caps}, diffusion {areas}", flush=True)

    # check ports, devices, capacitors
    assert netlist["name"] == "kt_small"
    assert netlist["ports"] == ["A", "B", "G", "VSS"]
    assert [d["name"] for d in netlist["devices"]] == ["X0", "X1"]
    assert netlist["devices"][0]["ps"] == pytest.approx(1.41)
    assert len(netlist["caps"]) == 4

    # check net totals
    assert caps == pytest.approx({"A": 1.75, "B": 3.75, "G": 1.0, "VSS": 3.5})
    assert areas == pytest.approx({"A": 0.1176, "B": 0.1785, "VSS": 0.2394})


def test_cell_defaults_to_stem(folder):
    print("reading other_name, whose subcircuit is kt_small", flush=True)
    with pytest.raises(ExtractedError, match="subcircuit kt_small where other_name was expected"):
        extracted.read(folder / "other_name.spice")
    assert extracted.read(folder / "other_name.spice", cell="kt_small")["name"] == "kt_small"


def test_other_cell_refused(cases):
    print("reading extracted_small as kt_large", flush=True)
    with pytest.raises(ExtractedError, match="subcircuit kt_small where kt_large was expected"):
        extracted.read(cases / "extracted_small.spice", cell="kt_large")


def test_missing_file(tmp_path):
    print("reading", tmp_path / "absent.spice", flush=True)
    with pytest.raises(ExtractedError, match="no extracted netlist"):
        extracted.read(tmp_path / "absent.spice")


@pytest.mark.parametrize("name, message", [
    ("extracted_garbled_cap.spice", "1.2zz"),
    ("extracted_garbled_device.spice", "0.11.76"),
    ("extracted_no_subckt.spice", "line outside the subcircuit: X0"),
    ("extracted_unknown_line.spice", "unexpected line"),
])
def test_unreadable_netlist(cases, name, message):
    print("reading", name, flush=True)
    with pytest.raises(ExtractedError, match=message):
        extracted.read(cases / name, cell="kt_small")


@pytest.mark.parametrize("name, message", [
    ("no_ends", "subcircuit no_ends has no .ends"),
    ("two_subckts", "line 6: a second subcircuit"),
    ("nested", "line 4: a nested subcircuit"),
    ("element_before", "line 2: line outside the subcircuit: C9"),
    ("element_after", "line 6: line outside the subcircuit: C9"),
    ("end_card", "line 6: line outside the subcircuit: .end"),
    ("ends_other", "does not close subcircuit ends_other"),
    ("two_ends", "line 6: .ends outside a subcircuit"),
    ("comments_only", "holds no subcircuit"),
    ("repeated_element", "element c0 appears twice"),
    ("extra_words", "unreadable capacitor line"),
    ("short_resistor", "unreadable resistor line"),
    ("repeated_parameter", "repeated parameter 'ad=0.2'"),
    ("comment_continuation", "line 5: continuation of no statement"),
    ("subckt_parameters", "unreadable subcircuit line"),
    ("undecodable", "can't read"),
])
def test_malformed_subcircuit_refused(folder, name, message):
    print("reading", name, flush=True)
    with pytest.raises(ExtractedError, match=message):
        extracted.read(folder / f"{name}.spice")


def test_values_with_suffixes(folder):
    netlist = extracted.read(folder / "suffixes.spice")
    print(f"capacitors {netlist['caps']}, resistors {netlist['resistors']}", flush=True)
    assert [value for _, _, value in netlist["caps"]] == pytest.approx([2.5e-15, 0.5e-12, 300e-18], rel=1e-12)
    assert [value for _, _, value in netlist["resistors"]] == pytest.approx([1e6, 2.2e3, 10.0], rel=1e-12)


@pytest.mark.parametrize("text, value", [
    ("1T", 1e12), ("1t", 1e12),
    ("1G", 1e9), ("1g", 1e9),
    ("1MEG", 1e6), ("1meg", 1e6), ("1Meg", 1e6),
    ("1K", 1e3), ("1k", 1e3),
    ("1MIL", 25.4e-6), ("1mil", 25.4e-6),
    ("1M", 1e-3), ("1m", 1e-3),
    ("1U", 1e-6), ("1u", 1e-6),
    ("1N", 1e-9), ("1n", 1e-9),
    ("1P", 1e-12), ("1p", 1e-12),
    ("1F", 1e-15), ("1f", 1e-15),
    ("1A", 1e-18), ("1a", 1e-18),
    ("2.5fF", 2.5e-15), ("3megohm", 3e6), ("2mils", 50.8e-6), ("4kohm", 4e3), ("1mV", 1e-3),
    ("1e-15", 1e-15), ("1.5E3", 1.5e3), ("2e3k", 2e6), (".5", 0.5), ("1.", 1.0), ("+7", 7.0), ("-0.25p", -0.25e-12),
    ("12", 12.0),
])
def test_number(text, value):
    print(f"{text} reads as {extracted.number(text)!r}, expected {value!r}", flush=True)
    assert extracted.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2zz", "1e", "--1", "nan", "inf", "", "f", "1e-", "1.2.3", "1f5", "1 f",
                                  "1e999", "10ohm"])
def test_garbled_number_refused(text):
    print(f"reading {text!r}", flush=True)
    with pytest.raises(ExtractedError, match="unreadable|not finite"):
        extracted.number(text)


def test_device_without_ad(cases):
    print("summing diffusion with a device that lacks ad", flush=True)
    netlist = extracted.read(cases / "extracted_missing_ad.spice", cell="kt_small")
    with pytest.raises(ExtractedError, match="has no ad"):
        extracted.net_diffusion_um2(netlist)


def test_pieces_of_a_net_count_as_the_net(folder):
    netlist = extracted.read(folder / "pieces.spice", cell="kt_pieces")
    caps = extracted.net_capacitance_ff(netlist)
    areas = extracted.net_diffusion_um2(netlist)
    print(f"capacitance {caps}, diffusion {areas}", flush=True)

    # the 9 fF between two pieces of A loads no net
    assert caps == pytest.approx({"A": 2.25, "B": 0.25, "VSS": 2.0})
    assert areas == pytest.approx({"A": 0.4, "VSS": 0.25})


@pytest.mark.parametrize("node, net", [("op__a_7471_824t24", "op"), ("CLK__label71xt22", "CLK"), ("VSS", "VSS"),
                                       ("a__b__c", "a")])
def test_net_of_a_node(node, net):
    print(f"{node} -> {extracted.net_of(node)}", flush=True)
    assert extracted.net_of(node) == net


def test_node_without_a_net_refused():
    print("a node named __x", flush=True)
    with pytest.raises(ExtractedError, match="names no net"):
        extracted.net_of("__x")
