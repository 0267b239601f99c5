"""Guard-ring rule tests."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from kurtile import build

RULE_PATH = Path(__file__).resolve().parents[1] / "rules" / "guard_ring.py"
SPEC = importlib.util.spec_from_file_location("guard_ring_rule", RULE_PATH)
rule = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rule)

# one cell in nm: a 3 um ring of 0.3 um tap around a 1 um diffusion
SIZE = 3000
WIDTH = 300
IMPLANT = 125
WELL = 180
DIFF = (1000, 1000, 2000, 2000)
GRID = 5
CELLS = ("kt_nmos_unit", "kt_pmos_unit", "kt_interp_pair_4")


def ring(x, kind, gap=0, implant_gap=0, corner=False):
    """Tap ring and its implant, with an optional slot in the right side or an open corner."""
    implant = "psdm" if kind == "nmos" else "nsdm"
    top = (x + WIDTH, SIZE - WIDTH, x + SIZE - WIDTH, SIZE) if corner else (x, SIZE - WIDTH, x + SIZE, SIZE)
    sides = [(x, 0, x + SIZE, WIDTH), top, (x, WIDTH, x + WIDTH, SIZE - WIDTH)]
    right = (x + SIZE - WIDTH, WIDTH, x + SIZE, SIZE - WIDTH)
    middle = SIZE // 2
    shapes = [("tap", box) for box in sides]

    # cut the slot across the right side
    if gap:
        shapes += [("tap", (right[0], right[1], right[2], middle)),
                   ("tap", (right[0], middle + gap, right[2], right[3]))]
    else:
        shapes.append(("tap", right))

    # cover every side with implant
    for x1, y1, x2, y2 in sides:
        shapes.append((implant, (x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)))
    x1, y1, x2, y2 = right[0] - IMPLANT, right[1], right[2] + IMPLANT, right[3]
    if implant_gap:
        shapes += [(implant, (x1, y1, x2, middle)), (implant, (x1, middle + implant_gap, x2, y2))]
    else:
        shapes.append((implant, (x1, y1, x2, y2)))
    return shapes


def device(x, kind, right=DIFF[2]):
    """Diffusion, its implant and a poly gate across it."""
    implant = "nsdm" if kind == "nmos" else "psdm"
    x1, y1, x2, y2 = DIFF
    return [("diff", (x + x1, y1, x + right, y2)),
            (implant, (x + x1 - IMPLANT, y1 - IMPLANT, x + right + IMPLANT, y2 + IMPLANT)),
            ("poly", (x + 1400, y1 - 200, x + 1550, y2 + 200))]


def well(x, margin=WELL):
    """Nwell over a whole cell, reaching margin past the ring."""
    return [("nwell", (x - margin, -margin, x + SIZE + margin, SIZE + margin))]


def write(path, kit, shapes, tops=("kt_case",)):
    """Write shapes in nm into the first of the named top cells."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in tops]
    for name, box in shapes:
        cells[0].shapes(layout.layer(*kit.layers[name])).insert(kdb.Box(*box))
    layout.write(str(path))
    return path


def box_text(x, right=DIFF[2]):
    """The rule's text for the diffusion of the cell at x."""
    x1, y1, _, y2 = DIFF
    return f"({(x + x1) / 1000:.3f},{y1 / 1000:.3f};{(x + right) / 1000:.3f},{y2 / 1000:.3f}) um"


def run(root, *paths):
    """Run the rule as a command and return its status and lines."""
    done = subprocess.run([sys.executable, str(RULE_PATH), *map(str, paths)], cwd=root,
                          capture_output=True, text=True)
    print(done.stdout, done.stderr, flush=True)
    return done.returncode, done.stdout.splitlines()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The real cells, built into a folder of their own."""
    out = tmp_path_factory.mktemp("built")
    print(f"building {', '.join(CELLS)} in {out}", flush=True)
    build.build(str(out), list(CELLS))
    return out / "gds"


def test_closed_ptap_ring_passes(kit, tmp_path):
    print("n-diffusion in a closed p-tap ring", flush=True)
    path = write(tmp_path / "case.gds", kit, ring(0, "nmos") + device(0, "nmos"))
    assert rule.check(path) == []


def test_ptap_ring_gap_fails(kit, tmp_path):
    print(f"n-diffusion in a p-tap ring with a {GRID} nm gap", flush=True)
    path = write(tmp_path / "case.gds", kit, ring(0, "nmos", gap=GRID) + device(0, "nmos"))
    faults = rule.check(path)
    print(faults, flush=True)
    assert faults == [f"NMOS diffusion {box_text(0)} not inside a closed p-tap ring"]


def test_ptap_ring_psdm_gap_fails(kit, tmp_path):
    print(f"n-diffusion in a tap ring whose psdm has a {GRID} nm gap", flush=True)
    path = write(tmp_path / "case.gds", kit, ring(0, "nmos", implant_gap=GRID) + device(0, "nmos"))
    faults = rule.check(path)
    print(faults, flush=True)
    assert len(faults) == 1 and "not inside a closed p-tap ring" in faults[0]


def test_ptap_ring_closed_at_corner_point_fails(kit, tmp_path):
    print("n-diffusion in a p-tap ring whose sides touch only at one corner", flush=True)
    path = write(tmp_path / "case.gds", kit, ring(0, "nmos", corner=True) + device(0, "nmos"))
    faults = rule.check(path)
    print(faults, flush=True)
    assert len(faults) == 1 and "not inside a closed p-tap ring" in faults[0]


@pytest.mark.parametrize("right, clean", [(SIZE - WIDTH, True), (SIZE - WIDTH + GRID, False)])
def test_diffusion_reaching_ring(kit, tmp_path, right, clean):
    print(f"n-diffusion reaching x={right} nm, ring inner edge at {SIZE - WIDTH} nm", flush=True)
    path = write(tmp_path / "case.gds", kit, ring(0, "nmos") + device(0, "nmos", right=right))
    faults = rule.check(path)
    print(faults, flush=True)
    assert faults == ([] if clean else [f"NMOS diffusion {box_text(0, right)} not inside a closed p-tap ring"])


@pytest.mark.parametrize("overlap, clean", [(0, True), (GRID, False)])
def test_nwell_over_ptap_ring(kit, tmp_path, overlap, clean):
    print(f"nwell beside the p-tap ring, overlapping it by {overlap} nm", flush=True)
    nwell = [("nwell", (SIZE - overlap, 0, SIZE + 1000, SIZE))]
    path = write(tmp_path / "case.gds", kit, ring(0, "nmos") + device(0, "nmos") + nwell)
    faults = rule.check(path)
    print(faults, flush=True)
    assert faults == ([] if clean else [f"NMOS diffusion {box_text(0)} not inside a closed p-tap ring"])


def test_closed_nwell_ring_passes(kit, tmp_path):
    print("p-diffusion in nwell inside a closed n-tap ring", flush=True)
    path = write(tmp_path / "case.gds", kit, ring(0, "pmos") + device(0, "pmos") + well(0))
    assert rule.check(path) == []


def test_nwell_ring_gap_fails(kit, tmp_path):
    print(f"p-diffusion in an n-tap ring with a {GRID} nm gap", flush=True)
    path = write(tmp_path / "case.gds", kit, ring(0, "pmos", gap=GRID) + device(0, "pmos") + well(0))
    faults = rule.check(path)
    print(faults, flush=True)
    assert faults == [f"PMOS diffusion {box_text(0)} not inside a closed n-well ring"]


def test_pdiffusion_without_ring_fails(kit, tmp_path):
    print("p-diffusion in nwell with no n-tap ring", flush=True)
    path = write(tmp_path / "case.gds", kit, device(0, "pmos") + well(0))
    faults = rule.check(path)
    print(faults, flush=True)
    assert faults == [f"PMOS diffusion {box_text(0)} not inside a closed n-well ring"]


@pytest.mark.parametrize("margin, clean", [(0, True), (-GRID, False)])
def test_nwell_covering_ring(kit, tmp_path, margin, clean):
    print(f"nwell reaching {margin} nm past the n-tap ring", flush=True)
    path = write(tmp_path / "case.gds", kit, ring(0, "pmos") + device(0, "pmos") + well(0, margin))
    faults = rule.check(path)
    print(faults, flush=True)
    assert faults == ([] if clean else [f"PMOS diffusion {box_text(0)} not inside a closed n-well ring"])


def test_ring_in_another_well_piece_fails(kit, tmp_path):
    print("p-diffusion in an nwell island apart from the nwell under the n-tap ring", flush=True)
    x1, y1, x2, y2 = DIFF
    pieces = [("nwell", (-WELL, -WELL, SIZE + WELL, WIDTH + WELL)),
              ("nwell", (-WELL, SIZE - WIDTH - WELL, SIZE + WELL, SIZE + WELL)),
              ("nwell", (-WELL, WIDTH + WELL, WIDTH + WELL, SIZE - WIDTH - WELL)),
              ("nwell", (SIZE - WIDTH - WELL, WIDTH + WELL, SIZE + WELL, SIZE - WIDTH - WELL)),
              ("nwell", (x1 - WELL, y1 - WELL, x2 + WELL, y2 + WELL))]
    path = write(tmp_path / "case.gds", kit, ring(0, "pmos") + device(0, "pmos") + pieces)
    faults = rule.check(path)
    print(faults, flush=True)
    assert faults == [f"PMOS diffusion {box_text(0)} not inside a closed n-well ring"]


def test_diffusion_across_nwell_edge_fails(kit, tmp_path):
    print("diffusion crossing the nwell edge inside a p-tap ring", flush=True)
    nwell = [("nwell", (1500, 500, 2500, 2500))]
    path = write(tmp_path / "case.gds", kit, ring(0, "nmos") + device(0, "nmos") + nwell)
    faults = rule.check(path)
    print(faults, flush=True)
    assert faults == [f"diffusion {box_text(0)} crosses the nwell edge, so no ring can enclose it"]


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("enclosed_x, open_x", [(0, 4000), (4000, 0)])
def test_one_of_two_enclosed(kit, tmp_path, kind, enclosed_x, open_x):
    print(f"{kind}: enclosed diffusion at x={enclosed_x} nm, gapped ring at x={open_x} nm", flush=True)
    shapes = ring(enclosed_x, kind) + ring(open_x, kind, gap=GRID)
    shapes += device(enclosed_x, kind) + device(open_x, kind)
    if kind == "pmos":
        shapes += well(enclosed_x) + well(open_x)
    path = write(tmp_path / "case.gds", kit, shapes)
    faults = rule.check(path)
    print(faults, flush=True)
    words = "NMOS diffusion" if kind == "nmos" else "PMOS diffusion"
    ring_words = "p-tap ring" if kind == "nmos" else "n-well ring"
    assert faults == [f"{words} {box_text(open_x)} not inside a closed {ring_words}"]


def test_missing_file_fails(tmp_path):
    print("a layout that is not there", flush=True)
    with pytest.raises(rule.RuleError, match="no such file"):
        rule.check(tmp_path / "absent.gds")


def test_garbled_file_fails(cases):
    print("a text file in place of a layout", flush=True)
    with pytest.raises(rule.RuleError, match="unreadable layout"):
        rule.check(cases / "guard_ring" / "garbled_layout.txt")


def test_truncated_gds_fails(kit, tmp_path):
    print("a GDS stream cut in half", flush=True)
    whole = write(tmp_path / "whole.gds", kit, ring(0, "nmos") + device(0, "nmos")).read_bytes()
    path = tmp_path / "half.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(rule.RuleError, match="unreadable layout"):
        rule.check(path)


def test_no_diffusion_fails(kit, tmp_path):
    print("a layout with a ring and no diffusion", flush=True)
    path = write(tmp_path / "case.gds", kit, ring(0, "nmos"))
    with pytest.raises(rule.RuleError, match="no diffusion"):
        rule.check(path)


@pytest.mark.parametrize("tops", [("kt_one", "kt_two"), ()])
def test_top_cell_count_fails(kit, tmp_path, tops):
    print(f"a layout with top cells {tops}", flush=True)
    shapes = ring(0, "nmos") + device(0, "nmos") if tops else []
    path = write(tmp_path / "case.gds", kit, shapes, tops=tops)
    with pytest.raises(rule.RuleError, match="exactly one top cell"):
        rule.check(path)


def test_command_passes_clean_layout(kit, tmp_path, root):
    print("the command on one clean layout", flush=True)
    path = write(tmp_path / "clean.gds", kit, ring(0, "nmos") + device(0, "nmos"))
    status, lines = run(root, path)
    assert status == 0
    assert f"guard-ring rule: {path}: 1 NMOS and 0 PMOS diffusions, all enclosed" in lines
    assert lines[-1] == "guard-ring rule: PASS, 1 file"


def test_command_fails_gap_and_missing_file(kit, tmp_path, root):
    print("the command on a clean layout, a gapped ring and a missing file", flush=True)
    clean = write(tmp_path / "clean.gds", kit, ring(0, "nmos") + device(0, "nmos"))
    gapped = write(tmp_path / "gapped.gds", kit, ring(0, "nmos", gap=GRID) + device(0, "nmos"))
    status, lines = run(root, clean, gapped, tmp_path / "absent.gds")
    assert status != 0
    assert f"guard-ring rule: {gapped}: NMOS diffusion {box_text(0)} not inside a closed p-tap ring" in lines
    assert "guard ring missing" in lines[-1]


@pytest.mark.parametrize("arguments", [["absent.gds"], []])
def test_command_fails_without_layout(root, tmp_path, arguments):
    print(f"the command with arguments {arguments}", flush=True)
    status, lines = run(root, *(tmp_path / name for name in arguments))
    assert status != 0
    assert "guard ring missing" in lines[-1]


@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_passes(built, cell):
    print(f"{cell}: guard-ring rule", flush=True)
    assert rule.check(built / f"{cell}.gds") == []


def test_command_passes_built_cells(built, root):
    print("the command on the built cells", flush=True)
    status, lines = run(root, *(built / f"{cell}.gds" for cell in CELLS))
    assert status == 0
    assert lines[-1] == f"guard-ring rule: PASS, {len(CELLS)} files"
