"""Kickback second reading tests."""

import sys
from pathlib import Path

import pytest

from kurtile.sizing import kickcheck, runner, space

CASES = Path(__file__).resolve().parent / "cases" / "sizing"


def cell_text(index):
    """The committed comparator port case renamed to one kickback cell."""
    text = (CASES / "comparator_ports.spice").read_text()
    return text.replace("kt_comparator_q4", f"kt_kick_q{index}")


def test_plate_takes_the_vup_of_all_seven():
    print("kickback deck of seven comparators on one plate", flush=True)
    deck = kickcheck.cells_deck([cell_text(i) for i in range(1, 8)], 0.5)
    calls = [line.split() for line in deck.splitlines() if line.startswith("X")]
    assert len(calls) == 7
    for words in calls:
        assert words.count("plate") == 1 and words.count("cm") == 3
        assert words[-1].startswith("kt_kick_q")
    assert "Cplate plate 0 0.5p" in deck and "set num_threads=1" in deck


def test_six_cells_refused():
    print("kickback deck with six comparators", flush=True)
    with pytest.raises(runner.RunError, match="seven"):
        kickcheck.cells_deck([cell_text(i) for i in range(1, 7)], 0.5)


def test_unknown_port_refused():
    print("kickback deck with a comparator port it does not know", flush=True)
    texts = [cell_text(i) for i in range(1, 8)]
    texts[2] = texts[2].replace(" VUP ", " VUPX ", 1)
    with pytest.raises(runner.RunError, match="VUPX"):
        kickcheck.cells_deck(texts, 0.5)


def test_missing_subckt_refused():
    print("kickback deck whose third text defines no cell", flush=True)
    texts = [cell_text(i) for i in range(1, 8)]
    texts[2] = "* nothing here\n"
    with pytest.raises(runner.RunError, match="kt_kick_q3"):
        kickcheck.cells_deck(texts, 0.5)


def without(name):
    """The library's point with one value left out."""
    return {key: value for key, value in space.DEFAULT.items() if key != name}


@pytest.mark.parametrize("point, message", [
    (without("unit_w"), "lacks \\['unit_w'\\]"),
    (without("cdac_unit_ff"), "lacks \\['cdac_unit_ff'\\]"),
    ({**space.DEFAULT, "unit_w": 0.7}, "unit_w = 0.7 is not one of"),
    ({**space.DEFAULT, "cdac_unit_ff": "150"}, "cdac_unit_ff = 150 is not one of"),
    ({**space.DEFAULT, "plate_pf": 9.6}, "unknown \\['plate_pf'\\]"),
])
def test_compare_refuses_point(tmp_path, monkeypatch, point, message):
    print(f"comparing at {point}", flush=True)
    monkeypatch.setattr(runner, "run", lambda *args, **kwargs: pytest.fail("a refused point reached a run"))
    with pytest.raises(space.SpaceError, match=message):
        kickcheck.compare(point, tmp_path)


def fake_run(measures):
    """A stand-in for runner.run that returns fixed measures and records each run's name and folder."""
    calls = []

    def run(deck_text, folder, name="run", may_fail=()):
        calls.append((name, Path(folder)))
        return dict(measures)

    return run, calls


@pytest.mark.parametrize("measures, message", [
    ({"plate_level": 1.8, "plate_low": 1.79}, "the run printed no measure plate_high"),
    ({}, "the run printed no measure plate_level"),
    ({"plate_level": 1.8, "plate_low": 1.8, "plate_high": 1.79}, "plate low 1.8 V lies above plate high 1.79 V"),
    ({"plate_level": float("nan"), "plate_low": 1.79, "plate_high": 1.8}, "measure plate_level must be a finite number"),
])
def test_main_refuses_bench_measures(tmp_path, monkeypatch, capsys, measures, message):
    print(f"kickcheck with the bench measures {measures}", flush=True)
    run, calls = fake_run(measures)
    monkeypatch.setattr(runner, "run", run)
    code = kickcheck.main(["--out", str(tmp_path)])
    out, err = capsys.readouterr()
    print(out, err, f"exit {code}", sep="\n", flush=True)
    assert code == 1
    assert calls == [("kickback", tmp_path / "bench")]
    assert len(err.splitlines()) == 1 and err.startswith("kickcheck: ") and message in err
    assert "drawing" not in out


def test_main_without_ngspice(tmp_path, monkeypatch, capsys):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    print(f"kickcheck with PATH={empty}", flush=True)
    code = kickcheck.main(["--out", str(tmp_path / "out")])
    out, err = capsys.readouterr()
    print(out, err, f"exit {code}", sep="\n", flush=True)
    assert code == 1
    assert err == "kickcheck: ngspice is not on PATH\n"
    assert "drawing" not in out


def test_main_refuses_garbled_measure(tmp_path, monkeypatch, capsys):
    # put a stand-in ngspice on PATH that prints a garbled measure
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    log = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\nplate_level = 1.8x0\n"
    program.write_text(f"#!{sys.executable}\nprint({log!r}, end='')\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))

    # run and read the one error line
    print(f"kickcheck with the stand-in {program}", flush=True)
    code = kickcheck.main(["--out", str(tmp_path / "out")])
    out, err = capsys.readouterr()
    print(out, err, f"exit {code}", sep="\n", flush=True)
    assert code == 1
    assert len(err.splitlines()) == 1
    assert err.startswith("kickcheck: measure plate_level has the unreadable value '1.8x0'")
    assert (tmp_path / "out" / "bench" / "kickback.log").read_text() == log
