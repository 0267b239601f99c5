#!/bin/bash
# Fault patch writer: applies each planted bug to a copy of the package and writes its patch
set -e
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
rm -rf $work/fa $work/fb && mkdir -p $work/fa && cp -r kurtile $work/fa/
mk() {  # name "files" header python-edit
  rm -rf $work/fb && mkdir -p $work/fb && cp -r kurtile $work/fb/
  python3 -c "$4"
  # diff each named file in turn, so that one patch may span several
  (printf "$3\n\n"; cd $work && for f in $2; do diff -u fa/$f fb/$f || true; done \
     | sed 's#^--- fa/#--- a/#; s#^+++ fb/#+++ b/#; s/^\(---\|+++\) \([ab]\/[^\t]*\)\t.*/\1 \2/') > tests/faults/$1.patch
  patch -p1 --dry-run -s < tests/faults/$1.patch && echo "$1 ok"
}
mk latch_drain_gate_short kurtile/primitives/latch.py 'Deliberate test bug: shorts the drain of latch device MN1 (OP) to its gate (ON)\nin the NMOS latch drawing only, so the schematic stays right and LVS must fail.' '
p="'"$work"'/fb/kurtile/primitives/latch.py"; s=open(p).read()
old="""    return draw_mirrored(cv, rules, "nfet", tallies, islands, SWAP, levels, tracks, columns,
                         shields=[("VSS", LINES["SHIELD"])])"""
new="""    geometry = draw_mirrored(cv, rules, "nfet", tallies, islands, SWAP, levels, tracks, columns,
                             shields=[("VSS", LINES["SHIELD"])])
    # join the OP and ON columns: MN1 drain to its gate
    x_op, x_on = geometry.column_x["OP"], geometry.column_x["ON"]
    cv.box("met3", x_op, -165, x_on, 165)
    return geometry"""
assert s.count(old)==1; open(p,"w").write(s.replace(old,new))'
mk guard_ring_deleted kurtile/cells/comparator.py 'Deliberate test bug: leaves out the p-tap guard ring around the NMOS latch of\nevery comparator drawing, so the project guard-ring rule must fail.' '
p="'"$work"'/fb/kurtile/cells/comparator.py"; s=open(p).read()
old="""                                              ties=[("VSS", (0, shield, -shield))])"""
new="""                                              ties=[("VSS", (0, shield, -shield))], own_ring=True)"""
assert s.count(old)==1; open(p,"w").write(s.replace(old,new))'
mk q4_five_units kurtile/circuit.py 'Deliberate test bug: draws comparator Q4 with five units on its m side (M1, M3)\nand three on its n side in the circuit description, so schematic and layout\nagree and LVS passes, but the coarse threshold of Q4 moves to 5/8 of VDD.' '
p="'"$work"'/fb/kurtile/circuit.py"; s=open(p).read()
old="""    m, n = i, units - i
    f = UNIT_FINGERS"""
new="""    m, n = i, units - i
    # give Q4 five units on its m side
    if i == 4:
        m, n = 5, units - 5
    f = UNIT_FINGERS"""
assert s.count(old)==1; open(p,"w").write(s.replace(old,new))'
mk trim_device_open "kurtile/circuit.py kurtile/cells/comparator.py kurtile/primitives/trim_array.py" 'Deliberate test bug: leaves the drain of trim injection device MIN31 of\ncomparator Q4 on a net of its own, ZDEAD, in the circuit description and in\nthe drawing, so LVS passes but code +31 adds no current to code +30.' '
import re
root="'"$work"'/fb/kurtile/"
def edit(name, old, new):
    p=root+name; s=open(p).read(); assert s.count(old)==1, (name, old); open(p,"w").write(s.replace(old,new))
edit("circuit.py", """                add(f"MI{side}{j}", "nfet", f"Z{side}", "VB", f"X{side}{j}", sizes.inject)""",
"""                # leave the last N-side branch of Q4 on a dead net
                drain = "ZDEAD" if (i, side, j) == (4, "N", TRIM_BRANCHES) else f"Z{side}"
                add(f"MI{side}{j}", "nfet", drain, "VB", f"X{side}{j}", sizes.inject)""")
edit("cells/comparator.py", """                _terminals(circ, f"MI{side}{j}", f"Z{side}", "VB", f"X{side}{j}")""",
"""                dead = circ.name == "kt_comparator_q4" and (side, j) == ("N", circuits.TRIM_BRANCHES)
                _terminals(circ, f"MI{side}{j}", "ZDEAD" if dead else f"Z{side}", "VB", f"X{side}{j}")""")
edit("cells/comparator.py", """                                           reach_to, land_x, RING_GAP, hold=not taps)""",
"""                                           reach_to, land_x, RING_GAP, hold=not taps,
                                           dead=circ.name == "kt_comparator_q4" and side == "N")""")
edit("primitives/trim_array.py", """def branches(side, count, node, foot):""", """def branches(side, count, node, foot, dead=False):""")
edit("primitives/trim_array.py", """        strips += [f"X{side}{j}", node]
        if j + 1 <= count:""", """        # put the last branch drain on a dead net
        strips += [f"X{side}{j}", "ZDEAD" if dead and j == count else node]
        if j + 1 <= count:""")
edit("primitives/trim_array.py", """def draw(cv, sizes, tallies, side, count, node, foot, x_first, reach_to, land_x, gap, hold=True):""",
"""def draw(cv, sizes, tallies, side, count, node, foot, x_first, reach_to, land_x, gap, hold=True, dead=False):""")
edit("primitives/trim_array.py", """    row = branches(side, count, node, foot)""", """    row = branches(side, count, node, foot, dead)""")'
