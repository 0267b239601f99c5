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
study, not the table). ``make sizing-smoke`` runs three trials with one
candidate extracted; ``make test`` and CI run it, and it must complete and
write its report.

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
   (design review, finding R2).

The objectives are clock-to-output and energy. Errors, kickback (at most
14 mV) and the offset screen are constraints.

Last full study
---------------

``make sizing`` on 2026-12-19: 40 trials in 249 s on the 8-core machine,
which was shared with other runs at the time. No trial met every
constraint. Only trial 19 made no decision error at both corners; its
kickback broke the 14 mV limit because it drew a 40 fF CDAC unit. The front
of all trials is 5, 11 and 19, and all three were drawn, extracted with
``signoff extract`` and run again on the same decks:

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

Figures are the worst of ss -40 C and ff 125 C, from
``build/sizing/report.json`` of that run.

Chosen sizes
------------

Trial 19 is the library's default now (``circuit.ComparatorSizes``,
``circuit.UNIT_W``, ``circuit.UNIT_L`` and ``space.DEFAULT``): input units of
two 0.8/0.18 um fingers, tail 6 fingers, NMOS latch 16, PMOS latch 4, output
precharge 10, inverters 4, injection and enable devices 0.42/0.5 um, bias
source 0.42/4.0 um. It is the only trial with no decision error at both
corners and the only one of the front that passes the offset screen. Its
CDAC unit is raised from 40 to 150 fF; the CDAC is not drawn yet, so that
value is a rule for ``kt_cdac`` (see Kickback below).

Pre-layout against extracted for trial 19: clock-to-output 987 ps before
and 945 ps after extraction (-4.3 %), energy 1.450 pJ before and 1.521 pJ
after (+4.9 %). Both gaps are inside 15 %, so no estimate of the
primitives' reports is named as short here.

The six-corner figures of the chosen sizes come from ``signoff run
signoff/kurtile.toml`` in ``make test`` and are given in the Benches guide.
They still miss ``clock_to_output`` and ``energy``; the pending list holds
those rows.

Kickback
--------

The one-plate deck is compared once with a second simulation of the same
plate: ``python3 -m kurtile.sizing.kickcheck`` puts the VUP inputs of the
seven drawn pre-layout comparators on one floating plate and runs them
through a real clock edge, beside the one-plate deck with its ideal drain and
tail waveforms. With the former default sizes (0.42/0.15 um units, 70 fF
unit, 4.48 pF plate, ff 125 C) the deck gave 8.50 mV and the seven
comparators 10.85 mV, the deck 22 % low.

For trial 19's units the kickback follows the plate as the hand equation
``equations.kickback_dip`` says (charge over plate capacitance). These runs
of the one-plate deck were made for this guide:

.. list-table::
   :header-rows: 1

   * - CDAC unit
     - Plate (pF)
     - Deck (mV)
     - Hand, scaled from 31.8 mV at 2.56 pF (mV)
   * - 40 fF
     - 2.56
     - 31.8 (study)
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
from 0.15 to 0.055 um, a factor of 0.866 at 100 fF and 0.871 at 150 fF. A
100 fF unit breaks the 14 mV limit at the low corner, so the default is
150 fF.

What the loop does not cover yet
--------------------------------

- The offset screen counts the input units only. The review of the trim
  scheme (Design review, finding T5) found the latch devices dominate the
  offset of the first sizes on 30 seeds; the mismatch bench is not built.
- The decision runs of each trial cover two corners; the chosen sizes are
  judged at all six by ``signoff run``.
- The trim devices' length now comes from the study (0.5 um), but no trim
  bench exists, so its effect on the trim range is not measured; the review
  of the trim scheme (findings T1 to T4) found the range far short with any
  of these sizes.

Trials of the last full study
-----------------------------

.. include:: sizing_trials.rst
