"""Input pair offset second-reading tests."""

import math

import pytest

from kurtile import circuit, netlist
from kurtile.sizing import offsetcheck


@pytest.fixture(scope="module")
def pair_text():
    return netlist.schematic(circuit.interp_pair(offsetcheck.CELL))


def test_deck_switches_mismatch_on_with_its_seed(pair_text):
    print("offset deck of seed 7", flush=True)
    deck = offsetcheck.deck(pair_text, 7, 1.575)
    assert ".param MC_MM_SWITCH=1" in deck and ".param MC_MM_SWITCH=0" not in deck
    assert ".option seed=7" in deck and ".option seed=1\n" not in deck
    assert "set num_threads=1" in deck


@pytest.mark.parametrize("seed", [0, -3, True, 2.5])
def test_deck_refuses_a_bad_seed(pair_text, seed):
    print(f"offset deck of seed {seed!r}", flush=True)
    with pytest.raises(offsetcheck.OffsetError):
        offsetcheck.deck(pair_text, seed, 1.575)


def test_deck_refuses_a_netlist_without_the_pair():
    print("offset deck on a netlist without the pair", flush=True)
    with pytest.raises(offsetcheck.OffsetError, match="kt_interp_pair_4"):
        offsetcheck.deck("* nothing\n", 1, 1.575)


def test_offset_from_two_points():
    print("offset from 2 uA at 0 mV and 3 uA at 1 mV", flush=True)
    # 1 uA a mV, so 2 uA of difference is nulled by -2 mV
    assert offsetcheck.offset_mv({"idiff0": 2e-6, "idiff1": 3e-6}) == pytest.approx(-2.0)
    assert offsetcheck.offset_mv({"idiff0": -2e-6, "idiff1": -1e-6}) == pytest.approx(2.0)


@pytest.mark.parametrize("found", [{"idiff0": 2e-6}, {"idiff1": 3e-6}, {"idiff0": 2e-6, "idiff1": math.nan},
                                   {"idiff0": 3e-6, "idiff1": 2e-6}, {"idiff0": 2e-6, "idiff1": 2e-6}])
def test_offset_refuses_missing_garbled_or_reversed(found):
    print(f"offset from {found}", flush=True)
    with pytest.raises(offsetcheck.OffsetError):
        offsetcheck.offset_mv(found)


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_sigma_in_either_order(values):
    print(f"sigma of {values}", flush=True)
    assert offsetcheck.sigma_mv(values) == pytest.approx(math.sqrt(2))


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.inf]])
def test_sigma_refuses_too_few_or_garbled(values):
    print(f"sigma of {values}", flush=True)
    with pytest.raises(offsetcheck.OffsetError):
        offsetcheck.sigma_mv(values)


def test_two_seeds_differ(tmp_path):
    print("offset of the pair on seeds 1 and 2 at tt 27 C", flush=True)
    offsets, sigma, hand = offsetcheck.compare(tmp_path, seeds=(1, 2))
    print(f"offsets {offsets}, sigma {sigma:.3f} mV, screen {hand:.3f} mV", flush=True)
    assert offsets[0] != offsets[1] and sigma > 0
