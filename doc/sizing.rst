Sizing
======

The sizing loop in ``kurtile/sizing/`` searches the comparator's sizes with
Optuna against ngspice runs of the netlists that the library draws. This
guide tells you how to run it, what each trial does, what the last full
study found, and what it does not yet cover.

Running it
----------

``make sizing`` runs the full study: 40 trials, seed 11, six workers, the
Pareto front (at most five trials) drawn, extracted and simulated again. It
writes ``build/sizing/report.json`` and the trial table included below
(``doc/sizing_trials.rst``, written by ``kurtile.sizing.study``; edit the
study, not the table). ``make sizing-smoke`` runs three trials with two
workers and one candidate extracted. The test
``tests/test_sizing_study.py::test_smoke_study_repeats_with_two_workers``
runs that smoke study twice in CI and requires the two trial tables to be
equal.

Every worker has its own run folder under ``build/sizing/trial_NNN``, every
ngspice run has ``set num_threads=1``, the sampler is TPE with a fixed seed,
and the study stops after a fixed count of trials, never after a time.

What a trial does
-----------------

1. Picks one value of each quantity in ``space.CHOICES``: input unit width
   and length, tail, NMOS latch, PMOS latch, output precharge and inverter
   finger counts, the length of the injection and enable devices, the length
   of the bias source, and the CDAC unit capacitance.
2. Screens by the hand equations: ``equations.offset_sigma`` gives the offset
   sigma of eight units a side, which must be at most 10 mV (three sigma
   inside the 30 mV trim range).
3. Draws Q4 with those sizes and writes its pre-layout netlist with the
   drawn AD, AS, PD and PS of every device and the wiring estimate of every
   net.
4. Runs the decision deck at ss -40 C and ff 125 C and keeps the worst
   clock-to-output, errors and energy.
5. Runs the one-plate kickback deck: 28 input units under one floating top
   plate of 16 units over k (k = 0.25), precharged to VDD, at ff 125 C
   (design review, finding R2). The plate is drawn from kit MIM units
   (``sky130_fd_pr__cap_mim_m3_1``) of the trial's CDAC unit, so it takes the
   kit's low capacitor corner, which the limits file pairs with ff.
6. Reuses the runs of an earlier trial when the sampler proposes the same
   point again.

The objectives are clock-to-output and energy. Errors, kickback (at most
14 mV) and the offset screen are constraints.

Studies run so far
------------------

The first ``make sizing`` ran on 2026-12-19 with the former defaults
(0.42/0.15 um units, tail 4, latch 12 and 4, precharge 6, inverters 2) as its
first trial and with an ideal plate capacitor at its nominal value in the
kickback deck: 40 trials in 249 s on the 8-core machine, which was shared
with other runs at the time. No trial met every constraint. Only trial 19
made no decision error at both corners; its kickback broke the 14 mV limit
because it drew a 40 fF CDAC unit. The front of all trials was 5, 11 and 19,
and all three were drawn, extracted with ``signoff extract`` and run again on
the same decks (worst of ss -40 C and ff 125 C, from that run's
``build/sizing/report.json``):

.. list-table::
   :header-rows: 1

   * - Trial
     - Pre-layout (ps, pJ, errors)
     - Extracted (ps, pJ, errors)
     - Kickback (mV)
     - Offset sigma (mV)
   * - 5
     - no edge, 0.953, 2
     - no edge, 1.013, 2
     - 7.0
     - 15.6
   * - 11
     - 1257, 1.263, 2
     - 1239, 1.346, 2
     - 6.2
     - 10.8
   * - 19
     - 987, 1.450, 0
     - 945, 1.521, 0
     - 31.8
     - 7.4

Trial 19's sizes, with a 150 fF CDAC unit, became the defaults (next
section), and the kickback deck then drew its plate from kit MIM units. A
second run found the sampler trying one point up to seven times; the study
now reuses the runs of a point it has already tried and leaves repeats out
of the front. The last ``make sizing``, with that code and the new defaults
as its first trial, ran 40 trials (33 distinct points) in 158 s. Two trials
met every constraint: trial 0, the defaults (987 ps, 1.450 pJ, kickback
10.0 mV, offset sigma 7.4 mV), and trial 39 (1019 ps, 1.526 pJ, 8.6 mV,
9.1 mV). Trial 39 is beaten on both objectives, so the front is trial 0
alone. Its extracted run gave 945 ps, 1.521 pJ and no error, as in the first
run. The table at the end of this guide is that last run's.

The study asks the sampler for a batch of as many trials as it has workers,
runs the batch on the workers, and tells the sampler the results in trial
order before it asks for the next batch. With seed 11 the sequence of trials
is then the same whatever the order in which the workers finish. The two
runs above were made before this change, when trials were told as they
finished, so their sequences are not repeatable.

Chosen sizes
------------

Trial 0 of the last run (trial 19 of the first) is the library's default
(``circuit.ComparatorSizes``, ``circuit.UNIT_W``, ``circuit.UNIT_L`` and
``space.DEFAULT``): input units of two 0.8/0.18 um fingers, tail 6 fingers,
NMOS latch 16, PMOS latch 4, output precharge 10, inverters 4, injection and
enable devices 0.42/0.5 um, bias source 0.42/4.0 um, and a CDAC unit of
150 fF. The CDAC is not drawn yet, so that last value is a rule for
``kt_cdac`` (see Kickback below).

Pre-layout against extracted for the chosen sizes: clock-to-output 987 ps
before and 945 ps after extraction (-4.3 %), energy 1.450 pJ before and
1.521 pJ after (+4.9 %). Both gaps are inside 15 %, so no estimate of the
primitives' reports is named as short here.

The loop's own decision deck was set against the sign-off decision bench on
the chosen cell: the loop's extracted Q4 gave 945.376 ps at ss -40 C, and
``signoff run`` in ``make test`` gave 945.376 ps as the worst of its seven
extracted cells at ss_cold, Q4 at its -1 mV cycle in that run. For energy the
loop read 1.521 pJ for Q4 at ff 125 C and the bench 1.537 pJ a decision
over its seven cells at ff_hot, 1 % apart.

The six-corner figures of the chosen sizes come from ``signoff run
signoff/kurtile.toml`` in ``make test`` and are given in the Benches guide
(third attempt): no decision error at any corner, clock-to-output 425 to
945 ps against 500 ps, energy 1.12 to 1.54 pJ against 0.3 pJ. The pending
list holds the two missed rows.

Kickback
--------

The one-plate deck is compared with a second simulation of the same plate.
``python3 -m kurtile.sizing.kickcheck`` first runs the one-plate deck with its
ideal drain and tail waveforms, and then draws the seven pre-layout
comparators, puts their VUP inputs on one floating plate and runs them through
a real clock edge, both at ff 125 C.

.. list-table::
   :header-rows: 1

   * - Sizes and plate
     - One-plate deck (mV)
     - Seven comparators (mV)
   * - former defaults, 70 fF unit, ideal plate of 4.48 pF
     - 8.50
     - 10.85
   * - chosen sizes, 150 fF unit, ideal plate of 9.6 pF
     - 8.68
     - 10.03
   * - chosen sizes, 150 fF unit, plate of 64 kit MIM units
     - 9.95
     - 11.50

The deck reads 13 to 22 % low against the drawn comparators, so the chosen
unit's 14 mV limit is met with 2.5 mV to spare on the second reading.

For the chosen input units the kickback follows the plate as the hand
equation ``equations.kickback_dip`` says (charge over plate capacitance).
These runs of the one-plate deck with an ideal plate were made for this
guide:

.. list-table::
   :header-rows: 1

   * - CDAC unit
     - Plate (pF)
     - Deck (mV)
     - Hand, scaled from 31.8 mV at 2.56 pF (mV)
   * - 40 fF
     - 2.56
     - 31.8 (first study)
     - -
   * - 70 fF
     - 4.48
     - 18.42
     - 18.2
   * - 100 fF
     - 6.40
     - 12.96
     - 12.7
   * - 100 fF, MIM low
     - 5.54
     - 14.94
     - 14.7
   * - 150 fF
     - 9.60
     - 8.68
     - 8.5
   * - 150 fF, MIM low
     - 8.36
     - 9.95
     - 9.7

The MIM-low rows scale the plate by the kit's low corner of
``sky130_fd_pr__cap_mim_m3_1`` worked by hand for a square unit: the area
coefficient falls from 2.00 to 1.78 fF/um\ :sup:`2` and the width offset
from 0.15 to 0.055 um, a factor of 0.866 at 100 fF and 0.871 at 150 fF. The
deck with its plate drawn from kit MIM units gives 9.954 mV at 150 fF, the
same as the hand-scaled ideal plate (``tests/test_sizing_runner.py``). A
100 fF unit breaks the 14 mV limit at the low corner, so the default is
150 fF.

Offset screen
-------------

The screen's Pelgrom figure is compared with a second simulation of the same
devices: ``python3 -m kurtile.sizing.offsetcheck`` runs the schematic of
``kt_interp_pair_4`` at the library's unit with the kit's mismatch models
switched on, one ngspice run for each of the fixed seeds 1 to 30, at tt and
27 C, the inputs at the 1.575 V common mode, the drains held at 1.0 V and
200 uA in the tail. The offset of each seed is the current difference over
the differential transconductance, read from a second operating point 1 mV
apart. On 2026-12-19 it gave a sigma of 7.98 mV (mean -0.24 mV) against the
screen's 7.43 mV, 7 % apart, inside the spread that 30 seeds leave on a
sigma. The run covers the input pair only; the latch's share is the
mismatch bench's (not built).

What the loop does not cover yet
--------------------------------

- The offset screen counts the input units only. The review of the trim
  scheme (Design review, finding T5) found the latch devices dominate the
  offset of the first sizes on 30 seeds; the mismatch bench is not built.
- The decision runs of each trial cover two corners; the chosen sizes are
  judged at all six by ``signoff run``.
- The trim devices' length now comes from the study (0.5 um), but no trim
  bench exists, so its effect on the trim range is not measured; the review
  of the trim scheme (findings T1 to T4) found the range far short with the
  gated bias line itself.
- The space holds sizes only, no floorplan. The chosen cell carries about
  58 fF of estimated wiring on OP, and no point of either study came under
  900 ps at ss -40 C, so the clock_to_output row waits for the compact
  floorplan of the Benches guide.

Trials of the last full study
-----------------------------

.. include:: sizing_trials.rst
