"""Kickback second-reading deck tests."""

from pathlib import Path

import pytest

from kurtile.sizing import kickcheck, runner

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
