# kurtile build, test and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 2
CONFIG := signoff/kurtile.toml
RUN := $(SIGNOFF) run $(CONFIG) -D python=$(PYTHON)

COMPARATORS := $(foreach i,1 2 3 4 5 6 7,kt_comparator_q$(i))
SOURCES := $(shell find kurtile -name '*.py')
BUILT := build/.built

.PHONY: all build signoff test pytest sweep rules symmetry nodecap sizing sizing-smoke crosscheck mc rc-study core-review trim-probes clean

all: build

# draw every cell once, and again only when the library changes
build: $(BUILT)

$(BUILT): $(SOURCES)
	$(PYTHON) -m kurtile.build --out build --jobs $(JOBS)
	@touch $@

# sign off everything that is built; the last line is the verdict
signoff: $(BUILT)
	$(RUN)

# build, run the tests, sign off whole, run the project's own checks and print the open work
test: $(BUILT)
	$(PYTHON) -m pytest
	$(RUN)
	$(MAKE) rules symmetry nodecap
	@echo "open work (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'

# every NMOS diffusion in a closed p-tap ring, every PMOS diffusion in a closed n-well ring
rules: $(BUILT)
	$(PYTHON) rules/guard_ring.py $(foreach c,$(COMPARATORS),build/gds/$(c).gds)

# extracted OP/ON and DP/DN capacitance of every comparator within 20 aF
symmetry: $(BUILT)
	$(SIGNOFF) extract $(CONFIG) $(COMPARATORS)
	$(PYTHON) -m kurtile.symmetry $(foreach c,$(COMPARATORS),build/extracted/$(c).spice)

# extracted wiring of OP, ON, DP, DN, TAIL, CLK and PHIC of every comparator against its budget, with the
# device capacitance and a hand estimate of the energy by part; nodes over budget are listed misses; then the
# pre-layout wiring estimate of each comparator against its extraction, within 15 percent
nodecap: $(BUILT)
	$(SIGNOFF) extract $(CONFIG) $(COMPARATORS)
	$(PYTHON) -m kurtile.nodecap --list-misses signoff/nodecap.misses \
		$(foreach c,$(COMPARATORS),build/extracted/$(c).spice)
	@failed=0; for cell in $(COMPARATORS); do \
		$(PYTHON) -m kurtile.nodecap --prelayout build/prelayout/$$cell.spice build/extracted/$$cell.spice \
			|| failed=$$((failed + 1)); \
	done; echo "nodecap: the estimate of $$failed of 7 comparators lies outside 15 %"; test $$failed -eq 0

# random unit MOS draws, each DRC and LVS clean
sweep:
	$(PYTHON) -m kurtile.sweep --count 24 --seed 7 --out build/sweep --signoff $(SIGNOFF)

# the full sizing study, its front drawn and extracted, and its table for the sizing report
sizing:
	$(PYTHON) -m kurtile.sizing.study --trials 24 --seed 11 --workers 6 --candidates 3 \
		--out build/sizing --table doc/sizing_trials.rst --signoff $(SIGNOFF)

# three trials that must complete and write their report, run by hand after a change to the benches
sizing-smoke:
	$(PYTHON) -m kurtile.sizing.study --trials 3 --seed 11 --workers 2 --candidates 1 --out build/sizing_smoke \
		--signoff $(SIGNOFF)

# second readings of the trim and decision benches on Q4 at ss_cold, from the header.spice and cells.spice that
# `signoff sim signoff/kurtile.toml trim --corner ss_cold` leaves in its folder (run that first); about 3 minutes
crosscheck:
	$(PYTHON) benches/crosscheck.py all --header build/signoff/kurtile.sim.trim/spec/trim/ss_cold/header.spice \
		--netlist build/signoff/kurtile.sim.trim/spec/trim/ss_cold/cells.spice --out build/crosscheck

# the mismatch bench on 300 samples at the typical corner with every code swept on seeds 1 to 3, outside CI
mc: $(BUILT)
	$(SIGNOFF) sim $(CONFIG) mismatch --samples 300 -j $(JOBS) -D python=$(PYTHON) -D mismatch_sweep=--sweep

# the code-0 run of Q4 with C only and with R and C at ss -40 C and ff 125 C, outside CI; each corner's folder is
# kept under build/rc_study, and an R and C run takes about an hour of one core
RC_CORNERS := ss_cold ff_hot
rc-study: $(BUILT)
	@mkdir -p build/rc_study
	@for corner in $(RC_CORNERS); do for parasitics in c rc; do \
		echo "rc-study: $$corner with $$parasitics"; \
		$(SIGNOFF) sim signoff/rc_study.toml code_zero --corner $$corner -D python=$(PYTHON) \
			-D parasitics=$$parasitics || exit 1; \
		rm -rf build/rc_study/$$corner.$$parasitics || exit 1; \
		cp -r build/signoff/kurtile.sim.code_zero build/rc_study/$$corner.$$parasitics || exit 1; \
	done; done

# the study of the second core on pre-layout Q4 as drawn, without MR3 and MR4, and also with half the DP and DN
# wiring, at tt_cold, ss_cold and ff_hot, outside CI; about 23 minutes with JOBS=2
core-review:
	$(PYTHON) benches/core_review.py --out build/core_review --jobs $(JOBS)

# the size probes of attempt 5 on the trim rows, outside CI: each draws the library in a copy of the tree under
# build/probes with its trim sizes, signs off DRC and LVS of every cell, and runs Q4's decision bench at three
# corners, its history bench at three and the mismatch bench; about 25 minutes a probe with JOBS=2
TRIM_PROBES := branches_050 branches_025 branches_050_bias wide_branches
PROBE_branches_050 := --set inject=0.42,0.5,1 --set enable=0.42,0.5,1 --set bias_diode=0.42,0.5,2
PROBE_branches_025 := --set inject=0.42,0.25,1 --set enable=0.42,0.25,1 --set bias_diode=0.42,0.25,4 \
	--set bias_source=0.42,4.0,4
PROBE_branches_050_bias := --set inject=0.42,0.5,1 --set enable=0.42,0.5,1 --set bias_diode=0.42,0.5,4 \
	--set bias_source=0.42,4.0,4
PROBE_wide_branches := --set inject=0.84,0.25,1 --set enable=0.84,0.25,1 --set bias_diode=0.42,0.25,8 \
	--set bias_source=0.42,4.0,4
SIM := $(SIGNOFF) sim signoff/kurtile.toml -D python=$(PYTHON)
# each probe keeps every run's folder under build/probes/PROBE/runs, because signoff empties its own on every run
trim-probes: $(foreach probe,$(TRIM_PROBES),probe-$(probe))
probe-%:
	$(if $(PROBE_$*),,$(error no probe named $*; the probes are $(TRIM_PROBES)))
	rm -rf build/probes/$* && mkdir -p build/probes/$*/runs
	cp -r kurtile benches rules signoff build/probes/$*/
	cd build/probes/$* && $(PYTHON) -m kurtile.build --out build --jobs $(JOBS) $(PROBE_$*)
	cd build/probes/$* && $(SIGNOFF) run signoff/kurtile.toml --only drc,lvs -j $(JOBS) -D python=$(PYTHON)
	cd build/probes/$* && for corner in ss_cold ff_hot tt_cold; do \
		$(SIM) decision --corner $$corner -D decision_cells=kt_comparator_q4 || exit 1; \
		cp -r build/signoff/kurtile.sim.decision runs/decision.$$corner || exit 1; done
	cd build/probes/$* && for corner in tt_cold ss_cold tt_hot; do $(SIM) history --corner $$corner || exit 1; \
		cp -r build/signoff/kurtile.sim.history runs/history.$$corner || exit 1; done
	cd build/probes/$* && $(SIM) mismatch -j $(JOBS) && cp -r build/signoff/kurtile.sim.mismatch runs/mismatch

clean:
	rm -rf build
