"""Node capacitance report tests."""

import re
import subprocess
import sys

import pytest

from kurtile import extracted, nodecap
from kurtile.extracted import ExtractedError

BUDGETS = {"op": 5.0, "on": 5.0, "dp": 3.0, "dn": 3.0, "tail": 3.0, "clk": 6.0, "phic": 3.0}

# hand values in fF/um2 and fF/um, from the kit's tt models
COX_N = 3.9 * 8.85418e-12 / 4.148e-9 * 1e3
COX_P = 3.9 * 8.85418e-12 / 4.23e-9 * 1e3
CGSO_N, CJ_N, CJSW_N, CJSWG_N = 0.2449068, 1.339749237, 0.0367354204, 0.238232788
CGSO_P, CJ_P, CJSW_P, CJSWG_P = 0.05248925, 0.7380194454, 0.09888892, 0.239155046


@pytest.fixture(scope="session")
def folder(cases):
    """The folder of hand-made extracted comparators."""
    return cases / "nodecap"


def run(root, *arguments):
    """Run the node capacitance command and echo what it printed."""
    command = [sys.executable, "-m", "kurtile.nodecap", *map(str, arguments)]
    print("running", " ".join(command[1:]), flush=True)
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    print(done.stdout, done.stderr, f"exit {done.returncode}", sep="\n", flush=True)
    return done


def rows_of(path):
    rows, missing = nodecap.table(extracted.read(path))
    print(f"{path.name}: {rows}, missing {missing}", flush=True)
    return rows, missing


@pytest.mark.parametrize("node", list(BUDGETS))
def test_just_under_budget_passes(folder, node):
    rows, _ = rows_of(folder / f"{node}_under.spice")
    assert rows[node.upper()]["wiring"] == pytest.approx(BUDGETS[node] - 0.001)
    assert nodecap.check(folder / f"{node}_under.spice") == []


@pytest.mark.parametrize("node", list(BUDGETS))
def test_just_over_budget_fails(folder, node):
    path = folder / f"{node}_over.spice"
    rows, _ = rows_of(path)
    faults = nodecap.check(path)
    print(faults, flush=True)
    assert rows[node.upper()]["wiring"] == pytest.approx(BUDGETS[node] + 0.001)
    assert rows[node.upper()]["over"]
    assert faults == [f"{node}_over {node.upper()}: wiring {BUDGETS[node] + 0.001:.3f} fF over the"
                      f" {BUDGETS[node]:g} fF budget"]


def test_exactly_at_budget_passes(folder):
    # 4.7 fF and 0.3 fF add to just above 5 in floating point
    rows, _ = rows_of(folder / "op_at_budget.spice")
    assert rows["OP"]["wiring"] > 5.0
    assert not rows["OP"]["over"]


def test_pieces_joined(folder):
    rows, missing = rows_of(folder / "pieces.spice")
    assert missing == ()

    # op: 1.5 + 1 + 0.5 to other nets and 0.25 to on, not the 7 fF between its own pieces
    assert rows["OP"]["wiring"] == pytest.approx(3.25)
    assert rows["ON"]["wiring"] == pytest.approx(2.25)
    assert rows["CLK"]["wiring"] == pytest.approx(5.0)
    assert rows["DP"]["wiring"] == pytest.approx(2.0)

    # device terminals on pieces are joined too
    assert rows["OP"]["device"] > 0 and rows["ON"]["device"] > 0 and rows["DP"]["device"] > 0


def test_capacitor_within_one_net_not_counted(folder):
    netlist = extracted.read(folder / "pieces.spice")
    wiring = nodecap.wiring_ff(netlist)
    print(wiring, flush=True)
    assert wiring["OP"] == pytest.approx(3.25)
    assert wiring["VSS"] == pytest.approx(1.5 + 1 + 2 + 2 + 2 + 2 + 2.5 + 2.5 + 2 + 1 + 1)
    assert wiring["VDD"] == pytest.approx(0.5)


def test_coupling_counted_on_both_nets(folder):
    rows, _ = rows_of(folder / "coupling.spice")

    # 4 fF to VSS and 0.75 fF between them; op to itself adds nothing
    assert rows["OP"]["wiring"] == pytest.approx(4.75)
    assert rows["ON"]["wiring"] == pytest.approx(4.75)


def test_device_capacitance_by_hand(folder):
    rows, _ = rows_of(folder / "hand_device.spice")

    # X0 nfet W 0.5 L 0.15: gate on on, drain on op (0.2 um2, 1.8 um), source on dp (0.1 um2, 1.2 um)
    x0_gate = 0.5 * 0.15 * COX_N + 2 * CGSO_N * 0.5
    x0_drain = CJ_N * 0.2 + CJSW_N * (1.8 - 0.5) + CJSWG_N * 0.5
    x0_source = CJ_N * 0.1 + CJSW_N * (1.2 - 0.5) + CJSWG_N * 0.5

    # X1 pfet W 1 (two fingers of 0.5) L 0.15, m 2: gate on CLK, drain on on (0.3 um2, 2.6 um)
    x1_gate = 2 * 2 * (0.5 * 0.15 * COX_P + 2 * CGSO_P * 0.5)
    x1_drain = 2 * (CJ_P * 0.3 + CJSW_P * (2.6 - 1.0) + CJSWG_P * 1.0)

    # X2 nfet W 1 L 0.18: gate on PHIC, source on tail with no area or perimeter, only its gate edge
    x2_gate = 1.0 * 0.18 * COX_N + 2 * CGSO_N * 1.0
    x2_source = CJSWG_N * 1.0

    print(f"hand: op {x0_drain}, on {x0_gate + x1_drain}, dp {x0_source}, CLK {x1_gate}, PHIC {x2_gate},"
          f" tail {x2_source}", flush=True)
    assert rows["OP"]["device"] == pytest.approx(x0_drain, rel=1e-9)
    assert rows["ON"]["device"] == pytest.approx(x0_gate + x1_drain, rel=1e-9)
    assert rows["DP"]["device"] == pytest.approx(x0_source, rel=1e-9)
    assert rows["DN"]["device"] == 0.0
    assert rows["CLK"]["device"] == pytest.approx(x1_gate, rel=1e-9)
    assert rows["PHIC"]["device"] == pytest.approx(x2_gate, rel=1e-9)
    assert rows["TAIL"]["device"] == pytest.approx(x2_source, rel=1e-9)

    # pin the sums, so that a change of both sides alike still fails
    assert rows["OP"]["device"] == pytest.approx(0.434822, abs=1e-6)
    assert rows["DP"]["device"] == pytest.approx(0.278806, abs=1e-6)
    assert rows["ON"]["device"] == pytest.approx(2.106834, abs=1e-6)
    assert rows["CLK"]["device"] == pytest.approx(2.658986, abs=1e-6)
    assert rows["OP"]["total"] == pytest.approx(4.0 + 0.434822, abs=1e-6)


def test_cox_from_toxe():
    print(f"nfet {nodecap.NFET.cox_ff_um2} fF/um2, pfet {nodecap.PFET.cox_ff_um2} fF/um2", flush=True)
    assert nodecap.NFET.cox_ff_um2 == pytest.approx(8.3248, abs=1e-4)
    assert nodecap.PFET.cox_ff_um2 == pytest.approx(8.1634, abs=1e-4)


def _model_values(path, name):
    """Every value of one parameter across the bins of a model file, with an expression's leading number."""
    pattern = re.compile(rf"^\+\s*{name}\s*=\s*\{{?([-+]?\d+\.?\d*(?:e[-+]?\d+)?)", re.IGNORECASE | re.MULTILINE)
    return {float(value) for value in pattern.findall(path.read_text())}


@pytest.mark.parametrize("device, coefficients", [("nfet", nodecap.NFET), ("pfet", nodecap.PFET)])
def test_coefficients_match_kit(kit, device, coefficients):
    folder = kit.root / "libs.ref" / "sky130_fd_pr" / "spice"
    path = folder / f"sky130_fd_pr__{device}_01v8__tt.pm3.spice"
    print(f"reading {path}", flush=True)

    # check the tt corner reaches this file
    corner = (kit.root / "libs.tech" / "ngspice" / "corners" / "tt.spice").read_text()
    if device == "nfet":
        assert "sky130_fd_pr__nfet_01v8__tt.pm3.spice" in corner
    else:
        assert "sky130_fd_pr__pfet_01v8__tt.corner.spice" in corner
        including = (folder / "sky130_fd_pr__pfet_01v8__tt.corner.spice").read_text()
        assert "sky130_fd_pr__pfet_01v8__tt.pm3.spice" in including

    # compare every bin with the constants
    expected = {"toxe": coefficients.toxe, "epsrox": coefficients.epsrox, "cgso": coefficients.cgso,
                "cgdo": coefficients.cgdo, "cjs": coefficients.cj, "cjsws": coefficients.cjsw,
                "cjswgs": coefficients.cjswg, "permod": 1.0}
    for name, value in expected.items():
        found = _model_values(path, name)
        print(f"{device} {name}: {found}", flush=True)
        assert found == {value}
    for name in ("cjd", "cjswd", "cjswgd"):
        assert _model_values(path, name) == set()


@pytest.mark.parametrize("name, node, share", [
    ("worst_on", "ON", 1.4),
    ("worst_op", "OP", 1.4),
    ("worst_dp", "DP", 1.3),
])
def test_worst_node(folder, name, node, share):
    rows, _ = rows_of(folder / f"{name}.spice")
    assert nodecap.worst(rows) == (node, pytest.approx(share))


def _rows(**totals):
    return {name: {"total": value} for name, value in totals.items()}


@pytest.mark.parametrize("op, on", [(6.0, 4.0), (4.0, 6.0)])
def test_energy_heavier_output_falls(op, on):
    rows = _rows(OP=op, ON=on, DP=2.0, DN=2.0, TAIL=2.0, CLK=5.0, PHIC=2.0, OUTP=1.0, OUTN=1.0)
    parts = {part: energy for part, _, energy in nodecap.energy_fj(rows, vdd=1.8)}
    print(parts, flush=True)
    assert parts["OP and ON"] == pytest.approx(1.8 * (6.0 * 1.8 + 4.0 * 0.6))


@pytest.mark.parametrize("outp, outn", [(3.0, 1.0), (1.0, 3.0)])
def test_energy_heavier_buffer_switches(outp, outn):
    rows = _rows(OP=4.0, ON=4.0, DP=2.0, DN=2.0, TAIL=2.0, CLK=5.0, PHIC=2.0, OUTP=outp, OUTN=outn)
    parts = {part: energy for part, _, energy in nodecap.energy_fj(rows, vdd=1.8)}
    print(parts, flush=True)
    assert parts["buffers"] == pytest.approx((3.0 + 10.0) * 1.8 * 1.8)


def test_energy_by_part(folder):
    rows, _ = rows_of(folder / "base.spice")
    parts = {part: energy for part, _, energy in nodecap.energy_fj(rows, vdd=1.2)}
    print(parts, flush=True)
    assert parts == pytest.approx({
        "DP and DN": (2.0 + 2.0) * 1.2 * 1.2,
        "common source node": 2.0 * 1.2 * 1.0,
        "OP and ON": 1.2 * (4.0 * 1.2 + 4.0 * 0.6),
        "CLK": 5.0 * 1.2 * 1.2,
        "PHIC": 2.0 * 1.2 * 1.2,
        "buffers": (1.0 + 10.0) * 1.2 * 1.2,
    })


@pytest.mark.parametrize("name, missing", [("no_tail", ("TAIL",)), ("no_outp", ("OUTP",))])
def test_missing_node_fails(folder, name, missing):
    rows, found = rows_of(folder / f"{name}.spice")
    faults = nodecap.check(folder / f"{name}.spice")
    print(faults, flush=True)
    assert found == missing
    assert faults == [f"{name} {missing[0]}: no capacitor on {missing[0]}"]


@pytest.mark.parametrize("name, message", [
    ("absent", "no extracted netlist"),
    ("garbled", "2.5q-15"),
    ("case_collision", "nets OP and op differ only in case"),
    ("resistor_two_nets", "joins two nets"),
    ("body_on_node", "body on TAIL"),
    ("unknown_model", "sky130_fd_pr__nfet_01v8_lvt has no coefficients"),
    ("no_ad", "X0 has no ad"),
    ("mult", "carries mult"),
    ("half_finger", "nf=1.5"),
])
def test_unreadable_file_fails(folder, name, message):
    faults = nodecap.check(folder / f"{name}.spice")
    print(f"{name}: {faults}", flush=True)
    assert len(faults) == 1 and message in faults[0]


def test_table_refuses_garbled(folder):
    print("reading garbled directly", flush=True)
    with pytest.raises(ExtractedError, match="2.5q-15"):
        nodecap.table(extracted.read(folder / "garbled.spice"))


def test_command_passes(root, folder):
    done = run(root, folder / "base.spice", folder / "op_under.spice", folder / "pieces.spice")
    assert done.returncode == 0
    assert ("NODECAP op_under OP: wiring 4.999 fF (budget 5 fF), device 0.000 fF, total 4.999 fF pass"
            in done.stdout)
    assert "NODECAP base energy OP and ON: 17.28 fJ (4.000 fF swinging 1.8 V, 4.000 fF swinging 0.6 V)" in done.stdout
    assert "NODECAP base energy sum: 92.16 fJ a decision at VDD 1.8 V, a hand estimate" in done.stdout
    assert "NODECAP base: 0 of 7 nodes over budget, worst CLK at 0.833 of its budget pass" in done.stdout
    assert done.stdout.splitlines()[-1] == "nodecap: 3 of 3 files pass"


@pytest.mark.parametrize("name", [
    "op_over", "on_over", "dp_over", "dn_over", "tail_over", "clk_over", "phic_over",
    "no_tail", "no_outp", "absent", "garbled", "case_collision",
])
def test_command_fails(root, folder, name):
    done = run(root, folder / "base.spice", folder / f"{name}.spice")
    assert done.returncode == 1
    assert f"NODECAP {name}" in done.stdout and "FAIL" in done.stdout
    assert done.stdout.splitlines()[-1] == "nodecap: 1 of 2 files pass"


def test_command_over_line(root, folder):
    done = run(root, folder / "op_over.spice")
    assert done.returncode == 1
    line = "NODECAP op_over OP: wiring 5.001 fF (budget 5 fF), device 0.000 fF, total 5.001 fF OVER\n"
    assert line in done.stdout
    assert "NODECAP op_over: 1 of 7 nodes over budget, worst OP at 1.000 of its budget FAIL" in done.stdout


def test_listed_miss_keeps_exit(root, folder):
    done = run(root, "--list-misses", folder / "misses.txt", folder / "op_over.spice", folder / "base.spice")
    assert done.returncode == 0
    line = "NODECAP op_over OP: wiring 5.001 fF (budget 5 fF), device 0.000 fF, total 5.001 fF OVER, listed miss"
    assert line in done.stdout
    assert "NODECAP op_over: 1 of 7 nodes over budget, worst OP at 1.000 of its budget, listed misses only" \
        in done.stdout
    assert "NODECAP base CLK: listed miss now passes" in done.stdout
    assert "nodecap: listed miss no_tail TAIL was not checked" in done.stdout
    assert done.stdout.splitlines()[-1] == "nodecap: 1 of 2 files pass"


def test_listed_missing_node_still_fails(root, folder):
    done = run(root, "--list-misses", folder / "misses.txt", folder / "no_tail.spice")
    assert done.returncode == 1
    assert "NODECAP no_tail TAIL: no capacitor on TAIL FAIL" in done.stdout


def test_unlisted_miss_fails(root, folder):
    done = run(root, "--list-misses", folder / "misses.txt", folder / "on_over.spice")
    assert done.returncode == 1
    assert "total 5.001 fF OVER\n" in done.stdout


def test_listed_miss_on_other_node_fails(root, folder, tmp_path):
    path = tmp_path / "op_over.spice"
    path.write_text((folder / "op_over.spice").read_text().replace("C2 dp VSS 2f", "C2 dp VSS 3.5f"))
    done = run(root, "--list-misses", folder / "misses.txt", path)
    assert done.returncode == 1
    assert "OVER, listed miss" in done.stdout and "total 3.500 fF OVER\n" in done.stdout


@pytest.mark.parametrize("name", ["absent.txt", "misses_no_node.txt", "misses_unknown_node.txt"])
def test_unreadable_list_fails(root, folder, name):
    done = run(root, "--list-misses", folder / name, folder / "base.spice")
    assert done.returncode == 1
    assert "can't read the list of misses" in done.stdout


def test_command_cell_name(root, folder, tmp_path):
    path = tmp_path / "base_rc.spice"
    path.write_text((folder / "base.spice").read_text())
    done = run(root, path)
    assert done.returncode == 1
    assert "subcircuit base where base_rc was expected" in done.stdout
    done = run(root, "--cell", "base", path)
    assert done.returncode == 0
    assert f"checking {path} as base" in done.stdout


def test_command_vdd(root, folder):
    done = run(root, "--vdd", "1.2", folder / "base.spice")
    assert done.returncode == 0
    assert "NODECAP base energy sum: 42.72 fJ a decision at VDD 1.2 V" in done.stdout


@pytest.mark.parametrize("vdd", ["0", "-1", "nan", "inf", "high"])
def test_command_refuses_vdd(root, folder, vdd):
    done = run(root, "--vdd", vdd, folder / "base.spice")
    assert done.returncode == 2
    assert "--vdd" in done.stderr


def test_truncated_netlist_fails(root, folder, tmp_path):
    path = tmp_path / "base.spice"
    path.write_text("".join((folder / "base.spice").read_text().splitlines(keepends=True)[:-1]))
    done = run(root, path)
    assert done.returncode == 1
    assert "has no .ends" in done.stdout
    assert done.stdout.splitlines()[-1] == "nodecap: 0 of 1 files pass"


# pre-layout estimate against extraction

# wiring of each node in fF, the same in both netlists unless a case changes it
WIRING = {"OP": 4.0, "ON": 4.0, "DP": 2.0, "DN": 2.0, "TAIL": 2.0, "CLK": 5.0, "PHIC": 1.0, "OUTP": 1.0, "OUTN": 1.0}


def write_netlist(folder, wiring, pieces=False, value=None):
    """Write kt_hand.spice in a folder, one capacitor to VSS on each node, node names as Magic's pieces if asked."""
    folder.mkdir(exist_ok=True)
    lines = [f".subckt kt_hand VSS {' '.join(wiring)}"]
    for index, (node, farads) in enumerate(wiring.items()):
        name = f"{node.lower()}__a_{index}_0" if pieces else node
        lines.append(f"C{index} {name} VSS {value if value is not None else f'{farads:g}f'}")
    lines += [".ends", ""]
    path = folder / "kt_hand.spice"
    path.write_text("\n".join(lines))
    return path


def pair_of(tmp_path, estimate=None, extraction=None):
    """A pre-layout and an extracted netlist of kt_hand, the extracted one named in pieces."""
    prelayout = write_netlist(tmp_path / "prelayout", estimate or WIRING)
    netlist = write_netlist(tmp_path / "extracted", extraction or WIRING, pieces=True)
    return prelayout, netlist


def compared(prelayout, netlist):
    rows, missing = nodecap.estimate_table(extracted.read(prelayout), extracted.read(netlist))
    print({name: round(row["error"], 6) for name, row in rows.items()}, "missing", missing, flush=True)
    return rows, missing


@pytest.mark.parametrize("factor, outside", [(1.149, False), (1.151, True), (0.851, False), (0.849, True)])
def test_prelayout_just_past_tolerance(tmp_path, factor, outside):
    rows, missing = compared(*pair_of(tmp_path, estimate={**WIRING, "CLK": 5.0 * factor}))
    assert missing == []
    assert rows["CLK"]["error"] == pytest.approx(factor - 1)
    assert rows["CLK"]["outside"] == outside
    assert not any(row["outside"] for name, row in rows.items() if name != "CLK")


@pytest.mark.parametrize("estimate, extraction", [(3.45, 3.0), (2.55, 3.0)])
def test_prelayout_exactly_at_tolerance_passes(tmp_path, estimate, extraction):
    # 3.45 and 2.55 against 3.0 give errors a few parts in 1e16 over 0.15 in floating point
    rows, _ = compared(*pair_of(tmp_path, estimate={**WIRING, "TAIL": estimate},
                                extraction={**WIRING, "TAIL": extraction}))
    assert abs(rows["TAIL"]["error"]) > 0.15
    assert abs(rows["TAIL"]["error"]) == pytest.approx(0.15)
    assert not rows["TAIL"]["outside"]


@pytest.mark.parametrize("node", list(WIRING))
def test_prelayout_each_node_checked(tmp_path, node):
    rows, _ = compared(*pair_of(tmp_path, estimate={**WIRING, node: WIRING[node] * 1.151}))
    assert [name for name, row in rows.items() if row["outside"]] == [node]


@pytest.mark.parametrize("dp, clk, worst, error", [(0.90, 1.12, "CLK", 0.12), (0.88, 1.10, "DP", -0.12)])
def test_prelayout_worst_either_way(tmp_path, dp, clk, worst, error):
    rows, _ = compared(*pair_of(tmp_path, estimate={**WIRING, "DP": 2.0 * dp, "CLK": 5.0 * clk}))
    assert nodecap.worst_error(rows) == (worst, pytest.approx(error))


@pytest.mark.parametrize("side", ["pre-layout", "extracted"])
def test_prelayout_missing_node_fails(root, tmp_path, side):
    lacking = {name: value for name, value in WIRING.items() if name != "TAIL"}
    prelayout, netlist = pair_of(tmp_path, **{"estimate" if side == "pre-layout" else "extraction": lacking})
    rows, missing = compared(prelayout, netlist)
    assert missing == [("TAIL", side)] and "TAIL" not in rows

    # the command fails on it
    done = run(root, "--prelayout", prelayout, netlist)
    assert done.returncode == 1
    assert f"PRELAYOUT kt_hand TAIL: no capacitor on TAIL in the {side} netlist FAIL" in done.stdout
    assert "PRELAYOUT kt_hand: 0 of 9 nodes outside 15 %, worst OP at +0.00 % FAIL" in done.stdout


def test_prelayout_command_passes(root, tmp_path):
    prelayout, netlist = pair_of(tmp_path, estimate={**WIRING, "CLK": 5.0 * 0.851})
    done = run(root, "--prelayout", prelayout, netlist)
    assert done.returncode == 0
    assert "PRELAYOUT kt_hand CLK: estimate 4.255 fF, extracted 5.000 fF, error -14.90 % pass" in done.stdout
    assert "PRELAYOUT kt_hand: 0 of 9 nodes outside 15 %, worst CLK at -14.90 % pass" in done.stdout
    assert done.stdout.splitlines()[-1] == "nodecap: 1 of 1 files pass"


@pytest.mark.parametrize("factor, line", [(1.151, "error +15.10 % OUTSIDE"), (0.849, "error -15.10 % OUTSIDE")])
def test_prelayout_command_fails_outside(root, tmp_path, factor, line):
    prelayout, netlist = pair_of(tmp_path, estimate={**WIRING, "CLK": 5.0 * factor})
    done = run(root, "--prelayout", prelayout, netlist)
    assert done.returncode == 1
    assert f"PRELAYOUT kt_hand CLK: estimate {5.0 * factor:.3f} fF, extracted 5.000 fF, {line}" in done.stdout
    assert "PRELAYOUT kt_hand: 1 of 9 nodes outside 15 %" in done.stdout
    assert done.stdout.splitlines()[-1] == "nodecap: 0 of 1 files pass"


@pytest.mark.parametrize("broken", ["garbled", "absent", "other cell"])
def test_prelayout_unreadable_fails(root, tmp_path, broken):
    prelayout, netlist = pair_of(tmp_path)
    if broken == "garbled":
        write_netlist(tmp_path / "prelayout", WIRING, value="2.5q-15")
    elif broken == "absent":
        prelayout.unlink()
    else:
        prelayout.write_text(prelayout.read_text().replace("kt_hand", "kt_other"))
    done = run(root, "--prelayout", prelayout, netlist)
    assert done.returncode == 1
    assert "PRELAYOUT: can't read the pre-layout netlist" in done.stdout and "FAIL" in done.stdout
    assert done.stdout.splitlines()[-1] == "nodecap: 0 of 1 files pass"


def test_prelayout_of_another_cell_fails(root, tmp_path):
    print("pre-layout kt_other against an extraction of kt_hand", flush=True)
    _, netlist = pair_of(tmp_path)
    other = write_netlist(tmp_path / "other", WIRING)
    other = other.rename(other.with_name("kt_other.spice"))
    other.write_text(other.read_text().replace("kt_hand", "kt_other"))
    done = run(root, "--prelayout", other, netlist)
    print(done.stdout, flush=True)
    assert done.returncode == 1
    assert "PRELAYOUT kt_hand: the pre-layout netlist is of kt_other, not of kt_hand FAIL" in done.stdout
    assert done.stdout.splitlines()[-1] == "nodecap: 0 of 1 files pass"


def test_prelayout_garbled_extraction_fails(root, tmp_path):
    prelayout, _ = pair_of(tmp_path)
    netlist = write_netlist(tmp_path / "extracted", WIRING, value="2.5q-15")
    done = run(root, "--prelayout", prelayout, netlist)
    assert done.returncode == 1
    assert "PRELAYOUT kt_hand: unreadable value '2.5q-15'" in done.stdout


@pytest.mark.parametrize("option", [["--list-misses", "misses.txt"], ["--vdd", "1.2"]])
def test_prelayout_refuses_report_options(root, tmp_path, option):
    prelayout, netlist = pair_of(tmp_path)
    done = run(root, "--prelayout", prelayout, *option, netlist)
    assert done.returncode == 2
    assert "--prelayout compares wiring only" in done.stderr
