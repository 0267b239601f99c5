Primitives
==========

Every primitive is a Python function that takes a circuit description and
returns a klayout.db cell with a report. Coordinates are integers in 1 nm
database units, and every vertex lies on the 5 nm manufacturing grid. The
layer numbers come from the PDK's layer-properties file, the rule values from
the messages of the PDK's KLayout DRC deck, the smallest transistor
(0.42/0.15 um) from the PDK's Magic device defaults and the wiring capacitance
coefficients from the nominal extraction style of Magic's tech file. The few
rules that the deck does not state are listed under their rule names in
``kurtile/tech.py``. If ``PDK_ROOT`` is unset, points at a folder without
sky130A, or you ask for another PDK, ``kurtile.tech.load`` stops with an error
that names what is missing.

Cells
-----

``make build`` draws 21 cells, and each is signed off on its own. Areas are
the bounding boxes of the cells as the build draws them with the library's
default sizes (the latch rows of attempt 5 in the Benches guide).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Cell
     - Contents
   * - ``kt_nmos_unit``
     - one ``nfet_01v8`` of two 0.8/0.18 um fingers in a p-tap guard ring,
       10.60 um\ :sup:`2`
   * - ``kt_pmos_unit``
     - one ``pfet_01v8`` of two 0.8/0.18 um fingers in an n-well guard ring,
       11.34 um\ :sup:`2`
   * - ``kt_interp_pair_1`` to ``kt_interp_pair_7``
     - the 32 input fingers of comparator Qi with end dummies in a p-tap guard
       ring, 139.5 um\ :sup:`2` each
   * - ``kt_diff_pair``
     - the latch's NMOS cross-coupled pair (MN1 and MN2, 8 fingers of
       1.0/0.15 um each) in ABBA and BAAB rows about the axis, a met3 column
       joining each of OP, ON, DP and DN, in a p-tap guard ring,
       99.9 um\ :sup:`2`
   * - ``kt_latch``
     - the comparator's latch block: the NMOS block (cross-coupled pair and the
       output inverters' NMOS) and the PMOS block (cross-coupled PMOS,
       precharge switches, the inverters' PMOS and the two reset taps), each
       in its own ring, joined as the comparator joins them, with DP and DN
       brought to two columns on the left, 373.7 um\ :sup:`2`
   * - ``kt_trim_bank``
     - one side's 31 trim branches (injection device over enable switch, one
       finger each, 0.42/0.15 um) in a p-tap guard ring, with the node track
       ZP, the bias line VB and the enable lines TP1 to TP31,
       137.0 um\ :sup:`2`
   * - ``kt_inverter``
     - an inverter sized as the comparator's output buffers (two fingers of
       1.0/0.15 um a side), drawn by the pulse generator's column drawing,
       22.4 um\ :sup:`2`
   * - ``kt_comparator_q1`` to ``kt_comparator_q7``
     - comparator Qi with its trim branches and bias, 1539.3 um\ :sup:`2`
       each (Comparator guide)
   * - ``kt_pulse``
     - the PHIC generator, 43.0 um\ :sup:`2` (PHIC pulse guide)

The report
----------

Each primitive reports, for every device, its drawn width, length and finger
count, AD, AS, PD and PS from the drawn diffusion, and the centroid of its
gates. A diffusion strip shared by two fingers is split equally between them,
and the perimeter is the whole strip outline, gate edges included, which is
how Magic reports it. For every net, the report gives an estimate of the
wiring capacitance in fF. The estimate contains area and fringe capacitance to
substrate, sidewall coupling between nets on one layer (coefficient over
spacing plus offset) and overlap coupling between layers. Poly over diffusion
counts as gate and adds no wire capacitance, but a gate is a lower conductor
for the wires above and beside it. Sidewall coupling goes only to the nearest
facing edge of another net, so a shape between two nets shields them. The
fringe of every edge is followed out to the nearest shape it faces on its
layer, or to a 1 um halo, and in each band it lands on the highest conductor
below or on the substrate, with the share (2/pi)·atan(d/g) of Magic's
side-overlap model, where g is the gap down to that conductor. The
coefficients, heights and thicknesses are read from the extract section of
the kit's Magic tech file. The pre-layout
netlist (``build/prelayout/CELL.spice``) carries the diffusion on every device
line and the wiring as capacitors, with coupling kept between its two nets.

``tests/test_against_magic.py`` extracts ``kt_interp_pair_4`` with ``signoff
extract`` and reads Magic's netlist with ``kurtile.extracted``. It must find
the estimate on DP, DN, TAIL, VUP and VLN between 0.8 and 1.25 times Magic's
value, the summed AD and AS of DP, DN, TAIL and VSS within 2 % of Magic's, and
DP within 20 aF of DN. It also extracts ``kt_comparator_q4`` and must find the
estimate of OP, ON, DP, DN, TAIL, CLK, PHIC, OUTP and OUTN within 15 % of
Magic's wiring. A run of ``python3 -m pytest tests/test_against_magic.py -s``
on the drawing of attempt 5 (commit f98f304) gave ratios of 0.97 (TAIL) to
1.01 (DP) on the pair, the same diffusion as Magic on all four nets and
8.67 fF on both DP and DN, and errors of -4.9 % (OUTP) to +3.4 % (OP) on
Q4.

Unit MOS
--------

``unit_mos.draw`` places nf fingers of one ``nfet_01v8`` or ``pfet_01v8`` in a
row with shared diffusion. Source and drain strips alternate, starting with
the source. Each strip carries licon, li1 and mcon over the diffusion and a
met1 strip down to its met2 track, and each gate has its contact head above
the row on a met1 bus. The guard ring closes around everything drawn.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Function
   * - D
     - drain, on its met2 track below the row
   * - G
     - gate, on the met1 bus above the row
   * - S
     - source, on its met2 track below the drain track
   * - B
     - body, on the met1 of the guard ring

Widths under 0.42 um, lengths under 0.15 um and sizes off the 5 nm grid are
refused. ``make sweep`` draws 24 random units (seed 7) and signs off their
DRC and LVS. Two more draws of 60 units each (seeds 11 and 23) were run with
``python3 -m kurtile.sweep --count 60 --seed N`` and were clean.

Guard rings
-----------

``guard_ring.draw`` closes a ring of tap, li1 and met1 around a box, 0.2 um
clear of it, with licons and mcons along every side. An NMOS ring is p-tap
under psdm. A PMOS ring is n-tap under nsdm inside an n-well that also covers
everything the ring encloses. ``rules/guard_ring.py`` checks that every
diffusion of a comparator lies inside a closed ring (``make rules``).

Interpolating pair
------------------

``interp_pair.draw`` draws the 32 input fingers of comparator Qi. M1 (i units,
gate VUP) and M2 (8 - i units, gate VLP) drain into DP, M3 (i units, gate VUN)
and M4 (8 - i units, gate VLN) drain into DN, and all four share TAIL. A unit
is two fingers. The fingers sit in two rows of 16 with a dummy at each end of
each row. A unit of M1 has one finger at row r, column c and the other at row
1 - r, column 15 - c, and the matching unit of M3 takes (r, 15 - c) and
(1 - r, c). Every device's centroid is therefore the array centre, and
``interp_pair.centroid_faults`` names any device whose centroid lies more
than 5 nm from another's (``tests/test_interp_pair.py``).

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Function
   * - DP
     - drain of M1 and M2, on met2
   * - DN
     - drain of M3 and M4, on met2
   * - TAIL
     - common source of all four devices, on the met2 track along the axis
   * - VUP
     - gate of M1 (i units), on met3
   * - VUN
     - gate of M3 (i units), on met3
   * - VLP
     - gate of M2 (8 - i units), on met3
   * - VLN
     - gate of M4 (8 - i units), on met3
   * - VSS
     - body, dummy gates and dummy outer strips, on the met1 of the p-tap ring

Adjacent fingers share a drain strip, so the positive side occupies the left
half of row 0 and the right half of row 1. Row 1 is drawn as the mirror image
of row 0 about the pair's axis (the TAIL track), with the positive and
negative nets exchanged. Five met2 tracks run between the rows, one pitch
(0.42 um) apart, in the order DP, DN, TAIL, DP and DN. All four drain tracks
have the same length, each drain net has one track next to a row and one
next to TAIL, and each has one inner and one outer met1 join on each side of
the array, so DP and DN carry equal wiring. An earlier drawing with both DP
joins on one side and both DN joins on the other differed by 367 aF, which is
about 10 mV of offset at the comparator. ``make symmetry`` checks DP against
DN inside every comparator.

The gate buses lie outside the rows, four levels each (VUP, VUN, VLP and VLN
over row 0 and the swapped order under row 1). Met3 lines on the left (VUP,
VLP) and right (VUN, VLN) join the two rows. Each of those lines spans every
gate level on both sides, so its shape is symmetric about the axis, and met2
stays free for the lines that leave the pair along its axis. The dummies have
their gates on a fifth bus and their outer strips on met1 stubs, both tied to
the VSS ring, so every dummy is an off device from TAIL to VSS.

An index outside 1 to 7, an odd finger count, unequal sides or a finger under
0.42 um is refused with an error that says which.

Blocks of the comparator
------------------------

The comparator is placed from cells of its own. Its GDS holds the input
pair (``kt_interp_pair_i_core``), the latch (``kt_latch_core``) and the P
side's trim bank (``kt_trim_bank_core``) as instances, and the N side's bank
is the same cell placed mirrored about the axis. A core cell holds the same
shapes as the block of the signed-off primitive cell without its labels,
because a comparator's ports must be labelled in its own top cell. The
drawing refuses a mirrored instance unless its shapes equal, layer by layer,
the N bank that the circuit description asks for. The bias, the clocked tail
and the bias reservoir are drawn in the comparator's own cell.

``diff_pair.py`` gives the ABBA/BAAB islands of a common-centroid pair,
``latch.py`` the NMOS and PMOS blocks of the StrongARM latch with the
precharge switches and the output inverters, ``trim_array.py`` the row of 31
trim branches of one output and ``gates.py`` the inverter halves that keep a
mirrored row symmetric. All of them are built on the shared-diffusion rows
of ``rows.py``. In the comparator the output inverters stay at the ends of
the latch rows, where they keep each row symmetric, so ``kt_inverter`` is
signed off on its own and is not placed in the comparator.

Sign-off
--------

``signoff run signoff/kurtile.toml`` checks DRC (the PDK's KLayout deck and
Magic's full rules), LVS with sizes and pins, and R and C extraction of all 21 cells.
It also runs the decision and interpolation benches on the seven extracted
comparators (Benches guide) and the planted faults. Every item of the
specification whose cell or bench is not built yet, and every row that is
missed, stays open, and ``signoff/pending`` lists each with its reason.
