.. table written by kurtile.sizing.study from its own results; edit the study, not this file

.. list-table::
   :header-rows: 1

   * - Trial
     - Sizes
     - Pre-layout (ps, pJ, errors)
     - Extracted (ps, pJ, errors)
     - Kickback (mV)
     - Offset sigma (mV)
   * - 0
     - unit 0.42/0.15, tail 4, latch 12n 4p, precharge 6, inverter 2, injection l 0.15, source l 4.0, C 70 fF
     - no edge, 1.139, 2
     - not run
     - 8.5
     - 19.6
   * - 1
     - unit 0.6/0.15, tail 2, latch 4n 12p, precharge 2, inverter 4, injection l 0.5, source l 8.0, C 200 fF
     - no edge, 0.957, 2
     - not run
     - 4.2
     - 12.5
   * - 2
     - unit 0.6/0.18, tail 4, latch 16n 4p, precharge 6, inverter 2, injection l 0.3, source l 4.0, C 150 fF
     - no edge, 1.207, 2
     - not run
     - 6.6
     - 10.1
   * - 3
     - unit 0.8/0.15, tail 6, latch 8n 4p, precharge 2, inverter 4, injection l 0.5, source l 2.0, C 200 fF
     - no edge, 1.025, 2
     - not run
     - 5.6
     - 9.1
   * - 4
     - unit 0.5/0.15, tail 4, latch 8n 12p, precharge 2, inverter 2, injection l 0.15, source l 2.0, C 70 fF
     - no edge, 0.956, 2
     - not run
     - 10.0
     - 15.6
   * - 5 (front)
     - unit 0.5/0.15, tail 4, latch 12n 4p, precharge 2, inverter 4, injection l 0.3, source l 8.0, C 100 fF
     - no edge, 0.953, 2
     - no edge, 1.013, 2
     - 7.0
     - 15.6
   * - 6
     - unit 0.8/0.18, tail 6, latch 16n 4p, precharge 6, inverter 4, injection l 0.5, source l 4.0, C 200 fF
     - 13626, 1.380, 2
     - not run
     - 6.5
     - 7.4
   * - 7
     - unit 0.6/0.18, tail 2, latch 4n 12p, precharge 10, inverter 2, injection l 0.3, source l 4.0, C 200 fF
     - no edge, 1.217, 2
     - not run
     - 4.9
     - 10.1
   * - 8
     - unit 0.8/0.15, tail 4, latch 16n 12p, precharge 6, inverter 4, injection l 0.5, source l 8.0, C 100 fF
     - no edge, 1.343, 2
     - not run
     - 11.2
     - 9.1
   * - 9
     - unit 0.8/0.18, tail 8, latch 12n 4p, precharge 2, inverter 2, injection l 0.3, source l 8.0, C 150 fF
     - no edge, 0.994, 2
     - not run
     - 8.7
     - 7.4
   * - 10
     - unit 0.42/0.15, tail 8, latch 4n 4p, precharge 10, inverter 2, injection l 0.15, source l 8.0, C 100 fF
     - no edge, 1.223, 2
     - not run
     - 6.0
     - 19.6
   * - 11 (front)
     - unit 0.42/0.25, tail 2, latch 12n 12p, precharge 10, inverter 2, injection l 0.5, source l 2.0, C 150 fF
     - 1257, 1.263, 2
     - 1239, 1.346, 2
     - 6.2
     - 10.8
   * - 12
     - unit 0.42/0.18, tail 8, latch 16n 4p, precharge 6, inverter 2, injection l 0.5, source l 2.0, C 70 fF
     - no edge, 1.222, 2
     - not run
     - 9.8
     - 15.7
   * - 13
     - unit 0.5/0.15, tail 2, latch 12n 12p, precharge 2, inverter 4, injection l 0.15, source l 8.0, C 150 fF
     - no edge, 0.953, 2
     - not run
     - 4.7
     - 15.6
   * - 14
     - unit 0.42/0.15, tail 2, latch 16n 12p, precharge 6, inverter 2, injection l 0.15, source l 8.0, C 100 fF
     - no edge, 1.233, 2
     - not run
     - 6.0
     - 19.6
   * - 15
     - unit 0.8/0.25, tail 6, latch 8n 4p, precharge 2, inverter 4, injection l 0.5, source l 2.0, C 40 fF
     - no edge, 1.062, 2
     - not run
     - 40.6
     - 5.4
   * - 16
     - unit 0.8/0.18, tail 6, latch 8n 4p, precharge 6, inverter 4, injection l 0.5, source l 2.0, C 200 fF
     - no edge, 1.273, 2
     - not run
     - 6.5
     - 7.4
   * - 17
     - unit 0.8/0.18, tail 6, latch 8n 4p, precharge 2, inverter 4, injection l 0.5, source l 4.0, C 200 fF
     - no edge, 1.018, 2
     - not run
     - 6.5
     - 7.4
   * - 18
     - unit 0.8/0.25, tail 6, latch 8n 4p, precharge 6, inverter 4, injection l 0.5, source l 4.0, C 200 fF
     - 13754, 1.359, 2
     - not run
     - 8.4
     - 5.4
   * - 19 (front)
     - unit 0.8/0.18, tail 6, latch 16n 4p, precharge 10, inverter 4, injection l 0.5, source l 4.0, C 40 fF
     - 987, 1.450, 0
     - 945, 1.521, 0
     - 31.8
     - 7.4
   * - 20
     - unit 0.8/0.25, tail 6, latch 16n 4p, precharge 2, inverter 4, injection l 0.5, source l 4.0, C 200 fF
     - no edge, 1.069, 2
     - not run
     - 8.4
     - 5.4
   * - 21
     - unit 0.8/0.18, tail 6, latch 8n 4p, precharge 6, inverter 4, injection l 0.5, source l 2.0, C 200 fF
     - no edge, 1.273, 2
     - not run
     - 6.5
     - 7.4
   * - 22
     - unit 0.8/0.15, tail 6, latch 16n 4p, precharge 2, inverter 4, injection l 0.5, source l 2.0, C 200 fF
     - no edge, 1.053, 2
     - not run
     - 5.6
     - 9.1
   * - 23
     - unit 0.6/0.25, tail 6, latch 8n 4p, precharge 10, inverter 4, injection l 0.5, source l 4.0, C 40 fF
     - 11186, 1.362, 2
     - not run
     - 31.6
     - 7.2
   * - 24
     - unit 0.5/0.18, tail 6, latch 4n 4p, precharge 6, inverter 4, injection l 0.3, source l 2.0, C 200 fF
     - no edge, 1.245, 2
     - not run
     - 4.1
     - 12.6
   * - 25
     - unit 0.8/0.18, tail 8, latch 8n 4p, precharge 2, inverter 4, injection l 0.5, source l 4.0, C 200 fF
     - no edge, 1.039, 2
     - not run
     - 6.5
     - 7.4
   * - 26
     - unit 0.8/0.15, tail 4, latch 16n 12p, precharge 6, inverter 4, injection l 0.5, source l 8.0, C 100 fF
     - no edge, 1.343, 2
     - not run
     - 11.2
     - 9.1
   * - 27
     - unit 0.8/0.15, tail 4, latch 16n 12p, precharge 6, inverter 4, injection l 0.5, source l 8.0, C 100 fF
     - no edge, 1.343, 2
     - not run
     - 11.2
     - 9.1
   * - 28
     - unit 0.8/0.15, tail 4, latch 16n 12p, precharge 6, inverter 4, injection l 0.5, source l 2.0, C 100 fF
     - no edge, 1.410, 2
     - not run
     - 11.2
     - 9.1
   * - 29
     - unit 0.8/0.15, tail 4, latch 16n 12p, precharge 6, inverter 4, injection l 0.5, source l 8.0, C 70 fF
     - no edge, 1.343, 2
     - not run
     - 15.9
     - 9.1
   * - 30
     - unit 0.8/0.15, tail 6, latch 16n 12p, precharge 6, inverter 4, injection l 0.15, source l 4.0, C 100 fF
     - no edge, 1.462, 2
     - not run
     - 11.2
     - 9.1
   * - 31
     - unit 0.6/0.15, tail 4, latch 16n 12p, precharge 6, inverter 4, injection l 0.5, source l 8.0, C 200 fF
     - 16136, 1.346, 2
     - not run
     - 4.2
     - 12.5
   * - 32
     - unit 0.8/0.15, tail 6, latch 4n 4p, precharge 6, inverter 4, injection l 0.5, source l 4.0, C 40 fF
     - no edge, 1.300, 2
     - not run
     - 27.5
     - 9.1
   * - 33
     - unit 0.5/0.15, tail 4, latch 16n 12p, precharge 2, inverter 4, injection l 0.3, source l 2.0, C 70 fF
     - no edge, 1.038, 2
     - not run
     - 10.0
     - 15.6
   * - 34
     - unit 0.6/0.15, tail 4, latch 8n 4p, precharge 6, inverter 4, injection l 0.15, source l 8.0, C 200 fF
     - no edge, 1.297, 2
     - not run
     - 4.2
     - 12.5
   * - 35
     - unit 0.8/0.18, tail 6, latch 12n 12p, precharge 2, inverter 4, injection l 0.5, source l 4.0, C 100 fF
     - no edge, 1.066, 2
     - not run
     - 13.0
     - 7.4
   * - 36
     - unit 0.8/0.18, tail 8, latch 12n 4p, precharge 2, inverter 2, injection l 0.3, source l 8.0, C 150 fF
     - no edge, 0.994, 2
     - not run
     - 8.7
     - 7.4
   * - 37
     - unit 0.8/0.18, tail 8, latch 12n 4p, precharge 2, inverter 2, injection l 0.3, source l 8.0, C 150 fF
     - no edge, 0.994, 2
     - not run
     - 8.7
     - 7.4
   * - 38
     - unit 0.8/0.18, tail 8, latch 12n 4p, precharge 2, inverter 2, injection l 0.3, source l 8.0, C 150 fF
     - no edge, 0.994, 2
     - not run
     - 8.7
     - 7.4
   * - 39
     - unit 0.42/0.18, tail 8, latch 12n 4p, precharge 10, inverter 2, injection l 0.3, source l 8.0, C 150 fF
     - no edge, 1.292, 2
     - not run
     - 4.6
     - 15.7

40 trials, seed 11, 249 s. No trial met every constraint, so the front is that of all trials.
