"""Extracted netlist reader tests."""

import pytest

from kurtile import extracted
from kurtile.extracted import ExtractedError


def test_small_netlist(cases):
    netlist = extracted.read(cases / "extracted_small.spice")
    caps = extracted.net_capacitance_ff(netlist)
    areas = extracted.net_diffusion_um2(netlist)
    print(f"ports {netlist['ports']}, capacitance {caps}, diffusion {areas}", flush=True)

    # check ports, devices, capacitors
    assert netlist["ports"] == ["A", "B", "G", "VSS"]
    assert [d["name"] for d in netlist["devices"]] == ["X0", "X1"]
    assert netlist["devices"][0]["ps"] == pytest.approx(1.41)
    assert len(netlist["caps"]) == 4

    # check net totals
    assert caps == pytest.approx({"A": 1.75, "B": 3.75, "G": 1.0, "VSS": 3.5})
    assert areas == pytest.approx({"A": 0.1176, "B": 0.1785, "VSS": 0.2394})


def test_missing_file(tmp_path):
    print("reading", tmp_path / "absent.spice", flush=True)
    with pytest.raises(ExtractedError, match="no extracted netlist"):
        extracted.read(tmp_path / "absent.spice")


@pytest.mark.parametrize("name, message", [
    ("extracted_garbled_cap.spice", "1.2zz"),
    ("extracted_garbled_device.spice", "0.11.76"),
    ("extracted_no_subckt.spice", "no subcircuit"),
    ("extracted_unknown_line.spice", "unexpected line"),
])
def test_unreadable_netlist(cases, name, message):
    print("reading", name, flush=True)
    with pytest.raises(ExtractedError, match=message):
        extracted.read(cases / name)


def test_device_without_ad(cases):
    print("summing diffusion with a device that lacks ad", flush=True)
    netlist = extracted.read(cases / "extracted_missing_ad.spice")
    with pytest.raises(ExtractedError, match="has no ad"):
        extracted.net_diffusion_um2(netlist)
