"""Sizing runner and deck tests."""

import math
from pathlib import Path

import pytest

from kurtile.sizing import decks, runner

CASES = Path(__file__).resolve().parent / "cases" / "sizing"


def case(name):
    return (CASES / name).read_text()


# the batch runner

def test_rc_deck_gives_its_measure(tmp_path):
    print("RC deck with its never-crossing measure allowed to fail", flush=True)
    found = runner.run(case("rc.sp"), tmp_path, "rc", may_fail=["tnever"])
    print(f"measures {found}", flush=True)
    # the step starts at 1 ns and the output crosses half way RC·ln2 later
    assert found["tcross"] == pytest.approx(1e-9 + 1e-9 * math.log(2), abs=5e-12)
    assert "tnever" not in found
    assert (tmp_path / "rc.sp").is_file() and (tmp_path / "rc.log").is_file()


def test_failed_measure_not_allowed_raises(tmp_path):
    print("RC deck with its never-crossing measure not allowed", flush=True)
    with pytest.raises(runner.RunError, match="tnever"):
        runner.run(case("rc.sp"), tmp_path)


def test_syntax_error_raises(tmp_path):
    print("deck with a resistor line lacking its value", flush=True)
    with pytest.raises(runner.RunError, match="not a valid resistor"):
        runner.run(case("syntax_error.sp"), tmp_path)


def test_non_zero_exit_raises(tmp_path):
    print("deck calling an undefined subcircuit", flush=True)
    with pytest.raises(runner.RunError, match="exited with"):
        runner.run(case("unknown_subckt.sp"), tmp_path)


def test_garbled_measure_raises(tmp_path):
    print("deck printing a measure that is not a number", flush=True)
    with pytest.raises(runner.RunError, match="unreadable value"):
        runner.run(case("garbled_measure.sp"), tmp_path)


def test_deck_without_analysis_raises(tmp_path):
    print("deck that quits before any analysis", flush=True)
    with pytest.raises(runner.RunError, match="no analysis"):
        runner.run(case("no_analysis.sp"), tmp_path)


def test_deck_without_one_thread_raises(tmp_path):
    print("RC deck with its thread setting taken out", flush=True)
    text = case("rc.sp").replace("set num_threads=1\n", "")
    with pytest.raises(runner.RunError, match="num_threads"):
        runner.run(text, tmp_path, may_fail=["tnever"])


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    print(f"PATH set to the empty folder {empty}", flush=True)
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(runner.RunError, match="not on PATH"):
        runner.run(case("rc.sp"), tmp_path / "run", may_fail=["tnever"])


# the models header

@pytest.mark.parametrize("corner, res, cap", [("tt", "nom", "nom"), ("ss", "high", "high"), ("ff", "low", "low")])
def test_models_header_names_existing_files(corner, res, cap):
    lines = runner.models_header(corner, 27)
    includes = [line.split(None, 1)[1] for line in lines if line.startswith(".include")]
    print(f"{corner}: {len(includes)} files", flush=True)
    assert includes and all(Path(path).is_file() for path in includes)
    names = [Path(path).name for path in includes]
    assert f"parameters_fet_{corner}.spice" in names
    assert f"parameters_res_{res}.spice" in names and f"parameters_cap_{cap}.spice" in names
    assert ".option seed=1" in lines and ".temp 27" in lines


@pytest.mark.parametrize("corner", ["nokit", "xx", "sf"])
def test_models_header_refuses_a_corner_outside_the_limits(corner):
    print(f"corner {corner}", flush=True)
    with pytest.raises(runner.RunError, match="not a process"):
        runner.models_header(corner, 27)


def test_models_header_refuses_a_garbled_temperature():
    print("temperature 'hot'", flush=True)
    with pytest.raises(runner.RunError, match="temperature"):
        runner.models_header("tt", "hot")


def test_models_header_without_kit_raises(tmp_path, monkeypatch):
    print("PDK_ROOT unset, then an empty PDK_ROOT", flush=True)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(runner.RunError, match="PDK_ROOT"):
        runner.models_header("tt", 27)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(runner.RunError, match="kit files missing"):
        runner.models_header("tt", 27)


def test_limits_that_disagree_or_are_missing_raise(tmp_path, monkeypatch):
    print("limits with two passive corners for tt, then no limits file", flush=True)
    monkeypatch.setattr(runner, "LIMITS", CASES / "limits_disagree.toml")
    with pytest.raises(runner.RunError, match="disagree"):
        runner.models_header("tt", 27)
    monkeypatch.setattr(runner, "LIMITS", tmp_path / "none.toml")
    with pytest.raises(runner.RunError, match="can't read"):
        runner.models_header("tt", 27)


# kickback figure

@pytest.mark.parametrize("low, high, expected", [(1.790, 1.801, 10.0), (1.799, 1.812, 12.0)])
def test_kickback_takes_the_larger_excursion(low, high, expected):
    print(f"plate from 1.8 V to {low} V and {high} V", flush=True)
    found = {"plate_level": 1.8, "plate_low": low, "plate_high": high}
    assert decks.kickback_figure(found) == pytest.approx(expected)


@pytest.mark.parametrize("changes", [{"plate_low": None}, {"plate_level": "1.8V"}, {"plate_high": float("inf")},
                                     {"plate_low": 1.81, "plate_high": 1.80}])
def test_kickback_refuses_missing_or_garbled_measures(changes):
    print(f"changes {changes}", flush=True)
    found = {"plate_level": 1.8, "plate_low": 1.79, "plate_high": 1.801}
    for name, value in changes.items():
        if value is None:
            found.pop(name)
        else:
            found[name] = value
    with pytest.raises(decks.DeckError):
        decks.kickback_figure(found)


@pytest.mark.parametrize("arguments", [{"units": 0}, {"plate_pf": -1.0}, {"unit_w": "wide"}])
def test_kickback_deck_refuses_bad_sizes(arguments):
    print(f"kickback deck with {arguments}", flush=True)
    values = {"unit_w": 0.42, "unit_l": 0.15, "plate_pf": 4.5, **arguments}
    with pytest.raises(decks.DeckError):
        decks.kickback_deck(**values)


# real runs

def test_kickback_run_at_ff_hot(tmp_path):
    print("kickback: 28 units of 0.42/0.15 um on 4.5 pF at ff 125 C", flush=True)
    deck = decks.kickback_deck(0.42, 0.15, plate_pf=4.5, units=28, corner="ff", temp=125)
    kick = decks.kickback_figure(runner.run(deck, tmp_path, "kickback"))
    print(f"kickback_mv = {kick:.3f}", flush=True)
    assert 0 < kick < 100


# the plate drawn from kit MIM units

def test_plate_of_mim_units():
    print("plate of 9.6 pF as 150 fF MIM units", flush=True)
    lines = decks.plate_lines(9.6, 150)
    assert len(lines) == 64
    # 150 fF = 2.0 fF/um2 x (s + 0.15)^2, so s = 8.510 um
    assert all(line.endswith("w=8.5103 l=8.5103") for line in lines)
    assert decks.plate_lines(9.6) == ["Cplate plate 0 9.6p"]


@pytest.mark.parametrize("plate_pf, unit_ff", [(9.7, 150), (0.1, 150), (9.6, 0), (9.6, -150), (9.6, "big")])
def test_plate_refuses_bad_units(plate_pf, unit_ff):
    print(f"plate of {plate_pf} pF in units of {unit_ff!r} fF", flush=True)
    with pytest.raises(decks.DeckError):
        decks.plate_lines(plate_pf, unit_ff)


def test_mim_plate_takes_the_low_cap_corner(tmp_path):
    print("kickback on a 9.6 pF plate of MIM units and on ideal plates at ff 125 C", flush=True)
    kick = {}
    # the kit's low MIM corner worked by hand for a 150 fF square unit: 1.78 x (8.5103 + 0.055)^2 / 150
    low = 1.78 * (8.5103 + 0.055) ** 2 / 150
    for label, plate, unit in (("mim", 9.6, 150), ("nominal", 9.6, None), ("hand_low", 9.6 * low, None)):
        deck = decks.kickback_deck(0.8, 0.18, plate_pf=plate, mim_unit_ff=unit)
        kick[label] = decks.kickback_figure(runner.run(deck, tmp_path / label, "kickback"))
    print(f"kickback_mv {kick}, low factor {low:.4f}", flush=True)
    # a smaller plate kicks more, and the MIM plate at ff sits at the hand's low value
    assert kick["mim"] > kick["nominal"] * 1.1
    assert kick["mim"] == pytest.approx(kick["hand_low"], rel=0.02)
