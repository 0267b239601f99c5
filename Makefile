# kurtile build, test and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/kurtile.toml

.PHONY: all build signoff test sweep clean

all: build

# draw every cell and write its schematic, pre-layout netlist and report
build:
	$(PYTHON) -m kurtile.build --out build

# sign off everything that is built; the last line is the verdict
signoff: build
	$(SIGNOFF) run $(CONFIG)

# build, run the tests, sign off whole and print the open work
test: build
	$(PYTHON) -m pytest
	$(SIGNOFF) run $(CONFIG)
	@echo "open work (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'

# random unit MOS draws, each DRC and LVS clean
sweep:
	$(PYTHON) -m kurtile.sweep --count 24 --seed 7 --out build/sweep

clean:
	rm -rf build
