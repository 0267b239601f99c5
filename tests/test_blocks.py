"""Primitive cell tests."""

from dataclasses import replace

import klayout.db as kdb
import pytest

from kurtile import circuit
from kurtile.cells import blocks, pulse
from kurtile.primitives.shapes import Canvas, DrawError

CELLS = [(circuit.diff_pair, blocks.draw_diff_pair), (circuit.latch, blocks.draw_latch),
         (circuit.trim_bank, blocks.draw_trim_bank), (circuit.inverter, pulse.draw)]


def texts(cv):
    """Every label text of a drawn cell."""
    found = set()
    for index in cv.layout.layer_indexes():
        for shape in cv.cell.shapes(index).each():
            if shape.is_text():
                found.add(shape.text.string)
    return found


@pytest.mark.parametrize("describe, draw", CELLS)
def test_every_port_labelled_and_every_device_drawn(kit, describe, draw):
    circ = describe()
    cv, report = draw(circ, kit)
    print(f"{circ.name}: {report.width_um} x {report.height_um} um, labels {sorted(texts(cv))}", flush=True)
    assert texts(cv) == set(circ.ports)
    assert {name: device.fingers for name, device in report.devices.items()} == \
        {d.name: d.fingers for d in circ.devices}


def test_latch_holds_the_comparator_latch_devices():
    latch, whole = circuit.latch(), circuit.comparator(4)
    print(f"{latch.name}: {[d.name for d in latch.devices]}", flush=True)
    for device in latch.devices:
        assert device == whole.device(device.name)
    assert {"MSP", "MSN"} <= {d.name for d in latch.devices}
    assert not {"MSP", "MSN"} & {d.name for d in circuit.latch(tap=False).devices}


def test_trim_bank_is_one_side_of_the_comparator_trim():
    bank, whole = circuit.trim_bank(), circuit.comparator(4)
    print(f"{bank.name}: {len(bank.devices)} devices, ports {bank.ports[:4]}...", flush=True)
    assert len(bank.devices) == 2 * circuit.TRIM_BRANCHES
    for device in bank.devices:
        assert device == whole.device(device.name)


def test_inverter_terminals():
    circ = circuit.inverter()
    print({d.name: (d.d, d.g, d.s, d.b) for d in circ.devices}, flush=True)
    assert {d.name: (d.d, d.g, d.s, d.b) for d in circ.devices} == {"MC1N": ("Y", "A", "VSS", "VSS"),
                                                                  "MC1P": ("Y", "A", "VDD", "VDD")}


def test_pair_centroids_on_the_axis(kit):
    _, report = blocks.draw_diff_pair(circuit.diff_pair(), kit)
    (x1, y1), (x2, y2) = report.devices["MN1"].centroid, report.devices["MN2"].centroid
    print(f"MN1 at ({x1}, {y1}), MN2 at ({x2}, {y2}) um", flush=True)
    assert (x1, y1) == pytest.approx((x2, y2), abs=1e-3)
    assert y1 == pytest.approx(0.0, abs=1e-3)


def test_pair_with_a_third_device_refused(kit):
    circ = circuit.diff_pair()
    circ.devices.append(replace(circ.devices[0], name="MN3"))
    print("a pair cell with MN3", flush=True)
    with pytest.raises(DrawError, match="MN1 and MN2 only"):
        blocks.draw_diff_pair(circ, kit)


def test_pair_of_six_fingers_refused(kit):
    sizes = circuit.ComparatorSizes()
    sizes.latch_n = replace(sizes.latch_n, fingers=6)
    print("a pair of 6 fingers, not a multiple of 4", flush=True)
    with pytest.raises(DrawError, match="multiple of 4"):
        blocks.draw_diff_pair(circuit.diff_pair(sizes), kit, sizes)


def test_latch_labels_sit_on_their_metal(kit):
    cv, _ = blocks.draw_latch(circuit.latch(), kit)
    missing = []
    for index in cv.layout.layer_indexes():
        info = cv.layout.get_info(index)
        for shape in cv.cell.shapes(index).each():
            if not shape.is_text():
                continue
            name = shape.text.string
            point = kdb.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
            metal = [layer for layer, spec in kit.labels.items() if spec == (info.layer, info.datatype)]
            region = kdb.Region()
            for layer in metal:
                region += kdb.Region(cv.cell.shapes(cv.layout.layer(*kit.layers[layer])))
            if not region.interacting(kdb.Region(point)).count():
                missing.append(name)
    print(f"labels off their metal: {missing}", flush=True)
    assert not missing


def drawn_block(cv, sign, width=1000):
    """A met1 box and a poly box above the axis, or their mirror image below it for sign -1."""
    with cv.placed(mirror_y=sign < 0):
        cv.box("met1", 0, 500, width, 900, "A")
        cv.box("poly", 200, 1200, 400, 1600, "B")


def merged(cv, layer):
    return kdb.Region(cv.cell.begin_shapes_rec(cv.layout.layer(*cv.tech.layers[layer]))).merged()


def test_mirrored_block_is_the_mirror_of_its_cell(kit):
    cv = Canvas("kt_hand", kit)
    with cv.child("kt_block") as cell:
        drawn_block(cv, 1)
    with cv.mirrored_child(cell):
        drawn_block(cv, -1)
    names = sorted(c.name for c in cv.layout.each_cell())
    instances = [(inst.cell.name, str(inst.trans)) for inst in cv.cell.each_inst()]
    print(f"cells {names}, instances {instances}", flush=True)

    # one block cell, placed twice, the second mirrored, with the shapes of both drawings
    assert names == ["kt_block", "kt_hand"]
    assert len(instances) == 2 and all(name == "kt_block" for name, _ in instances)
    expected = kdb.Region([kdb.Box(0, 500, 1000, 900), kdb.Box(0, -900, 1000, -500)])
    assert (merged(cv, "met1") ^ expected).is_empty()
    assert set(cv.nets) == {"A", "B"}


@pytest.mark.parametrize("width", [995, 1005])
def test_block_that_is_no_mirror_refused(kit, width):
    cv = Canvas("kt_hand", kit)
    with cv.child("kt_block") as cell:
        drawn_block(cv, 1)
    print(f"mirror drawn {width} nm wide against 1000 nm", flush=True)
    with pytest.raises(DrawError, match="differs"):
        with cv.mirrored_child(cell):
            drawn_block(cv, -1, width)


def test_block_cell_inside_another_refused(kit):
    cv = Canvas("kt_hand", kit)
    print("a block's cell drawn inside another's, then a mirror inside one", flush=True)
    with cv.child("kt_block") as cell:
        drawn_block(cv, 1)
        with pytest.raises(DrawError, match="another block"):
            with cv.child("kt_inner"):
                pass
        with pytest.raises(DrawError, match="inside another block"):
            with cv.mirrored_child(cell):
                pass
