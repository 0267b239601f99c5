# kurtile

kurtile draws matched SKY130 layout primitives with klayout.db and builds from them the interpolating comparator array of the interpolated subranging ADC of "A 6-bit, 1-GS/s, 9.9-mW, Interpolated Subranging ADC in 65-nm CMOS". Every cell is drawn from a circuit description, and its schematic is written from the same description by a separate netlist writer, so LVS checks that the drawing implements the circuit. The process is sky130A with `nfet_01v8`, `pfet_01v8` and `cap_mim_m3_1` at 1.8 V.

The cells built so far are the unit MOS cells, the seven interpolating input pairs, the latch, its NMOS pair, a trim bank and an inverter as cells of their own, the seven comparators placed from them and the PHIC pulse generator, and the decision, trim, history and interpolation benches run on them at six corners. The sizing loop chose the comparator's current sizes and its trim scheme. The CDAC, the array and the other benches are not built yet, and each of them has a row in `signoff/pending`, as does every row of the specification that is missed.

| Cell | Contents | Ports |
|---|---|---|
| `kt_nmos_unit`, `kt_pmos_unit` | one `nfet_01v8` or `pfet_01v8` of two 0.8/0.18 um fingers, the library's input unit, in its guard ring | D, G, S, B |
| `kt_interp_pair_1` to `kt_interp_pair_7` | the four input devices of comparator Qi (M1 and M3 of i units, M2 and M4 of 8 - i units, two fingers a unit) with end dummies, in a p-tap ring | DP, DN, TAIL, VUP, VUN, VLP, VLN, VSS |
| `kt_diff_pair` | the latch's NMOS cross-coupled pair MN1 and MN2 in common centroid, in a p-tap ring | OP, ON, DP, DN, VSS |
| `kt_latch` | the comparator's latch: cross-coupled NMOS and PMOS, precharge switches, output inverters and the two reset taps, in guard rings | VDD, VSS, CLK, OP, ON, DP, DN, OUTP, OUTN, YP, YN |
| `kt_trim_bank` | one side's 31 trim branches, injection device over enable switch, in a p-tap ring | ZP, VB, VSS, TP1 to TP31 |
| `kt_inverter` | an inverter sized as the comparator's output buffers | VDD, VSS, A, Y |
| `kt_comparator_q1` to `kt_comparator_q7` | comparator Qi: pair, clocked tail, StrongARM latch, output inverters, and the reset-tap trim (a tap and a PHIC switch on each output, 31 mirrored branches a side and their bias), in guard rings; the pair, the latch and both trim banks are placed as instances, the N bank mirrored | VDD, VSS, CLK, PHIC, VUP, VUN, VLP, VLN, OUTP, OUTN, TP1 to TP31, TN1 to TN31 |
| `kt_pulse` | the PHIC generator: CLK inverted through three inverters, one for all seven comparators | VDD, VSS, CLK, PHIC |

## Set-up

You need the tools below.

| Tool | What kurtile uses it for | How you get it |
|---|---|---|
| Python 3.11 with klayout, numpy and optuna | drawing, netlists, bench post-processing and the sizing loop | pip, from `pyproject.toml` (`pip install -e ".[test]"` also installs pytest) |
| Magic | extraction and DRC inside `signoff` | comes with the machine's EDA installation |
| Netgen | LVS inside `signoff` | comes with the machine |
| KLayout | the PDK's DRC deck inside `signoff` | comes with the machine |
| ngspice | every bench and the sizing loop | comes with the machine |
| `signoff` | the sign-off command (`signoff help`) | comes with the machine |
| GNU make | the build, test and sign-off targets | apt package `make`, which `.ci/run` installs if it is missing |
| sky130A PDK | layers, rules, device models and Magic's tech file | comes with the machine, under `PDK_ROOT` |

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that fails is on the pending list.

To build every cell and sign it off, run:

    make signoff

To install kurtile with its test extra and pass the tests, run:

    pip install -e ".[test]" && make test

`make build` draws each cell once, in `JOBS` parallel processes (2 by default, for example `make build JOBS=4`). It remakes `build/.built`, and with it the cells, only when a file of the library under `kurtile/` changes.

`make test` brings the build up to date, runs pytest, runs `signoff run signoff/kurtile.toml` whole, runs the project's own guard-ring rule (`make rules`), capacitance symmetry check (`make symmetry`) and node-capacitance report (`make nodecap`, each node's extracted wiring against its budget, with the nodes over budget listed in `signoff/nodecap.misses`, and the pre-layout wiring estimate against the extraction within 15 %) on the seven comparators, and prints `signoff/pending`. `make mc` runs the mismatch bench on 300 seeds outside CI. Pytest runs the sizing study's batch loop twice on three workers with a stand-in for the ngspice runs and compares the trials (`tests/test_sizing_study.py::test_study_repeats_with_three_workers`). It does not run the study's ngspice runs, which take about ten minutes a trial, so `make sizing-smoke` is run by hand after a change to the benches. `.ci/run` installs kurtile into the Python that runs the tests and then runs `make test` from a clean clone.

The Makefile passes its `PYTHON` to `signoff run` as `-D python=...`, so the benches' post-processing and the planted faults run in the same Python as the build.

Measured on 2 cores (`taskset -c 0,1`) in a clean clone, with an empty HOME, unless the row says otherwise. The CI of the project's landing at commit b14c018 passed in 1438 s.

| Target | Time | Run |
|---|---|---|
| `make build` | 6.8 s (70.1 s for commit e731afc, which drew the cells one after another) | `time make build` after removing `build/gds`, at commit 2c01fc7 |
| `make test` | 51 min 27 s (3087 s), the whole of `.ci/run`; SIGNOFF OPEN, 1079 tests passed and 5 listed misses, faults 4 of 4 (403 s), spec benches 2466 s | `.ci/run` at commit 6d522f3 on 2026-12-20, 21:44 to 22:36 UTC, with R and C runs and helpers' pre-layout studies on the other six cores |
| `make test`, earlier | 81 min 40 s (4900 s), the whole of `.ci/run`; SIGNOFF OPEN, 884 tests passed and 5 listed misses, faults 4 of 4 (531 s); the benches took 8447 core-seconds (decision 2800, trim 2378, mismatch 2263, history 728, interpolation 278). The machine ran slower than earlier that day: one fixed ngspice run of Q4 took 3.07 s of one core at 16:02 and 6.00 and 4.37 s during this run | `.ci/run` at commit 850de24 on 2026-12-20, 17:54 to 19:18 UTC, nothing else running |
| `make test`, attempt 4 | 39 min 10 s (2349 s); SIGNOFF OPEN, 730 tests passed and 4 listed misses; no mismatch bench | `.ci/run` at commit fe881ea on 2026-12-20, other jobs on the other cores |
| `make sizing` | 41 min for 24 trials on six workers, 8 cores | `make sizing` on 2026-12-20 (Sizing guide) |

`make sweep` draws 24 unit MOS cells of random width, length, finger count and type (fixed seed) and checks that all are DRC and LVS clean. It is not part of CI.

`make rc-study` runs the code-0 decisions of Q4 at ss -40 C and ff 125 C with C-only and with R and C netlists (Benches guide, section R and C extraction), `make core-review` the pre-layout study of the second core (Design review), and `make trim-probes` the trim size probes of attempt 5, each drawn with `python3 -m kurtile.build --set DEVICE=W,L,FINGERS` in a copy of the tree under `build/probes` (Benches guide, section Attempts on the trim rows). None of them is part of CI.

`make sizing` runs the full sizing study of 24 trials and writes its table for the Sizing guide. `make crosscheck` gives the second readings of the trim and decision benches (Benches guide). `python3 -m kurtile.sizing.kickcheck` and `python3 -m kurtile.sizing.offsetcheck` give the second readings of its kickback deck and of its offset screen. `make sizing-smoke` runs three trials of the study on its own. None of them is part of CI.

## Layout of the repository

| Path | Contents |
|---|---|
| `kurtile/tech.py` | layers from the PDK's layer properties, rules from its DRC deck, wiring capacitance from Magic's tech file |
| `kurtile/primitives/` | `unit_mos.py`, `guard_ring.py`, `interp_pair.py`, `diff_pair.py`, `latch.py`, `trim_array.py`, `gates.py`, the rows and blocks of `rows.py` and the drawing canvas `shapes.py` |
| `kurtile/cells/comparator.py`, `kurtile/cells/pulse.py`, `kurtile/cells/blocks.py` | the comparator cell, the PHIC generator and the primitive cells (latch, NMOS pair, trim bank); `kt_inverter` is drawn by the generator's drawing |
| `kurtile/equations.py` | the paper's hand equations and the sizing screens |
| `kurtile/sizing/` | the sizing loop: the space of sizes, the pre-layout decision and kickback decks, the batch ngspice runner, the Optuna study and the second readings of kickback and offset |
| `kurtile/symmetry.py` | the OP/ON and DP/DN capacitance check on extracted netlists |
| `rules/guard_ring.py` | the guard-ring rule, in KLayout Python |
| `benches/` | the decision, trim and history benches (`bench.py`, run by `signoff` as commands, on the cycle runner `cycles.py`), the interpolation deck with its writer `decks.py` and post-processing `post.py`, the second readings `crosscheck.py`, and the trim sweep check `monotonic.py` that the planted fault `trim_device_open` must fail |
| `kurtile/circuit.py`, `kurtile/netlist.py` | circuit descriptions and the SPICE writer |
| `kurtile/extracted.py` | the reader of Magic's extracted netlists |
| `kurtile/build.py`, `kurtile/sweep.py` | the cell build and the random sweep |
| `signoff/` | `kurtile.toml`, the locked specification `kurtile.limits.toml` and `pending` |
| `doc/` | the user guide (primitives, comparator, pulse generator, benches, sizing) and the design review |
| `tests/` | pytest, with the inputs that the project writes in `tests/cases/` and the planted faults and their writer in `tests/faults/` |

The build writes `build/gds/CELL.gds`, the schematic `build/netlists/CELL.spice`, the pre-layout netlist `build/prelayout/CELL.spice` and the drawing's report `build/reports/CELL.json`.
