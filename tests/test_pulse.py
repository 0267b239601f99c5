"""Pulse generator tests."""

import os
import subprocess
import sys
from dataclasses import replace

import klayout.db as kdb
import pytest

from kurtile import circuit
from kurtile.circuit import CircuitError, PulseSizes, Size
from kurtile.cells import pulse
from kurtile.primitives import gates
from kurtile.primitives.shapes import DrawError

# drain, gate, source and body of every device
STAGES = {
    "MC1N": ("D1", "CLK", "VSS", "VSS"), "MC1P": ("D1", "CLK", "VDD", "VDD"),
    "MC2N": ("D2", "D1", "VSS", "VSS"), "MC2P": ("D2", "D1", "VDD", "VDD"),
    "MC3N": ("PHIC", "D2", "VSS", "VSS"), "MC3P": ("PHIC", "D2", "VDD", "VDD"),
}


def terminals(circ):
    return {d.name: (d.d, d.g, d.s, d.b) for d in circ.devices}


def test_ports_in_order():
    circ = circuit.pulse()
    print(f"{circ.name}: ports {circ.ports}", flush=True)
    assert circ.name == "kt_pulse"
    assert circ.ports == ["VDD", "VSS", "CLK", "PHIC"]


def test_three_inverters_from_clk_to_phic():
    circ = circuit.pulse()
    print(terminals(circ), flush=True)
    assert terminals(circ) == STAGES
    assert all(d.model == ("nfet" if d.b == "VSS" else "pfet") for d in circ.devices)


def test_report_lists_every_device(kit):
    circ = circuit.pulse()
    _, report = pulse.draw(circ, kit)
    drawn = {name: device.fingers for name, device in report.devices.items()}
    print(f"{report.width_um} x {report.height_um} um: {drawn}", flush=True)
    assert drawn == {d.name: d.fingers for d in circ.devices}


@pytest.mark.parametrize("n, p", [(2, 3), (3, 2)])
def test_unequal_driver_fingers_refused(kit, n, p):
    sizes = PulseSizes()
    sizes = replace(sizes, driver_n=replace(sizes.driver_n, fingers=n), driver_p=replace(sizes.driver_p, fingers=p))
    print(f"driver of {n} NMOS and {p} PMOS fingers", flush=True)
    with pytest.raises(DrawError, match="one finger count"):
        pulse.draw(circuit.pulse(sizes), kit)


def test_two_gate_lengths_refused(kit):
    sizes = replace(PulseSizes(), buffer_n=Size(0.42, 0.18, 2), buffer_p=Size(0.42, 0.18, 2))
    with pytest.raises(DrawError, match="one gate length"):
        pulse.draw(circuit.pulse(sizes), kit)


def test_other_circuit_refused(kit):
    with pytest.raises(DrawError, match="inverters MC1 to MCk"):
        pulse.draw(circuit.unit_mos("nfet"), kit)


def test_missing_stage_refused(kit):
    print("generator without its second stage", flush=True)
    circ = circuit.pulse()
    circ.devices = [d for d in circ.devices if d.name not in ("MC2N", "MC2P")]
    with pytest.raises(DrawError, match="MC1 to MCk"):
        pulse.draw(circ, kit)


def test_extra_device_refused(kit):
    print("generator with one more device", flush=True)
    circ = circuit.pulse()
    circ.devices.append(circuit.Device("MX", "nfet", "PHIC", "CLK", "VSS", "VSS", 0.42, 0.15, 1))
    with pytest.raises(DrawError, match="nothing else"):
        pulse.draw(circ, kit)


# first-stage and driver NMOS widths, in both orders
ORDERS = [(0.42, 1.4), (1.4, 0.42)]


@pytest.mark.parametrize("first, driver", ORDERS)
def test_unequal_widths_in_both_orders(kit, first, driver):
    sizes = replace(PulseSizes(), first_n=Size(first, 0.15, 1), driver_n=Size(driver, 0.15, 2))
    cv, report = pulse.draw(circuit.pulse(sizes), kit)
    print(f"first stage NMOS {first}, driver NMOS {driver} um", flush=True)
    diffusion = cv.diffusion.merged()
    implant = kdb.Region()
    for layer in ("nsdm", "psdm"):
        implant += kdb.Region(cv.cell.begin_shapes_rec(cv.layout.layer(*kit.layers[layer])))

    # check each device's island and the implant over diffusion
    for name, width in (("MC1N", first), ("MC3N", driver)):
        x, y = report.devices[name].finger_centres[0]
        island = diffusion.interacting(kdb.Region(kdb.Box(round(x * 1000), round(y * 1000),
                                                          round(x * 1000) + 5, round(y * 1000) + 5)))
        assert island.count() == 1 and island.bbox().height() == round(width * 1000), name
    assert (diffusion - implant.merged()).is_empty()


@pytest.mark.parametrize("fingers, strips", [(1, ["VSS", "Y"]), (2, ["VSS", "Y", "VSS"]),
                                             (3, ["VSS", "Y", "VSS", "Y"])])
def test_inverter_island(fingers, strips):
    row = gates.inverter_island("M1", "A", "VSS", "Y", fingers)
    assert row.strips == strips and row.fingers == [("M1", "A")] * fingers


@pytest.mark.parametrize("model, strips", [("nfet", ["VSS", "X", "Y"]), ("pfet", ["Y", "VDD", "Y"])])
def test_nand2_island(model, strips):
    supply = "VSS" if model == "nfet" else "VDD"
    row = gates.nand2_island(model, ("M1", "M2"), ("A", "B"), supply, "X", "Y")
    assert row.strips == strips and row.fingers == [("M1", "A"), ("M2", "B")]


@pytest.fixture(scope="module")
def built(root, tmp_path_factory):
    """kt_pulse built by the build command in a folder of its own."""
    out = tmp_path_factory.mktemp("pulse")
    command = [sys.executable, "-m", "kurtile.build", "--out", str(out), "kt_pulse"]
    print(" ".join(command[1:]), flush=True)
    done = subprocess.run(command, cwd=root, env=dict(os.environ, PYTHONPATH=str(root)),
                          capture_output=True, text=True)
    print(done.stdout, done.stderr, flush=True)
    return done, out


def test_cell_builds(built):
    done, out = built
    assert done.returncode == 0, done.stderr
    for folder, ext in (("gds", "gds"), ("netlists", "spice"), ("prelayout", "spice"), ("reports", "json")):
        assert (out / folder / f"kt_pulse.{ext}").is_file(), folder


def test_guard_ring_rule_passes(root, built):
    done, out = built
    assert done.returncode == 0, done.stderr
    rule = subprocess.run([sys.executable, str(root / "rules" / "guard_ring.py"), str(out / "gds" / "kt_pulse.gds")],
                          cwd=root, capture_output=True, text=True)
    print(rule.stdout, rule.stderr, flush=True)
    assert rule.returncode == 0
    assert rule.stdout.strip().splitlines()[-1] == "guard-ring rule: PASS, 1 file"


def test_ports_labelled(kit, built):
    done, out = built
    assert done.returncode == 0, done.stderr
    layout = kdb.Layout()
    layout.read(str(out / "gds" / "kt_pulse.gds"))
    top = layout.top_cell()
    found = {}
    for layer in ("met1", "met2", "met3"):
        index = layout.find_layer(*kit.labels[layer])
        if index is not None:
            for shape in top.shapes(index).each():
                if shape.is_text():
                    found[shape.text.string] = layer
    print(found, flush=True)
    assert found == {"VDD": "met1", "VSS": "met1", "CLK": "met2", "PHIC": "met2"}
