Primitives
==========

Every primitive is a Python function that takes a circuit description and
returns a klayout.db cell with a report. Coordinates are integers in 1 nm
database units, and every vertex lies on the 5 nm manufacturing grid. You get
the layer numbers from the kit's layer-properties file, the rule values from
the messages of the kit's KLayout DRC deck (the few that the deck does not
state are listed under their rule names in ``kurtile/tech.py``), the smallest
transistor (0.42/0.15 um) from the kit's Magic device defaults and the wiring
capacitance coefficients from the nominal extraction style of Magic's tech
file. If ``PDK_ROOT`` is unset, points at a folder without sky130A, or you
ask for another kit, ``kurtile.tech.load`` stops with an error that names
what is missing.

The report
----------

Each primitive reports, for every device, its drawn width, length and finger
count, AD, AS, PD and PS from the drawn diffusion, and the centroid of its
gates. A diffusion strip shared by two fingers is split equally between them,
and the perimeter is the whole strip outline, gate edges included, which is
how Magic reports it. For every net, the report gives an estimate of the
wiring capacitance in fF: area and fringe capacitance to substrate, sidewall
coupling between nets on one layer (coefficient over spacing plus offset) and
overlap coupling between layers. Poly over diffusion counts as gate and is
left out. The pre-layout netlist (``build/prelayout/CELL.spice``) carries the
diffusion on every device line and the wiring as capacitors, coupling kept
between its two nets.

The estimate was compared with Magic's extraction of the same cells
(``signoff extract signoff/kurtile.toml CELL``, read with
``kurtile.extracted``). Area and fringe capacitance to substrate count only
where no lower conductor shields the wire. On ``kt_interp_pair_1``,
``kt_interp_pair_4`` and ``kt_interp_pair_7``, drawn with the former
0.42/0.15 um unit before the sizing study, the estimate lies between 0.93
and 1.22 times Magic's total on every signal net, and the coupling terms agree
within about 10 % where they are large (DP to TAIL 3.58 fF against Magic's
3.57 fF on an earlier drawing of the pair). ``tests/test_against_magic.py`` holds DP, DN, TAIL, VUP and VLN of
``kt_interp_pair_4`` between 0.8 and 1.25 times Magic's value and the summed AD
and AS of DP, DN, TAIL and VSS within 2 %; they pass on the 0.8/0.18 um
unit in ``make test``.

Unit MOS
--------

``unit_mos.draw`` places nf fingers of one ``nfet_01v8`` or ``pfet_01v8`` in a
row with shared diffusion. Source and drain strips alternate, starting with
the source. Each strip carries licon, li1 and mcon over the diffusion and a
met1 strip down to its met2 track, and each gate has its contact head above
the row on a met1 bus. The cell ``kt_nmos_unit`` (10.60 um\ :sup:`2`) and
``kt_pmos_unit`` (11.34 um\ :sup:`2`) hold one unit of two 0.8/0.18 um fingers,
the library's input unit chosen by the sizing study,
with its guard ring, and their ports are D, G, S and B. Areas are the
``area_um2`` figures of ``signoff run signoff/kurtile.toml``.

Widths under 0.42 um, lengths under 0.15 um and sizes off the 5 nm grid are
refused. ``make sweep`` draws 24 random units (seed 7) and signs off their
DRC and LVS. Two more draws of 60 units each (seeds 11 and 23) were run with
``python3 -m kurtile.sweep --count 60 --seed N`` and were clean.

Guard rings
-----------

``guard_ring.draw`` closes a ring of tap, li1 and met1 around a box, 0.2 um
clear of it, with licons and mcons along every side. An NMOS ring is p-tap
under psdm. A PMOS ring is n-tap under nsdm inside an n-well that also covers
everything the ring encloses.

Interpolating pair
------------------

``interp_pair.draw`` draws the 32 input fingers of comparator Qi: M1 (i units,
gate VUP) and M2 (8 - i units, gate VLP) drain into DP, M3 (i units, gate VUN)
and M4 (8 - i units, gate VLN) drain into DN, and all four share TAIL. A unit
is two fingers. The fingers sit in two rows of 16 with a dummy at each end of
each row. A unit of M1 has one finger at row r, column c and the other at row
1 - r, column 15 - c, and the matching unit of M3 takes (r, 15 - c) and
(1 - r, c). Every device's centroid is therefore the array centre, and
``interp_pair.centroid_faults`` names any device whose centroid lies more
than one grid step from the others.

Adjacent fingers share a drain strip, so the positive side occupies the left
half of row 0 and the right half of row 1. Row 1 is drawn as the mirror image
of row 0 with the positive and negative nets exchanged, about the pair's
axis, the TAIL track. Between the rows run five met2 tracks one pitch
(0.42 um) apart: DP, DN, TAIL, DP and DN. All four drain tracks have the same
length, each drain net has one track next to a row and one next to TAIL, and
each has one inner and one outer met1 join on each side of the array, so DP
and DN carry equal wiring. Magic's extraction of ``kt_interp_pair_1``,
``kt_interp_pair_4`` and ``kt_interp_pair_7`` gave DP and DN within 0.01 aF
of each other (7.93 to 7.95 fF each) with the former 0.42/0.15 um unit; the
drawing of the pair is the same for the 0.8/0.18 um unit, and ``make
symmetry`` checks DP against DN inside every comparator. An earlier drawing with both DP joins
on one side and both DN joins on the other differed by 367 aF, which is about
10 mV of offset at the comparator.

The gate buses lie outside the rows, four levels each (VUP, VUN, VLP, VLN over
row 0 and the swapped order under row 1), and met3 lines on the left (VUP,
VLP) and right (VUN, VLN) join the two rows. Each of those lines spans every
gate level on both sides, so its shape is symmetric about the axis, and met2
stays free for the lines that leave the pair along its axis. The dummies have
their gates on a fifth bus and their outer strips on met1 stubs, both tied to
the VSS ring, so every dummy is an off device from TAIL to VSS. Each cell is
139.5 um\ :sup:`2` with the library's 0.8/0.18 um unit.

m = 0, m = 8, an odd finger count, unequal sides or a finger under 0.42 um
are refused with an error that says which.

Sign-off
--------

``signoff run signoff/kurtile.toml`` checks DRC (the kit's KLayout deck and
Magic's full rules), LVS with sizes and pins, and extraction of all nine
cells. Every other item of the specification stays open until its cell or
bench exists, and ``signoff/pending`` lists each with its reason.
