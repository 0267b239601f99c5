"""Cell build tests."""

import os
import subprocess
import sys

import pytest

CELLS = ["kt_nmos_unit", "kt_pmos_unit"]


def run_build(root, where, *arguments, env=None):
    """Run the build command in a folder and return its result."""
    command = [sys.executable, "-m", "kurtile.build", *arguments]
    print(f"in {where}: {' '.join(command[1:])}", flush=True)
    environment = dict(os.environ, PYTHONPATH=str(root), **(env or {}))
    return subprocess.run(command, cwd=where, env=environment, capture_output=True, text=True)


def files_under(folder):
    return sorted(p.relative_to(folder) for p in folder.rglob("*") if p.is_file())


def assert_refused(done, words):
    print(f"exit {done.returncode}: {done.stderr.strip()}", flush=True)
    assert done.returncode == 2
    assert len(done.stderr.strip().splitlines()) == 1
    assert done.stderr.startswith("kurtile: ")
    assert words in done.stderr


def test_one_cell(root, tmp_path):
    done = run_build(root, tmp_path, "--out", "out", CELLS[0])
    print(done.stdout, flush=True)
    assert done.returncode == 0, done.stderr
    assert files_under(tmp_path / "out") == sorted(
        tmp_path.joinpath("out", folder, f"{CELLS[0]}.{ext}").relative_to(tmp_path / "out")
        for folder, ext in (("gds", "gds"), ("netlists", "spice"), ("prelayout", "spice"), ("reports", "json")))


def test_jobs_give_the_same_files(root, tmp_path):
    for jobs in ("1", "2"):
        done = run_build(root, tmp_path, "--out", f"jobs{jobs}", "--jobs", jobs, *reversed(CELLS))
        assert done.returncode == 0, done.stderr

        # results come back in the build's own order, whatever order the names are given in
        built = [line.split()[1] for line in done.stdout.splitlines() if line.startswith("built kt_")]
        assert built == CELLS
    one, two = tmp_path / "jobs1", tmp_path / "jobs2"
    assert files_under(one) == files_under(two)
    for name in files_under(one):
        print(f"comparing {name}", flush=True)
        assert (one / name).read_bytes() == (two / name).read_bytes(), name


def test_out_is_a_file(root, tmp_path):
    (tmp_path / "taken").write_text("not a folder\n")
    assert_refused(run_build(root, tmp_path, "--out", "taken", CELLS[0]), "is a file")


def test_out_under_a_file(root, tmp_path):
    (tmp_path / "taken").write_text("not a folder\n")
    assert_refused(run_build(root, tmp_path, "--out", "taken/out", CELLS[0]), "is a file")


def test_out_gds_is_a_file(root, tmp_path):
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "gds").write_text("not a folder\n")
    assert_refused(run_build(root, tmp_path, "--out", "out", CELLS[0]), "is a file")
    assert files_under(tmp_path / "out") == [(tmp_path / "out" / "gds").relative_to(tmp_path / "out")]


@pytest.mark.parametrize("names", [[CELLS[0], "kt_nosuch"], ["kt_nosuch", CELLS[0]]])
def test_unknown_cell_writes_nothing(root, tmp_path, names):
    assert_refused(run_build(root, tmp_path, "--out", "out", *names), "kt_nosuch")
    assert files_under(tmp_path) == []
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_jobs_under_one(root, tmp_path, jobs):
    assert_refused(run_build(root, tmp_path, "--out", "out", "--jobs", jobs, CELLS[0]), "--jobs")
    assert not (tmp_path / "out").exists()


def test_missing_kit_writes_nothing(root, tmp_path):
    done = run_build(root, tmp_path, "--out", "out", CELLS[0], env={"PDK_ROOT": str(tmp_path / "nokit")})
    assert_refused(done, "sky130A")
    assert not (tmp_path / "out").exists()


# size probes

def test_set_draws_the_trim_bank_with_the_given_size(root, tmp_path):
    done = run_build(root, tmp_path, "--out", "set", "--set", "inject=0.42,0.25,1", "--set", "enable=0.42,0.25,1",
                     "kt_trim_bank")
    print(done.stdout, flush=True)
    assert done.returncode == 0, done.stderr
    schematic = (tmp_path / "set" / "netlists" / "kt_trim_bank.spice").read_text()
    lengths = {word for word in schematic.split() if word.lower().startswith("l=")}
    print(f"lengths in the schematic: {sorted(lengths)}", flush=True)
    assert lengths == {"l=0.25"}

    # the drawing must follow: its gates are longer, so the bank is wider than the default one
    assert run_build(root, tmp_path, "--out", "default", "kt_trim_bank").returncode == 0
    import klayout.db as kdb
    widths = []
    for folder in ("default", "set"):
        layout = kdb.Layout()
        layout.read(str(tmp_path / folder / "gds" / "kt_trim_bank.gds"))
        widths.append(layout.top_cell().dbbox().width())
    print(f"bank width default {widths[0]:.3f} um, set {widths[1]:.3f} um", flush=True)
    assert widths[1] > widths[0] + 31 * 0.1


def test_sizes_of_sets_only_the_named_devices():
    from kurtile import build, circuit
    sizes = build.sizes_of(["bias_diode=0.42,0.25,4", "inject=0.42,0.5,1"])
    default = circuit.ComparatorSizes()
    print(sizes, flush=True)
    assert sizes.bias_diode == circuit.Size(0.42, 0.25, 4) and sizes.inject == circuit.Size(0.42, 0.5, 1)
    assert sizes.enable == default.enable and sizes.latch_n == default.latch_n
    assert build.sizes_of([]) == default


@pytest.mark.parametrize("setting, words", [
    ("nokit=0.42,0.25,1", "nokit is not a device"),
    ("unit_w=0.42,0.25,1", "unit_w is not a device"),
    ("inject=0.42,0.25", "as w,l,fingers"),
    ("inject=0.42,0.25,1,2", "as w,l,fingers"),
    ("inject=wide,0.25,1", "as w,l,fingers"),
    ("inject=0,0.25,1", "as w,l,fingers"),
    ("inject=0.42,nan,1", "as w,l,fingers"),
    ("inject=0.42,0.25,0", "as w,l,fingers"),
    ("inject", "as w,l,fingers"),
    ("foot=0.42,0.15,9", "draws no such device"),
    ("hold=0.42,0.15,1", "draws no such device"),
])
def test_set_refuses_a_garbled_size(root, tmp_path, setting, words):
    done = run_build(root, tmp_path, "--out", "out", "--set", setting, "kt_trim_bank")
    assert_refused(done, words)
    assert not (tmp_path / "out").exists()


def test_set_refuses_a_device_named_twice(root, tmp_path):
    done = run_build(root, tmp_path, "--out", "out", "--set", "inject=0.42,0.25,1", "--set", "inject=0.42,0.5,1",
                     "kt_trim_bank")
    assert_refused(done, "names inject twice")
