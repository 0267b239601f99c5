"""Estimates against Magic's extraction."""

import json
import shutil
import subprocess

import pytest

from kurtile import build, circuit, extracted, nodecap

CELL = "kt_interp_pair_4"
COMPARATOR = "kt_comparator_q4"


def built_and_extracted(root, run, cell):
    """Build a cell and extract it with Magic into a run folder of its own, returning the extracted netlist."""
    print(f"building {cell} into {root / 'build'}", flush=True)
    build.build(str(root / "build"), [cell])

    # extract from the root
    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff is not on PATH, so the cell can't be extracted")
    command = [signoff, "extract", "signoff/kurtile.toml", cell, "--to", str(run)]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    print(done.stdout + done.stderr, flush=True)
    if done.returncode != 0:
        pytest.fail(f"signoff extract exited with {done.returncode}")
    return extracted.read(run / f"{cell}.spice", cell=cell)


@pytest.fixture(scope="module")
def measured(root, tmp_path_factory):
    """Build the cell, extract it, and read both sides."""
    netlist = built_and_extracted(root, tmp_path_factory.mktemp("extracted"), CELL)
    report = json.loads((root / "build" / "reports" / f"{CELL}.json").read_text())
    return report, netlist


@pytest.fixture(scope="module")
def comparator_compared(root, tmp_path_factory):
    """Build and extract Q4, and compare its pre-layout netlist with the extraction node by node."""
    netlist = built_and_extracted(root, tmp_path_factory.mktemp("extracted"), COMPARATOR)
    prelayout = extracted.read(root / "build" / "prelayout" / f"{COMPARATOR}.spice")
    return nodecap.estimate_table(prelayout, netlist)


@pytest.mark.parametrize("net", ["DP", "DN", "TAIL", "VUP", "VLN"])
def test_wiring_estimate(measured, net):
    report, netlist = measured
    caps = extracted.net_capacitance_ff(netlist)
    assert net in report["wiring_ff"], f"the report has no wiring estimate on {net}"
    assert net in caps, f"Magic's netlist has no capacitance on {net}"
    ratio = report["wiring_ff"][net] / caps[net]
    print(f"{net}: estimate {report['wiring_ff'][net]:.4f} fF, Magic {caps[net]:.4f} fF, "
          f"ratio {ratio:.3f}", flush=True)
    # catch an estimate off by a factor of 2 either way
    assert 0.8 <= ratio <= 1.25


def test_diffusion_per_net(measured):
    report, netlist = measured
    areas = extracted.net_diffusion_um2(netlist)

    # sum drawn area per net
    drawn = {}
    for device in circuit.interp_pair(4).devices:
        tally = report["devices"][device.name]
        drawn[device.d] = drawn.get(device.d, 0.0) + tally["ad"]
        drawn[device.s] = drawn.get(device.s, 0.0) + tally["as_"]
    for net in ("DP", "DN", "TAIL", "VSS"):
        assert net in areas, f"Magic's netlist has no diffusion on {net}"
        print(f"{net}: drawn {drawn[net]:.4f} um2, Magic {areas[net]:.4f} um2", flush=True)
        assert drawn[net] == pytest.approx(areas[net], rel=0.02), net


def test_drains_balanced(measured):
    _, netlist = measured
    caps = extracted.net_capacitance_ff(netlist)
    difference = (caps["DP"] - caps["DN"]) * 1000
    print(f"DP {caps['DP']:.5f} fF, DN {caps['DN']:.5f} fF, difference {difference:.2f} aF", flush=True)
    assert abs(difference) <= 20


@pytest.mark.parametrize("node", nodecap.NODES + nodecap.OUTPUTS)
def test_comparator_estimate_within_tolerance(comparator_compared, node):
    rows, missing = comparator_compared
    assert node not in [name for name, _ in missing], f"{node} has no wiring in one of the netlists"
    row = rows[node]
    print(f"{node}: estimate {row['estimate']:.3f} fF, Magic {row['extracted']:.3f} fF, "
          f"error {100 * row['error']:+.2f} %", flush=True)
    assert not row["outside"]
