.. table written by kurtile.sizing.study from its own results; edit the study, not this file

.. list-table::
   :header-rows: 1

   * - Trial
     - Sizes
     - Pre-layout (ps, pJ, errors)
     - Extracted (ps, pJ, errors)
     - Kickback (mV)
     - Offset sigma (mV)
   * - 0 (front)
     - unit 0.8/0.18, tail 6, latch 16n 4p, precharge 10, inverter 4, injection l 0.5, source l 4.0, C 150 fF
     - 987, 1.450, 0
     - 945, 1.521, 0
     - 10.0
     - 7.4
   * - 1
     - unit 0.8/0.25, tail 4, latch 8n 12p, precharge 6, inverter 2, injection l 0.15, source l 4.0, C 100 fF
     - no edge, 1.318, 2
     - not run
     - 19.1
     - 5.4
   * - 2
     - unit 0.6/0.25, tail 4, latch 4n 12p, precharge 2, inverter 2, injection l 0.3, source l 4.0, C 200 fF
     - no edge, 0.968, 2
     - not run
     - 7.4
     - 7.2
   * - 3
     - unit 0.42/0.18, tail 4, latch 16n 12p, precharge 2, inverter 2, injection l 0.3, source l 8.0, C 150 fF
     - no edge, 0.970, 2
     - not run
     - 5.3
     - 15.7
   * - 4
     - unit 0.42/0.15, tail 6, latch 8n 4p, precharge 2, inverter 2, injection l 0.15, source l 4.0, C 70 fF
     - no edge, 0.903, 2
     - not run
     - 9.8
     - 19.6
   * - 5
     - unit 0.42/0.25, tail 4, latch 12n 4p, precharge 10, inverter 2, injection l 0.15, source l 2.0, C 70 fF
     - no edge, 1.264, 2
     - not run
     - 15.2
     - 10.8
   * - 6
     - unit 0.8/0.15, tail 4, latch 12n 4p, precharge 10, inverter 4, injection l 0.5, source l 8.0, C 70 fF
     - 1095, 1.310, 2
     - not run
     - 18.4
     - 9.1
   * - 7
     - unit 0.6/0.15, tail 4, latch 16n 4p, precharge 2, inverter 2, injection l 0.15, source l 4.0, C 100 fF
     - no edge, 0.930, 2
     - not run
     - 9.7
     - 12.5
   * - 8
     - unit 0.5/0.15, tail 4, latch 12n 4p, precharge 2, inverter 4, injection l 0.15, source l 2.0, C 150 fF
     - no edge, 0.976, 2
     - not run
     - 5.4
     - 15.6
   * - 9
     - unit 0.42/0.18, tail 8, latch 12n 12p, precharge 10, inverter 2, injection l 0.5, source l 8.0, C 40 fF
     - 1212, 1.455, 2
     - not run
     - 19.9
     - 15.7
   * - 10
     - unit 0.6/0.25, tail 6, latch 4n 4p, precharge 10, inverter 4, injection l 0.3, source l 2.0, C 100 fF
     - no edge, 1.361, 2
     - not run
     - 14.8
     - 7.2
   * - 11
     - unit 0.6/0.25, tail 8, latch 16n 4p, precharge 10, inverter 2, injection l 0.5, source l 2.0, C 100 fF
     - 1270, 1.336, 2
     - not run
     - 14.8
     - 7.2
   * - 12
     - unit 0.8/0.18, tail 6, latch 12n 4p, precharge 2, inverter 4, injection l 0.15, source l 4.0, C 100 fF
     - no edge, 1.019, 2
     - not run
     - 14.9
     - 7.4
   * - 13
     - unit 0.6/0.18, tail 4, latch 16n 4p, precharge 10, inverter 2, injection l 0.5, source l 4.0, C 200 fF
     - 1170, 1.271, 2
     - not run
     - 5.7
     - 10.1
   * - 14
     - unit 0.8/0.15, tail 4, latch 8n 4p, precharge 6, inverter 4, injection l 0.3, source l 4.0, C 40 fF
     - no edge, 1.291, 2
     - not run
     - 32.1
     - 9.1
   * - 15
     - unit 0.5/0.25, tail 2, latch 4n 12p, precharge 6, inverter 4, injection l 0.3, source l 4.0, C 200 fF
     - no edge, 1.250, 2
     - not run
     - 6.3
     - 8.8
   * - 16
     - unit 0.6/0.18, tail 2, latch 4n 12p, precharge 2, inverter 4, injection l 0.3, source l 4.0, C 200 fF
     - no edge, 0.964, 2
     - not run
     - 5.7
     - 10.1
   * - 17
     - unit 0.8/0.18, tail 6, latch 4n 12p, precharge 10, inverter 4, injection l 0.5, source l 4.0, C 150 fF
     - no edge, 1.520, 2
     - not run
     - 10.0
     - 7.4
   * - 18
     - unit 0.5/0.25, tail 6, latch 16n 12p, precharge 2, inverter 4, injection l 0.5, source l 4.0, C 150 fF
     - no edge, 1.069, 2
     - not run
     - 8.4
     - 8.8
   * - 19
     - unit 0.8/0.18, tail 8, latch 4n 12p, precharge 10, inverter 4, injection l 0.5, source l 4.0, C 200 fF
     - no edge, 1.550, 2
     - not run
     - 7.5
     - 7.4
   * - 20
     - unit 0.6/0.25, tail 8, latch 4n 12p, precharge 10, inverter 2, injection l 0.5, source l 4.0, C 150 fF
     - no edge, 1.361, 2
     - not run
     - 9.9
     - 7.2
   * - 21
     - unit 0.6/0.25, tail 8, latch 4n 12p, precharge 6, inverter 2, injection l 0.3, source l 8.0, C 200 fF
     - no edge, 1.265, 2
     - not run
     - 7.4
     - 7.2
   * - 22
     - unit 0.8/0.18, tail 2, latch 16n 12p, precharge 2, inverter 2, injection l 0.3, source l 8.0, C 40 fF
     - no edge, 0.976, 2
     - not run
     - 37.1
     - 7.4
   * - 23
     - unit 0.5/0.18, tail 6, latch 16n 12p, precharge 2, inverter 4, injection l 0.3, source l 4.0, C 150 fF
     - no edge, 1.047, 2
     - not run
     - 6.3
     - 12.6
   * - 24
     - unit 0.6/0.25, tail 6, latch 8n 4p, precharge 6, inverter 4, injection l 0.5, source l 2.0, C 200 fF
     - no edge, 1.275, 2
     - not run
     - 7.4
     - 7.2
   * - 25
     - unit 0.8/0.18, tail 2, latch 4n 4p, precharge 2, inverter 2, injection l 0.3, source l 4.0, C 200 fF
     - no edge, 0.890, 2
     - not run
     - 7.5
     - 7.4
   * - 26
     - unit 0.5/0.25, tail 2, latch 4n 12p, precharge 6, inverter 4, injection l 0.3, source l 4.0, C 200 fF
     - no edge, 1.250, 2
     - not run
     - 6.3
     - 8.8
   * - 27
     - unit 0.5/0.25, tail 2, latch 4n 12p, precharge 6, inverter 4, injection l 0.3, source l 4.0, C 200 fF
     - no edge, 1.250, 2
     - not run
     - 6.3
     - 8.8
   * - 28
     - unit 0.5/0.25, tail 2, latch 4n 12p, precharge 6, inverter 4, injection l 0.3, source l 4.0, C 200 fF
     - no edge, 1.250, 2
     - not run
     - 6.3
     - 8.8
   * - 29
     - unit 0.5/0.25, tail 2, latch 4n 12p, precharge 6, inverter 4, injection l 0.3, source l 4.0, C 200 fF
     - no edge, 1.250, 2
     - not run
     - 6.3
     - 8.8
   * - 30
     - unit 0.5/0.25, tail 2, latch 8n 12p, precharge 6, inverter 4, injection l 0.3, source l 4.0, C 150 fF
     - no edge, 1.292, 2
     - not run
     - 8.4
     - 8.8
   * - 31
     - unit 0.8/0.25, tail 2, latch 8n 12p, precharge 6, inverter 2, injection l 0.3, source l 4.0, C 40 fF
     - no edge, 1.210, 2
     - not run
     - 47.2
     - 5.4
   * - 32
     - unit 0.42/0.25, tail 4, latch 16n 12p, precharge 10, inverter 2, injection l 0.15, source l 4.0, C 70 fF
     - 1133, 1.459, 2
     - not run
     - 15.2
     - 10.8
   * - 33
     - unit 0.42/0.25, tail 4, latch 16n 12p, precharge 10, inverter 4, injection l 0.3, source l 8.0, C 70 fF
     - 1099, 1.509, 1
     - not run
     - 15.2
     - 10.8
   * - 34
     - unit 0.8/0.15, tail 6, latch 4n 4p, precharge 2, inverter 2, injection l 0.5, source l 2.0, C 150 fF
     - no edge, 0.968, 2
     - not run
     - 8.6
     - 9.1
   * - 35
     - unit 0.6/0.18, tail 4, latch 4n 4p, precharge 6, inverter 4, injection l 0.15, source l 4.0, C 200 fF
     - no edge, 1.272, 2
     - not run
     - 5.7
     - 10.1
   * - 36
     - unit 0.8/0.18, tail 6, latch 4n 12p, precharge 10, inverter 4, injection l 0.5, source l 4.0, C 150 fF
     - no edge, 1.520, 2
     - not run
     - 10.0
     - 7.4
   * - 37
     - unit 0.8/0.18, tail 6, latch 4n 12p, precharge 10, inverter 4, injection l 0.5, source l 4.0, C 150 fF
     - no edge, 1.520, 2
     - not run
     - 10.0
     - 7.4
   * - 38
     - unit 0.8/0.18, tail 6, latch 4n 12p, precharge 10, inverter 4, injection l 0.5, source l 4.0, C 150 fF
     - no edge, 1.520, 2
     - not run
     - 10.0
     - 7.4
   * - 39
     - unit 0.8/0.15, tail 6, latch 12n 12p, precharge 10, inverter 4, injection l 0.5, source l 4.0, C 150 fF
     - 1019, 1.526, 0
     - not run
     - 8.6
     - 9.1

40 trials, seed 11, 158 s. The front is made of feasible trials.
