"""StrongARM latch."""

from kurtile.primitives import diff_pair, gates
from kurtile.primitives.rows import TRACK_PITCH, Row, aligned_rules, check_size, draw_mirrored, row_rules
from kurtile.primitives.shapes import DrawError

SWAP = {"OP": "ON", "ON": "OP", "DP": "DN", "DN": "DP", "OUTP": "OUTN", "OUTN": "OUTP", "YP": "YN", "YN": "YP",
        "MN1": "MN2", "MN2": "MN1", "MP1": "MP2", "MP2": "MP1", "MR1": "MR2", "MR2": "MR1",
        "MR3": "MR4", "MR4": "MR3", "MOPN": "MONN", "MONN": "MOPN", "MOPP": "MONP", "MONP": "MOPP",
        "MSP": "MSN", "MSN": "MSP"}

# lines along the comparator's axis, in track pitches above it; the mirror below carries the swapped
# net, and a supply line between OP and ON keeps their coupling, which regeneration doubles, small
LINES = {net: k * TRACK_PITCH
         for k, net in enumerate(("TAIL", "DN", "DP", "OP", "SHIELD", "ON", "OUTP"))}

# Run the tap's Y track in the PMOS block at DN's height, which no net of that block takes.
TAP_LINE = LINES["DN"]


def SIDE_BY_SIDE(supply, first="OP"):
    """OP and ON columns on the right, each between two supply shields.

    Both outputs then see the same neighbours, and the shield between them
    keeps the long columns from coupling OP to ON. Beyond the outer shields one
    output faces the rows and the other the ring, so the NMOS and PMOS blocks
    take the two outputs in opposite orders and the difference cancels.
    """
    second = "ON" if first == "OP" else "OP"
    return [(supply, "right", "full"), (first, "right"), (supply, "right", "full"), (second, "right"),
            (supply, "right", "full")]


def _rules(cv, size):
    w, l = round(size.w * 1000), round(size.l * 1000)
    check_size(cv.tech, w, l, size.fingers)
    return row_rules(cv.tech, w, l)


def _same(sizes, label):
    if len({(s.w, s.l) for s in sizes}) != 1:
        raise DrawError(f"the {label} row needs one finger size for all its devices")
    return sizes[0]


def draw_nmos(cv, sizes, tallies):
    """NMOS cross-coupled pair with the output inverters' NMOS at both ends, VSS on the axis."""
    size = _same([sizes.latch_n, sizes.inverter_n], "NMOS latch")
    rules = _rules(cv, size)
    quarter = sizes.latch_n.fingers
    pair = diff_pair.islands(("MN1", "ON", "DP", "OP"), ("MN2", "OP", "DN", "ON"), quarter)
    left, right = gates.inverter_halves("MOPN", "OP", "VSS", "OUTP", sizes.inverter_n.fingers)
    islands = [left] + pair + [right]
    tracks = {"VSS": 0, "DN": LINES["DN"], "DP": LINES["DP"], "OP": LINES["OP"], "ON": LINES["ON"],
              "OUTP": LINES["OUTP"]}
    levels = {"ON": 0, "OP": 1}
    columns = SIDE_BY_SIDE("VSS")
    return draw_mirrored(cv, rules, "nfet", tallies, islands, SWAP, levels, tracks, columns,
                         shields=[("VSS", LINES["SHIELD"])])


def tap_island(cv, rules, size):
    """The reset tap MSP in an island of its own, a Y strip first: YP OP YP for two fingers.

    Its gate is on CLK like the precharge switches', and a tap narrower than
    the row keeps its heads on the row's bus levels.
    """
    w, l = round(size.w * 1000), round(size.l * 1000)
    check_size(cv.tech, w, l, size.fingers)
    strips = ["YP" if k % 2 == 0 else "OP" for k in range(size.fingers + 1)]
    own = None if (w, l) == (rules.w, rules.l) else aligned_rules(cv.tech, rules, w, l)
    return Row(fingers=[("MSP", "CLK")] * size.fingers, strips=strips, levels={}, rules=own)


def draw_pmos(cv, sizes, tallies, tap=None):
    """PMOS cross-coupled pair, precharge switches, the inverters' PMOS and the reset tap, VDD on the axis.

    The reset tap, where tap gives its size, stands at the left end with a
    YP column next to the block, inside the CLK column; it is left out where
    tap is None.
    """
    size = _same([sizes.latch_p, sizes.reset_out, sizes.reset_drain, sizes.inverter_p], "PMOS latch")
    rules = _rules(cv, size)
    for name, count in (("latch_p", sizes.latch_p.fingers), ("reset_out", sizes.reset_out.fingers),
                        ("reset_drain", sizes.reset_drain.fingers)):
        if count % 2 or (name == "latch_p" and count % 4):
            raise DrawError(f"{name} needs an even finger count split over both halves, not {count}")

    # precharge, latch and precharge again in one island: DP VDD OP VDD ON VDD OP VDD DP
    quarter = sizes.latch_p.fingers // 4
    reset_out = sizes.reset_out.fingers // 2
    reset_drain = sizes.reset_drain.fingers // 2
    fingers, strips = [], ["DP"]
    for _ in range(reset_drain):
        fingers.append(("MR3", "CLK"))
        strips.append("VDD" if strips[-1] == "DP" else "DP")
    if strips[-1] != "VDD":
        raise DrawError("the DP precharge switch must end on VDD; give it an odd finger count a half")
    for _ in range(reset_out):
        fingers.append(("MR1", "CLK"))
        strips.append("OP" if strips[-1] == "VDD" else "VDD")
    if strips[-1] != "OP":
        raise DrawError("the OP precharge switch must end on OP; give it an odd finger count a half")
    core = [("MP1", "ON", "VDD", "OP")] * quarter + [("MP2", "OP", "VDD", "ON")] * (2 * quarter) \
        + [("MP1", "ON", "VDD", "OP")] * quarter
    for device, gate, source, drain in core:
        fingers.append((device, gate))
        strips.append(source if strips[-1] == drain else drain)
    for device, count, a, b in (("MR1", reset_out, "OP", "VDD"), ("MR3", reset_drain, "DP", "VDD")):
        for _ in range(count):
            fingers.append((device, "CLK"))
            strips.append(a if strips[-1] == b else b)
    if strips != list(reversed(strips)):
        raise DrawError(f"the PMOS row is not symmetric: {' '.join(strips)}")
    left, right = gates.inverter_halves("MOPP", "OP", "VDD", "OUTP", sizes.inverter_p.fingers)
    islands = [left, Row(fingers=fingers, strips=strips, levels={}), right]
    tracks = {"VDD": 0, "DP": LINES["DP"], "OP": LINES["OP"], "ON": LINES["ON"], "OUTP": LINES["OUTP"]}
    levels = {"ON": 0, "OP": 1, "CLK": 2}
    columns = SIDE_BY_SIDE("VDD", first="ON") + [("CLK", "left")]

    # Add the tap at the left end, its Y track reaching only from the island to its column, off the DP track.
    local = []
    if tap is not None:
        islands.insert(0, tap_island(cv, rules, tap))
        tracks["YP"] = TAP_LINE
        columns.insert(len(columns) - 1, ("YP", "left"))
        local.append("YP")
    return draw_mirrored(cv, rules, "pfet", tallies, islands, SWAP, levels, tracks, columns,
                         shields=[("VDD", LINES["SHIELD"])], local=local)
