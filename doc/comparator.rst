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

Each output node carries 31 trim branches. A branch is an injection device
with its drain on OP (MIPj) or ON (MINj) over an enable switch (gate TPj or
TNj) whose source is on VSS. The gates of all 62 injection devices share the
gated bias line VBL, which carries the bias VB only while PHIC is high and
sits at VSS otherwise, so a branch draws current only during the PHIC pulse
at the start of evaluation. The enable switch sits below the injection
device, so every branch's drain stays on its output whatever the code, and
the code changes only the current, never the load (design review R11). Code
+k asserts TN1 to TNk and code -k asserts TP1 to TPk.

VB is made by a long PMOS current source (MBS) into a diode-connected NMOS
(MBD), with a MOS reservoir (MBC) on VB. A pass switch (MGP, gate PHIC)
connects VB to VBL, and a pull-down (MGD) driven by an inverter on PHIC
(MGIN, MGIP) holds VBL at VSS between pulses.

This departs from the architecture, which put a PHIC foot switch under each
side's branches and held the injection gates on a static bias line. That
topology, drawn and extracted, showed a threshold hysteresis of 510 mV at
the converter input between a preceding input at 0 and at VDD (Q4, tt at
125 C, bisection over a second decision). The shared foot node floats once
PHIC ends, is coupled to its output by about 5.5 fF of wiring, and so
carries the last decision into the next one (93 mV apart on the two sides
at the end of reset), and the node between each injection device and its
enable follows the output down through the injection device. With the foot
nodes on VSS and the bias line gated by PHIC the same test gives 0.2 mV on
the extracted cell.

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
     - supply, on the n-tap rings of the PMOS blocks
   * - VSS
     - met1
     - ground, on the p-tap rings of the NMOS blocks
   * - CLK
     - met4
     - comparison clock: high evaluates, low resets
   * - PHIC
     - met3
     - trim pulse, gate of both foot switches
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
     - enables of the OP branches, on the top edge
   * - TN1 to TN31
     - met2
     - enables of the ON branches, on the bottom edge

Layout
------

The cell is mirror-symmetric about a horizontal axis, with every positive net
above the axis and its negative twin mirrored below it, trim rows and routing
included. Along the axis sit, from left to right, the bias PMOS (source and
PHIC inverter), the bias NMOS (diode, reservoir, pass, pull-down and
inverter), the clocked tail, the interpolating pair, the NMOS latch with the
inverters' NMOS at its ends, and one n-well block with the PMOS latch, the
precharge switches and the inverters' PMOS. Each block has two rows, the
upper one drawn as on the P side and the lower one as its mirror with P and
N nets exchanged. The latch devices are common-centroid: row 0 holds A B B A
and row 1 B A A B. Nets pass between blocks on met2 lines one track pitch
(0.42 um) apart, the positive net above the axis and its twin at the same
distance below: DN and DP at 0.42 um, DP and DN at 0.84 um, OP and ON at
1.26 um, a supply line at 1.68 um that keeps OP from ON, ON and OP at
2.1 um, and OUTP and OUTN at 2.52 um. Met3 columns join the upper and lower
copies of a net and its gate buses. The OP and ON columns stand in a group
with a supply column on each side of each, in the order OP then ON in the
NMOS latch and ON then OP in the PMOS block, so what lies beyond the outer
columns weighs the same on both outputs. The OP column continues up to the
OP trim row and the ON column down to the ON trim row, and the ON row is
shifted by the distance between the two columns so that each lands at the
same place in its row. The trim rows end at the latch's columns, with the
enable lines leaving on the top and bottom edges.

Every NMOS block sits in a p-tap ring and every PMOS block in an n-well ring
with n-tap, and ``rules/guard_ring.py`` checks that every diffusion is
enclosed (``make rules``).

Capacitance balance
-------------------

Extracted offset is very sensitive to wiring imbalance (design review R5),
so ``make symmetry`` extracts all seven cells with ``signoff extract`` and
runs ``kurtile.symmetry``, which fails above 20 aF between OP and ON or
between DP and DN. On the last run of ``make test`` all seven cells passed,
with OP against ON between +4.0 and +4.9 aF and DP against DN between +1.6
and +2.7 aF, out of about 61 fF on each output and 31 fF on each drain node
(the sizes of the sizing study).
The diffusion on the twins is equal.

Earlier drawings failed the check, and their causes shaped the floorplan. A
single CLK column beside the OP column put 527 aF more CLK coupling on OP.
Drain tracks of unequal length inside the pair gave DP 80 aF more TAIL
coupling. OP and ON columns at opposite ends of the NMOS latch faced
different neighbours, about 190 aF each way. With the columns side by side,
what lay beyond the outer shields and where each column met its trim row
still left ON about 20 aF heavier, until the two latch blocks took the
outputs in opposite orders and the ON row was shifted.

Sizes
-----

The sizes below come from trial 19 of the sizing study (Sizing guide), on
top of the first choice whose reasons are kept in the last column. Widths and
lengths are per finger.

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
     - 0.5/0.15 x 16 each
     - four fingers in each quarter of the common-centroid pattern, chosen
       by the sizing study; four took 1105 ps to 1 mV at tt and 27 C on the
       extracted cell, twelve 718 ps
   * - MP1, MP2
     - 0.5/0.15 x 4 each
     - one finger in each quarter; the shared island of the PMOS row needs an
       odd count a quarter
   * - precharge of OP and ON
     - 0.5/0.15 x 10 each
     - chosen by the sizing study; two fingers left OP and ON 20 to 30 mV
       apart at the end of reset on the extracted layout, worth 177 mV of
       hysteresis at the input, and six brought them within 1 mV
   * - precharge of DP and DN
     - 0.5/0.15 x 2 each
     - one finger in each half of the mirrored row
   * - inverters
     - 0.5/0.15 x 4 (n and p)
     - drive the 10 fF bench load; four chosen by the sizing study
   * - MIPj, MINj and MEPj, MENj
     - 0.42/0.5 x 1
     - length chosen by the sizing study; the branch current is set by VB,
       not by geometry (design review R10), but the review of the trim
       scheme (T1 to T4) found the gated line far too weak
   * - MBS
     - 0.42/4.0 x 2
     - a few microamperes into the diode; its gate is on VSS
   * - MBD, MGP, MGD, MGIN, MGIP
     - 0.42/0.15 x 2 each
     - one finger in each mirrored row
   * - MBC
     - 0.42/5.0 x 6
     - about 80 to 100 fF of reservoir on VB for the charge that each pulse
       draws onto VBL

Each cell measures 2271.1 um\ :sup:`2` (the ``area_um2`` figure of the last
``signoff run signoff/kurtile.toml`` in ``make test``), most of it the
trim rows and the wiring between the blocks.

Measured so far
---------------

The interpolation and decision-error rows are met at every corner, and the
clock-to-output and energy rows are missed. The Benches guide gives the
figures of every attempt, the runs that made them and what the next attempt
will change. In short, on the run of the third attempt the code-0 offset is
within 0.014 mV in every cell at every corner, a 1 mV decision takes 425 ps
(ff, 125 C) to 945 ps (ss, -40 C) against 500 ps, and a decision costs 1.12
to 1.54 pJ against 0.3 pJ. The review of the trim scheme (Design review,
T1 to T14) found that the gated bias line cannot give the trim range; the
trim rows stay drawn as they are until the static line replaces it.
