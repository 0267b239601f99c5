"""SKY130 layers and rules."""

import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

KITS = ("sky130A",)

# database unit and manufacturing grid, in nm
DBU_UM = 0.001
GRID = 5


class KitError(RuntimeError):
    """The process kit is missing or is not one that kurtile draws for."""


# Rules that the generators use and that the kit's KLayout deck does not state
# with a value in its messages. Values are the SKY130 periodic rules in um.
RULES_NOT_IN_DECK = {
    "poly.4": 0.075,    # poly spacing to diff
    "poly.7": 0.25,     # diff extension beyond poly
    "poly.8": 0.13,     # poly extension beyond diff
    "licon.5a": 0.04,   # diff enclosure of licon
    "licon.5c": 0.06,   # diff enclosure of licon, one pair of opposite sides
    "licon.7": 0.12,    # tap enclosure of licon along the tap
    "licon.8": 0.05,    # poly enclosure of licon
    "licon.8a": 0.08,   # poly enclosure of licon, one pair of opposite sides
    "licon.11": 0.055,  # licon on diff spacing to gate
    "licon.9": 0.11,    # licon on poly spacing to psdm
    "licon.14": 0.19,   # licon on poly spacing to diff
    "licon.15": 0.1,    # npc enclosure of licon on poly
    "ct.4": 0.0,        # li enclosure of mcon
    "m1.4": 0.03,       # met1 enclosure of mcon
    "m2.4": 0.055,      # met2 enclosure of via
    "m2.5": 0.085,      # met2 enclosure of via, one pair of sides
    "m2.6": 0.0676,     # met2 minimum area, um2
    "m3.1": 0.3,        # met3 width
    "m3.2": 0.3,        # met3 spacing
    "m3.4": 0.065,      # met3 enclosure of via2
    "m3.6": 0.24,       # met3 minimum area, um2
    "via3.1_a": 0.2,    # via3 width
    "nsd.5a": 0.125,    # nsdm enclosure of diff
    "psd.5a": 0.125,    # psdm enclosure of diff
    "nsd.5b": 0.125,    # nsdm enclosure of tap
    "psd.5b": 0.125,    # psdm enclosure of tap
    "difftap.8": 0.18,  # nwell enclosure of p-diff
    "difftap.9": 0.34,  # nwell spacing to n-diff
    "difftap.10": 0.18,  # nwell enclosure of n-tap
    "difftap.11": 0.13,  # nwell spacing to p-tap
    "m1.2": 0.14,       # met1 spacing
    "m2.2": 0.14,       # met2 spacing
}

# Magic's extraction classes for the wiring layers
CAP_CLASSES = {"poly": "*poly", "li1": "allli", "met1": "allm1", "met2": "allm2",
               "met3": "allm3", "met4": "allm4", "met5": "allm5"}

# Magic's classes that the heights above the substrate are given for
HEIGHT_CLASSES = {**CAP_CLASSES, "poly": "allpoly"}

LAYER_NAMES = ("nwell", "diff", "tap", "poly", "licon1", "npc", "nsdm", "psdm",
               "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3",
               "met4", "via4", "met5", "prBoundary")


@dataclass
class Tech:
    """Layer numbers, rules in um and wiring capacitance of one kit."""

    name: str
    root: Path
    layers: dict = field(default_factory=dict)
    labels: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    rules: dict = field(default_factory=dict)
    area_cap: dict = field(default_factory=dict)
    fringe_cap: dict = field(default_factory=dict)
    sidewall_cap: dict = field(default_factory=dict)
    overlap_cap: dict = field(default_factory=dict)
    side_overlap_cap: dict = field(default_factory=dict)
    height: dict = field(default_factory=dict)
    thickness: dict = field(default_factory=dict)
    wmin: float = 0.0
    lmin: float = 0.0

    def rule(self, name):
        """Return one rule in um, refusing a name the table lacks."""
        if name not in self.rules:
            raise KeyError(f"rule {name} is not in the {self.name} rule table")
        return self.rules[name]

    def nm(self, name):
        """Return one rule in database units."""
        return round(self.rule(name) * 1000)


def kit_root(kit="sky130A", pdk_root=None):
    """Find the kit's folder, or stop naming what is missing."""
    if kit not in KITS:
        raise KitError(f"kit {kit!r} is not supported; kurtile draws for {', '.join(KITS)}")
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"PDK_ROOT={root} has no {kit} folder")
    return path


def _read(path):
    if not path.is_file():
        raise KitError(f"the kit file {path} is missing")
    return path.read_text(errors="replace")


def read_layers(lyp_text):
    """Read name.purpose to (layer, datatype) from a KLayout layer-properties file."""
    table = {}
    for name, layer, datatype in re.findall(
            r"<name>\s*([\w.]+)\s+-\s+(\d+)/(\d+)\s*</name>", lyp_text):
        table.setdefault(name, (int(layer), int(datatype)))
    return table


def read_deck_rules(deck_text):
    """Read rule values from the messages of the kit's KLayout DRC deck."""
    rules = {}
    for name, value in re.findall(r'\.output\("([\w.]+)",\s*"[^"]*:\s*([^":]*?)\s*um(?:²|2)?"\)', deck_text):
        if not re.fullmatch(r"\d+(?:\.\d+)?", value):
            raise KitError(f"the DRC deck states rule {name} with the unreadable value {value!r}")
        rules.setdefault(name, float(value))
    return rules


def read_wire_caps(tech_text):
    """Read the nominal capacitance coefficients of the first extract style in Magic's tech file.

    Returns area (aF/um2) and fringe (aF/um) to substrate by class, sidewall
    (aF/um at 1 um, with its spacing offset) by class, overlap (aF/um2) and
    side overlap (aF/um, from the edge of the first class to the second class
    beside it) by (first class, second class), and the height above the
    substrate and thickness of each class in um.
    """
    start = tech_text.find("\nextract")
    if start < 0:
        raise KitError("Magic's tech file has no extract section")
    area, fringe, sidewall, overlap, side_overlap, height = {}, {}, {}, {}, {}, {}
    body = tech_text[start:]
    end = body.find("\nend")
    variant = "*"
    for line in body[:end if end > 0 else None].splitlines():
        if line.strip().startswith("variants"):
            variant = line.split(None, 1)[1].strip()
            continue
        # read the nominal variant only
        if variant != "*" and "()" not in variant.split(","):
            continue
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) == 4 and words[0] in ("defaultareacap", "defaultperimeter"):
                table = area if words[0] == "defaultareacap" else fringe
                table.setdefault(words[1], float(words[3]))
            elif words[0] == "defaultsidewall" and len(words) in (4, 5):
                offset = float(words[4]) if len(words) == 5 else 0.0
                sidewall.setdefault(words[1], (float(words[3]), offset))
            elif words[0] == "defaultoverlap" and len(words) == 6:
                overlap.setdefault((words[1], words[3]), float(words[5]))
            elif words[0] == "defaultsideoverlap" and len(words) == 6:
                side_overlap.setdefault((words[1], words[3]), float(words[5]))
            elif words[0] == "height" and len(words) == 4:
                for name in words[1].split(","):
                    height.setdefault(name, (float(words[2]), float(words[3])))
        except ValueError:
            raise KitError(f"Magic's tech file has an unreadable value in: {line.strip()}") from None
    return area, fringe, sidewall, overlap, side_overlap, height


def read_size_limits(tcl_text, device):
    """Read wmin and lmin of one device from the kit's Magic device generator defaults."""
    body = re.search(r"proc sky130::%s_defaults \{\} \{(.*?)\n\}" % re.escape(device),
                     tcl_text, re.S)
    if not body:
        raise KitError(f"the kit's Magic Tcl has no defaults for {device}")
    values = dict(re.findall(r"\b(wmin|lmin)\s+(\d+(?:\.\d+)?)\b(?!\.)", body.group(1)))
    if set(values) != {"wmin", "lmin"}:
        raise KitError(f"the defaults of {device} lack wmin or lmin")
    return float(values["wmin"]), float(values["lmin"])


@lru_cache(maxsize=4)
def load(kit="sky130A", pdk_root=None):
    """Build the Tech of a kit from its own files."""
    root = kit_root(kit, pdk_root)
    tech = Tech(name=kit, root=root)

    # layers from the layer properties
    table = read_layers(_read(root / "libs.tech/klayout/tech" / f"{kit}.lyp"))
    for name in LAYER_NAMES:
        purpose = "boundary" if name == "prBoundary" else "drawing"
        key = f"{name}.{purpose}"
        if key not in table:
            raise KitError(f"the kit's layer properties lack {key}")
        tech.layers[name] = table[key]
    for name in ("li1", "met1", "met2", "met3", "met4", "met5"):
        for purpose, target in (("label", tech.labels), ("pin", tech.pins)):
            key = f"{name}.{purpose}"
            if key not in table:
                raise KitError(f"the kit's layer properties lack {key}")
            target[name] = table[key]

    # rules stated in the DRC deck, then the rest
    tech.rules.update(read_deck_rules(_read(root / "libs.tech/klayout/drc" / f"{kit}_mr.drc")))
    for name, value in RULES_NOT_IN_DECK.items():
        tech.rules.setdefault(name, value)
    missing = [r for r in ("poly.1a", "poly.2", "licon.3", "licon.2", "li.1", "li.3",
                           "ct.2", "m1.1", "difftap.3", "via.1a_a", "via.2", "via2.1a_a",
                           "via2.2", "npc.1", "npc.2", "nwell.1", "li.6", "m1.6")
               if r not in tech.rules]
    if missing:
        raise KitError(f"the kit's DRC deck does not state {', '.join(missing)}")

    # wiring capacitance to substrate
    area, fringe, sidewall, overlap, side_overlap, height = read_wire_caps(
        _read(root / "libs.tech/magic" / f"{kit}.tech"))
    for layer, klass in CAP_CLASSES.items():
        if klass not in area or klass not in fringe:
            raise KitError(f"Magic's tech file has no capacitance for {klass}")
        tech.area_cap[layer] = area[klass]
        tech.fringe_cap[layer] = fringe[klass]
        if klass != "*poly" and klass not in sidewall:
            raise KitError(f"Magic's tech file has no sidewall capacitance for {klass}")
        if klass in sidewall:
            tech.sidewall_cap[layer] = sidewall[klass]
        if HEIGHT_CLASSES[layer] not in height:
            raise KitError(f"Magic's tech file has no height for {HEIGHT_CLASSES[layer]}")
        tech.height[layer], tech.thickness[layer] = height[HEIGHT_CLASSES[layer]]

    # coupling between layers, the poly class taking in the gates
    order = list(CAP_CLASSES)
    for upper in order[1:]:
        for lower in order[:order.index(upper)]:
            lower_class = "allpolynonres" if lower == "poly" else CAP_CLASSES[lower]
            key = (CAP_CLASSES[upper], lower_class)
            if key not in overlap:
                raise KitError(f"Magic's tech file has no overlap capacitance for {upper} over {lower}")
            if key not in side_overlap:
                raise KitError(f"Magic's tech file has no side overlap capacitance for {upper} over {lower}")
            tech.overlap_cap[(upper, lower)] = overlap[key]
            tech.side_overlap_cap[(upper, lower)] = side_overlap[key]

    # smallest legal transistor
    tcl = _read(root / "libs.tech/magic" / f"{kit}.tcl")
    tech.wmin, tech.lmin = read_size_limits(tcl, "sky130_fd_pr__nfet_01v8")
    return tech
