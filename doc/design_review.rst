Design review
=============

``kt_array`` samples the input once on four half-CDACs and compares it with
seven thresholds twice in every conversion. The top plates move by a fraction
k = 16C/(16C + Cp) of the bottom-plate steps, and the weighted input pairs of
each comparator interpolate between the U and L plates. The same seven
comparators therefore make the coarse decision and, once the coarse latches
have chosen the bottom-plate levels, the fine decision (the paper "A 6-bit,
1-GS/s, 9.9-mW, Interpolated Subranging ADC in 65-nm CMOS", Sections II-C and
III). Every part of the array is built from kurtile's primitives, and the
tables below hold the rules those parts must keep. When you change a cell, a
bench or a budget, look up the rows that name it. Each row gives the case that
failed or could fail, the rule the design takes against it and the test or run
that covers it.

The cells built so far are the unit MOS cells, the seven interpolating
pairs, the seven comparators and the pulse generator, with the decision,
trim, history and interpolation benches of ``signoff run
signoff/kurtile.toml``. Where a test or run exists, the last
column names it (a pytest file and test, a make target, or a bench and row of
``signoff run``). Where the block is not built yet, the column says so and
names its row in ``signoff/pending``.

Findings of the first review
----------------------------

The first review of the plan was made before any cell existed. Its figures
come from hand numbers and small ngspice decks on sky130A, with device sizes
estimated where the plan gave none, so none of them is a result of a kurtile
cell. The fixes of R1 and R10 were later replaced on the drawn comparator
(findings D1 and T1 to T14 below), and the plate capacitance of R2 was set by
the sizing loop (Sizing guide, section Kickback).

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - \#
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run that covers it
   * - R1
     - Q4 at trim code +31, with 62 minimum-size branches each on its own
       PHIC switch, took 0.36 to 0.43 pJ a decision against 0.3 pJ, and one
       branch moved the threshold by 80 to 146 mV against the 4 mV step. The
       31 MPj gates on each of DP and DN cost about 0.1 pJ by themselves and
       slowed clock-to-output to 525 to 536 ps at ss cold with a 1 mV input.
       Counting net charge read 0.295 pJ and passed, because an ideal CLK or
       PHIC source returns almost all of its charge within a period.
     - high
     - One PHIC foot switch for each side, pulsed only on the side that the
       code's sign selects (0.304 pJ at tt with nothing else changed). The MPj
       gates are taken off DP and DN. The 0.3 pJ is budgeted by part, and
       energy counts the charge every source delivers while it drives high.
     - ``energy`` row of the decision bench (``decision.energy_pj``), which
       counts the positive part of each source's current (Benches guide). It
       is missed and listed as ``kurtile:spec:energy``.
       ``tests/test_post.py::test_energy_by_hand`` checks the step from
       charge to energy. The budget by part is not built yet (finding R12).
       The test of the hand screen against one simulated step is not built
       yet, because it needs the trim bench (``planned:bench:trim``).
   * - R2
     - A 0.6 um unit drawn as two 0.30 um fingers is below the PDK's 0.42 um
       minimum width. The planned 30 fC of kick charge held only for a 1.65 V
       gate at tt. Near the Q1 threshold VUP sits at 1.91 V, and with the MIM
       11 % low at ff the planned units gave 18.7 mV. Legal units (two
       0.42 um fingers) couple 50 to 56 fC from 28 units, so a 2.2 pF plate
       dips 23 to 28 mV against 14 mV.
     - high
     - Units of two fingers of at least 0.42 um. The plate capacitance (about
       4.5 pF) is set from the charge simulated at the highest gate voltage at
       ff hot with the cap low, and every sizing trial runs a one-plate
       kickback bench.
     - The unit of two 0.8/0.18 um fingers passes DRC in every cell in
       ``signoff run``, and narrower fingers are refused
       (``tests/test_unit_mos.py::test_size_refused``,
       ``tests/test_interp_pair.py::test_narrow_finger_refused``). Every
       sizing trial runs the one-plate deck
       (``tests/test_sizing_runner.py::test_kickback_run_at_ff_hot`` and
       ``::test_mim_plate_takes_the_low_cap_corner``), and ``python3 -m
       kurtile.sizing.kickcheck`` sets it once against seven drawn
       comparators on one plate (Sizing guide, section Kickback). The
       ``kickback`` row of the thresholds bench, and the comparison with it,
       are not built yet (``kurtile:spec:kickback``).
   * - R3
     - At k = 1/3 the coarse peak at VIP = 0 is exactly 1.95 V. Each of three
       effects takes a 1.8 V device past its limit on its own: the cap-high
       corner (k rises to 0.336 because gate and wiring load do not follow the
       MIM), the turn-off injection of a reset switch wide enough to settle at
       ss cold (about 20 um, 6 to 7 mV), and the tail's 66 mV dip below VSS at
       the falling clock edge (2.02 V gate-source on M1). The node alone
       reached 1.957 V.
     - high
     - k = 0.25. The row judges the largest voltage between any two
       terminals, not the largest node voltage. The reset switch is sized for
       settling at ss cold and its injection is budgeted at ff hot. Case C4
       below shows that k = 0.25 alone still exceeds the limit.
     - Not built yet. ``device_voltage`` row (``conversion.terminal_max_v``)
       of the conversion bench (``kurtile:spec:device_voltage``).
   * - R4
     - A fine phase at VIP = 0 followed by sampling at VIP = VDD lifts the
       CDACU_P top plate to VDD·(1 + k/2), 2.09 V at ss cold and 2.13 V if the
       reset closes early. The stress case of the plan used fixed inputs only.
     - high
     - Break-before-make. The reset switch closes before any bottom plate
       leaves its level and opens only while every comparator is in reset, and
       the sample switches connect only after the top plate is clamped. The
       array bench runs back-to-back conversions with full-scale steps in both
       directions.
     - Not built yet. ``device_voltage`` row on the step conversions of the
       conversion bench (``kurtile:spec:device_voltage``). The switching order
       belongs to the phase logic of ``kt_array``
       (``planned:cell:kt_array``).
   * - R5
     - An imbalance of 25 to 45 aF between OP and ON, or DP and DN, gives
       1 mV of offset. The decision bench's absolute ±1 mV and the 14 mV
       coarse-threshold row therefore leave room for only tens of attofarads,
       and interpolation nonlinearity alone took 8.6 mV of the 14 mV at Q1 and
       Q7 at ss cold with k = 1/3.
     - high
     - The comparator is mirror-symmetric about its P/N axis, trim and
       routing included. The project's own check compares the extracted OP/ON
       and DP/DN capacitances within 20 aF, the decision bench prints each
       cell's code-0 offset, and k = 0.25 keeps the input devices further into
       strong inversion.
     - ``make symmetry`` on the seven comparators, with
       ``tests/test_symmetry.py`` (``test_past_limit_fails`` and
       ``test_within_limit_passes``). The decision bench prints
       ``decision.offset_mv`` for each cell
       (``tests/test_post.py::test_offset_sign_in_both_orders``) and judges
       the ``clock_to_output`` and ``decision_errors`` rows. The centroid test
       is ``tests/test_interp_pair.py::test_centroids_coincide``. The
       ``coarse_threshold`` row is not built yet
       (``kurtile:spec:coarse_threshold``).
   * - R6
     - Removing a unit capacitor from the shared half-CDAC description
       removes it from all four halves. Every threshold stays at i/8·VDD, only
       the gain drops 11 %, and the planted fault passes
       ``coarse_threshold``.
     - medium
     - The array takes a unit list for each half-CDAC instance, and the fault
       removes one unit from CDACU_P alone (29.5 mV at Q4).
     - Not built yet. Fault ``cdac_unit_removed``
       (``planned:fault:cdac_unit_removed``), caught by the CDAC weight check
       (``planned:check:cdac_weights``).
   * - R7
     - An injection device on a dangling net gives a step of exactly zero,
       which the bench reads as simulator residue of either sign, so
       ``trim_monotonic`` catches the planted fault only by chance.
     - medium
     - A step counts as a reversal when it is negative or below a quarter of
       the mean step at that corner. The fault is planted on the side that
       Q4's full sweep covers, and the bench shows its resolution by repeating
       one code.
     - Not built yet. Fault ``trim_device_open``
       (``planned:fault:trim_device_open``) and the test of the reversal count
       just below and just above a quarter step, which belongs to the trim
       bench (``planned:bench:trim``).
   * - R8
     - In the coarse phase OUTP of Qi is high when VIP lies below i/8·VDD.
       Latching OUTP as Tk at VIP = 0.30 V gives p = 6, which puts the fine
       thresholds five subranges off, and no bench ran a fine decision.
     - medium
     - Tk is set by OUTN and reset by OUTP, enabled only during PHIHC. A
       binding row holds the code error of one coarse-and-fine conversion in
       each subrange.
     - Not built yet. ``conversion`` row (``conversion.code_error_max``) of
       the conversion bench (``kurtile:spec:conversion``).
   * - R9
     - A whole sign-off run on 2 cores came to about 133 core-minutes against
       120. Without wiring the array simulates at about 1.8 s per ns and one
       comparator at 0.1 s per ns. The Q4 and CDAC-unit faults each re-ran the
       array's threshold bench at six corners on a re-extracted copy
       (38 core-minutes), and the noise bench was missing from the budget.
     - high
     - The Q4 fault is caught by the cell-level ``interpolation`` row, driven
       with the coarse-phase top-plate voltages, and the CDAC-unit fault by the
       weight check on the extracted capacitors. Threshold conversions end
       after the coarse period. The budget counts simulated nanoseconds for
       each bench, includes noise, and is rebuilt from the first timed
       extracted array run with a 25 % reserve.
     - ``interpolation`` row of the interpolation bench in ``signoff run``,
       which the fault ``q4_five_units`` must fail. ``.ci/run`` prints its own
       run time, and every bench prints ``simulated_ns`` and
       ``run_seconds``. The weight check (``planned:check:cdac_weights``) and
       the noise bench (``planned:bench:noise``) are not built yet, and the
       budget table waits for the first timed array run (finding R15).
   * - R10
     - One branch of minimum devices with its gate on DP moves the threshold
       by 40 mV at ss cold, 82 mV at tt and 131 mV at ff hot, and a 60 ps PHIC
       still gave 100 mV. Lengthening MPj to 1, 2 or 4 um either kept a 10 mV
       input from resolving in 1.25 ns or left the step near 10 to 31 mV at up
       to 0.9 pJ. Range at ss cold and step at ff hot then leave a spread of
       only 1.29.
     - high
     - Branch strength is set by a bias that tracks the input pair, such as a
       replica-biased line on every MPj gate, and not by geometry. The hand
       screen holds the one-branch step between 1 and 4 mV at ss cold and
       ff hot. The chosen scheme departs from Section III-C of the paper and
       gets review rows of its own.
     - Not built yet. ``trim_step``, ``trim_range_positive`` and
       ``trim_range_negative`` rows of the trim bench
       (``kurtile:spec:trim_step``, ``kurtile:spec:trim_range_positive``,
       ``kurtile:spec:trim_range_negative``). The hand screen
       ``equations.trim_screen`` is tested at its limits by hand
       (``tests/test_equations.py::test_trim_screen_step_limits``), and its
       test against one simulated step needs the trim bench
       (``planned:bench:trim``).
   * - R11
     - With the code switch next to OP or ON, as in the paper's branch order,
       the switched capacitance of a branch moves the threshold by itself.
       With the injection gate biased below threshold, one branch gave 0.9 mV
       at ss cold, 3.3 mV at tt and 7.8 mV at ff hot, nearly the same for any
       bias from 0.35 to 0.6 V. No bias can correct that corner spread of 8.6.
     - high
     - The enable switch sits between the injection device and the shared
       foot, so the drains of all 31 branches stay on OP and ON at every code
       and the load does not change with the code. The step then follows the
       bias. At 0.45 V one branch gave 0.04 to 0.94 mV and 31 branches 0.7 to
       17 mV from ss cold to ff hot, so the bias must be higher and must track
       the input pair.
     - The enable switch below the injection device is drawn in every
       comparator (Comparator guide). The ``trim_step`` and
       ``trim_monotonic`` rows at six corners and the case with PHIC held
       low, in which every code must give the code-0 threshold within a tenth
       of a step, are not built yet (``kurtile:spec:trim_step``,
       ``kurtile:spec:trim_monotonic``, ``planned:bench:trim``).

Findings of the second review
-----------------------------

After the first comparators were drawn, the trim and energy part of the plan
was revised and reviewed a second time. That review worked each case through
with hand numbers and one small ngspice deck. The figures below come from it
(the architecture's design review, section Second round: the revised
comparator) and were not rerun in this project. The same round recorded that
the fixes of R1 and R10 failed on the drawn cells, which findings D1 and T1 to
T14 below cover.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - \#
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
   * - R12
     - The energy table of the plan added up to 0.29 pJ, but it left out the
       common-source node and priced the output buffers too low. With the
       smallest legal input (6.7 um a side), the DP and DN reset switches
       alone delivered 0.160 pJ in one reset at ff hot against the 0.065 pJ
       budgeted for them. A plain core with half that input took 0.263 pJ
       before any trim. With the plan's own PHIC and trim shares added, a
       decision costs at least 0.32 pJ against 0.3 pJ.
     - high
     - Every extracted run reports the energy by part in place of the fixed
       table, and device capacitance follows from the sizes. The sizing loop
       chooses the core among a full-swing StrongARM, a StrongARM whose DP and
       DN reset through the latch, and a double-tail latch, and it screens
       energy at ff hot together with delay at ss cold. Every drawn core is
       recorded as one attempt on the energy row.
     - ``energy`` row of the decision bench (``decision.energy_pj``), which
       reports only the total a decision. It is missed, and the attempts are
       recorded in the Benches guide, section Attempts on the decision rows.
       The energy-by-part report is not built yet (``kurtile:spec:energy``).
       ``benches/crosscheck.py`` counts the switched energy of each node on
       one run as a second reading (Benches guide, section Second readings),
       which is not that report. The sizing space holds no choice of core yet.
   * - R13
     - The 1 mV input of the decision bench is smaller than the tolerances of
       the plan. Up to 1 mV of memory, which the plan allowed, and up to
       0.8 mV of offset from a 20 aF imbalance add up to more than 1.3 mV. A
       +1 mV input after a -200 mV decision can then resolve the wrong way,
       and ``clock_to_output`` reads 1 s. An error of 0.67 mV between
       interpolation and bisection would leave only 0.33 mV past a trimmed
       threshold.
     - medium
     - Memory and code-0 offset are each held within 0.25 mV. The decision
       bench finds the +31 and -31 thresholds of each cell itself, with the
       same preceding decision as the timed cycle.
     - The decision bench prints each cell's code-0 offset as
       ``decision.offset_mv``
       (``tests/test_post.py::test_offset_sign_in_both_orders``). It was
       within 0.014 mV in every cell at every corner on the run of the third
       attempt (Comparator guide), but no check holds it within 0.25 mV yet.
       The memory row (``trim.memory_mv``) and the trimmed decisions are not
       built yet (the trim rows ``kurtile:spec:trim_*`` and
       ``planned:bench:trim``).
   * - R14
     - A fixed budget of 20 fF on OP cannot hold 31 branch drains and still
       leave the latch fast enough. A StrongARM with about 19 fF on OP and no
       trim devices at all took 634 ps at ss cold to resolve 1 mV.
     - high
     - The budget is given to the wiring of each node: 5 fF on each of OP and
       ON, 3 fF on each of DP, DN and the common source, 6 fF on CLK and 3 fF
       on PHIC. The latch is sized against the measured branch drains, buffer
       and wiring.
     - Not built yet. The node-capacitance report and its tests do not exist,
       and ``signoff/pending`` has no row for them. The extracted Q4 of the
       second attempt carries about 50 fF of wiring on each output and 26 fF
       on DP and DN (Benches guide), against 5 fF and 3 fF. The
       ``clock_to_output`` row of the decision bench is missed
       (``kurtile:spec:clock_to_output``).
   * - R15
     - The CI budget overflows even before wire resistance is extracted. Seven
       extracted comparators simulate at 4.26 s per ns with capacitance only,
       not 1.8 s, so the decision, thresholds and conversion benches need
       about 17, 30 and 38 core-minutes. The trim bench with its history case
       simulates 400 ns, and per-code sweeps on three mismatch seeds add
       945 ns. The total comes to about 144 core-minutes against 120.
     - high
     - The per-code mismatch sweeps and the Q1 and Q7 trim sweeps move to make
       targets outside CI. The KLU solver gained only 7 % on the seven-cell
       decision deck (183.6 s against 197.3 s), so the budget does not rely on
       it. One cell extracted with R and C and the first array are timed on
       2 cores, and the budget table is rebuilt from the measured rates with a
       25 % reserve before the array benches are added.
     - Not built yet, and ``signoff/pending`` has no row for it. Extraction is
       capacitance only (``parasitics = "c"`` in ``signoff/kurtile.toml``),
       and no cell with R and C has been timed. ``.ci/run`` prints its own
       run time, and every bench prints ``simulated_ns`` and
       ``run_seconds``. The decision deck simulates 35.2 ns in about
       2.5 minutes at one corner (Benches guide, section Run time).

Cases from a further review of the plan
---------------------------------------

A further review of the plan found four cases by reading it, and nothing was
simulated when they were found. Each case was then worked through with the
shortest hand calculation that decides it. Two small ngspice decks, which are
not part of the project, check the numbers where the algebra is easy to get
wrong:

* the charge-model deck holds the four half-CDACs with ideal capacitors at
  k = 0.25 (C = 70 fF, Cp = 48C), ideal switches, the bottom-plate levels of
  the CDAC table in the architecture, section CDACs, comparators taken as the
  sign of the weighted input i·(VUP - VUN) + (8 - i)·(VLP - VLN), and sampled T
  latches. The sample switches are set so that a stated fraction of each
  bottom plate's step is left when the top plate opens.
* the one-unit deck holds one input unit (``nfet_01v8``, two fingers of
  0.42/0.15 um, the length being an estimate) at Vds = 1.8 V at tt, ss and ff,
  -40 °C and 125 °C.

No kurtile cell was simulated for these cases. In the table, p is the coarse
code of a conversion and p' that of the conversion before it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 30 14

   * - \#
     - Case
     - Held?
     - Rule the design takes
     - Status
   * - C1
     - Sampling that leaves part of each bottom plate's previous level passes
       both array benches. In the thresholds bench every conversion follows a
       coarse phase, so the sampled signal is only scaled and every threshold
       stays at i/8·VDD. The conversion bench takes the subranges in order,
       one subrange a step, and the error stays within one code. In use, a
       large step between subranges moves the thresholds by several codes.
     - Held, with other numbers. The bottom plates start each sample from
       their fine-phase VDD or VSS levels and not from the previous input,
       because break-before-make holds them there until the top plate is
       clamped. With a residual e = 10 %, every fine threshold moves by
       e/(1 - e)·(p - p')·VDD/8 = 25 mV (0.89 LSB) for each subrange between
       p' and p, and the coarse threshold of Qi by
       e/(1 - e)·(7i - 8p')·VDD/64 = 3.1 mV·(7i - 8p') (hand calculation).
       The charge-model deck at 10 % gave conversions that end after the
       coarse period, as in the thresholds bench, within 0.004 mV of i/8·VDD,
       and in-order conversions each one code low (largest error 1, which
       passes). A step from subrange 0 to 4 gave 100 mV and up
       to 4 codes, full-scale steps 176 mV and 6 codes, and the order 0, 7, 3,
       6, 2, 5, 1, 4 gave 5 codes.
     - The sample switches of C0 to C7, CM1 and CM2 settle from VDD or VSS to
       VI within 0.4 % of the step (5.5 time constants) in the sample window
       at ss cold. At 0.4 % the charge-model deck gave at most 6.5 mV on a fine
       and 5.8 mV on a coarse threshold, below a quarter LSB, and no code error
       in any sequence. The conversion bench takes its eight bin-centre
       conversions in the order 0, 7, 3, 6, 2, 5, 1, 4, counts all eight in
       ``code_error_max`` and prints the codes of the full-scale step
       conversions. The code count only sees residuals above about 2.6 % (hand
       calculation on the step from 0 to 7), so the settling itself is
       measured on the half-CDAC at ss cold from a full VDD step.
     - Not built yet (``planned:case:sampling_residual``). The conversion
       bench is ``planned:bench:conversion``.
   * - C2
     - No row measures the trim with the PHIC pulse that ``kt_array`` makes.
       The trim acts only while PHIC is high, so range and step depend on the
       pulse's width and its delay from CLK. The decision, trim and mismatch
       benches drive PHIC from a bench source, while in the array the phase
       logic makes it, with a delay and width that change with corner and with
       the load of seven cells.
     - Held, from the plan's bench table and a hand estimate. The ten rows
       that depend on the trim (four trim rows, ``energy``, three mismatch rows
       and the two calibration rows) are measured on comparator cells with a
       bench PHIC or built from those measurements, and the array benches run
       untrimmed. A branch removes charge only while PHIC overlaps the
       integration before regeneration, so range and step scale with that
       overlap at each corner. To first order, a pulse narrower in the array
       than on the bench by some fraction takes the same fraction off the
       range, and the rows
       leave a window of 31 × 4 mV / 30 mV = 4.13 between the largest step at
       ff hot and the mean step that the range needs at ss cold.
     - The PHIC pulse generator is a cell of its own, drawn from kurtile's
       gates. The decision, trim and mismatch benches drive PHIC from its
       extracted netlist at every corner, clocked by the bench CLK and loaded
       with the extracted PHIC line and, as a lumped load, the PHIC input
       capacitance of the six other comparator cells. The lumped load keeps
       the trim bench near its 330 ns of one cell. The benches print the
       pulse's delay from CLK and its width. The R11 case with PHIC held low
       keeps its bench source.
     - Not built yet (``planned:case:phic_from_array``). The decision bench
       drives PHIC from a bench source today.
   * - C3
     - The phase logic has no reset, and START is not defined outside idle. A
       three-bit one-hot ring can power up with two bits set that circulate
       for ever, with PHIS and PHIHC on together. A START during a conversion
       can be read as ignored until fine ends or as a restart after two
       periods, which the thresholds bench needs.
     - Held, from the plan and a hand count. ``kt_array`` has no reset port,
       and the plan names START only as the conversion start input, with no
       idle state and no effect during a conversion. The thresholds
       bench's 70 ns is 14 conversions of two 2.5 ns periods, so it relies on
       a START after coarse restarting the sequence (the conversion bench's
       90 ns is 12 conversions of three periods). A three-bit register has 8
       codes for 3 states. In a plain rotation 000 and 111 stay, and 011, 110
       and 101 rotate among themselves, so 5 of the 8 power-up codes never
       reach a legal state. Every two-hot code passes through PHIS with PHIHC,
       which connects each CDACU bottom plate to VI and VDD at once and each
       CDACL bottom plate to VI and VSS. The plan does not fix the state
       encoding, and the case holds for any encoding with unused codes and no
       reset.
     - Idle, sample, coarse and fine are the only states of the phase logic,
       and any other code goes to idle at the next falling CLK edge. Idle
       keeps the top plates clamped to VDD and connects no bottom plate to VI,
       and at most one of PHIS, PHIHC and PHIHF is high at any time. START is
       read at every falling CLK edge. When it is high, the next period is
       Sample from any state, with the top plates clamped before any bottom
       plate leaves its level, and a START held high keeps the array
       sampling. The phase-logic bench starts from every power-up code and
       gives START after coarse and after fine.
     - Not built yet (``planned:case:phase_reset``). The phase logic belongs
       to ``kt_array`` (``planned:cell:kt_array``).
   * - C4
     - At k = 0.25 the plan's own figures exceed 1.95 V. At VIP = 0 the
       CDACU_P top plate rises in coarse to VDD·(1 + k/4), and the 70 mV dip
       of the comparator tails below VSS when CLK falls adds directly to the
       gate-source voltage of the input devices.
     - Held. From the CDAC table (16C a half plus Cp), the coarse top plate is
       VDD + k·(VDD/4 - VI/2) for a CDACU half and VDD - k·(VDD/4 + VI/2) for a
       CDACL half, so CDACU_P reaches 1.8 V × 1.0625 = 1.9125 V at VIP = 0.
       With the 70 mV tail dip the input devices see 1.9825 V, and 1.9685 V
       even after 14 mV of kickback (hand calculation). The charge-model deck
       gave 1.9125 V and a coarse span of 1.4625 to 1.9125 V. The cap-high
       corner and the reset switch's injection add to this.
     - CM2 is connected to VDD while sampling in every mode (Sample and both
       Calibrate rows of the CDAC table), as CM1 is, and like the other bottom
       plates it leaves VSS only after the top plate is clamped. In coarse the
       top plates then lie at VDD - k·VI/2 (CDACU) and VDD - k·(VDD + VI)/2
       (CDACL), from 1.35 to 1.80 V, and no top plate rises above VDD in any
       phase, whatever k or the cap corner. The differential voltages and k do
       not change (charge-model deck: weighted inputs equal within 0.001 mV,
       coarse span 1.35 to 1.80 V). With the tail dip the input devices see
       1.87 V, which leaves 80 mV for injection. The common mode falls from
       VDD·(1 - k/4) = 1.6875 V to VDD·(1 - k/2) = 1.575 V, where one input
       unit carries 0.85 (ss cold) to 0.89 (ff hot) of its drain current with
       gm unchanged within 1 % (one-unit deck). The input pairs, the
       decision and interpolation benches and the calibration at VCM
       therefore use 1.575 V, the one-plate kickback bench its highest plate
       level of 1.80 V (finding R2), and clock-to-output at ss cold is sized
       again for it. CM2's swing while the plate is clamped adds to the
       current that the reset switch must carry without lifting the plate.
     - The decision and interpolation benches and the decision deck of the
       sizing loop drive their inputs at the 1.575 V common mode, and the
       one-plate kickback deck starts its plate at 1.80 V (Benches guide and
       Sizing guide). The CM2 level is not built yet
       (``planned:case:cm2_sampling_level``).

Findings on the drawn comparator
--------------------------------

These faults showed up once the comparators were drawn and extracted. Each
failing case was measured on the extracted cell with the run named in the
row.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - \#
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
   * - D1
     - With the trim branches over a PHIC foot switch a side and a static
       bias line, the threshold of Q4 moved by 510 mV at the input between a
       preceding full-scale input at 0 and at VDD (bisection over a second
       decision, tt at 125 C). The shared foot node floats after PHIC and is
       coupled to its output by about 5.5 fF, so it ended the reset 93 mV
       apart on the two sides, and the node between each injection device and
       its enable followed the output down.
     - high
     - The foot switches are removed and the sources of the enables sit on
       VSS. The bias line is gated by PHIC, so the injection devices are off
       while the outputs fall. The same bisection gives 0.2 to 0.3 mV. The
       review of the trim scheme below found that the gated line gives too
       little range (T1) and that the memory returns once the branches
       conduct (T3).
     - ``decision_errors`` row of the decision bench in ``signoff run``,
       whose small inputs follow large ones of the other sign. The bisection
       study is recorded in the Comparator guide.
   * - D2
     - Precharge switches of two fingers left OP and ON 20 to 30 mV apart at
       the end of reset on the extracted cell, worth 177 mV of hysteresis at
       the input.
     - high
     - Six fingers on the OP and ON precharge (ten with the sizes of the
       sizing study). OP and ON then start within 1 mV of each other.
     - ``decision_errors`` row of the decision bench in ``signoff run``
   * - D3
     - A single CLK column beside OP, drain tracks of unequal length in the
       pair, and OP and ON columns with different neighbours each put 80 to
       530 aF more on one output or drain than on its twin, where 25 to 45 aF
       move the threshold by 1 mV.
     - high
     - Every block is mirror-symmetric about the axis, and all four drain
       tracks of the pair have one length. The OP and ON columns stand side
       by side between supply shields, in opposite orders in the two latch
       blocks, and the ON trim row is shifted so that both columns land
       alike. The imbalance is now +4.0 to +4.9 aF on OP against ON and +1.6
       to +2.7 aF on DP against DN (``make test`` with the sizes of the sizing
       study).
     - ``make symmetry`` on all seven cells in ``make test``, with
       ``tests/test_symmetry.py``
   * - D4
     - Each output carries about 50 fF of extracted wiring, so on the second
       attempt a 1 mV decision took up to 1281 ps at ss and -40 C and a
       decision cost up to 1.21 pJ.
     - high
     - Open. The third attempt took the sizes of the sizing study and gave
       425 to 945 ps and 1.12 to 1.54 pJ over the six corners. The next
       attempt stacks the PMOS latch over the NMOS latch, folds each trim side
       beside that block, drops the OP and ON lines along the axis and
       shortens the PHIC and clock wiring.
     - ``clock_to_output`` and ``energy`` rows of the decision bench in
       ``signoff run``, both missed (``kurtile:spec:clock_to_output``,
       ``kurtile:spec:energy``). The attempts are recorded in the Benches
       guide.

Review of the gated-bias trim scheme
------------------------------------

The trim scheme of the Comparator guide (injection device over enable per
branch, enables' sources on VSS, bias line VBL gated by PHIC) was reviewed on
its own. The review rebuilt the comparator, trim rows and bias line as a
pre-layout netlist from the sizes of the first comparator (input units
0.42/0.15, tail 4, latch 12 and 4 fingers) with its own diffusion and wiring
estimates, ideal CLK and PHIC sources with 20 ps edges, and Q4 modelled as one
16-finger pair a side. Thresholds come from decision sweeps. The decks ran
in a scratch folder and are not committed, so every figure below is the
review's own reading and not a project run. None of these faults is fixed
yet, and the trim rows of the specification stay on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 30 21

   * - \#
     - Failing case
     - Severity
     - Fix proposed by the review
     - Test or run that covers it
   * - T1
     - The gated line never reaches the bias. With pulses at 400 MHz, VB
       falls to 0.60 to 0.69 V and VBL peaks at 0.35 to 0.44 V in the
       comparator. The line takes about 28 fF, so its refill needs about
       6.7 uA against the 5.3 uA of MBS at ss cold. The diode carries no
       charge there, so VB is set by charge balance. The trim range at
       code 31 is 0.01 mV (ss cold) to 1.5 mV (ff hot) against 30 mV, and
       its sign is that of the line's coupling, not of the injected current.
     - high
     - A static gate line at a replica voltage, with each branch selected by
       switching its gate between the line and VSS, and no passive charge
       sharing.
     - Not built yet. Trim bench, every code of Q4 at six corners
       (``planned:bench:trim``, ``kurtile:spec:trim_range_positive``,
       ``kurtile:spec:trim_range_negative``). The fix is
       ``planned:fix:trim_bias``.
   * - T2
     - With the line held at VB by an ideal driver (a diagnostic only), the
       one-branch step is 5.9 mV at ss cold and 11.7 mV at ff hot. That is a
       spread of 1.97 against the window of 1.29, and above the 4 mV step
       limit, because the current of MBS does not follow the gm of the input
       pair.
     - high
     - Derive the branch current from a scaled copy of an input unit at the
       common mode and the tail's evaluation voltage.
     - Not built yet. Trim bench at six corners (``planned:bench:trim``,
       ``kurtile:spec:trim_step``).
   * - T3
     - Once the branches conduct, the floating node between injection device
       and enable gives the comparator a memory. With the ideal driver at
       code 0, the threshold after a +200 mV decision differs from that after
       a -200 mV one by 1.2 mV (ss cold) to 29 mV (ff cold). The 0.2 mV of
       the Comparator guide was measured at tt 125 C only, where the drooped
       line barely turns the devices on.
     - high
     - One injection device a branch, source on VSS, selected at its gate,
       and a history case (previous decision at full scale of each sign) at
       six corners.
     - Not built yet. Trim bench with a history case
       (``planned:bench:trim``).
   * - T4
     - Branch mismatch. A 0.42/0.15 injection device has a Vth sigma of
       about 56 mV by the PDK's mismatch coefficients, and three seeds of 31
       branches gave 6 to 14 branches under a quarter of the mean current at
       a 0.45 V gate, and a largest branch of 5 to 8 times the mean.
     - high
     - Injection devices 0.42 um wide and 2 to 4 um long on a static line,
       with per-code sweeps on a few seeds.
     - Not built yet. Mismatch bench with per-code sweeps
       (``planned:bench:mismatch``).
   * - T5
     - Offset of the first comparator sizes on 30 seeds at tt 27 C is 39 mV
       sigma, with 13 of 30 seeds beyond 30 mV. By hand the latch PMOS (about
       44 mV a device) and NMOS (about 22 mV) dominate over the input side
       (about 14 mV).
     - high
     - More area in the latch and input devices, checked against kickback
       and energy. The offset screen of the sizing loop counts the input
       units only, so it misses this.
     - The mismatch bench on 30 seeds is built (Benches guide, section
       Mismatch bench): on attempt 4 it gave 15.5 mV of offset sigma at tt
       -40 C against the screen's 7.4 mV, and 35.5 mV with the latch pairs
       counted one for one. The screen still counts the input units only
       (``planned:sizing:offset_screen_latch``). ``python3 -m
       kurtile.sizing.offsetcheck`` covers the input pair only (Sizing
       guide, section Offset screen).
   * - T6
     - The 62 trim drains add about 11 fF a side. The 1 mV decision takes
       653 to 669 ps at ss cold with the trim rows and 415 ps without them in
       the review's netlist.
     - high
     - Share drain strips between branch pairs with the least drain area, or
       move the trim off OP and ON, and put the branch drains into the sizing
       loop.
     - ``clock_to_output`` row of the decision bench in ``signoff run``,
       missed (``kurtile:spec:clock_to_output``)
   * - T7
     - The trim costs 70 to 80 fJ a decision (MBS 22 to 29 fJ, PHICB
       inverter 8 to 9 fJ, drain recharge 37 to 44 fJ) against a 60 fJ share.
     - medium
     - A static line shared by the seven comparators, and fewer drains.
     - ``energy`` row of the decision bench in ``signoff run``, missed
       (``kurtile:spec:energy``). It reports the total only, so the trim
       share waits for the energy-by-part report (finding R12).
   * - T8
     - VB depends on cadence and code. VBL ends a pulse at 0.605 V after
       idle and 0.463 V in continuous pulsing at ss cold, and code 0 against
       31 shifts it by 10 to 16 mV, worth a factor of 10 to 100 in
       subthreshold branch current.
     - medium
     - As T1, with idle-then-decide and calibrate-then-convert cases added.
     - Not built yet. Trim and calibration benches (``planned:bench:trim``,
       ``planned:bench:calibration``).
   * - T9
     - The VBL edges couple unequally into OP and ON. With one side's 31
       gates alone on the line, the threshold moves 35 to 62 mV. Only the
       symmetry of the two sides cancels it, and a 20 aF imbalance gives
       about 0.3 mV.
     - medium
     - No edges on the gate line. Failing that, VBL-to-OP and VBL-to-ON
       coupling are compared in ``make symmetry``.
     - ``make symmetry`` compares the total capacitance of OP with that of
       ON, VBL coupling included. A comparison of the VBL coupling on its
       own is not built, and ``signoff/pending`` has no row for it.
   * - T10
     - VBL reaches 90 % of its peak 118 to 143 ps after CLK while
       regeneration starts at 115 to 130 ps, and a PHIC made by an inverter
       chain varies by a factor of 1.59 over the corners.
     - medium
     - A static line, or else PHIC timed from a replica inside the cell.
     - Not built yet. Decision and trim benches with PHIC from the array
       (case C2, ``planned:case:phic_from_array``).
   * - T11
     - With PHIC held low, codes +31 and -31 still move the threshold by
       0.19 mV at ff hot, through leakage of the off injection devices.
     - medium
     - Longer injection devices, as T4.
     - Not built yet. Trim bench, case with PHIC held low (finding R11,
       ``planned:bench:trim``).
   * - T12
     - PHICB lags PHIC by 10 to 16 ps, so MGP and MGD overlap and VBL ends
       6 to 14 mV lower than with an ideal complement.
     - low
     - Make-before-break drive from the phase logic.
     - Not built yet. Trim bench (``planned:bench:trim``).
   * - T13
     - OP and ON peak at 1.92 to 1.96 V, so ff hot is over the 1.95 V model
       limit, mostly from CLK coupling through the precharge devices.
     - low
     - No VBL edge at the CLK edge, and less CLK-to-output coupling.
     - Not built yet. ``device_voltage`` row of the conversion bench
       (``kurtile:spec:device_voltage``).
   * - T14
     - CLK draws 44 to 51 fJ a decision against a 40 fJ share.
     - low
     - Smaller tail and precharge devices.
     - ``energy`` row of the decision bench in ``signoff run``, missed
       (``kurtile:spec:energy``). The CLK share waits for the energy-by-part
       report (finding R12).

The review found these held: the energy of the PHIC line itself (10 fJ),
every code giving the code-0 threshold within 0.002 mV with PHIC held low at
the cold corners, the memory figure of the scheme at its own bias, a tail dip
of -58 to -63 mV, VB, VBL and the middle nodes under 1 V, and start-up of VB
in about 14 ns by hand.

A separate pre-layout study of the trim bias, made in parallel with that
review on Q4 rebuilt around the drawn ``kt_interp_pair_4``, did not follow
the review's static line. It kept one PHIC foot switch a side and made the
branch a weak-inversion mirror of a diode fed by a long PMOS source. It added
a hold pfet on the middle node of each branch, a kick neutralizer on VB, and a
PHIC that rises at the falling edge of CLK and falls 200 ps after its rising
edge. Bisected over six cycles, that scheme gave one-branch steps of 1.4 to
2.6 mV and ranges of 47 to 69 mV at the seven corners it ran. It was
monotonic at every code at ss -40 C and ff 125 C, and a decision cost 0.26 to
0.29 pJ. A 1 mV input past the trimmed threshold at code 31 still took 656 ps
at ss -40 C. The scheme was not drawn, extracted or run on mismatch, and its
decks are not committed, so it stands only as the starting point of the
pending fix ``planned:fix:trim_bias``.

Review of the mirror-foot trim scheme
-------------------------------------

Before the mirror-foot trim scheme was drawn, a reader who had no part in it
simulated the cases below, and no others. It has an
injection device over an enable in each branch, one PHIC foot switch a side, a
hold pfet on each middle node, an in-cell mirror bias with a MOS reservoir on
VB, and a PHIC that rises at the falling CLK edge and falls 200 ps after the
rising one. The review simulated a pre-layout Q4 with the scheme's core sizes,
8 fF of wiring on each output and 5 fF on DP and DN, ideal CLK and PHIC
sources with 30 ps edges, and injection devices of L 0.15, 0.25 and 0.5 um.
Most cases ran at ss -40 C and ff 125 C, and the steps and ranges of L 0.15
ran at all six corners. The mismatch cases ran at tt 27 C on five fixed seeds
of the kit's mismatch models. Each threshold was read from which output rose,
after ten settling cycles at the code, with inputs 0.1 to 0.5 mV apart, and
the preceding decision was at +200 mV unless a row says otherwise. Energy was
counted as the positive part of each source's current over eight decisions at
+50 and -50 mV. The rules cited are those of the architecture, section
Comparator Qi. The decks ran in a scratch folder outside the repository and
were not kept, so no make target reruns them: every figure below is this
review's reading and not a project run, and ``signoff/pending`` holds the
row ``planned:study:trim_reviews`` until the cases are decks of the project.
The figures that the benches now measure are in the section The reset-tap
trim as drawn. None of these faults is fixed yet.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 30 21

   * - \#
     - Failing case
     - Severity
     - Fix proposed by the review
     - Test or run that will cover it
   * - M1
     - The first decision after the clock stops is not at the steady
       threshold. At code +31 with L 0.15, a decision after CLK was held low
       for 20 ns had its threshold 3.7 mV (ss -40 C) and 3.4 mV (ff 125 C)
       below the steady one. After CLK was held high for 20 ns it lay 2.2 mV
       and 3.2 mV above it. L 0.5 gave 3.9 mV below at ss -40 C. The threshold
       took about six decisions to settle. VB rests at its DC level while the
       clock is stopped but sits 6 to 7 mV higher in steady running (825
       against 831 mV at ss -40 C). Each decision kicks VB down by 16 to 19 mV
       through the drains of the 62 injection devices as the outputs fall, and
       the diode restores it over several nanoseconds. With VB held by an
       ideal source, the error at ss -40 C fell to about 0.6 mV on the first
       decision and was gone from the second.
     - high
     - VB is held at a low impedance, so that it lies within about 0.1 mV of
       its steady level at every rising CLK edge whatever the clock did
       before. One bias line for the seven comparators, driven by a replica at
       a higher current and decoupled by a shared capacitor, is one way, to be
       sized on the trim bench. Otherwise the first conversion after START and
       every calibration step that follows an idle clock see a different trim
       from the conversions.
     - Trim bench, a case with CLK held low and a case with CLK held high for
       20 ns before a decision at codes +31 and -31, counted in
       ``trim.memory_mv`` (``planned:bench:trim``).
   * - M2
     - A code change between two decisions moves the next threshold. The array
       changes the code from DTCk to DTFk between the coarse and the fine
       decision of every conversion. With the change 0.1 ns after the falling
       CLK edge and L 0.15, the decision right after a change from code 0 to
       +31 had its threshold 5.6 mV (ss -40 C) and about 5.5 mV (ff 125 C)
       below the steady +31 threshold. L 0.5 gave 6.7 mV below at ss -40 C. A
       change from +31 to -31 gave 0.6 mV (ss -40 C) and 0.4 mV (ff 125 C).
       With the change 0.2 ns before the rising edge, the threshold after a
       change from 0 to +31 lay more than 28 mV (ss -40 C) and 24 mV
       (ff 125 C) below the steady one, and after +31 to -31 more than 24 mV
       and 15 mV inside it. Enabling a branch pulls its middle node from VDD
       to the foot and forms the channel of its injection device, whose gate
       charge is drawn from VB. With VB held by an ideal source, the change
       from 0 to +31 gave the steady threshold within 0.01 mV, and the change
       from +31 to -31 its mirror within 0.03 mV.
     - high
     - The low-impedance VB of M1. The code lines change early in the reset,
       at a time that the phase logic of ``kt_array`` states and the trim
       bench holds.
     - Trim bench, a case that alternates the code between consecutive
       decisions (0 and +31, +31 and -31, +31 and +30) with the change at the
       earliest and the latest time the array allows, counted in
       ``trim.memory_mv`` (``planned:bench:trim``).
   * - M3
     - The memory case of rule 3 passes with L 0.15 but misses slow decisions,
       and it fails with L 0.5. With L 0.15, codes +31 and -31 agreed within
       0.14 mV after a preceding decision at +200 mV and at -200 mV. After a
       preceding decision 1 mV from the threshold, which resolves in 440 to
       640 ps at ss -40 C, the threshold moved toward code 0 by 0.4 to 0.5 mV
       at +31 and by 0.47 to 0.75 mV at -31, at ss -40 C and ff 125 C. With
       L 0.5 the case with preceding decisions at +200 and -200 mV gave
       0.50 mV (ss -40 C) and 0.58 to 0.60 mV (ff 125 C). Both come from the
       VB kick of M1, and with VB held by an ideal source the L 0.5 case gave
       0.003 mV at ff 125 C. At code 0 every preceding decision gave the same
       threshold within 0.05 mV.
     - high
     - The low-impedance VB of M1. The memory case adds preceding decisions
       1 mV either side of the threshold at codes 0, +31 and -31.
     - ``trim.memory_mv`` of the trim bench with the added preceding inputs,
       at six corners (``planned:bench:trim``).
   * - M4
     - Injection devices of L 0.15 and 0.25 um fail the step under mismatch.
       On five seeds at tt 27 C with L 0.15, the largest branch drew 2.4 to
       5.1 times the mean charge of its side in reset and during PHIC, and 2
       to 8 branches a side drew less than a quarter of it. Scaled by the
       nominal step profile, the largest step came to 4.0 to 12.2 mV, with 2
       to 8 reversals a side. On one seed the step from code 24 to 25 was read
       directly as 10.8 mV, within 5 % of the scaled figure. With L 0.25, two
       seeds gave up to 3.0 times the mean, a largest step near 5 mV and one
       reversal. With L 0.5, five seeds gave 1.3 to 1.8 times the mean and no
       branch under 0.46 of it, a largest step of 1.5 to 2.4 mV and no
       reversal. Two steps read directly on one seed agreed with the scaled
       figures within 0.02 mV.
     - high
     - Injection devices of L 0.5 um or of larger area, with the foot of M7
       and the range of M8 set around them.
     - Mismatch bench on 30 seeds, with the threshold of every code of each
       seed for ``trim.step_max_mv`` and ``trim.reversals`` and with the
       ranges under mismatch (``planned:bench:mismatch``).
   * - M5
     - Rule 6 is missed before layout. At ss -40 C with L 0.15, a decision
       1 mV past the decision threshold took 496 to 511 ps at codes +31 and
       -31 against 446 ps at code 0. The trim at full code therefore adds 50
       to 65 ps, and the 500 ps is exceeded by up to 11 ps with only 8 fF of
       wiring on each output. The slowing was not traced to a single node.
     - high
     - The latch is sized with the trim at full code, at both signs, in the
       sizing loop's decision deck.
     - ``decision.clock_to_output_trimmed_ps`` of the decision bench at codes
       +31 and -31, at six corners on the extracted cell.
   * - M6
     - A threshold read as the zero of OP - ON when the outputs' common mode
       has fallen by 0.3 V is not the decision threshold at trimmed codes.
       PHIC falls 120 to 130 ps after that instant, and the floating foot and
       middle nodes go on taking charge from the output after PHIC falls
       (4.9 fC after PHIC against 6.2 fC during it, near the threshold at
       ss -40 C). At code +31 the outputs switched 0.1 to 2.7 mV further out
       than that zero over the six corners with L 0.15, and 2.2 to 3.4 mV with
       L 0.5 at ss -40 C and ff 125 C, while at code 0 the two readings agreed
       within 0.03 mV. A decision 1 mV past the zero at +31 resolved the wrong
       way at ss -40 C. The pre-layout figures quoted with the scheme were
       also read in the second and fourth cycles after the operating point,
       before VB had settled.
     - medium
     - Benches read each threshold from the decision itself, after at least
       ten cycles at the code, and refine it between the two inputs that
       bracket the change of decision, for example by the sign of OP - ON 250
       to 600 ps after the rising CLK edge. The scheme's figures are read
       again that way.
     - Every threshold of the trim bench (``trim.step_max_mv``,
       ``trim.reversals``, ``trim.range_positive_mv``,
       ``trim.range_negative_mv`` and ``trim.memory_mv``), and the trimmed
       thresholds that the decision bench finds for
       ``decision.clock_to_output_trimmed_ps``.
   * - M7
     - The shared foot switch compresses the steps along the code. At full
       code it carries 26 to 46 uA and rises 15 to 29 mV, which lowers the
       current of every enabled branch. With L 0.15 the first step was 2.2 to
       3.1 mV and the last 1.1 to 1.5 mV over the six corners. The first step
       is therefore 1.4 to 1.5 times the mean step, and it sets the largest
       step (3.07 mV at ff 125 C before mismatch). With a foot of 16 fingers
       the last step matched the first (2.28 against 2.27 mV at ss -40 C, 2.91
       against 3.13 mV at ff 125 C), and the full-code range rose by 41 to
       43 %.
     - medium
     - A foot wide enough that its rise at full code stays within a few
       millivolts, with the branch current then lowered to keep the range near
       its target. The wider foot loads PHIC more, and the PHIC share of the
       energy is weighed against it.
     - ``trim.step_max_mv`` and ``trim.reversals`` of the trim bench, every
       code of Q4 at six corners (``planned:bench:trim``).
   * - M8
     - With L 0.5 the nominal range misses the 45 mV that rule 1 sets as the
       design target. It was 37.0 mV positive and 36.9 mV negative at
       ss -40 C, and 42.5 to 43.0 mV at ff 125 C. Under mismatch at tt 27 C
       the range fell up to 12 % below nominal on the five seeds. L 0.25 gave
       41.5 mV at ss -40 C.
     - medium
     - The range is recovered by the wider foot of M7 rather than by more
       current. Failing that, the branch current is raised by about a quarter
       and the energy of M10 is counted again.
     - ``trim.range_positive_mv`` and ``trim.range_negative_mv`` of the trim
       bench at six corners, and the ranges of the mismatch bench on 30 seeds.
   * - M9
     - With PHIC held low, codes +31 and -31 do not give the code-0 threshold
       within 0.5 mV. With L 0.15 they moved it by up to 2.32 mV at ss -40 C
       and 2.67 mV at ff 125 C. The larger figures came when the preceding
       decision had pulled the enabled output low. The foot then never resets,
       and the middle nodes of the enabled side follow the last decision
       through the injection devices, so the case measures the floating foot
       and not the load.
     - medium
     - The case of rule 4 runs with PHIC pulsed and VB held at VSS, so that
       every branch is off and only the load differs between codes. PHIC held
       low stays a fault case of the pulse generator, with its figure
       recorded.
     - ``trim.phic_low_mv`` of the trim bench, with the case as proposed, at
       six corners (``planned:bench:trim``).
   * - M10
     - The trim at full code exceeds its 60 fJ share once the bias is counted.
       Code +31 cost 50 fJ (ss -40 C) and 29 fJ (ff 125 C) more than code 0
       with L 0.15, and 46 and 73 fJ more with L 0.5. The bias source draws a
       further 24 to 28 fJ a decision at every code, so the trim takes 57 to
       74 fJ with L 0.15 and 70 to 101 fJ with L 0.5. The enabled branches
       conduct through the whole reset (26 to 46 uA at full code) and hold
       their output 20 to 31 mV below its twin at the rising CLK edge, so most
       of the trim does not come from the PHIC pulse. With PHIC held high the
       threshold at +31 moved by less than 1 mV.
     - medium
     - The bias is counted in the trim share. The branches conduct for a
       shorter part of the reset, for example with a PHIC that rises a fixed
       time before the rising CLK edge, once its effect on range and memory is
       measured.
     - ``decision.energy_pj`` at full code, with the energy-by-part report of
       finding R12 counting the bias source in the trim share.

The review found these held: the code-0 threshold, which stayed within 0.02 mV
of zero at every corner and length, the nominal steps and ranges of L 0.15 at
the six corners (steps of 1.1 to 3.1 mV, ranges of 48.7 to 64.2 mV a side and
no reversal), a change from code +31 to +30 between decisions (within
0.23 mV), a shift of the PHIC fall by 50 ps either way (at most 0.25 mV at
code +31 and 0.04 mV on the first step), the hold pfets, without which code 0
showed 1.6 mV of memory at ss -40 C, the PHIC source's own 15 to 17 fJ a
decision against the 40 fJ PHIC share, and the start-up of VB, which settled
within 80 ns of a 10 ns supply ramp at ss -40 C.

Review of the reset-tap trim scheme
-----------------------------------

Before the reset-tap trim scheme was drawn, a reader who had no part in it
simulated the cases below, and no others. Each output has a
pfet tap gated by CLK, an nfet switch gated by PHIC, and 31 branches that
mirror an in-cell diode fed by a long pfet source, so the enabled branches
draw current from the output through its precharge switch while CLK is low.
The review simulated the scheme's pre-layout Q4 with schematic devices, 8 fF
of estimated wiring on OP and ON and 5 fF on DP and DN, and an ideal PHIC that
is CLK inverted with about 50 ps of delay, unless a row names the generator's
schematic. The sizes were those of the scheme (10-finger precharge of OP and
ON, 2-finger tap and PHIC switch, 2-finger diode, injection devices of L 0.15)
unless a row names others. Most cases ran at ss -40 C and ff 125 C, the
range and the one-branch step ran at tt, ss and ff at -40 C and 125 C, and the
mismatch sweeps ran at tt 27 C.
The cases were the first decision after CLK was held low or high for 20 ns,
code changes between consecutive decisions, preceding decisions at +200,
-200, +1 and -1 mV, PHIC held low, sweeps of all 63 codes, the kit's mismatch
models, the precharge size, the energy at full code, and single runs of PHIC
timing, supply resistance, floating input plates and input common mode.
Thresholds were found by the search of the project's bench code, run from
copies of it. The rules cited are those of the architecture, section
Comparator Qi. The decks ran in a scratch folder outside the repository and
were not kept, so no make target reruns them: every figure below is this
review's reading and not a project run, and ``signoff/pending`` holds the
row ``planned:study:trim_reviews`` until the cases are decks of the project.
The figures that the benches now measure are in the section The reset-tap
trim as drawn. Energy was counted as the positive part of each source's charge
over four decisions at +200 and -200 mV after six settling cycles, and the
ideal PHIC costs nothing in it. Extracted netlists, the generator's extracted
netlist, mismatch sweeps at corners other than tt 27 C, and a widened tap and
PHIC switch with L 0.5 were not run, to keep the review to a bounded number of
runs. None of these faults is fixed yet.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 30 21

   * - \#
     - Failing case
     - Severity
     - Fix proposed by the review
     - Test or run that will cover it
   * - N1
     - The range misses rule 1. With the 2-finger diode the shift from code
       0 to +31 or -31 is 26.9 mV at ff -40 C, under the 30 mV limit, and
       32.9 to 41.9 mV at the other five corners, under the 45 mV design
       range at all six. The 1-finger diode gives 39.5 mV at ff -40 C with
       L 0.15 and 43.6 mV with L 0.5. The sizing loop takes its trim figures
       at ss -40 C and ff 125 C only, so it does not see ff -40 C. At
       ss -40 C the schematic of the library's PHIC generator, loaded as the
       bench loads it, took a further 1.6 mV off the code +31 threshold in
       place of the ideal PHIC, and floating 4.5 pF input plates in place of
       ideal sources took 2.5 mV.
     - high
     - The branch current is sized for 45 mV at ff -40 C, with the PHIC of
       the generator, and ff -40 C is added to the corners of the sizing
       loop's trim figures.
     - ``trim.range_positive_mv`` and ``trim.range_negative_mv`` at six
       corners, and the sizing loop's short form at ff -40 C.
   * - N2
     - The range compresses at full code. With the 1-finger diode at
       ss -40 C the steps fall from about 2.5 mV near code 0 to 0.22 mV next
       to code -31 and 0.27 mV next to +31, which counts 6 reversals without
       mismatch, and L 0.5 with the same diode counts 18. With the 2-finger
       diode at full code the tap drops 0.42 V and the PHIC switch 0.77 V at
       ss -40 C, so the trimmed side's ZP or ZN sits at 0.56 V, which leaves
       the injection devices little headroom at a larger current. A 4-finger
       tap and a 4-finger PHIC switch with the 1-finger diode and L 0.15 gave
       no reversal, a least step of 1.57 mV and a range of 63.9 mV at
       ss -40 C.
     - high
     - The tap and the PHIC switch are widened with the branch current, and
       the sweep at ss -40 C is run again with the injection length that is
       drawn.
     - ``trim.reversals`` and ``trim.step_max_mv`` at ss -40 C.
   * - N3
     - Branch mismatch with L 0.15 breaks rule 2. The branch currents spread
       by 0.64 (ff 125 C) to 0.86 (ss -40 C) of their mean. Operating points
       of 30 seeds with every branch on, whose currents followed the swept
       steps of the same seeds with a correlation of 0.98, put the largest
       branch, scaled by the nominal mean step, over 4 mV in 16 to 23 of 30
       seeds and a branch under a quarter of the mean on 51 to 59 of 60
       sides. Sweeps of seeds 2, 3 and 4 at tt 27 C counted 7 or 8
       reversals, with largest steps of 3.2 to 5.0 mV and ranges of 16.4 to
       28.6 mV. With L 0.5 the operating points gave a largest branch of 1.8
       to 2.2 mV at ff 125 C and ss -40 C and no branch under a quarter, and
       sweeps of seeds 1 to 3 counted no reversal and at most 2.7 mV. The
       bias mismatch still brings a side's mean branch current down to 0.75
       of nominal at ss -40 C.
     - high
     - Injection devices and diode of L 0.5 or longer, and a nominal range
       that holds 30 mV at the low end of the bias mismatch.
     - The mismatch bench on 30 seeds, with a sweep of every code.
   * - N4
     - The size of the previous input moves the trimmed threshold. At codes
       +31 and -31 the threshold after a decision at +1 or -1 mV differs
       from that after one at +200 or -200 mV by 2.09 mV at ss -40 C and
       1.39 mV at ff 125 C, and by 2.78 mV at ss -40 C with a 6-finger
       precharge. At code 0 the same spread is 0.002 to 0.009 mV, and
       +200 mV against -200 mV agree within 0.12 mV at every code, so the
       memory case of the trim bench passes. OP and ON end the reset
       53.4 mV apart after either history, but TAIL floats in the reset and
       keeps the previous input's level (0.886 V after 200 mV and 0.850 V
       after 1 mV at ss -40 C), which changes how the output imbalance is
       referred to the input. With TAIL held at 0.85 V by an ideal switch in
       the reset, as a diagnostic only, the spread fell to 0.05 mV.
     - high
     - TAIL is set in every reset to a level that does not depend on the
       input, or the trim acts where its effect does not depend on the
       tail's start. The memory case gains preceding decisions at +1 and
       -1 mV.
     - ``trim.memory_mv`` with preceding decisions at +200, -200, +1 and
       -1 mV at codes 0, +31 and -31.
   * - N5
     - A decision right after a code change misses the new code's threshold,
       and the later converter changes the code between the coarse and the
       fine decision. With the benches' 0.3 ns lead the error is -3.5 mV
       (ss -40 C) and -4.1 mV (ff 125 C) from code 0 to +31, and +6.0 mV and
       +4.5 mV from +31 to -31, and +8.5 mV from +31 to -31 with the
       1-finger diode at ss -40 C. With the code changed 1.2 ns ahead, at
       the start of the reset, 0 to +31 still misses by 2.8 and 3.6 mV. In a
       sweep, code 0 read right after code -1 lies 0.36 to 0.51 mV off, and
       the sweep's largest step at ss -40 C (2.0 mV) is the one next to
       code 0. The imbalance at the end of the reset still holds the
       recharge of ZP or ZN, whose start depends on the code of the previous
       evaluation.
     - high
     - ZP and ZN are set to one level before PHIC rises in every reset
       whatever the code, so that the trim settles within the reset. The
       code lines change at the falling CLK edge, and the sweep settles for
       a few cycles after each code change.
     - A case of the trim bench with a decision right after a code change
       (0 to +31, +31 to -31, -1 to 0), and ``trim.step_max_mv`` from a
       sweep that settles after each change.
   * - N6
     - The trim is not settled at the end of the reset, so it follows the
       clock's past. After CLK was held low for 20 ns the first code +31
       threshold was 28.3 mV against 33.4 mV in steady running at ss -40 C
       (42.1 against 47.5 mV with the 1-finger diode) and 42.0 against
       39.0 mV at ff 125 C. After CLK was held high for 20 ns it moved by
       0.1 to 0.9 mV. A PHIC that rises about 200 ps after CLK falls instead
       of 50 ps moved the code +31 threshold by -5.9 mV at ss -40 C and
       +4.2 mV at ff 125 C.
     - medium
     - As N5. The trim bench also runs with the generator's PHIC, as rule 5
       asks.
     - A case of the trim bench with CLK held low and held high for 20 ns
       before a decision at codes +31 and -31.
   * - N7
     - The trim costs about four times its 60 fJ share. At full code it
       adds 193 to 205 fJ a decision at ff 125 C and 114 to 127 fJ at
       ss -40 C over code 0, and the bias source draws 6.5 uA (29 fJ a
       decision) at ff 125 C at every code. The 1-finger diode adds 288 to
       300 fJ at ff 125 C. At one precharge size the cost follows the branch
       current. A 6-finger precharge with a 3-finger diode cost 140 to
       153 fJ, and a 2-finger precharge with a 10-finger diode cost 60 to
       73 fJ for a range of 73 mV at ff 125 C, but a weaker precharge leaves
       the memory of N8. The decision
       bench's ``decision.energy_pj`` was 0.83 pJ at ss -40 C and 0.99 pJ at
       ff 125 C, and the comparator at code 0 took about 0.70 and 0.75 pJ in
       the review's energy runs.
     - high
     - The branches conduct only in a short window at the end of the reset,
       once its effect on N5 and N6 is measured, and the bias is counted in
       the trim share.
     - ``decision.energy_pj`` at full code at ff 125 C, with the trim share
       of the energy-by-part report of finding R12.
   * - N8
     - A weaker precharge switch saves trim current but leaves a memory. The
       range follows the switch's resistance. With the 2-finger diode a
       6-finger precharge gives 60.2 and 73.1 mV and steps of 1.26 and
       2.10 mV at ss -40 C and ff 125 C. A 2-finger precharge leaves OP and
       ON 265 mV apart at the end of the reset, and every input up to 300 mV
       was decided the same way. With 6 fingers at ff 125 C code 0 keeps
       0.15 mV between +200 and -200 mV, but codes +31 and -31 keep 0.61 and
       0.67 mV. A 2-finger precharge with a 10-finger diode keeps 1.12 mV at
       code 0 and 2.44 mV at +31. The sizing loop's short form measures the
       memory at code 0 only, so it would pass the 6-finger precharge. That
       precharge also slowed the code-0 decision at ss -40 C from 366 to
       377 ps and the trimmed ones to 381 to 389 ps.
     - medium
     - The 10-finger precharge is kept, and the sizing loop's short form
       measures the memory at codes +31 and -31 as well.
     - ``trim.memory_mv`` at ff 125 C, and the sizing loop's short form with
       the memory at +31 and -31.
   * - N9
     - The trim sets an output imbalance, so its input-referred size follows
       the gain of the input pair, while an offset of the input pair does
       not. The code +31 threshold is 23.9, 33.4 and 44.2 mV at an input
       common mode of 1.475, 1.575 and 1.675 V at ss -40 C, and 32.7, 39.0
       and 44.6 mV at ff 125 C. By that slope a 14 mV common-mode error of
       the top plates, the size of the kickback limit, moves a full-code
       threshold by about 1.4 mV at ss -40 C.
     - medium
     - The top plates' common-mode error is budgeted against the trim, or
       the trim acts at the input pair.
     - A case of the trim bench at codes 0, +31 and -31 with the common
       mode moved by the kickback limit each way.

The cases that held, at ss -40 C and ff 125 C with the scheme's sizes, were
PHIC held low (every listed code within 0.005 mV of code 0, which also bounds
any code dependence of the tap's switching), the memory between +200 and
-200 mV (0.001 to 0.12 mV at codes 0, +31 and -31), decisions 1 mV past the
+31 and -31 thresholds (no wrong decision, 364 to 365 ps against 366 ps at
code 0 at ss -40 C and 177 to 178 ps against 175 ps at ff 125 C), a change
from code +31 to +30 between decisions (0.06 to 0.10 mV), a 20 ohm supply
with 2 pF beside the cell (0.20 to 0.25 mV at code +31), and the clock load
of the two taps (about 4 fJ a decision).

The reset-tap trim as drawn
---------------------------

The reset-tap trim was drawn with the sizes of the library's default point
(tap 2 fingers, PHIC switch 4, injection devices 0.42/0.15 um, diode 2
fingers, reservoir 24, precharge of OP and ON 10) and measured on the
extracted cells by ``signoff run signoff/kurtile.toml -j 6`` on 2026-12-20,
with PHIC from the extracted ``kt_pulse`` at every corner. The table gives
each row of the review above against that run. The figures are in the
Benches guide, section Results.

.. list-table::
   :header-rows: 1
   :widths: 6 54 40

   * - \#
     - What the drawn cells showed
     - Covered by
   * - N1
     - The range held at all six corners: 55.2 to 70.9 mV on Q1, Q4 and Q7,
       55.6 mV at ff -40 C, over the 45 mV design range.
     - ``trim.range_positive_mv`` and ``trim.range_negative_mv``, met
   * - N2
     - No reversal at any corner, largest step 3.26 to 3.89 mV. The largest
       steps lie next to code 0 (see N5).
     - ``trim.reversals`` and ``trim.step_max_mv``, met
   * - N3
     - Not measured: the mismatch bench is not built, and the injection
       devices are still 0.42/0.15 um.
     - ``planned:bench:mismatch`` and ``planned:fix:trim_injection_length``
   * - N4
     - Missed. The threshold after +200 mV and after -200 mV differed by
       2.80 mV at ss -40 C and 0.18 to 0.69 mV at the other corners, and by
       0.8 mV at code 0 at ss -40 C. The second reading of the threshold
       found 1.59 mV between two nearby histories at code +16.
     - ``history.memory_mv`` (row ``trim_memory``), and
       ``planned:fix:trim_tail_reset``
   * - N5
     - Seen in the sweep: code 0 read right after code -1 lay 1.5 mV below
       code 0 held at ff 125 C, and the step from 0 to +1 was 3.84 mV at
       ss -40 C against 1.7 to 1.9 mV elsewhere in the sweep.
     - ``trim.step_max_mv``, and ``planned:fix:trim_z_preset`` with
       ``planned:case:trim_code_change``
   * - N6
     - Not run: the bench has no idle case yet.
     - ``planned:case:trim_code_change``
   * - N7
     - The decision bench's energy at full code was 1.11 to 1.35 pJ. On
       attempt 5 the taps, which carry the branch current and the Y and Z
       nodes, took 231.0 fJ of the 1358.3 fJ at ff 125 C and 146.1 fJ of
       1136.4 fJ at ss -40 C, and the bias 28.3 fJ and 23.7 fJ
       (``signoff sim`` of the decision bench on Q4 at commit 021e388,
       Benches guide, section Energy by part). At code 0 the taps took 9.7
       fJ at ff 125 C (``make rc-study``, C only).
     - ``decision.energy_taps_pj`` and ``decision.energy_bias_pj``, row
       ``energy`` missed, and ``planned:fix:trim_energy``
   * - N8
     - The 10-finger precharge was kept. The history bench measures the
       memory at codes 0, +31 and -31, and the sizing loop's short form at
       codes 0 and +31.
     - ``history.memory_mv``
   * - N9
     - Not run.
     - ``planned:case:trim_common_mode``
   * - N10
     - A CLK edge several times slower than the benches' 30 ps, outside that
       run, took the range under 30 mV. The precharge switches set the
       trimmed output's level until CLK opens them.
     - The array's clock driver, ``planned:cell:kt_array``

Rule 4 held: with PHIC held low every listed code stayed within 0.19 mV of
code 0 held steady at all six corners (``history.phic_low_mv``, row
``trim_phic_low``). Rule 6 did not: decisions 1 mV past the thresholds of
codes +31 and -31 took up to 1039.8 ps at ss -40 C, 169 ps more than at code
0, because the trimmed output starts its evaluation lower
(``decision.clock_to_output_trimmed_ps``, row ``clock_to_output_trimmed``).
The planted fault ``trim_device_open`` (MIN31 of Q4 on a dead net) gave one
reversal at tt -40 C and at tt 125 C, and none at ss -40 C, where the dead
code still stepped by 0.70 mV. These figures are of the drawing of attempt
4; on attempt 5 the fault runs at ff -40 C (Benches guide, section Run
time).

Review of core 2, DP and DN reset through the latch NMOS
--------------------------------------------------------

The sizing loop is to choose among three cores (architecture, section
Comparator Qi). Core 2 is the StrongARM of the library without the DP and DN
precharge switches MR3 and MR4, so that DP and DN reset only through the
latch NMOS, towards VDD - Vtn, while MR1 and MR2 hold OP and ON at VDD. It
promised a smaller swing on DP and DN, shorter DP and DN lines (they reach
into the PMOS block only for MR3 and MR4) and less load on CLK. The review
read it before anything was drawn and simulated it before layout: Q4's
pre-layout netlist from the library's own drawing with the sizes of attempt
5 (core 1), the same with MR3 and MR4 removed (core 2a), and 2a with the
wiring of DP and DN halved for the shorter lines (core 2b), at tt -40 C,
ss -40 C and ff 125 C with PHIC from the pre-layout ``kt_pulse``. The decks
are written and run by ``make core-review`` (``benches/core_review.py``), and
the table gives its run on the library at commit c29b06e (sizes of attempt
5, the wiring estimate of that commit), 23 minutes on two cores. Energy here
is the cell's VDD and its CLK source, which also drives the generator's
input, over one cycle, without the generator's supply, and the
thresholds are linear readings of OP - ON, so the figures compare cores and
are not sign-off values. The review's own first decks, on the wiring
estimate before commit 4e9cf0a, read within 1.4 mV of the memories below and
within 0.05 pJ of the energies.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (tt -40 C, ss -40 C, ff 125 C)
     - Core 1
     - Core 2a
     - Core 2b
   * - memory at code 0, linear reading (mV)
     - -0.002, -0.015, -0.001
     - 9.22, 29.35, -11.31
     - -8.98, -0.93, -17.92
   * - memory at code 0 from decisions (mV)
     - 
     - 5.5 to 8.3, 17.6 to 26.5, 6.8 to 10.2
     - 5.4 to 8.1, 0.6 to 1.0, 10.8 to 16.2
   * - DP - DN at the end of reset after +200 mV (mV)
     - -0.012, -0.064, -0.007
     - 8.78, 27.60, -9.64
     - 
   * - energy at code 0 (pJ)
     - 0.864, 0.845, 0.892
     - 0.764, 0.737, 0.821
     - 0.742, 0.717, 0.792

.. list-table::
   :header-rows: 1
   :widths: 6 60 9 25

   * - \#
     - Finding
     - Severity
     - Case or fix
   * - D1
     - DP and DN never settle within the 1.25 ns reset. Both are at VSS
       after every evaluation, and the output that fell delays the rise of
       one side's latch NMOS gate, so one of DP and DN lags by about 130 mV
       and both creep up in subthreshold until CLK rises. The memory is 0.6
       to 26.5 mV at code 0 by decision brackets, 2 to 100 times the 0.25 mV
       of ``trim_memory``.
     - high
     - history bench at six corners with histories of ±200 and ±1 mV
   * - D2
     - Decisions at ±1 mV after ±200 mV go wrong (core 2a at all three
       corners, 2b at tt -40 C and ff 125 C).
     - high
     - decision bench, ``decision_errors``
   * - D3
     - An equalizer between DP and DN does not rescue it at ss -40 C. DP
       and DN sit near VDD - Vtn, where an NMOS gated to VDD and a PMOS with
       its well at VDD are both near threshold: a 2 x 1.0/0.15 PMOS on CLK
       left 28.5 mV and a 2 x 0.42/0.15 NMOS on PHIC 18.9 mV.
     - high
     - an equalizer proven at ss -40 C before layout, its CLK and PHIC
       charge counted
   * - D4
     - The reset-tap trim then acts on DP and DN too (29 to 62 mV of DP - DN
       at ±31, none in core 1), and TAIL differs between histories by 2.5
       to 6 mV, a larger form of N4.
     - high
     - trim and history benches at ±31
   * - D5
     - No speed gain. The input pair starts with only about 0.17 V between
       DP and TAIL, so the integration gain falls 15 to 23 %, and even with
       an ideal equalizer ss -40 C is no faster.
     - medium
     - clock-to-output at ss -40 C and ss 125 C
   * - D6
     - The lower integration gain raises the input-referred offset of the
       latch PMOS (T5) and the noise. The latch NMOS counts a third less,
       because the reset stores its threshold on DP (reasoned from a 10 mV
       step on one gate).
     - medium
     - mismatch bench, noise bench
   * - D7
     - The saving is 0.07 to 0.14 pJ a decision, 8 to 13 %, against about
       1 pJ that the ``energy`` row needs.
     - medium
     - energy by part at ff 125 C
   * - D8
     - DP and DN are still rising when CLK rises, so the first decision
       after an idle clock differs (reasoned).
     - medium
     - ``planned:case:trim_code_change`` idle cases
   * - D9
     - The drawing needs more than two devices removed: the PMOS row starts
       and ends on DP strips, the DP track must leave the PMOS block, and an
       equalizer would cross the axis.
     - medium
     - LVS and ``make symmetry``, with DP coupled to OP, ON and TAIL
       compared one by one, since the memory's sign follows that coupling
   * - D10
     - Kickback falls 7 to 18 % at 1.575 V.
     - low
     - one-plate kickback bench

Findings D3 and D5 rest on the review's diagnostic decks (equalizers on DP
and DN, and an ideal switch between them: 445, 805 and 311 ps for core 1
against 450, 842 and 307 ps for core 2a at the three corners), which
``make core-review`` does not rebuild (pending row
``planned:study:trim_reviews``). Core 2 was therefore not drawn. It is recorded as a core reviewed and set
aside, not as an attempt on the ``energy`` row, and the remaining distance to
that row points to the compact floorplan and the double-tail core.
