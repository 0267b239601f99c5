# kurtile build, test and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/kurtile.toml

COMPARATORS := $(foreach i,1 2 3 4 5 6 7,kt_comparator_q$(i))

.PHONY: all build signoff test sweep rules symmetry sizing sizing-smoke clean

all: build

# draw every cell and write its schematic, pre-layout netlist and report
build:
	$(PYTHON) -m kurtile.build --out build

# sign off everything that is built; the last line is the verdict
signoff: build
	$(SIGNOFF) run $(CONFIG)

# build, run the tests, sign off whole, run the project's own checks and print the open work
test: build
	$(PYTHON) -m pytest
	$(SIGNOFF) run $(CONFIG)
	$(MAKE) rules symmetry sizing-smoke
	@echo "open work (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'

# every NMOS diffusion in a closed p-tap ring, every PMOS diffusion in a closed n-well ring
rules: build
	$(PYTHON) rules/guard_ring.py $(foreach c,$(COMPARATORS),build/gds/$(c).gds)

# extracted OP/ON and DP/DN capacitance of every comparator within 20 aF
symmetry: build
	$(SIGNOFF) extract $(CONFIG) $(COMPARATORS)
	$(PYTHON) -m kurtile.symmetry $(foreach c,$(COMPARATORS),build/extracted/$(c).spice)

# random unit MOS draws, each DRC and LVS clean
sweep:
	$(PYTHON) -m kurtile.sweep --count 24 --seed 7 --out build/sweep

# the full sizing study, its front drawn and extracted, and its table for the sizing report
sizing:
	$(PYTHON) -m kurtile.sizing.study --trials 40 --seed 11 --workers 6 --candidates 5 \
		--out build/sizing --table doc/sizing_trials.rst

# three trials that must complete and write their report
sizing-smoke:
	$(PYTHON) -m kurtile.sizing.study --trials 3 --seed 11 --workers 2 --candidates 1 --out build/sizing_smoke

clean:
	rm -rf build
