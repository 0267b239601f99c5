Pulse generator
===============

The cell ``kt_pulse`` makes PHIC, the pulse that lets the trim current of
every comparator flow. PHIC is CLK inverted through three inverters, so it is
high while the comparators reset (CLK low) and low while they evaluate. Its
edges lag CLK's by the delay of the three stages. In the reset-tap trim the
tap pfet (gate CLK) already cuts the trim path off when CLK rises, so the
late fall of PHIC costs nothing, and the late rise only shortens the time in
which the trim current droops the output. One generator drives the PHIC
switches of all seven comparators, eight nfet fingers of 0.42/0.15 um in
each, and the array's wiring.

You build the cell with the others (``python3 -m kurtile.build``) or alone
with ``python3 -m kurtile.build --out OUT kt_pulse``. Its sizes are the
defaults of ``circuit.PulseSizes``, and ``circuit.pulse(sizes)`` gives the
circuit for other sizes.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Function
   * - VDD
     - met1
     - supply, on the n-well ring around the PMOS row
   * - VSS
     - met1
     - ground, on the p-tap ring around the NMOS row
   * - CLK
     - met3
     - comparison clock: high evaluates, low resets
   * - PHIC
     - met2
     - trim pulse, on the driver's output line between the two rings

Circuit and sizes
-----------------

Widths and lengths are per finger. Every nfet's body is VSS and every
pfet's body is VDD.

.. list-table::
   :header-rows: 1
   :widths: 22 22 26 30

   * - Device
     - Terminals (d g s)
     - w/l (um) x fingers
     - Role
   * - MC1N, MC1P
     - D1 CLK VSS/VDD
     - 0.42/0.15 x 1, 0.84/0.15 x 1
     - first inverter
   * - MC2N, MC2P
     - D2 D1 VSS/VDD
     - 0.42/0.15 x 2, 0.84/0.15 x 2
     - buffer
   * - MC3N, MC3P
     - PHIC D2 VSS/VDD
     - 0.84/0.15 x 2, 1.8/0.15 x 2
     - driver

Layout
------

The cell is 5.57 um wide and 7.72 um high (43.0 um\ :sup:`2`). The NMOS row
sits at the bottom in a p-tap ring and the PMOS row above it in an n-well
ring, with their gate heads facing the channel between the two rings. Each
inverter is one column, NMOS under PMOS. Each output runs on one met2 line
across the channel from its NMOS strips to its PMOS strips, and the next
inverter's met1 gate buses take it from that line in both rows. Neighbouring
inverters put their buses on the two head levels in turn, so no two buses
meet. CLK comes in on met3. The supply strips run out onto their rings on
met1. The library's wiring estimate gives 0.8 fF on PHIC and 0.9 fF on CLK
inside the cell.

``signoff run signoff/kurtile.toml`` checks the cell with the rest of the
library: DRC with the kit's KLayout deck and Magic's rules, LVS with Netgen,
and extraction. ``tests/test_pulse.py`` checks the circuit, the drawing's
ports and its refusal of sizes that it can't draw.

How it is loaded in the benches
-------------------------------

The decision and trim benches (Benches guide) take PHIC from the extracted
netlist of this cell, clocked by the bench's CLK. Besides the simulated
comparator, PHIC carries the PHIC gates of six more comparators, read from
the simulated cell's own netlist and added up into one device of each size,
and 18 fF of wiring (3 fF for each of the six). The bench charges a seventh
of the generator's supply charge to each comparator's decision energy. A run
that holds PHIC low replaces the generator by a 0 V source.

Measured timing
---------------

The decision bench prints PHIC's fall delay (CLK's rising 50 % point to
PHIC's falling 50 % point) and rise delay (CLK's falling 50 % point to
PHIC's rising 50 % point) for every comparator's first run. On
``signoff sim signoff/kurtile.toml decision --corner ss_cold,ff_hot`` with
the reset-tap comparators, the run for ``kt_comparator_q1`` gave:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Fall delay (ps)
     - Rise delay (ps)
   * - ss, -40 C
     - 235.0
     - 258.2
   * - ff, 125 C
     - 183.4
     - 180.1

The figures at all six corners are in the report of ``signoff run``
(``decision.phic_fall_ps`` and ``decision.phic_rise_ps``).
