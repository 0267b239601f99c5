Benches
=======

Each bench is a plain ngspice deck in ``benches/`` that ``signoff run``
simulates on the extracted comparators at all six corners. The decks are
written by ``benches/decks.py`` from the project's constants (``python3
benches/decks.py`` rewrites them), and they print only the raw measures.
``benches/post.py`` reads each run's log and prints the figures that the
specification judges, together with the simulated nanoseconds and the run
time. The common mode of all inputs is 1.575 V, the level the top plates
take with CM2 sampled at VDD (design review C4). Every output carries 10 fF.

Decision bench
--------------

All seven cells run in one transient at 400 MHz. The first four cycles are
at code 0 with inputs of -200 mV, +1 mV, +200 mV and -1 mV (differential,
applied equally to both pairs), so each small input follows a large one of
the other sign. Then five cycles run at code +31 and five at code -31.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - How it is made
   * - ``clock_to_output_ps``
     - from CLK's 50 % point to OUTP (at +1 mV) or OUTN (at -1 mV) crossing
       VDD/2, for every cell and both edges; an edge that never comes counts
       as 1 s
   * - ``errors``
     - code-0 cycles in which, 1.1 ns after the clock edge, the expected
       output is not above VDD/2 or the other is not below it
   * - ``energy_pj``
     - VDD times the charge each of VDD, CLK, PHIC and the two enable sources
       delivers while it drives (the positive part of its current), over
       four whole periods at each full code, divided by the 56 decisions;
       the code changes 0.3 ns before a clock edge, outside both windows
   * - ``offset_mv``
     - the input where OP - ON crosses zero, interpolated between the +1 mV
       and -1 mV cycles; OP - ON is sampled when the outputs' common mode has
       fallen by 0.3 V, before regeneration

Interpolation bench
-------------------

Each cell's four inputs are driven with the coarse-phase top-plate voltages
of k = 0.25 (``kurtile.equations.coarse_top_plates``) for VIP 2 mV above and
2 mV below its threshold i/8·VDD, after a cycle at the threshold itself. The
threshold is interpolated from OP - ON sampled as in the decision bench, and
``threshold_error_mv`` is its distance from i/8·VDD in mV at VIP.

For Q4 at tt and 125 C the interpolation gave 900.53 mV and a bisection of
the same extracted cell over two decisions gave 901.2 mV, 0.67 mV apart (on
the drawing before the second decision attempt).

Second readings
---------------

``python3 benches/crosscheck.py RUN NETLIST`` reads one decision run twice.
It reruns the deck with the raw waveforms of cell 1 written out and takes
both delays from them by linear interpolation, and it adds up C·V² of the
nodes that switch in a decision (one output and its buffer, both drains, the
tail, the clock, the pulse and the gated bias line), with wiring from the
extracted netlist and device capacitance from the drawn sizes.

Run time
--------

The decision deck simulates 35.2 ns and the interpolation deck 8.1 ns. One
run of seven extracted comparators at one corner took about 2.5 minutes for
the decision bench and 20 seconds for the interpolation bench on this
machine, one thread each.

On the tt, 125 C run of ``make test`` after the second attempt, the raw
waveform gave 682.0 ps and 680.6 ps for cell 1's two edges, the same as the
bench to 0.1 ps. The same run gave 1.151 pJ a decision, and the count of
switched nodes 0.969 pJ: 0.251 pJ on the output node, 0.230 pJ on both
drains, 0.167 pJ on PHIC and PHICB, 0.107 pJ on the clock, 0.080 pJ on the
gated bias line, 0.074 pJ on the tail and 0.060 pJ on the buffer output. The
rest is current that flows through the latch while it regenerates slowly,
the trim current and the static bias current, which the count leaves out.

Attempts on the decision rows
-----------------------------

``clock_to_output`` and ``energy`` are missed, and each attempt is recorded
here with the ``signoff run`` that measured it. ``decision_errors`` is met at
every corner since the third attempt. The interpolation row is met at every
corner (8.6 mV worst, ff at -40 C, on the run of the third attempt).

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
     - sizes of trial 19 of the sizing study (Sizing guide): input units of
       two 0.8/0.18 um fingers, tail 6, NMOS latch 16, precharge of OP and
       ON 10, inverters 4, injection and enable devices 0.42/0.5 um; cell
       area 2271.1 um\ :sup:`2`
     - clock-to-output worst 668, 540, 945, 705, 459 and 425 ps at tt -40,
       tt 125, ss -40, ss 125, ff -40 and ff 125 C, so both ff corners meet
       500 ps; errors 0 at every corner; energy 1.23, 1.42, 1.12, 1.33, 1.32
       and 1.54 pJ at the same corners; interpolation 8.6 mV worst (ff
       -40 C). From ``signoff run signoff/kurtile.toml`` in ``make test`` on
       2026-12-19.

The second attempt's extracted Q4 carries 50 fF of wiring on OP and on ON
and 26 fF on DP and on DN. A run of the same cell with 20 fF added to each
output in the schematic already took 650 ps at ss and -40 C with the stronger
latch, so the wiring, not the latch alone, sets the speed. The third attempt
took the sizes of the sizing study and traded energy for speed. The next
attempt will change the floorplan: the PMOS latch stacked over the NMOS latch so that
OP and ON stay inside one block, each trim side folded into rows beside that
block instead of one 27 um row, no OP and ON lines along the axis, and the
PHIC and clock wiring shortened (18 fF each now). The latch and the input
units will then be sized by the sizing loop.
