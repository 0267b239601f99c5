"""Interpolating pair tests."""

import pytest

from kurtile import circuit
from kurtile.circuit import CircuitError
from kurtile.primitives import interp_pair
from kurtile.primitives.shapes import DeviceReport, DrawError, Report

INPUTS = ("M1", "M2", "M3", "M4")


def hand_report(offsets):
    """A report with every input centroid at (1, 2) um, moved in x by offsets in nm."""
    report = Report(cell="kt_hand")
    for name in INPUTS:
        x = 1.0 + offsets.get(name, 0) / 1000
        report.devices[name] = DeviceReport(model="nfet", w=0.42, l=0.15, fingers=8, centroid=(x, 2.0))
    return report


@pytest.mark.parametrize("i", range(1, 8))
def test_centroids_coincide(kit, i):
    _, report = interp_pair.draw(circuit.interp_pair(i), kit)
    points = {name: report.devices[name].centroid for name in INPUTS}
    print(f"kt_interp_pair_{i}: {points}", flush=True)
    assert interp_pair.centroid_faults(report) == []


@pytest.mark.parametrize("i", range(1, 8))
def test_moved_finger_fails(kit, i):
    pattern = interp_pair.placement(i)

    # swap M1 with its M2 neighbour
    row = pattern[0]
    column = next(k for k in range(7) if {row[k], row[k + 1]} == {"M1", "M2"})
    row[column], row[column + 1] = row[column + 1], row[column]
    _, report = interp_pair.draw(circuit.interp_pair(i), kit, pattern=pattern)
    faults = interp_pair.centroid_faults(report)
    print(f"kt_interp_pair_{i}, row 0 columns {column} and {column + 1} swapped: {faults}", flush=True)
    assert faults


@pytest.mark.parametrize("name", ["M1", "M4"])
def test_offset_within_grid_step(name):
    print(f"{name} centroid 4 nm off the others", flush=True)
    assert interp_pair.centroid_faults(hand_report({name: 4})) == []


@pytest.mark.parametrize("name", ["M1", "M4"])
def test_offset_past_grid_step(name):
    print(f"{name} centroid 6 nm off the others", flush=True)
    assert interp_pair.centroid_faults(hand_report({name: 6}))


def test_report_missing_device():
    print("centroid check on a report without M3", flush=True)
    report = hand_report({})
    del report.devices["M3"]
    with pytest.raises(DrawError, match="M3"):
        interp_pair.centroid_faults(report)


@pytest.mark.parametrize("i", [0, 8])
def test_index_refused(i):
    print(f"describing comparator {i}", flush=True)
    with pytest.raises(CircuitError):
        circuit.interp_pair(i)


@pytest.mark.parametrize("w", [0.41, 0.415])
def test_narrow_finger_refused(w):
    print(f"describing a pair of {w} um fingers", flush=True)
    with pytest.raises(CircuitError, match="width"):
        circuit.interp_pair(4, w=w)


def test_odd_fingers_refused(kit):
    print("drawing a pair with three fingers on M1 and M3", flush=True)
    pair = circuit.interp_pair(4)
    pair.device("M1").fingers = 3
    pair.device("M3").fingers = 3
    with pytest.raises(DrawError, match="even"):
        interp_pair.draw(pair, kit)


@pytest.mark.parametrize("i", range(1, 8))
def test_placement(i):
    pattern = interp_pair.placement(i)
    print(f"placement of comparator {i}: {pattern}", flush=True)

    # count each device
    fingers = [name for row in pattern for name in row]
    assert [fingers.count(name) for name in INPUTS] == [2 * i, 2 * (8 - i), 2 * i, 2 * (8 - i)]

    # check units and mirror
    for row in range(2):
        for column in range(16):
            if pattern[row][column] == "M1":
                assert pattern[1 - row][15 - column] == "M1", (row, column)
                assert pattern[row][15 - column] == "M3", (row, column)
