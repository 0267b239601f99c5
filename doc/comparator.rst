Comparator
==========

Each of the cells ``kt_comparator_q1`` to ``kt_comparator_q7`` is a StrongARM
latch whose input devices are the interpolating pair of comparator Qi. When
CLK rises, the clocked tail MT pulls TAIL down and the pair discharges DP and
DN at a rate set by the weighted input i·(VUP - VUN) + (8 - i)·(VLP - VLN).
The cross-coupled NMOS devices MN1 and MN2 pass that imbalance on to OP and
ON, and the cross-coupled PMOS devices MP1 and MP2 regenerate it. While CLK is
low, four PMOS switches hold OP, ON, DP and DN at VDD. Inverters buffer OP to
OUTP and ON to OUTN, so both outputs are low during reset and OUTP rises when
the weighted input is positive.

Trim
----

Each output has 31 trim branches. A branch j of the P side is an injection
device MIPj with its gate on the static bias VB, over an enable switch MEPj
with its gate on the code line TPj; the N side is the same with TNj. Code +k
asserts TN1 to TNk and code -k asserts TP1 to TPk. You choose one of two
trim schemes with ``trim_scheme`` of ``ComparatorSizes``; the circuit
description then holds that scheme's devices, and the drawing reads the
scheme from them.

Reset tap (``reset_tap``, the default)
   Each output has a pfet tap MSP (MSN), a twin of the output's precharge
   switch with its drain on OP (ON) and its gate on CLK, whose source YP (YN)
   feeds an nfet switch MQP (MQN) with its gate on PHIC. The switch's source
   ZP (ZN) carries the drains of the side's 31 injection devices, and the
   enable switches below them go to VSS. While CLK is low, the tap and the
   PHIC switch let the enabled branches draw their current from the output
   through its precharge switch, so the trimmed output starts the evaluation
   lower by that current times the precharge switch's resistance. When CLK
   rises, the tap opens together with the precharge switch, and the output
   carries only the tap's drain besides the latch and the inverters. The
   scheme's review is in the Design review, section Review of the reset-tap
   trim scheme.

Mirror foot (``mirror_foot``)
   The injection devices have their drains on the output itself, and the
   enable switch of branch j goes to the side's foot node FP (FN), which one
   foot switch a side, MFP (MFN) with its gate on PHIC, joins to VSS. A hold
   device MHPj, a pfet on the same code line, ties the node XPj between the
   two devices of a branch to VDD while the branch is off. The output sees
   every branch's drain whatever the code, so the code changes only the
   current, never the load (Design review, R11). The drawing also takes a
   description whose feet pull to TAIL, or whose feet a pfet on PHIC (MUP,
   MUN) lifts to VDD while PHIC is low.

The drawing refuses a description with trim devices that its scheme has no
place for, or whose taps, switches or branches are joined otherwise, naming
them.

Bias
----

VB is made once a cell, for either scheme: a long pfet current source MBS,
its gate on VSS, feeds a diode-connected nfet MBD that the injection devices
mirror, and a MOS reservoir MBC holds VB against the charge that the
branches' gates take.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Layer
     - Function
   * - VDD
     - met1
     - supply, on the n-tap ring of the PMOS latch block
   * - VSS
     - met1
     - ground, on the p-tap ring of the tail
   * - CLK
     - met4
     - comparison clock on the axis: high evaluates, low resets. The figures
       assume 30 ps edges at this pin (Benches guide).
   * - PHIC
     - met4
     - trim pulse on the axis at the column of the PHIC switches (reset tap)
       or the feet (mirror foot), and of the pull-ups where the description
       has them
   * - VUP, VUN
     - met3
     - upper pair inputs (M1 and M3, i units each)
   * - VLP, VLN
     - met3
     - lower pair inputs (M2 and M4, 8 - i units each)
   * - OUTP, OUTN
     - met2
     - buffered outputs, low during reset
   * - TP1 to TP31
     - met2
     - code lines of the branches that trim OP, on the top edge
   * - TN1 to TN31
     - met2
     - code lines of the branches that trim ON, on the bottom edge

Layout
------

The cell is mirror-symmetric about a horizontal axis, with every positive net
above the axis and its negative twin mirrored below it, trim and routing
included. Along the axis sit, from left to right, the bias source MBS, the
pull-ups where the description has them, the block of the PHIC switches (or
the feet) and the bias diode, the clocked tail, the interpolating pair, the
NMOS latch with the inverters' NMOS at its ends, and one n-well block with
the PMOS latch, the precharge switches, the inverters' PMOS and, for the
reset tap, the taps. Each block has two rows, the upper one drawn as on the P
side and the lower one as its mirror with P and N nets exchanged. The latch
devices are common-centroid: row 0 holds A B B A and row 1 B A A B. Nets pass
between blocks on met2 lines one track pitch (0.42 um) apart, the positive
net above the axis and its twin at the same distance below: DN and DP at
0.42 um, DP and DN at 0.84 um, OP and ON at 1.26 um, a supply line at
1.68 um that keeps OP from ON, ON and OP at 2.1 um, and OUTP and OUTN at
2.52 um. Met3 columns join the upper and lower copies of a net and its gate
buses. The OP and ON columns stand in a group with a supply column on each
side of each, in the order OP then ON in the NMOS latch and ON then OP in the
PMOS block, so what lies beyond the outer columns weighs the same on both
outputs.

In the block of the PHIC switches or feet, and in the pull-ups, the two rows
turn their gate heads to the axis, where they meet, so the P side's switch
and the N side's below it share one gate and PHIC needs a single met1 bus on
the axis and one stack to its met4 port. The switches take the fewest strips
of their drain node, the source strips at both ends (Z Y Z Y Z for a 4-finger
PHIC switch). VB rises on met3 from the diode to between the rings, then on
met4 to a landing left of each branch row. An odd finger of the diode sits in
the upper row, the one place where the drawing is not a mirror image, on VB.

The P side's trim stands above the axis blocks in a p-tap ring, and the N
side's is its unshifted mirror image below. A branch row holds the branches
in pairs sharing strips of the row's foot net, VSS X ZP X VSS for the reset
tap and FP X OP X FP for the mirror foot:

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Part
     - Reset tap
     - Mirror foot
   * - tap
     - MSP in an island of its own at the left end of the PMOS block's upper
       row, strips YP OP YP, 0.42 um wide in a row of 0.5 um, its gate heads
       on the row's CLK level; MSN is its mirror in the lower row
     - none
   * - Y node
     - a YP track at 0.42 um in the PMOS block that reaches only from the
       tap's island to a met3 column left of the block, inside its CLK
       column; the column rises to a met2 line half a ring gap above the
       highest axis ring, which runs left to the Y column of the PHIC
       switches
     - none
   * - branch row's node
     - ZP: its strips drop to the Z track below the row, and a met3 column
       from the PHIC switches' block lands on that track
     - OP: its strips drop to the OP track, which runs on to the NMOS latch's
       OP column; that column continues up on met3, beside two raised VSS
       shield columns
   * - branch row's foot
     - VSS: its strips drop to a track below the Z track, tied to the ring
       at both ends
     - FP: its strips drop to the foot track, and FP rises on met3 from the
       feet
   * - X node
     - no contact
     - a contact on its strip and a met3 line straight up to the drain strip
       of its hold device
   * - hold row
     - none
     - above the branch row in an n-well ring with n-tap: the first hold
       device alone, then pairs sharing a VDD strip, each gate under its code
       line at the branch row's pitch; its VDD strips on li1 alone, joined by
       an li1 bus under the far heads, and met4 joins its ring to the PMOS
       latch block's ring
   * - code lines
     - met2 from each enable's head straight up past the ring to the edge,
       where they are named
     - met2 from each enable's head to the hold gate's near head; the hold
       gate's poly carries the line across the diffusion, and met2 takes it
       on to the edge, where it is named
   * - place of the rows
     - from the cell's left edge over the bias blocks, so the reservoir finds
       room right of them
     - ending just before the NMOS latch's columns
   * - reservoir
     - right of the branch row above the latch blocks, rows of MBC in pairs
       facing a shared VB bus, as few fingers a row as keep it under the
       trim's top edge; one of its VB buses stands level with the branch
       row's bias bus, which a met2 line carries across
     - the same, right of the stacks

Every NMOS block sits in a p-tap ring and every PMOS block in an n-well ring
with n-tap, and ``rules/guard_ring.py`` checks that every diffusion is
enclosed (``make rules``).

Capacitance balance
-------------------

Extracted offset is very sensitive to wiring imbalance (Design review, R5),
so ``make symmetry`` extracts all seven cells with ``signoff extract`` and
runs ``kurtile.symmetry``, which fails above 20 aF between OP and ON or
between DP and DN. The results below are of the seven cells drawn with the
default sizes by ``python3 -m kurtile.build`` (reset tap), and of the same
seven drawn by ``comparator.draw`` with ``trim_scheme = "mirror_foot"``, each
set extracted with ``signoff extract`` and checked with ``python3 -m
kurtile.symmetry``:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Pair of nets
     - Trim
     - Each net
     - Difference, Q1 to Q7
   * - OP against ON
     - reset tap
     - 50.93 fF
     - +2.75 to +2.97 aF
   * - DP against DN
     - reset tap
     - 31.25 to 31.27 fF
     - +2.40 to +2.42 aF
   * - OP against ON
     - mirror foot
     - 59.54 fF
     - +2.53 to +5.38 aF
   * - DP against DN
     - mirror foot
     - 30.68 to 30.70 fF
     - +2.32 to +2.35 aF

The diffusion on the twins is equal. The same check on Q4 at five points of
the sizing space with the reset-tap trim (injection length 0.15, 0.25 and
0.5 um, diode of 1, 4 and 6 fingers, bias source of 2, 4 and 8 um, reservoir
of 12, 24 and 36 fingers, PHIC switch of 2 and 4 fingers, precharge of 2, 6
and 10 fingers, unit width 0.42, 0.6 and 0.8 um, NMOS latch of 4, 8 and 16
fingers) kept OP against ON within +0.75 to +4.04 aF and DP against DN
within +1.41 to +2.47 aF. Two of those points drawn with the mirror-foot trim
gave -5.60 and +0.47 aF between OP and ON, and +2.34 and +1.96 aF between DP
and DN. An earlier check of the
mirror-foot drawing on 8 chosen and 24 random points of the sizing space
kept OP against ON within -3.0 to +6.8 aF and DP against DN within +0.6 to
+2.7 aF.

Extracted wiring of Q4 with the default sizes, each net's capacitors summed
(``kurtile.extracted.read`` and ``net_capacitance_ff``), from the same
extractions:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Net
     - Reset tap
     - Mirror foot
   * - OP, ON
     - 50.93 fF
     - 59.54 fF
   * - DP, DN
     - 31.25 fF
     - 30.68 fF
   * - TAIL
     - 13.99 fF
     - 13.99 fF
   * - CLK
     - 24.04 fF
     - 21.30 fF
   * - PHIC
     - 1.32 fF
     - 1.32 fF
   * - VB
     - 57.17 fF
     - 55.15 fF
   * - YP, YN
     - 9.86 fF
     - none
   * - ZP, ZN
     - 12.56 fF
     - none
   * - FP, FN
     - none
     - 13.97 fF

With the reset tap, OP and ON lose the branch row's track and column and the
foot beside them, 8.6 fF less than with the mirror foot. DP and DN gain
0.57 fF, because the taps' island and Y column widen the PMOS block by
2.8 um, and CLK gains 2.7 fF from the same widening and the taps' gates.
PHIC stays within its budget of 3 fF.

Earlier drawings failed the check, and their causes shaped the floorplan. A
single CLK column beside the OP column put 527 aF more CLK coupling on OP.
Drain tracks of unequal length inside the pair gave DP 80 aF more TAIL
coupling. OP and ON columns at opposite ends of the NMOS latch faced
different neighbours, about 190 aF each way. With the columns side by side,
what lay beyond the outer shields still left ON about 20 aF heavier, until
the two latch blocks took the outputs in opposite orders. With the hold rows,
a drawing that shifted the ON stack by the distance between the two columns
left OP up to 24 aF heavier on random points of the sizing space, three of
24 over the limit; the unshifted mirror image kept the same points within
8.2 aF.

Sizes
-----

The input units and the tail come from trial 19 of the sizing study (Sizing
guide), the latch rows from attempt 5 of the decision rows (Benches guide),
on top of the first choice whose reasons are kept in the last column. Every
device of a latch row has the row's finger width. The
trim and bias sizes are the defaults of the circuit description; the sizing
space varies the trim scheme, the injection length, the bias source's
length and the finger counts of the diode, the reservoir and the PHIC
switches or feet (``foot_fingers`` sets both). Widths and lengths are per
finger.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Device
     - w/l (um) x fingers
     - Reason
   * - input units M1 to M4
     - 0.8/0.18 x 2 a unit
     - ``equations.offset_sigma`` gives 7.4 mV of offset sigma for eight such
       units a side (19.6 mV for the first choice, 0.42/0.15), inside a third
       of the 30 mV trim range; their kickback needs a CDAC unit of 150 fF
       (Sizing guide, section Kickback)
   * - MT (tail)
     - 1.0/0.15 x 6
     - chosen by the sizing study; the first choice of 4 gave clock-to-output
       near 240 ps at tt in a pre-layout run of the bare latch
   * - MN1, MN2
     - 1.0/0.15 x 8 each
     - two fingers in each quarter of the common-centroid pattern (attempt 5
       of the decision rows, Benches guide); sixteen fingers of 0.5 um
       before it, chosen by the sizing study, where four had taken 1105 ps
       to 1 mV at tt and 27 C on the extracted cell and twelve 718 ps
   * - MP1, MP2
     - 1.0/0.15 x 4 each
     - one finger in each quarter; the shared island of the PMOS row needs an
       odd count a quarter. Twice the width of attempt 4, which took the
       cell from 870.8 to 610.8 ps at ss -40 C and the trim range from 55.2
       to 33.5 mV there
   * - precharge of OP and ON
     - 1.0/0.15 x 6 each
     - three fingers in each half of the mirrored row; with 0.5 um fingers
       the sizing study had found that two left OP and ON 20 to 30 mV apart
       at the end of reset, worth 177 mV of hysteresis at the input, and six
       brought them within 1 mV
   * - precharge of DP and DN
     - 1.0/0.15 x 2 each
     - one finger in each half of the mirrored row
   * - inverters
     - 1.0/0.15 x 2 (n and p)
     - drive the 10 fF bench load; one finger at each end of the latch rows
   * - MSP, MSN (reset tap)
     - 0.42/0.15 x 2 each
     - one island a row of the PMOS block, YP OP YP
   * - MQP, MQN (reset tap)
     - 0.42/0.15 x 4 each
     - all in one row a side, their gates shared across the axis
   * - MIPj, MINj and MEPj, MENj
     - 0.42/0.15 x 1
     - one finger a branch; both share one row, so they share one size
   * - MHPj, MHNj (mirror foot)
     - 0.42/0.15 x 1
     - one finger under each code line
   * - MFP, MFN (mirror foot)
     - 0.42/0.15 x 4 each
     - all in one row a side, their gates shared across the axis
   * - MBS
     - 0.42/4.0 x 2
     - one finger a row; its gate is on VSS
   * - MBD
     - 0.42/0.15 x 2
     - one finger a row, the injection length
   * - MBC
     - 0.42/5.0 x 24
     - twelve fingers a side in the reservoir rows

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Trim
     - Area
     - Width by height
     - Drawing time on one core, Q1 to Q7
   * - reset tap
     - 1539.3 um\ :sup:`2`
     - 64.95 by 23.70 um
     - 1.40 to 1.47 s
   * - mirror foot, latch rows of attempt 4
     - 2226.4 um\ :sup:`2`
     - 68.95 by 32.29 um
     - 2.8 to 3.5 s, about 2.2 s of it the wiring estimate

The areas are the ``area_um2`` figures of ``signoff run`` with ``--only
drc,lvs,pex`` (reset tap, default sizes of attempt 5, 2026-12-20) and
``--only drc,lvs`` (mirror foot, with the 0.5 um latch rows of attempt 4);
the times are of ``comparator.draw`` run in turn on Q1 to Q7 on one core.
The mirror-foot drawing was not measured again with the latch rows of
attempt 5.

Measured so far
---------------

The Benches guide gives the figures of every attempt, the runs that made
them and what the next attempt will change. On the reset-tap cells with the
latch rows of attempt 5, ``signoff run signoff/kurtile.toml -j 6`` of
2026-12-20 met the four trim rows of the specification at all six corners
(range 33.5 to 54.6 mV with 30 ps CLK edges, largest step 3.42 mV, no
reversal) and the project's PHIC-held-low row (0.19 mV). Clock-to-output was
met at both tt and both ff corners and missed at ss -40 C (610.8 ps) and
ss 125 C (511.5 ps), the trimmed decision row likewise (704.0 ps at
ss -40 C). The memory row was met at three corners and missed at tt -40 C,
tt 125 C and ss -40 C (up to 0.327 mV against 0.25 mV), and energy was
missed at every corner (1.376 pJ at ff 125 C). On 30 mismatch seeds at
tt -40 C, half the samples had less than 30 mV of range on a side and one
left its offset outside the trimmed span (section Mismatch results of the
Benches guide). On the drawing of attempt 4, an earlier run of the same day
gave 870.8 ps, 2.80 mV of memory at ss -40 C and 55.2 to 70.9 mV of range.
The mirror-foot cells were run only in a preview at ss -40 C (Benches guide,
section Attempts on the trim rows).
