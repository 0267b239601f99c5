"""Unit MOS tests."""

import pytest

from kurtile import circuit, netlist
from kurtile.primitives import unit_mos
from kurtile.primitives.shapes import DrawError

# work out two fingers of 0.42/0.15 um by hand, strips S D S, in um
LICON = 0.17        # licon.3
LICON_GATE = 0.055  # licon.11
DIFF_END = 0.25     # poly.7
LICON_DIFF = 0.06   # licon.5c
WIDTH = 0.42
INNER = 2 * LICON_GATE + LICON                        # 0.28
END = max(DIFF_END, LICON_GATE + LICON + LICON_DIFF)  # 0.285
HAND = {
    "ad": INNER * WIDTH,            # one drain strip shared by both fingers: 0.1176
    "as_": 2 * END * WIDTH,         # two end strips: 0.2394
    "pd": 2 * (INNER + WIDTH),      # whole strip outline, gate edges included: 1.40
    "ps": 2 * 2 * (END + WIDTH),    # two end strip outlines: 2.82
}


@pytest.fixture(scope="module")
def drawn(kit):
    """A two-finger nfet unit of the kit's smallest size, the one worked by hand, and its report."""
    unit = circuit.unit_mos("nfet", w=WIDTH, l=0.15)
    _, report = unit_mos.draw(unit, kit)
    return unit, report


def test_hand_rules_match_kit(kit):
    print("comparing the hand calculation's rules with the kit", flush=True)
    for name, value in (("licon.3", LICON), ("licon.11", LICON_GATE), ("poly.7", DIFF_END),
                        ("licon.5c", LICON_DIFF)):
        assert kit.rule(name) == pytest.approx(value)
    assert HAND["ad"] == pytest.approx(0.1176)
    assert HAND["as_"] == pytest.approx(0.2394)
    assert HAND["pd"] == pytest.approx(1.40)
    assert HAND["ps"] == pytest.approx(2.82)


def test_diffusion_against_hand(drawn):
    unit, report = drawn
    device = report.devices["M1"]
    print(f"{unit.name}: ad {device.ad} as {device.as_} pd {device.pd} ps {device.ps}", flush=True)
    assert (device.w, device.l, device.fingers) == (0.42, 0.15, 2)
    for key, value in HAND.items():
        assert getattr(device, key) == pytest.approx(value, abs=1e-6), key


@pytest.mark.parametrize("w, l", [(0.41, 0.15), (0.415, 0.15), (0.42, 0.14), (0.42, 0.145),
                                  (0.423, 0.15), (0.42, 0.153)])
def test_size_refused(kit, w, l):
    print(f"drawing a unit of w={w} l={l}", flush=True)
    with pytest.raises(DrawError):
        unit_mos.draw(circuit.unit_mos("nfet", w=w, l=l), kit)


def test_prelayout_per_finger(drawn):
    unit, report = drawn
    text = netlist.prelayout(unit, report)
    print(text, flush=True)

    # read m and finger shares
    (line,) = [line for line in text.splitlines() if line.startswith("XM1 ")]
    params = dict(word.split("=") for word in line.split() if "=" in word)
    assert params["m"] == "2"
    for key, value in HAND.items():
        assert float(params[key.rstrip("_")]) == pytest.approx(value / 2, abs=1e-6), key


def test_schematic_has_no_capacitor(drawn):
    unit, _ = drawn
    text = netlist.schematic(unit)
    print(text, flush=True)
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert any(line.startswith("XM1 ") for line in lines)
    assert not [line for line in lines if line[0] in "Cc"]
    assert " ad=" not in text
