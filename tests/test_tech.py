"""Kit reading tests."""

import shutil

import pytest

from kurtile import tech
from kurtile.tech import KitError

KIT_FILES = ("klayout/tech/sky130A.lyp", "klayout/drc/sky130A_mr.drc",
             "magic/sky130A.tech", "magic/sky130A.tcl")


def fake_kit(folder, kit, lyp_text=None):
    """Copy the kit files that load reads into folder/sky130A, with an optional layer-properties text."""
    for name in KIT_FILES:
        target = folder / "sky130A" / "libs.tech" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit.root / "libs.tech" / name, target)
    if lyp_text is not None:
        (folder / "sky130A" / "libs.tech" / KIT_FILES[0]).write_text(lyp_text)
    return folder


def test_layers_from_layer_properties(kit):
    print("reading layers of", kit.root, flush=True)

    # compare with the kit file
    lyp = tech.read_layers((kit.root / "libs.tech" / KIT_FILES[0]).read_text())
    assert kit.layers["met1"] == (68, 20) == lyp["met1.drawing"]
    assert kit.layers["diff"] == (65, 20) == lyp["diff.drawing"]


def test_rules_from_drc_deck(kit):
    print("reading rules of the DRC deck", flush=True)

    # check deck-stated rules
    deck = tech.read_deck_rules((kit.root / "libs.tech" / KIT_FILES[1]).read_text())
    for name, value in (("poly.2", 0.21), ("m1.6", 0.083)):
        assert name not in tech.RULES_NOT_IN_DECK
        assert deck[name] == value
        assert kit.rule(name) == value


def test_size_limits_from_magic_tcl(kit):
    print("reading wmin and lmin of the nfet", flush=True)
    assert kit.wmin == 0.42
    assert kit.lmin == 0.15


def test_unknown_kit_refused():
    print("loading the kit nokit", flush=True)
    with pytest.raises(KitError, match="nokit"):
        tech.load("nokit")


def test_pdk_root_unset(monkeypatch):
    print("loading with PDK_ROOT unset", flush=True)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    tech.load.cache_clear()

    # try finder and loader
    with pytest.raises(KitError, match="PDK_ROOT"):
        tech.kit_root()
    with pytest.raises(KitError, match="PDK_ROOT"):
        tech.load()


def test_pdk_root_empty(monkeypatch, tmp_path):
    print("loading from an empty PDK_ROOT", tmp_path, flush=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    tech.load.cache_clear()
    with pytest.raises(KitError, match="sky130A"):
        tech.load()


def test_fake_kit_loads(kit, tmp_path):
    print("loading a whole copy of the kit files", flush=True)
    copy = tech.load(pdk_root=str(fake_kit(tmp_path, kit)))
    assert copy.layers == kit.layers
    assert copy.rules == kit.rules


def test_layer_missing_from_lyp(kit, tmp_path):
    print("loading a kit whose layer properties lack met1.drawing", flush=True)

    # drop one layer name
    text = (kit.root / "libs.tech" / KIT_FILES[0]).read_text()
    lines = [line for line in text.splitlines() if "met1.drawing - 68/20" not in line]
    assert len(lines) == len(text.splitlines()) - 1
    fake_kit(tmp_path, kit, "\n".join(lines))
    with pytest.raises(KitError, match="met1.drawing"):
        tech.load(pdk_root=str(tmp_path))


def test_garbled_lyp(kit, cases, tmp_path):
    print("reading a garbled layer-properties file", flush=True)
    text = (cases / "garbled.lyp").read_text()
    assert tech.read_layers(text) == {}

    # load a kit holding it
    fake_kit(tmp_path, kit, text)
    with pytest.raises(KitError, match="layer properties lack"):
        tech.load(pdk_root=str(tmp_path))


def test_deck_sample(cases):
    print("reading a two-line deck sample", flush=True)
    rules = tech.read_deck_rules((cases / "deck_sample.drc").read_text(encoding="utf-8"))
    assert rules == {"poly.2": 0.21, "m1.6": 0.083}


def test_deck_garbled_value(cases):
    print("reading a deck rule with a garbled value", flush=True)
    with pytest.raises(KitError):
        tech.read_deck_rules((cases / "deck_garbled_value.drc").read_text())


def test_size_limits_without_proc(cases):
    print("reading Magic Tcl without the nfet defaults", flush=True)
    with pytest.raises(KitError, match="no defaults"):
        tech.read_size_limits((cases / "no_defaults.tcl").read_text(), "sky130_fd_pr__nfet_01v8")


def test_size_limits_without_lmin(cases):
    print("reading nfet defaults that lack lmin", flush=True)
    with pytest.raises(KitError, match="lack wmin or lmin"):
        tech.read_size_limits((cases / "no_lmin.tcl").read_text(), "sky130_fd_pr__nfet_01v8")


def test_fringe_figures_from_magic_tech(kit):
    print(f"heights {kit.height}, thicknesses {kit.thickness}", flush=True)

    # compare with the lines of the kit's Magic tech file
    assert (kit.height["met4"], kit.thickness["met4"]) == (4.0211, 0.845)
    assert (kit.height["poly"], kit.thickness["poly"]) == (0.3262, 0.18)
    assert kit.side_overlap_cap[("met4", "met2")] == 46.38
    assert kit.side_overlap_cap[("li1", "poly")] == 51.85


def _tech_lines_without(kit, tmp_path, line):
    """Copy the kit with one line of Magic's tech file left out."""
    fake_kit(tmp_path, kit)
    path = tmp_path / "sky130A" / "libs.tech" / KIT_FILES[2]
    text = path.read_text()
    kept = [each for each in text.splitlines() if each.split() != line.split()]
    assert len(kept) == len(text.splitlines()) - 1, f"{line} is not a line of the kit's Magic tech file"
    path.write_text("\n".join(kept) + "\n")


@pytest.mark.parametrize("line, message", [
    ("height allm1 1.3761 0.36", "no height for allm1"),
    ("defaultsideoverlap allm2 metal2 allm1 metal1 67.05", "no side overlap capacitance for met2 over met1"),
])
def test_fringe_figure_missing_fails(kit, tmp_path, line, message):
    print(f"loading a kit whose Magic tech file lacks {line!r}", flush=True)
    _tech_lines_without(kit, tmp_path, line)
    with pytest.raises(KitError, match=message):
        tech.load(pdk_root=str(tmp_path))


@pytest.mark.parametrize("line", ["height allm1 1.3761 thick", "defaultsideoverlap allm2 metal2 allm1 metal1 6x"])
def test_fringe_figure_garbled_fails(line):
    print(f"reading an extract section holding {line!r}", flush=True)
    with pytest.raises(KitError, match="unreadable value"):
        tech.read_wire_caps(f"tech\nend\n\nextract\n style ngspice\n {line}\nend\n")
