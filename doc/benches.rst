Benches
=======

``signoff run`` simulates four benches on the extracted cells at all six
corners. The decision, trim and history benches run one comparator at a
time, with the extracted pulse generator ``kt_pulse`` driving its PHIC. They
are commands (``benches/bench.py``) that write their own ngspice decks,
because each threshold is found by a search over several runs. The
interpolation bench is a plain deck written by ``benches/decks.py``
(``python3 benches/decks.py`` rewrites it) and read by ``benches/post.py``.
Each bench prints the figures that the specification judges, together with
its simulated nanoseconds and its run time.

The common mode of all inputs is 1.575 V, the level the top plates take with
CM2 sampled at VDD (design review C4). Every output carries 10 fF. The clock
runs at 400 MHz with 1.22 ns high, so a cycle is 2.5 ns. CLK comes from an
ideal source with 30 ps edges at the comparator's pin, and every figure of
the guides assumes that edge. A slower edge narrows the trim range, and a
buffered edge several times slower takes it below the specification's 30 mV
at tt -40 C and ss -40 C. The array's clock driver must therefore give each
comparator's CLK pin an edge that fast.

How a run is built
------------------

Every run of the command benches is one comparator over a list of cycles.
Each cycle has a differential input, a trim code and PHIC either running or
held low. The input is split equally about the common mode on both pairs.
The code lines change 0.3 ns before a rising CLK edge. PHIC comes from the
extracted ``kt_pulse``, clocked by the bench's CLK. Besides the simulated
comparator, PHIC carries the PHIC gates of six more comparators (read from
the cell's own netlist and added up into one device of each size) and
18 fF of wiring. A run that holds PHIC low drives PHIC with a 0 V source
instead. Every run starts with four warm-up cycles at ±50 mV.

The runs use KLU, a largest time step of 50 ps and ``trtol = 1`` (see
Accuracy below). The waveforms of OP, ON, OUTP, OUTN, CLK and PHIC and the
supply currents are written out and read in Python (``benches/cycles.py``).

For each cycle the reader takes the following:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Reading
     - How it is made
   * - delay
     - from the middle of CLK's rising edge to OUTP or OUTN crossing VDD/2;
       an edge that never comes within the cycle counts as 1 s
   * - decision
     - OUTP high and OUTN low, or the reverse, 1.1 ns after the edge; a
       cycle whose outputs have not moved is judged by the sign of OP - ON
       at the end of its trace
   * - differential
     - OP - ON every 10 ps for 1.2 ns after the edge (the trace)

Thresholds
----------

A threshold is found from pairs of decisions, one above and one below a
guess. The two traces of a pair are read at the latest point where both are
still under 0.3 V, before regeneration, and the threshold is the input where
the line through the two readings crosses zero. The decisions themselves
bound the threshold from both sides, and a reading that lies outside those
bounds is not used. A wide pass (±15 mV) gives the first guesses, and narrow
passes (±3 mV) follow until each pair's crossing lies within 1 mV of the
pair's middle. A pair that does not straddle its threshold moves towards
it. The crossing leans towards the pair's nearer decision, so it can swing
from side to side between passes: after two misses the pair is re-centred
where the line through them crosses zero. Where a crossing lies outside the
bracket that the decisions of earlier passes left, the search bisects on the
decisions with a narrower pair. In one CI run this narrowed a timed pair of
the decision bench (Q2 at ff -40 C, code -31) to 0.4 mV, and the decision
below it went the wrong way; a half-way step after a first small miss had
been added for that run and was taken out again.

Unless a threshold names its preceding decisions, the decision above the
guess is measured first and the one below right after it. The first pair of
a run is led by two cycles at the guess +50 and -50 mV, and after a code
change of 8 codes or more the new code runs for six cycles about the guess
before its pair (with PHIC held low these settling cycles are left out,
because no current flows). So every decision above a guess follows a
decision below a threshold, and every decision below follows one above.

Decision bench
--------------

The bench runs each of the seven cells in turn.

1. Code 0 at -200, +1, +200 and -1 mV. Each small input follows a large one
   of the other sign.
2. The thresholds at codes +31 and -31, each after a -200 mV decision and
   after a +200 mV decision. The first cell searches them from wide passes;
   each later cell starts from the thresholds of the cell before.
3. Pairs 1 mV on each side of those four thresholds, re-centred until each
   pair's crossing lies within 0.2 mV of its middle. The decision above is
   timed after -200 mV and the one below after +200 mV, as at code 0.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - How it is made
   * - ``clock_to_output_ps``
     - the delays of the +1 mV and -1 mV decisions of step 1, every cell
   * - ``clock_to_output_trimmed_ps``
     - the delays of the four timed decisions of step 3, every cell (the
       project's row ``clock_to_output_trimmed``, at most 500 ps)
   * - ``errors``
     - wrong decisions among the four cycles of step 1, the timed decisions
       and the -200 or +200 mV decisions before them
   * - ``energy_pj``
     - VDD times the positive charge of VDD, CLK and the 62 code sources,
       plus a seventh of the charge of the generator's supply and of its own
       CLK source, over the windows of the timed pairs (four cycles each) at
       full code, divided by their 16 decisions
   * - ``energy_<part>_pj``
     - the same energy split by part (section Energy by part), every cell
   * - ``offset_mv``
     - the code-0 threshold, interpolated between the +1 mV and -1 mV
       cycles of step 1
   * - ``threshold_plus_mv``, ``threshold_minus_mv``
     - the mean of the two thresholds at code +31 and at code -31
   * - ``history_mv``
     - the larger difference between the thresholds after -200 mV and after
       +200 mV, at code +31 or -31
   * - ``phic_fall_ps``, ``phic_rise_ps``
     - PHIC's falling and rising 50 % points after CLK's rising and falling
       50 % points, in the first run of each cell

Trim bench
----------

The trim bench sweeps every code of Q4 from -31 to +31 in narrow passes,
after a wide pass at codes -31, -24, -17, -10, -4, 0, 4, 10, 17, 24 and 31
(less than 8 codes apart, so the pass needs no settling cycles) gives the
first guesses. Every code is measured in the dense pass, each right after
the code below it, because a threshold moves with the code before it (see
Results); settling the anchors narrow first and sweeping only the other
codes gave no shorter run and measured the anchors in another context.
Then the bench finds codes -31, 0 and +31 of Q1 and Q7, starting from Q4's
thresholds.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - How it is made
   * - ``range_positive_mv``
     - threshold at code +31 minus that at code 0, for Q4, Q1 and Q7
   * - ``range_negative_mv``
     - threshold at code 0 minus that at code -31, for the same cells
   * - ``step_max_mv``
     - the largest step between adjacent codes of Q4, in size
   * - ``reversals``
     - the steps of Q4 that are reversed or smaller than a quarter of the
       mean step, so a dead code counts
   * - ``mean_step_mv``
     - Q4's range from -31 to +31 over 62 steps

The bench prints Q4's threshold at every code to its log
(``command.log`` of each corner).

History bench
-------------

The history bench holds the memory and PHIC-held-low cases of the trim.
They were part of the trim bench at first. They are a bench of their own
because they need none of the sweep's thresholds, so ``signoff run`` can run
them beside the trim bench.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - How it is made
   * - ``memory_mv``
     - Q4's threshold at codes 0, +31 and -31, each found with both
       decisions of every pair following a +200 mV decision and again
       following a -200 mV one; the largest difference (the project's row
       ``trim_memory``, at most 0.25 mV)
   * - ``code_zero_mv``
     - the mean of the two code-0 thresholds above, code 0 held since its
       settling cycles
   * - ``phic_low_mv``
     - with PHIC held low, Q4's threshold at codes 0, ±1, ±2, ±4, ±8, ±16 and
       ±31 against ``code_zero_mv``; the largest difference (the project's row
       ``trim_phic_low``, at most 0.5 mV)

The PHIC-held-low thresholds are measured against code 0 held steady, not
against code 0 of the sweep, because the sweep reads code 0 right after code
-1, and that code's last reset moves code 0 by up to 1.6 mV (see the
results).

Interpolation bench
-------------------

Each cell's four inputs are driven with the coarse-phase top-plate voltages
of k = 0.25 (``kurtile.equations.coarse_top_plates``) for VIP 2 mV above and
2 mV below its threshold i/8·VDD, after a cycle at the threshold itself. The
threshold is interpolated from OP - ON sampled when the outputs' common mode
has fallen by 0.6 V, and ``threshold_error_mv`` is its distance from i/8·VDD
in mV at VIP. The deck runs with ``trtol = 1`` and a 20 ps step.

Mismatch bench
--------------

``benches/mismatch.py`` runs Q4 once for each of 30 samples at tt -40 C,
the first typical corner. signoff gives each sample its own seed and the
kit's mismatch models (``MC_MM_SWITCH=1``), and the bench refuses a model
header without them. The pulse generator, warm-up and threshold search are
those of the other command benches. Each sample finds the thresholds of
codes 0, +31 and -31 and prints the offset (the code-0 threshold), both
ranges and ``offset_margin_mv``, how far 0 mV lies inside the span from the
threshold of code -31 to that of code +31 on the nearer side (negative
outside it). The wide pass starts from the nominal thresholds with pairs
20 mV each side, and the narrow pass uses the trim bench's pairs and
tolerance. With ``--sweep`` (``make mc``), seeds 1, 2 and 3 also sweep
every code and print ``step_max_mv`` and ``reversals``, which no row of the
specification judges under mismatch. ``make mc`` runs the bench on 300
samples outside CI.

A first run of the bench on the drawing of attempt 4 (``signoff sim
signoff/kurtile.toml mismatch -j 2``, 2026-12-20) gave an offset sigma of
15.5 mV (worst -34.7 mV), ranges from 11.3 to 80.2 mV with a sigma of 18 to
19 mV, and a margin of at least 5.3 mV. Seed 2's trim was nearly flat, 0.38
mV a code, and the three swept seeds had 5 to 8 reversals and steps up to
6.5 mV. The injection devices are of the least size and conduct in weak
inversion, where their current follows the threshold mismatch
exponentially, so the range spreads as widely as the offset (Design review,
N3, ``planned:fix:trim_injection_length``). The results of attempt 5 are in
section Mismatch results below.

The Pelgrom screen of the sizing loop counts the input units only and gives
7.4 mV for the library's unit. The same law, with the kit's nfet
coefficient (``equations.kit_vt_coefficient``) taken for both pairs, gives
15.6 mV for the NMOS latch pair of attempt 4 and 31 mV for its PMOS pair,
read at the input one for one, and together with the input units 35.5 mV; the bench's 15.5 mV lies
between the input units alone and that upper bound, so the latch devices
count and are attenuated by the input stage's gain. On attempt 5 the same
reading gives 10.2 mV for the NMOS pair, 14.4 mV for the PMOS pair and
19.2 mV in all, against the bench's 11.7 mV. The screen does not yet
count them (pending row ``planned:sizing:offset_screen_latch``).

Mismatch results
~~~~~~~~~~~~~~~~

On the drawing of attempt 5, in the ``signoff run signoff/kurtile.toml -j 6``
of 2026-12-20, the 30 samples at tt -40 C gave:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Mean
     - Sigma
     - Worst
     - Samples missed
   * - offset (mV)
     - +0.44
     - 11.74
     - +26.10 (sample 30)
     - (not a row)
   * - range, code 0 to +31 (mV)
     - 33.65
     - 12.70
     - 12.71 (sample 26)
     - 15 of 30 under 30 mV
   * - range, code -31 to 0 (mV)
     - 34.63
     - 12.84
     - 16.02 (sample 30)
     - 15 of 30 under 30 mV
   * - margin of 0 mV inside the span (mV)
     - 24.92
     - 15.86
     - -10.07 (sample 30)
     - 1 of 30 under 0 mV

The stronger latch of attempt 5 took the offset sigma from 15.5 to 11.7 mV
and the nominal range at tt -40 C from 56 to 38 mV, so the spread of the
trim current now takes half the samples under the 30 mV limit, and sample
30, whose offset of +26.1 mV exceeds its 16.0 mV range towards code -31,
misses ``offset_within_trim``. The sweeps of seeds 1, 2 and 3 in the same
run gave largest steps of 3.55, 6.22 and 4.76 mV with 10, 9 and 12 codes
reversed or under a quarter of the mean step, so the branch currents under
mismatch are not monotonic either. Both call for injection devices in
strong inversion or far longer (``planned:fix:trim_injection_length``).

The bench took 3055 core-seconds in that run, 1056 of them for the three
sweeps, beside the other benches on six cores. CI on 2 cores can't hold the
sweeps as well, so ``signoff run`` leaves them out and ``make mc`` runs them
(``-D mismatch_sweep=--sweep``, pending row
``planned:bench:mismatch_sweep_in_ci``).

Accuracy
--------

With ngspice's default truncation tolerance (``trtol = 7``), the delay of a
decision 10 mV past its threshold at ss and -40 C moved with the largest
time step: 838 ps at 20 ps, 867 ps at 50 ps, 600 ps at 10 ps and 613 ps at
5 ps, all on the same 30 ns deck of the extracted Q4. With ``trtol = 1`` a
50 ps step gave 609 ps, and the other cycles of the deck agreed with the
5 ps run within 4 ps. KLU gave the same figures as the default solver, 20 %
faster. The benches therefore run with ``trtol = 1``, KLU and a 50 ps step.
The figures of the earlier attempts in the tables below (attempts 0 to 3)
were made with the default tolerance and a 20 ps step, so their delays near
threshold read late.

Second readings
---------------

``benches/crosscheck.py`` reads three figures of the benches a second way on
``kt_comparator_q4``, with the same deck writer, pulse generator and warm-up
as the benches. It prints both values, their difference and PASS or FAIL
against a stated tolerance, and exits with 1 when a judged reading fails or
can't be read. You give it the model header of one corner and the extracted
netlists that hold ``kt_comparator_q4`` and ``kt_pulse``::

   python3 benches/crosscheck.py all --header HEADER --netlist CELLS --out FOLDER

``make crosscheck`` runs it on the ``header.spice`` and ``cells.spice`` that
``signoff sim signoff/kurtile.toml trim --corner ss_cold`` leaves in
``build/signoff/kurtile.sim.trim/spec/trim/ss_cold/``, so you run that first.
At most two ngspice runs go at once, each on one thread.

.. list-table::
   :header-rows: 1
   :widths: 16 30 30 24

   * - Reading
     - First value
     - Second value
     - Tolerance
   * - threshold at code +16
     - ``cycles.search`` on ``Target(16)``, as the trim bench settles a code
     - bisection on single decisions, to a bracket 0.1 mV wide, once after
       the cycles that come before the pair's decision above and once after
       those before its decision below; the mean of the two
     - 0.5 mV, and the threshold must lie more than 1 mV from zero, so a
       swapped sign or a factor of 2 fails
   * - one-branch step
     - threshold at code +1 minus code 0, and code 0 minus code -1, from one
       ``cycles.search`` of the three codes
     - by hand: the extra droop of the trimmed output at the end of the
       reset, times I\ :sub:`D`/g\ :sub:`m` of the input pair at its peak
       current, over the fall of DP and DN below VDD when the latch NMOS turn
       on, all read from one decision at each code
     - a factor of 1.5 either way, for both steps
   * - clock-to-output at code 0
     - ``cycles.readings`` of the +1 mV and -1 mV decisions
     - ngspice's own ``meas`` on the same run, from the same edge point
     - 2 ps

On the extracted cells of this issue's drawing at ss and -40 C (the header
and netlists of a ``signoff sim`` trim run), the script simulated 619 ns in
32 runs in 178 s and gave:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Reading
     - First value
     - Second value
     - Result
   * - threshold at code +16
     - 30.113 mV
     - 30.075 mV (29.279 and 30.871 mV)
     - PASS, 0.038 mV apart
   * - step, code 0 to +1
     - 1.826 mV
     - 0.604 mV
     - FAIL, a factor of 3.02 (listed miss)
   * - step, code -1 to 0
     - 1.103 mV
     - 0.610 mV
     - FAIL, a factor of 1.81 (listed miss)
   * - OUTP at +1 mV
     - 870.844 ps
     - 870.840 ps
     - PASS
   * - OUTN at -1 mV
     - 867.972 ps
     - 867.970 ps
     - PASS

The two bisections of the threshold lie 1.59 mV apart, because the
threshold depends on the preceding decision (the memory of the history
bench). A pair whose decisions follow different decisions therefore reads
about the mean of the two, and that is what the reading judges. Against the
bisection after the decision above alone, the search lies 0.83 mV off; that
comparison is printed as a listed miss and not judged.

The hand estimate of the step misses by a factor of 1.8 to 3. It was fixed
before the search's steps were seen and is kept as it is. Two runs outside
the script showed why: a +1 mV input leaves DP - DN at -2.45 mV when the
latch NMOS turn on, about half of what the formula assumes, and after that
point the differential on DP and DN collapses and reverses while the droop
stays on the outputs, so the droop acts for longer than the integration the
formula counts. The formula that the issue named, the branch current over
the input pair's g\ :sub:`m` (0.46 mV), does not apply to the reset-tap
trim, because its branch current flows only in the reset and never meets
the pair's current. The step asymmetry (1.83 mV up against 1.10 mV down)
follows from code 0 read after code -1 (see the history bench).
``tests/test_crosscheck.py`` holds both step misses as expected failures.

Node capacitance
----------------

``make nodecap`` extracts the seven comparators (``signoff extract``, the
same netlists that ``signoff run`` simulates) and runs ``python3 -m
kurtile.nodecap`` on them. For OP, ON, DP, DN, the common source node TAIL,
CLK and PHIC it prints the extracted wiring against the node's budget in the
architecture (section Comparator Qi), the device capacitance on the node and
their total. The pieces of a net in an R and C netlist count as the net, and
a capacitor between two pieces of one net loads nothing. Device capacitance
is a hand estimate from the extracted device lines: gate area times Cox plus
the overlap on both sides for every gate on the node, and zero-bias junction
capacitance (area, sidewall and gate edge, as BSIM4 does with
``permod = 1``) for every drain and source on it, with the kit's tt
coefficients of ``nfet_01v8`` and ``pfet_01v8``. A node over its budget
fails the check unless ``signoff/nodecap.misses`` lists it, and a missing
node or an unreadable netlist always fails.

On the drawing of attempt 5 (Q4, C-only extraction, ``make nodecap`` of
2026-12-20; Q1 to Q7 agree within 0.05 fF), with the wiring of attempt 4 in
the last column:

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 17 17 16

   * - Node
     - Wiring (fF)
     - Budget (fF)
     - Devices (fF)
     - Total (fF)
     - Attempt 4 wiring (fF)
   * - OP, ON
     - 41.6
     - 5
     - 32.9
     - 74.5
     - 50.9
   * - DP, DN
     - 27.7
     - 3
     - 11.8
     - 39.5
     - 31.3
   * - TAIL
     - 14.0
     - 3
     - 15.7
     - 29.7
     - 14.0
   * - CLK
     - 21.4
     - 6
     - 33.9
     - 55.4
     - 24.0
   * - PHIC
     - 1.3
     - 3
     - 5.8
     - 7.2
     - 1.3

Six of the seven nodes are over budget on every comparator, all 42 of them
listed misses.

The primitives' wiring estimate (Primitives guide, section The report) is
what the sizing loop sees before layout. ``make nodecap`` also compares it
with the extraction of each comparator (``python3 -m kurtile.nodecap
--prelayout build/prelayout/CELL.spice build/extracted/CELL.spice``), and
fails on any node more than 15 % off, the tolerance that the sizing loop
needs. On Q4 of attempt 5 (the build and C-only ``signoff extract`` of
commit f98f304, the figures of ``tests/test_against_magic.py -s``; Q1 to Q7
agree within 0.3 points):

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Node
     - Estimate (fF)
     - Extracted (fF)
     - Error
   * - OP, ON
     - 43.0
     - 41.6
     - +3.4 %
   * - DP, DN
     - 28.3
     - 27.7
     - +2.1 %
   * - TAIL
     - 13.4
     - 14.0
     - -3.9 %
   * - CLK
     - 21.2
     - 21.4
     - -1.1 %
   * - PHIC
     - 1.30
     - 1.32
     - -1.4 %
   * - OUTP, OUTN
     - 7.12
     - 7.48
     - -4.8 %

The estimate before commit 4e9cf0a read CLK 22 % low, TAIL 13 % and PHIC
12 %, because it dropped the fringe of every edge that crossed a lower
conductor, which left the 47 um met4 clock line with no fringe at all. The
model variants were chosen with the Q4 and pair extractions in view, so this
agreement is not a held-out test, and Q1 to Q7 are near copies of Q4.

The report also gives a hand estimate of the energy a decision, C x VDD x
swing summed over the parts, with the swings of the design: VDD on DP and
DN, VDD on the output that falls and 0.6 V on the other, 1.0 V on TAIL,
VDD on CLK and PHIC, and VDD on the buffer output that switches with its
10 fF load. For Q4 of attempt 5 at 1.8 V it gives DP and DN 256 fJ, TAIL
54 fJ, OP and ON 322 fJ, CLK 179 fJ, PHIC 23 fJ and the buffers 65 fJ, 899 fJ
in all. It leaves out the reset taps' Y and Z nodes, the trim current and
bias and the crowbar current, and the decision bench measures 1.204 pJ at
tt -40 C (Results), so the parts it counts make up three quarters of the
measured energy and a factor of 2 in either would show. The decision bench's
own split is in section Energy by part.

Energy by part
--------------

The decision bench runs a copy of each comparator with a zero-volt source in
series with every device that draws from VDD or from an output into a reset
tap (``benches/energy.py``). Each device is given a part by the nets on its
terminals, and a device that fits no part stops the bench. The charge of
each part is taken over the same windows as ``energy_pj``, while its source
drives current into the devices, and the parts add up to ``energy_pj``.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - What it holds
   * - ``outputs``
     - the output precharge switches MR1 and MR2, less the taps: OP and ON,
       and the part of DP, DN and TAIL that the latch NMOS pass back up in
       reset
   * - ``taps``
     - the reset taps MSP and MSN: the Y and Z nodes and the trim current,
       at full code
   * - ``drains``
     - the DP and DN precharge switches MR3 and MR4: DP and DN, and TAIL
       through the input units
   * - ``latch``
     - the latch PMOS MP1 and MP2: regeneration and the latch's crowbar
       current
   * - ``buffers``
     - the PMOS of the output inverters: OUTP and OUTN with their 10 fF
       loads and the inverters' crowbar current
   * - ``bias``
     - the trim bias source MBS
   * - ``supply_rest``
     - the rest of the supply's charge: wiring to VDD lines and the PMOS
       drain junctions to their n-well
   * - ``clock``, ``phic``, ``code``
     - the CLK source, a seventh of the generator's, and the 62 code lines
       (their gates)

On Q4 at ff 125 C (``signoff sim signoff/kurtile.toml decision --corner
ff_hot -D decision_cells=kt_comparator_q4`` at commit 021e388, drawing of
attempt 5, C-only extraction) the bench gave:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Energy (fJ)
     - Share
   * - outputs
     - 233.1
     - 17 %
   * - taps (trim current, Y and Z)
     - 231.0
     - 17 %
   * - drains
     - 240.3
     - 18 %
   * - latch
     - 162.4
     - 12 %
   * - buffers
     - 104.1
     - 8 %
   * - bias
     - 28.3
     - 2 %
   * - supply rest
     - 58.0
     - 4 %
   * - clock
     - 256.5
     - 19 %
   * - PHIC (a seventh of the generator)
     - 37.6
     - 3 %
   * - code lines
     - 6.8
     - 1 %
   * - **energy_pj**
     - **1358.3**
     - 

The hand estimate of section Node capacitance gives 632 fJ for DP and DN,
TAIL and OP and ON together, against 635.8 fJ for the outputs, drains and
latch parts here, which together recharge those nodes. The hand figure for
CLK, 179 fJ, reads 0.70 times the clock part. The clock also supplies the
Miller charge of the precharge switches and the tail, whose drains move
while CLK is high, and the hand figure counts only the gate capacitance
once. The taps, which the hand estimate leaves out, take as much as the
outputs at full code, so the trim's share is the largest single part after
the clock.

Each part's current is summed over its devices before only its positive
part is counted, and the supply is counted as one, so the parts and the
rest need not each be exact. A part below -1 fJ stops the bench, and so does
an element of the comparator that is neither a device of the two models nor
a capacitor or resistor, since its charge would land in the rest unseen. The
sensing sources are in every run of the decision bench. On Q4 at ff 125 C
(the same netlists, the bench run by hand with and without them) the code-0
delays agreed within 0.01 ps and the offset within 2 nV, but the searches
at codes +31 and -31 took other passes, so the thresholds there differ by up
to 0.24 mV and the trimmed delays by up to 18 ps, within the spread that the
0.2 mV landing tolerance leaves. With R and C the sensing sources stopped
ngspice at ff 125 C 4.4 fs into the run (section R and C extraction), so
the split is given on C-only netlists only.

The generator's CLK input has a source of its own in the bench, shared by
seven like its supply. Before commit 021e388 the bench counted that input
whole against each comparator. On Q4 at ff 125 C that was 6.6 fJ more:
``benches/bench.py decision kt_comparator_q4`` at the commit before, run by
hand on the header and C-only netlist that a ``signoff sim`` of the decision
bench at ff_hot left on the same drawing, gave 1.3649 pJ against 1.3583 pJ.

Run time
--------

The table gives the simulated nanoseconds and run time of each command
bench and the run time of the interpolation deck at each corner, from the
``signoff run signoff/kurtile.toml --only spec -j 4`` of attempt 5
(Results). That run shared the 8-core machine with other simulations, so
the times read long. Each ngspice run is one thread.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Decision (ns, s)
     - Trim (ns, s)
     - History (ns, s)
     - Interpolation (s)
   * - tt -40 C
     - 915.0, 467
     - 739.8, 303
     - 282.4, 135
     - 57
   * - tt 125 C
     - 1002.4, 480
     - 836.0, 332
     - 241.8, 107
     - 58
   * - ss -40 C
     - 1065.6, 533
     - 769.8, 359
     - 303.0, 151
     - 54
   * - ss 125 C
     - 750.2, 358
     - 871.6, 393
     - 282.4, 123
     - 49
   * - ff -40 C
     - 853.2, 375
     - 608.6, 286
     - 282.4, 144
     - 54
   * - ff 125 C
     - 853.8, 324
     - 603.0, 307
     - 241.8, 115
     - 54

The four benches take about 100 core-minutes at six corners on the C-only
netlists, about 0.45 s of one core a simulated nanosecond with all seven
comparators' decision runs. In the first ``.ci/run`` of attempt 4 on 2
cores (4156 s in all, over the 60 minutes that CI allows), the planted
fault ``trim_device_open``, then declared with ``fails =
"spec:trim_monotonic"``, reran the whole trim bench at all six corners one
after another and took 1751 s. The fault now runs ``benches/monotonic.py``
as its command instead: the trim bench's own sweep of every code of the
extracted Q4 and its dead-code rule at one corner. ``signoff run`` runs it
on a clean copy, where it must pass, and on the planted one, where it must
fail. On attempt 4 the corner was tt -40 C, where the dead code stepped by
0.24 mV against a mean step of 1.82 mV. On attempt 5 the dead code stepped
by 0.353 mV there against a mean of 1.222 mV, just over a quarter of it, so
the fault was not caught in the ``signoff run`` of attempt 5. Swept with
``benches/monotonic.py`` at the other five corners on 2026-12-20, the
planted copy gave one dead code at each: 0.315 mV against a mean of 1.526
mV at tt 125 C, 0.134 against 1.093 at ss -40 C, 0.290 against 1.336 at ss
125 C, 0.152 against 1.341 at ff -40 C and 0.243 against 1.735 at ff 125 C.
The fault now runs at ff -40 C, where the dead step is the smallest part of
the mean step (11 %). The whole of ``.ci/run`` on 2 cores is given in the README.

R and C extraction
~~~~~~~~~~~~~~~~~~

The signed-off netlists are extracted with C only (``parasitics = "c"``,
the variable ``parasitics`` of ``signoff/kurtile.toml``). Every cell passes
DRC, LVS and R and C extraction (``signoff run signoff/kurtile.toml --only
drc,lvs,pex -D parasitics=rc`` on attempt 5, 2026-12-20), but the R and C netlist of a comparator
holds about 23,000 resistors, 10,000 of them on VSS, and ngspice runs it
far slower. The decision bench of Q4 alone on the drawing of attempt 4, one
core each, 2026-12-20:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - C only
     - R and C
   * - ss -40 C
     - 238 ns in 75 s (0.32 s/ns); 870.8 ps, 1.124 pJ
     - first run 20.6 ns in 325 s, second 40.6 ns in 707 s (16 to 17 s/ns);
       stopped by signoff after 40 minutes in the third run, no figures
   * - ff 125 C
     - 192 ns in 50 s (0.26 s/ns); 379.5 ps, 1.342 pJ
     - first run 20.6 ns in 301 s (15 s/ns); the second did not end within
       the 40 minutes, no figures

R and C extraction is about 50 times slower on the runs that ended, so the
benches at six corners would take about 80 core-hours, against the 2 core-
hours that CI has in all.

``make rc-study`` narrows the side-by-side study to the first run of the
decision bench, the code-0 run of Q4 (``bench.py code_zero``: four warm-up
cycles, then -200, +1, +200 and -1 mV, 20.6 ns), with six times signoff's
time-outs (``signoff/rc_study.toml``). Its runs without the energy's sensing
sources, because with them ngspice stopped on the R and C netlist at ff
125 C 4.4 fs into the run (timestep too small on a VDD piece). On the
drawing of attempt 5 at commit 3e6f775, one core each, 2026-12-20:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - C only
     - R and C
   * - ss -40 C
     - 7.1 s; 608.6 and 610.6 ps, 1.005 pJ
     - not ended after 190 minutes, stopped by hand
   * - ff 125 C
     - 8.7 s; 349.5 and 350.3 ps, 1.135 pJ
     - not ended after 190 minutes, stopped by hand

The energy here is that of the four code-0 cycles, not the full-code energy
of the ``energy`` row. The R and C netlist of Q4 holds 21,254 resistors, as
on attempt 4, whose first run of the same 20.6 ns ended in 301 to 325 s, so
the drawing of attempt 5 runs at least 35 times slower again with R and C,
for a reason not found yet. The side-by-side figures of clock-to-output and
energy with R and C were therefore not measured, and the item stays open
(pending row ``planned:extraction:rc``) until the compact floorplan gives a
netlist with far fewer pieces.

Results
-------

The figures below come from ``signoff run signoff/kurtile.toml --only spec
-j 4`` on the drawing of attempt 5 (latch rows in 1 um fingers), run on
2026-12-20 in a copy of the tree beside other jobs. Each cell gives the
worst value at the corner over every comparator (and for the ranges over
Q1, Q4 and Q7). The figures of attempt 4 are kept in the tables of the
attempts below.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt -40 C
     - tt 125 C
     - ss -40 C
     - ss 125 C
     - ff -40 C
     - ff 125 C
   * - clock-to-output, code 0 (ps)
     - 448.2
     - 419.0
     - 610.8
     - 511.5
     - 347.0
     - 350.3
   * - clock-to-output, codes ±31 (ps)
     - 462.8
     - 476.1
     - 704.0
     - 520.1
     - 366.6
     - 356.9
   * - energy (pJ)
     - 1.204
     - 1.311
     - 1.160
     - 1.207
     - 1.244
     - 1.376
   * - wrong decisions
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - range, code 0 to +31 (mV)
     - 38.20
     - 47.68
     - 34.24
     - 41.93
     - 42.03
     - 54.57
   * - range, code -31 to 0 (mV)
     - 37.45
     - 46.49
     - 33.52
     - 40.52
     - 41.41
     - 53.25
   * - largest step (mV)
     - 2.29
     - 3.23
     - 2.23
     - 3.24
     - 2.39
     - 3.42
   * - reversals
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - memory (mV)
     - 0.323
     - 0.327
     - 0.253
     - 0.162
     - 0.154
     - 0.238
   * - PHIC held low (mV)
     - 0.109
     - 0.186
     - 0.103
     - 0.191
     - 0.095
     - 0.097
   * - threshold after -200 mV against +200 mV at ±31, decision bench (mV)
     - 0.34
     - 0.50
     - 0.75
     - 0.11
     - 0.35
     - 0.39
   * - PHIC fall and rise delay, Q1 (ps)
     - 196, 215
     - 217, 205
     - 235, 258
     - 263, 245
     - 167, 188
     - 183, 180
   * - interpolation error (mV)
     - 6.52
     - 3.33
     - 5.13
     - 4.04
     - 7.17
     - 3.24

The ``.ci/run`` of commit 6d522f3 (2 cores, 51 min 27 s) signed off the
same drawing after the benches' generator got its own clock source and the
decision bench its energy by part. It gave the same code-0 delays, ranges,
steps and mismatch figures within 0.1 ps and 0.03 mV, and these others:

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure, commit 6d522f3
     - tt -40 C
     - tt 125 C
     - ss -40 C
     - ss 125 C
     - ff -40 C
     - ff 125 C
   * - clock-to-output, codes ±31 (ps)
     - 467.2
     - 440.7
     - 678.9
     - 520.6
     - 352.7
     - 370.8
   * - energy (pJ)
     - 1.191
     - 1.293
     - 1.153
     - 1.200
     - 1.234
     - 1.366
   * - memory (mV)
     - 0.169
     - 0.346
     - 0.571
     - 0.162
     - 0.424
     - 0.292

The trimmed delays move by up to 36 ps between the two runs because the
timed pair lands anywhere within 0.2 mV of its middle. The memory moves by
more than its 0.25 mV limit: ``signoff sim signoff/kurtile.toml history
--corner ss_cold`` on the same drawing gave 0.253 mV at commit b14c018 and
0.571 mV at commit 6d522f3, whose decks differ only in the source of the
generator's clock input, an ideal source with the same waveform. The
thresholds at ±31 are read in runs that hold several codes one after
another, and a trimmed threshold read right after another code carries that
code's last reset (Design review, N5 and N6), so the history bench's memory
is not settled to better than about 0.3 mV at ss -40 C until each history
pair is read after settling cycles at its own code (pending rows
``planned:case:trim_code_change`` and ``planned:bench:memory_settling``).

The code-0 offset of every cell stayed within 0.037 mV. On the drawing of
attempt 4 the largest steps lay next to code 0: at ss -40 C the sweep's
steps ran at 1.7 to 1.9 mV except 3.84 mV from code 0 to +1 and 0.75 mV from
+1 to +2, because code 0 is read right after code -1 and ZN starts its first
trimmed reset from the level that the evaluation left it at (Design review,
N5). The PHIC-held-low case compares against code 0 held steady for the
same reason.

The planted fault ``trim_device_open`` leaves MIN31 of Q4 on a dead net.
In the signoff run of attempt 4 its trim bench gave one reversal at tt -40 C and at tt
125 C: the step from code +30 to +31 fell to 0.24 mV against a mean of
1.82 mV at tt -40 C, while the range still read 57.0 mV. At ss -40 C the
same step was 0.70 mV against a mean of 1.84 mV, and no reversal was
counted.

Attempts on the trim rows
-------------------------

The trim rows were first measured on this drawing. Before it, the gated
bias line gave 0.01 to 1.5 mV of range in the review's own netlist (Design
review, T1) and was never drawn again.

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Attempt
     - Drawing
     - Figures
   * - 1
     - the mirror-foot trim drawn on the core of attempt 3 of the decision
       rows (injection devices 0.42/0.15 um on the outputs, enable to a PHIC
       foot a side, hold pfets), extracted
     - a preview of Q1 and Q2 at ss -40 C with the first form of the trim
       bench (default truncation tolerance): code-0 delay 939 ps, trimmed
       delays 931 to 1151 ps, 3 wrong decisions, 1.12 pJ, thresholds at ±31
       of ±149.6 mV (range far over the 45 mV design range, steps over the
       4 mV limit). Not run at six corners. The review's rows M1 to M10 found
       the evaluation-phase current gave decisions that did not follow the
       code at ss -40 C, so the scheme was set aside.
   * - 2
     - the reset-tap trim (Comparator guide), sizes of the library's default
       point: tap 2 fingers, PHIC switch 4, injection 0.42/0.15 um, diode 2
       fingers, reservoir 24; extracted, cell area 1629.2 um\ :sup:`2`
     - range 55.2 to 70.9 mV, largest step 3.26 to 3.89 mV, no reversal and
       PHIC held low within 0.19 mV at all six corners, so those rows are
       met. Memory 2.80 mV at ss -40 C and 0.18 to 0.69 mV elsewhere, and
       trimmed delays up to 1039.8 ps, so ``trim_memory`` and
       ``clock_to_output_trimmed`` are missed. From the
       ``signoff run signoff/kurtile.toml -j 6`` of 2026-12-20 on the
       drawing of attempt 4 of the decision rows.
   * - 3
     - the sizing study of 24 trials over both schemes (Sizing guide)
     - no trial met every constraint; the front (trials 3, 4 and 5), drawn
       and extracted, gave ranges of 18.3, 24.6 and 33.5 mV at the study's
       corners, under the 45 mV design range, and memories of 0.18 to
       1.21 mV, so the library keeps the sizes of attempt 2
   * - 4
     - the same trim on the latch rows of attempt 5 of the decision rows
       (1 um fingers, latch PMOS doubled), cell area 1539.3 um\ :sup:`2`
     - range 33.5 mV (ss -40 C) to 54.6 mV, largest step 2.23 to 3.42 mV,
       no reversal and PHIC held low within 0.19 mV, so those rows stay
       met, with the smallest range 3.5 mV over its limit and under the
       45 mV design range of the architecture's first trim rule. Memory
       0.154 to 0.327 mV, met at three corners (ss 125 C, ff -40 C and ff
       125 C) and missed at tt -40 C, tt 125 C and ss -40 C (0.253 mV).
       Trimmed delays 356.9 to 704.0 ps, met at tt and ff. From the run of
       the Results table above.

Attempt 5 probed the mismatch rows. On the drawing of attempt 4 the range
under mismatch fell below 30 mV on 15 of 30 samples, because the injection
devices and the diode of least size conduct in weak inversion and their
threshold mismatch moves the current exponentially (Design review, N3). Four
probes drew the library with longer branches and a larger diode, each DRC
and LVS clean on all 21 cells, and ran Q4's decision bench at three corners,
its history bench at tt -40 C (and for two probes at ss -40 C and tt 125 C)
and the mismatch bench on 30 samples at tt -40 C. They were run by hand on
2026-12-20 in copies of the tree at commit 2bbd1f4, with the sizes below as
the library's defaults; ``make trim-probes`` repeats the same steps with
``kurtile.build --set``, which gives the same GDS of Q4 byte for byte. The
first column of figures is attempt 4 (the decision bench's ``signoff sim``
at commit 021e388, the history and mismatch figures of the Results table).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Figure
     - Attempt 4
     - ``branches_050``
     - ``branches_025``
     - ``branches_050_bias``
     - ``wide_branches``
   * - branches and diode (um), bias source
     - 0.42/0.15; diode x 2; source x 2
     - 0.42/0.5; diode x 2; source x 2
     - 0.42/0.25; diode x 4; source x 4
     - 0.42/0.5; diode x 4; source x 4
     - 0.84/0.25; diode 0.42/0.25 x 8; source x 4
   * - area of Q4 (um\ :sup:`2`)
     - 1539.3
     - 2032.2
     - 1670.9
     - 2032.2
     - 1730.6
   * - range at ±31, ss -40 C, ff 125 C, tt -40 C (mV)
     - 35.0, 54.7, 38.6
     - 41.3, 46.5, 40.3
     - 40.4, 51.1, 41.0
     - 41.6, 46.5, 40.5
     - 30.4, 21.7, not run
   * - range +31 under mismatch: sigma, least, samples under 30 mV
     - 12.70, 12.71, 15
     - 5.51, 26.11, 1
     - 7.52, 20.93, 5
     - 3.81, 27.86, 1
     - not run
   * - range -31 under mismatch: sigma, least, samples under 30 mV
     - 12.84, 16.02, 15
     - 5.04, 26.48, 1
     - 8.93, 16.33, 6
     - 3.86, 29.70, 1
     - not run
   * - least margin of 0 mV inside the span (mV)
     - -10.07
     - 11.01
     - 7.27
     - 17.47
     - not run
   * - memory at tt -40 C, ss -40 C, tt 125 C (mV)
     - 0.323, 0.253, 0.327
     - 1.062, not run, not run
     - 0.280, 1.795, 0.278
     - 0.677, 2.091, 0.286
     - not run
   * - energy at ff 125 C (pJ)
     - 1.358
     - 1.355
     - 1.391
     - 1.382
     - 1.308

The range here is the mean of the thresholds at +31 and -31 of the decision
bench, whose sign is dropped. The longer branches cut the sigma of the range
under mismatch by up to three times, and ``branches_050_bias`` misses both
range rows by one sample of 30 and meets the margin row. Every longer
branch, though, raised the memory at ss -40 C seven to eight times, to
1.8 and 2.1 mV, where a 1 mV input would no longer keep half its margin.
``wide_branches`` gave too little range and was stopped before its
mismatch run. The library therefore keeps the branches of attempt 4. A
pre-layout study of Q4 whose decks were not kept (pending row
``planned:fix:trim_y_preset``) traced the added memory to the Y node of the
trimmed side, which the tap recharges late after a decision that pulled its
output low, rather than to TAIL or the Z nodes, so the longer branches wait
for a preset of YP and YN before PHIC rises. On ``branches_025`` the planted
``trim_device_open`` fault was still caught at ff -40 C (a reversal at code
+31) and the clean sweep at that corner had no dead code (least step over a
quarter of the mean, largest 1.82 mV), both by ``benches/monotonic.py
--corner ff_cold`` on the probe's copy.

On attempt 2 the memory at ss -40 C was the largest miss. The review found
that TAIL floats through the reset and keeps the previous input's level,
and that the droop of the trimmed output has not settled when CLK rises; a
diagnostic that held TAIL at one level in the reset cut the memory to
0.05 mV pre-layout (Design review, N4). The stronger latch of attempt 4
brought the memory at ss -40 C from 2.80 to 0.253 mV without a TAIL reset,
and the rest of the miss waits for the reset of TAIL every cycle.

Attempts on the decision rows
-----------------------------

``clock_to_output`` and ``energy`` are missed, and each attempt is recorded
here with the ``signoff run`` that measured it. Attempts 0 to 3 used the old
decision deck, with the default truncation tolerance (see Accuracy).

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Attempt
     - Drawing
     - Figures at six corners
   * - 0
     - trim branches over a PHIC foot switch a side, static bias line, NMOS
       and PMOS latch of 4 fingers, precharge of OP and ON of 2 fingers
     - clock-to-output 850 ps (ff hot) to 3.1 ns (ss); energy 0.75 to 1.19 pJ;
       the threshold moved by 510 mV at the input after a full-scale input
       of the other sign (hysteresis, found with a bisection of Q4 at tt and
       125 C), so decisions depended on the last one
   * - 1
     - foot switches removed, bias line gated by PHIC, precharge of OP and ON
       of 6 fingers
     - hysteresis 0.2 mV; clock-to-output from 820 ps (ff) to no edge within
       the cycle at ss and -40 C; errors 14 at tt and -40 C (late
       decisions); energy 0.74 to 1.18 pJ
   * - 2
     - NMOS latch of 12 fingers, a supply line between the OP and ON lines,
       trim rows ending at the latch's columns, column groups balanced
     - clock-to-output worst 818, 682, 1281, 903, 575 and 538 ps at tt -40,
       tt 125, ss -40, ss 125, ff -40 and ff 125 C; errors 14 at ss -40 C
       only, all late decisions; energy 0.90, 1.15, 0.81, 1.01, 1.07 and
       1.21 pJ at the same corners
   * - 3
     - sizes of trial 19 of the first sizing study (Sizing guide): input
       units of two 0.8/0.18 um fingers, tail 6, NMOS latch 16, precharge of
       OP and ON 10, inverters 4, injection and enable devices 0.42/0.5 um,
       gated bias line; cell area 2271.1 um\ :sup:`2`
     - clock-to-output worst 668, 540, 945, 705, 459 and 425 ps at tt -40,
       tt 125, ss -40, ss 125, ff -40 and ff 125 C, so both ff corners meet
       500 ps; errors 0 at every corner; energy 1.23, 1.42, 1.12, 1.33, 1.32
       and 1.54 pJ at the same corners; interpolation 8.6 mV worst (ff
       -40 C). From ``signoff run signoff/kurtile.toml`` in ``make test`` on
       2026-12-19.
   * - 4
     - the same core with the reset-tap trim in place of the gated bias line
       (attempt 2 on the trim rows); cell area 1629.2 um\ :sup:`2`
     - clock-to-output worst 600.9, 480.5, 870.8, 619.5, 421.3 and 380.2 ps
       at tt -40, tt 125, ss -40, ss 125, ff -40 and ff 125 C; errors 0;
       energy 1.183, 1.289, 1.124, 1.206, 1.226 and 1.354 pJ at the same
       corners. From the ``signoff run signoff/kurtile.toml -j 6`` of
       2026-12-20, with ``trtol = 1`` (Accuracy).
   * - 5
     - the latch rows in 1 um fingers, half as many: NMOS latch 1.0/0.15 x 8,
       latch PMOS 1.0/0.15 x 4 (twice the width), precharge of OP and ON
       1.0/0.15 x 6, of DP and DN x 2, inverters 1.0/0.15 x 2; the pair,
       the latch and the trim banks placed as instances; cell area
       1539.3 um\ :sup:`2`
     - clock-to-output worst 448.2, 419.0, 610.8, 511.5, 347.0 and 350.3 ps
       at tt -40, tt 125, ss -40, ss 125, ff -40 and ff 125 C, met at both
       tt and both ff corners; errors 0; energy 1.204, 1.311, 1.160, 1.207,
       1.244 and 1.376 pJ. OP and ON carry 41.6 fF of wiring (50.9 fF on
       attempt 4) and DP and DN 27.7 fF (31.3 fF). From ``signoff run
       signoff/kurtile.toml --only spec -j 4`` of 2026-12-20 (Results).

The second attempt's extracted Q4 carried 50 fF of wiring on OP and on ON
and 26 fF on DP and on DN. A run of the same cell with 20 fF added to each
output in the schematic already took 650 ps at ss and -40 C with the stronger
latch, so the wiring, not the latch alone, sets the speed.

Before attempt 5, the decision bench ran Q4 alone (``-D
decision_cells=kt_comparator_q4``) at ss -40 C and ff 125 C on five size
changes of attempt 4, each drawn, DRC and LVS clean and extracted, on
2026-12-20. They chose attempt 5 and show where sizing alone ends:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Change to attempt 4
     - ss -40 C (ps, pJ, range +31 mV)
     - ff 125 C (ps, pJ)
   * - none (attempt 4, Q4 alone)
     - 870.8, 1.124, 57.9
     - 379.5, 1.342
   * - NMOS latch 8, tail 4, precharge 6, inverters 2, all 0.5 um
     - 1071.8, 0.902, 102.3, 3 wrong decisions
     - 481.1, 1.090
   * - latch rows in 1 um fingers (attempt 5)
     - 610.6, 1.159, 35.0
     - 350.3, 1.365
   * - attempt 5 with the NMOS latch at 12 fingers
     - 613.5, 1.206, 33.5
     - 349.9, 1.421
   * - attempt 5 with the tail at 8 fingers
     - 624.4, 1.161, 39.8
     - 333.3, 1.383
   * - attempt 5 with the PMOS row in 1.5 um fingers
     - 558.1, 1.266, 21.8
     - not run

A stronger latch PMOS is what made the cell faster, and every gain in speed
cost trim range, because the injected current works against the latch: the
1.5 um PMOS row took the range under the 30 mV limit. None of the changes
moved the energy by more than a fifth, since the parts that set it (OP and
ON, DP and DN, CLK and the reset taps, Node capacitance above) shrink only
with the floorplan. The next attempt is the compact floorplan of placed
cells with the core chosen by the sizing loop (pending rows
``planned:floorplan:compact_comparator`` and ``planned:sizing:core_topology``).
