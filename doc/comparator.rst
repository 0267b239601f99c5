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
included. Along the axis sit, from left to right, the bias source, the bias
diode, the clocked tail, the interpolating pair, the NMOS latch with the
inverters' NMOS at its ends, and one n-well block with the PMOS latch, the
precharge switches and the inverters' PMOS. Each block has two rows, the upper
one drawn as on the P side and the lower one as its mirror with P and N nets
exchanged. The latch devices are common-centroid: row 0 holds A B B A and row 1
B A A B. Nets pass between blocks on met2 lines at fixed heights, one track
pitch (0.42 um) apart, the positive net above the axis and its twin at the
same distance below (DN and DP at 0.42 um, DP and DN at 0.84 um, OP and ON at
1.26 um, ON and OP at 1.68 um, OUTP and OUTN at 2.1 um). Met3 columns join the
upper and lower copies of a net and its gate buses. The OP and ON columns sit
side by side with a supply column outside each, so both see the same
neighbours, and they continue up to the OP trim row and down to the ON trim
row. The trim rows lie above and below the NMOS part, with the enable lines
leaving on the top and bottom edges.

Every NMOS block sits in a p-tap ring and every PMOS block in an n-well ring
with n-tap, and ``rules/guard_ring.py`` checks that every diffusion is
enclosed (``make rules``).

Capacitance balance
-------------------

Extracted offset is very sensitive to wiring imbalance (design review R5),
so ``make symmetry`` extracts all seven cells with ``signoff extract`` and
runs ``kurtile.symmetry``, which fails above 20 aF between OP and ON or
between DP and DN. On the last run of ``make symmetry`` all seven cells
passed, with OP against ON between -13.8 and -15.2 aF and DP against DN at
+2.0 aF, out of about 39.4 fF on each output and 20.5 fF on each drain node.
The diffusion on the twins is equal.

Three earlier drawings failed the check, and their causes shaped the floorplan.
A single CLK column beside the OP column in the PMOS block put 527 aF more CLK
coupling on OP. Drain tracks of unequal length inside the pair gave DP 80 aF
more TAIL coupling. OP and ON columns at opposite ends of the NMOS latch faced
different neighbours (the pair's gate lines on one side, the PMOS block's clock
on the other), worth about 190 aF each way.

Sizes
-----

The sizes below are the library's first choice and are meant to be replaced
by the sizing loop. Widths and lengths are per finger.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Device
     - w/l (um) x fingers
     - Reason
   * - input units M1 to M4
     - 0.42/0.15 x 2 a unit
     - the smallest legal unit keeps the 28 units on a CDAC plate small;
       ``equations.offset_sigma`` gives an offset sigma of 19.6 mV at the
       comparator for eight such units a side, against a trim range of 30 mV,
       so the sizing loop must trade unit area against kickback
   * - MT (tail)
     - 1.0/0.15 x 4
     - clock-to-output near 240 ps at tt in a pre-layout run of the bare latch
   * - MN1, MN2 and MP1, MP2
     - 0.5/0.15 x 4 each
     - one finger in each quarter of the common-centroid pattern
   * - precharge of OP and ON
     - 0.5/0.15 x 6 each
     - two fingers left OP and ON 20 to 30 mV apart at the end of reset on
       the extracted layout, worth 177 mV of hysteresis at the input; six
       bring them within 1 mV
   * - precharge of DP and DN
     - 0.5/0.15 x 2 each
     - one finger in each half of the mirrored row
   * - inverters
     - 0.5/0.15 x 2 (n and p)
     - drive the 10 fF bench load
   * - MIPj, MINj and MEPj, MENj
     - 0.42/0.15 x 1
     - smallest device; the branch current is set by VB, not by geometry
       (design review R10)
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

The area of each cell is 1955.7 um\ :sup:`2` (the ``area_um2`` figure of
``signoff run signoff/kurtile.toml``).

Measured so far
---------------

The interpolation bench (``benches/interpolation.sp``) drives each cell's
pairs with the coarse-phase top-plate voltages of k = 0.25 at 2 mV above and
below its threshold and interpolates the threshold from OP - ON at the moment
the outputs' common mode has fallen by 0.3 V. ``signoff run`` found the
largest error at 10.6 mV over all cells and corners, inside the 14 mV of the
interpolation row. For Q4 at tt and 125 C the interpolated threshold was
900.53 mV, and a bisection of the same extracted cell over two decisions
found 901.2 mV, 0.67 mV away.

The first decision-bench runs show a code-0 offset of -0.12 to -0.16 mV in
every cell at every corner, but clock-to-output at 1 mV of 850 ps (ff hot)
to 3.1 ns (ss), against 500 ps, and 0.75 to 1.19 pJ a decision, against
0.3 pJ. The cause is the capacitance on OP and ON: each carries about 48 fF
of extracted wiring, from the long trim rows, the OP and ON columns and the
lines along the axis, where OP runs beside ON. These rows stay on the pending
list until the floorplan is reworked.
