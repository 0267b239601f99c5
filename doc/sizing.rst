Sizing
======

The sizing loop in ``kurtile/sizing/`` searches the comparator's sizes with
Optuna against ngspice runs of the netlists that the library draws. This
guide tells you how to run it, what each trial does, what the last full
study found, and what it does not yet cover.

Running it
----------

``make sizing`` runs the full study: 24 trials, seed 11, six workers, the
Pareto front (at most three trials) drawn, extracted and simulated again. It
writes ``build/sizing/report.json`` and the trial table included below
(``doc/sizing_trials.rst``, written by ``kurtile.sizing.study``; edit the
study, not the table). ``make sizing-smoke`` runs three trials with two
workers and one candidate extracted. A trial takes about ten minutes of one
core, so neither runs in CI. Instead
``tests/test_sizing_study.py::test_study_repeats_with_three_workers`` runs
the study's batch loop twice over 14 trials with a stand-in for the ngspice
runs that finishes in an order set by the point, and requires the two
sequences of trials to be equal.

Every worker has its own run folder under ``build/sizing/trial_NNN``, every
ngspice run has ``set num_threads=1``, the sampler is TPE with a fixed seed,
and the study stops after a fixed count of trials, never after a time.

What a trial does
-----------------

1. Picks one value of each quantity in ``space.CHOICES``: input unit width
   and length, tail, NMOS latch, PMOS latch, output precharge and inverter
   finger counts, the CDAC unit capacitance, and the trim: its scheme
   (``reset_tap`` or ``mirror_foot``, Comparator guide), the length of the
   injection and enable devices, the length of the bias source, the finger
   counts of the bias diode and reservoir, and the finger count of the PHIC
   switch or foot.
2. Screens by the hand equations: ``equations.offset_terms`` gives the offset
   sigma of eight input units a side and of both latch pairs (section Offset
   screen), which must be at most 10 mV (three sigma inside the 30 mV trim
   range).
3. Draws Q4 with those sizes and writes its pre-layout netlist with the
   drawn AD, AS, PD and PS of every device and the wiring estimate of every
   net. The pulse generator is drawn once for the study.
4. At ss -40 C and ff 125 C, runs the decision bench's cell procedure
   (``bench.decision_cell``, Benches guide) with the pre-layout pulse
   generator, and the trim bench's short form: thresholds at codes 0, +1,
   +31 and -31, and the memory (+200 mV against -200 mV) at codes 0 and +31.
   It keeps the worst clock-to-output (code 0 and trimmed), errors, energy,
   one-branch step, range (the smaller side) and memory.
5. Runs the one-plate kickback deck: 28 input units under one floating top
   plate of 16 units over k (k = 0.25), precharged to VDD, at ff 125 C
   (design review, finding R2). The plate is drawn from kit MIM units
   (``sky130_fd_pr__cap_mim_m3_1``) of the trial's CDAC unit, so it takes the
   kit's low capacitor corner, which the limits file pairs with ff.
6. Reuses the runs of an earlier trial when the sampler proposes the same
   point again. A point whose thresholds can't be found is recorded as
   failed, infeasible and last on both objectives, and the study goes on.

The objectives are clock-to-output and energy. Errors, kickback (at most
14 mV), the offset screen, the trim range (at least 45 mV, the design range
of rule 1 of the architecture), the step (at most 4 mV) and the memory (at
most 0.25 mV) are constraints.

Studies run so far
------------------

Two studies on 2026-12-19 chose the core sizes of the library's default,
trial 19 of the first study with a 150 fF CDAC unit: its extracted Q4 gave
945 ps and 1.521 pJ, within 5 % of its pre-layout figures, on the decision
deck of that time (default truncation tolerance, Benches guide, section
Accuracy). Their trials were told to the sampler as they finished, so their
sequences are not repeatable. The study now asks the sampler for a batch of
as many trials as it has workers, runs the batch, and tells the results in
trial order, so with seed 11 the sequence of trials is the same whatever the
order in which the workers finish.

The last ``make sizing`` ran on 2026-12-20 with the trim in the space, the
default point as its first trial, and the bench code of commit dae7c1d: 24
trials in 2466 s on the 8-core machine, shared with other runs. No trial met
every constraint. Six trials failed, four of them because the threshold at
code +31 or -31 did not settle in ten passes and two because a pair decided
backwards (the input above the guess went low and the one below went high),
all of them points with a 2-finger precharge or the mirror-foot trim, whose
threshold moves by several mV with the preceding decision. The trials that
gave figures show the trade that the memory constraint sets: trial 12, the
only one within 0.25 mV of memory (0.216 mV), has a range of 37.7 mV, under
the 45 mV design range, and a kickback of 21.3 mV; the trials with a range
over 45 mV kept 0.48 to 13.6 mV of memory. The front of all trials was 3, 4,
5, 13 and 15, and the first three were drawn, extracted and run again at
ss -40 C and ff 125 C:

.. list-table::
   :header-rows: 1

   * - Trial
     - Trim
     - Pre-layout (ps, pJ, range, memory)
     - Extracted (ps, pJ, range, memory)
   * - 3
     - reset tap, injection l 0.25, diode 4
     - 1100, 1.080, 21.5 mV, 0.261 mV
     - 1041, 1.135, 18.3 mV, 0.184 mV
   * - 4
     - reset tap, injection l 0.18, diode 6
     - 1041, 1.148, 28.2 mV, 1.487 mV
     - 1031, 1.222, 24.6 mV, 1.207 mV
   * - 5
     - mirror foot, injection l 0.5, diode 4
     - 1174, 1.041, 35.4 mV, 0.507 mV
     - no edge, 1.123, 33.5 mV, 0.374 mV

None of the three keeps the 30 mV range of the specification after
extraction, and trial 5 left a decision without an edge. The library
therefore kept the default point of the study, trial 0 (1119 ps, 1.282 pJ, step
1.61 mV, range 63.1 mV, memory 1.051 mV pre-layout), whose extracted cells
meet the four trim rows at six corners (Benches guide). The memory row is
missed by every point that the study tried with enough range, so the next
attempt changes the circuit (a TAIL reset, Design review N4) rather than
the sizes.

Chosen sizes
------------

The library's default (``circuit.ComparatorSizes``, ``circuit.UNIT_W``,
``circuit.UNIT_L`` and ``space.DEFAULT``) is input units of two 0.8/0.18 um
fingers, tail 6 fingers, and since attempt 5 of the decision rows (Benches
guide) latch rows of 1 um fingers: NMOS latch 8, PMOS latch 4, output
precharge 6, inverters 2. Before it the latch rows had 0.5 um fingers
(NMOS latch 16, PMOS latch 4, output precharge 10, inverters 4), and the
study above was run with those; the sizing space keeps each row's finger
width from the library's default and varies the finger counts only. The
default also holds a CDAC unit of 150 fF, and the reset-tap trim with injection
and enable devices of 0.42/0.15 um, a bias source of 0.42/4.0 um, a 2-finger
diode, a 24-finger reservoir and a 4-finger PHIC switch. The CDAC is not
drawn yet, so the unit is a rule for ``kt_cdac`` (see Kickback below).

Pre-layout against extracted for the study's default point (0.5 um latch
rows) at ss -40 C and ff 125 C: clock-to-output 1119 ps before and the decision bench's 1039.8 ps
worst after extraction (trimmed decisions, ss -40 C), energy 1.282 pJ
before and 1.354 pJ after (+5.6 %). The delays of the two are not like for
like: the loop's figure is the worst of code 0 and the trimmed decisions of
one cell at two corners, pre-layout, with one extracted generator load, and
the bench's the worst of seven extracted cells.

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
sigma. The run covers the input pair only.

The screen also counts the latch pairs (``equations.offset_terms``). The
threshold difference of each latch pair comes from the kit's nfet or pfet
mismatch term. It is divided by the gain that the input stage has built on
the pair's nodes when the pair turns on, and the three terms add in power.
The screen takes a gain of 2.45 for both pairs. That is the DP - DN that a
1 mV input left when the latch NMOS turned on, in the second reading of the
step on the extracted Q4 at ss -40 C (Benches guide, section Second
readings). It was chosen with the mismatch bench's result already known, so
the comparison below is not an independent check. The PMOS pair turns on
later, after more gain, so its term is overstated.

For the sizes of attempt 5 the screen gives 7.43 mV for the input units,
4.17 mV for the latch NMOS and 4.36 mV for the latch PMOS, 9.57 mV in all,
which passes the 10 mV limit. The mismatch bench of the
``signoff run signoff/kurtile.toml -j 6`` at commit e13d03f gave 11.74 mV
on the same drawing over 30 samples at tt -40 C (Benches guide, section
Mismatch results). The screen therefore reads 0.82 times the bench and
passes a drawing that the bench puts past the limit. This is a listed miss
in ``tests/test_offset_screen.py``. The gain is the same for every point of
the space, although it changes with the input unit and the tail. When you
have read the gain at the corner you need, pass it as
``space.screen(point, latch_gain=...)``. The trials table below was made
with the screen of the input units only.

What the loop does not cover yet
--------------------------------

- The latch gain of the offset screen is one reading, taken at ss -40 C on
  one drawing, and is not derived for each point.
- The runs of each trial cover two corners, ss -40 C and ff 125 C; the
  review of the reset-tap trim found the range shortest at ff -40 C
  (Design review, N1). The chosen sizes are judged at all six corners by
  ``signoff run``.
- The short trim form measures the memory at codes 0 and +31 only, and no
  branch mismatch.
- The space holds sizes and the trim scheme, no floorplan and no core
  topology. The chosen cell carries about 51 fF of extracted wiring on OP,
  and no point of any study came under 900 ps at ss -40 C, so the
  clock-to-output row waits for the compact floorplan.

Trials of the last full study
-----------------------------

.. include:: sizing_trials.rst
