.. table written by kurtile.sizing.study from its own results; edit the study, not this file

.. list-table::
   :header-rows: 1

   * - Trial
     - Sizes
     - Trim
     - Pre-layout (ps, pJ, errors)
     - Pre-layout trim (step, range, memory in mV)
     - Extracted (ps, pJ, errors)
     - Kickback (mV)
     - Offset sigma (mV)
   * - 0
     - unit 0.8/0.18, tail 6, latch 16n 4p, precharge 10, inverter 4, C 150 fF
     - reset tap, injection l 0.15, source l 4.0, diode 2, reservoir 24, foot 4
     - 1119, 1.282, 1
     - 1.61, 63.1, 1.051
     - not run
     - 10.0
     - 7.4
   * - 1
     - unit 0.8/0.18, tail 4, latch 8n 4p, precharge 6, inverter 4, C 200 fF
     - reset tap, injection l 0.25, source l 8.0, diode 1, reservoir 24, foot 2
     - no edge, 1.090, 7
     - 2.28, 124.4, 9.068
     - not run
     - 7.5
     - 7.4
   * - 2
     - unit 0.6/0.18, tail 6, latch 8n 12p, precharge 10, inverter 2, C 100 fF
     - reset tap, injection l 0.15, source l 4.0, diode 2, reservoir 36, foot 4
     - 1228, 1.229, 6
     - 2.43, 90.8, 0.648
     - not run
     - 11.3
     - 10.1
   * - 3 (front)
     - unit 0.8/0.18, tail 4, latch 8n 12p, precharge 10, inverter 2, C 150 fF
     - reset tap, injection l 0.25, source l 8.0, diode 4, reservoir 12, foot 4
     - 1100, 1.080, 2
     - 0.10, 21.5, 0.261
     - 1041, 1.135, 0
     - 10.0
     - 7.4
   * - 4 (front)
     - unit 0.5/0.15, tail 6, latch 16n 12p, precharge 10, inverter 2, C 200 fF
     - reset tap, injection l 0.18, source l 4.0, diode 6, reservoir 12, foot 4
     - 1041, 1.148, 0
     - 0.18, 28.2, 1.487
     - 1031, 1.222, 0
     - 4.0
     - 15.6
   * - 5 (front)
     - unit 0.5/0.15, tail 2, latch 16n 4p, precharge 10, inverter 4, C 200 fF
     - mirror foot, injection l 0.5, source l 8.0, diode 4, reservoir 12, foot 4
     - 1174, 1.041, 4
     - 1.77, 35.4, 0.507
     - no edge, 1.123, 3
     - 4.0
     - 15.6
   * - 6
     - unit 0.6/0.25, tail 8, latch 8n 4p, precharge 2, inverter 4, C 40 fF
     - reset tap, injection l 0.5, source l 8.0, diode 6, reservoir 36, foot 2
     - no edge, 1000.000, 1
     - failed: thresholds of codes [31, 31] did not settle in 10 passes
     - not run
     - inf
     - 7.2
   * - 7
     - unit 0.42/0.25, tail 8, latch 4n 12p, precharge 2, inverter 4, C 150 fF
     - mirror foot, injection l 0.18, source l 4.0, diode 2, reservoir 24, foot 4
     - no edge, 1000.000, 1
     - failed: thresholds of codes [-31, 31] did not settle in 10 passes
     - not run
     - inf
     - 10.8
   * - 8
     - unit 0.5/0.15, tail 4, latch 8n 12p, precharge 2, inverter 2, C 150 fF
     - mirror foot, injection l 0.25, source l 2.0, diode 1, reservoir 36, foot 2
     - no edge, 1000.000, 1
     - failed: thresholds of codes [-31, 31] did not settle in 10 passes
     - not run
     - inf
     - 15.6
   * - 9
     - unit 0.5/0.18, tail 8, latch 4n 4p, precharge 6, inverter 2, C 150 fF
     - mirror foot, injection l 0.5, source l 8.0, diode 2, reservoir 24, foot 2
     - no edge, 1000.000, 1
     - failed: code 31: 246.906 mV decided above the threshold and 247.324 mV below it in one pair
     - not run
     - inf
     - 12.6
   * - 10
     - unit 0.8/0.18, tail 2, latch 8n 4p, precharge 10, inverter 4, C 100 fF
     - reset tap, injection l 0.5, source l 2.0, diode 4, reservoir 24, foot 4
     - 1198, 1.152, 4
     - 0.74, 46.6, 1.712
     - not run
     - 14.9
     - 7.4
   * - 11
     - unit 0.8/0.25, tail 4, latch 8n 12p, precharge 2, inverter 4, C 100 fF
     - reset tap, injection l 0.5, source l 4.0, diode 6, reservoir 36, foot 2
     - no edge, 1000.000, 1
     - failed: thresholds of codes [31, 31, -31] did not settle in 10 passes
     - not run
     - inf
     - 5.4
   * - 12
     - unit 0.8/0.18, tail 2, latch 12n 4p, precharge 10, inverter 4, C 70 fF
     - reset tap, injection l 0.15, source l 2.0, diode 4, reservoir 24, foot 4
     - 1051, 1.192, 0
     - 1.00, 37.7, 0.216
     - not run
     - 21.3
     - 7.4
   * - 13 (front)
     - unit 0.8/0.18, tail 2, latch 16n 4p, precharge 10, inverter 4, C 100 fF
     - reset tap, injection l 0.15, source l 2.0, diode 4, reservoir 24, foot 4
     - 976, 1.221, 0
     - 1.03, 36.1, 0.549
     - not run
     - 14.9
     - 7.4
   * - 14
     - unit 0.42/0.18, tail 6, latch 12n 4p, precharge 10, inverter 4, C 70 fF
     - reset tap, injection l 0.15, source l 2.0, diode 2, reservoir 24, foot 4
     - no edge, 1.334, 6
     - 3.30, 91.9, 0.823
     - not run
     - 11.3
     - 15.7
   * - 15 (front)
     - unit 0.8/0.18, tail 2, latch 16n 4p, precharge 10, inverter 4, C 40 fF
     - reset tap, injection l 0.5, source l 2.0, diode 4, reservoir 24, foot 4
     - 1019, 1.213, 0
     - 0.60, 39.5, 2.166
     - not run
     - 37.1
     - 7.4
   * - 16
     - unit 0.8/0.18, tail 6, latch 16n 4p, precharge 6, inverter 4, C 100 fF
     - reset tap, injection l 0.15, source l 4.0, diode 2, reservoir 24, foot 4
     - 1239, 1.223, 4
     - 2.59, 116.4, 13.643
     - not run
     - 14.9
     - 7.4
   * - 17
     - unit 0.8/0.18, tail 6, latch 12n 4p, precharge 10, inverter 4, C 100 fF
     - reset tap, injection l 0.18, source l 4.0, diode 1, reservoir 24, foot 4
     - no edge, 1.357, 4
     - 2.64, 91.6, 0.483
     - not run
     - 14.9
     - 7.4
   * - 18
     - unit 0.42/0.15, tail 6, latch 12n 4p, precharge 10, inverter 4, C 150 fF
     - mirror foot, injection l 0.18, source l 4.0, diode 1, reservoir 24, foot 4
     - no edge, 1000.000, 1
     - failed: code 31: 338.392 mV decided above the threshold and 340.392 mV below it in one pair
     - not run
     - inf
     - 19.6
   * - 19
     - unit 0.6/0.25, tail 6, latch 12n 4p, precharge 6, inverter 4, C 40 fF
     - reset tap, injection l 0.18, source l 4.0, diode 1, reservoir 12, foot 4
     - no edge, 1.274, 9
     - 4.33, 173.1, 1.061
     - not run
     - 36.9
     - 7.2
   * - 20
     - unit 0.8/0.18, tail 6, latch 12n 4p, precharge 10, inverter 4, C 70 fF
     - reset tap, injection l 0.18, source l 4.0, diode 1, reservoir 24, foot 4
     - no edge, 1.357, 4
     - 2.64, 91.6, 0.483
     - not run
     - 21.3
     - 7.4
   * - 21
     - unit 0.8/0.18, tail 6, latch 4n 4p, precharge 10, inverter 2, C 100 fF
     - mirror foot, injection l 0.15, source l 4.0, diode 1, reservoir 24, foot 2
     - no edge, 1.164, 10
     - 49.81, 447.1, 3.580
     - not run
     - 14.9
     - 7.4
   * - 22
     - unit 0.42/0.18, tail 6, latch 12n 4p, precharge 10, inverter 4, C 150 fF
     - reset tap, injection l 0.18, source l 4.0, diode 2, reservoir 24, foot 4
     - no edge, 1.211, 6
     - 1.73, 75.5, 0.754
     - not run
     - 5.3
     - 15.7
   * - 23
     - unit 0.6/0.25, tail 6, latch 16n 4p, precharge 6, inverter 4, C 100 fF
     - reset tap, injection l 0.18, source l 4.0, diode 2, reservoir 12, foot 4
     - no edge, 1.226, 6
     - 2.41, 143.7, 10.406
     - not run
     - 14.8
     - 7.2

24 trials, seed 11, 2466 s. No trial met every constraint, so the front is that of all trials.
