# urboothslice: `make` builds and signs off the library, `make test` runs the tests.
# Both set up what they need first. The kit is ihp-sg13g2 under $PDK_ROOT; $PDK on these machines
# says sky130A, so it is set here (a command-line PDK=... still overrides it, and is refused: nokit).
PDK := ihp-sg13g2
export PDK
export TMPDIR := /tmp
export OMP_NUM_THREADS := 1
PYTHON ?= python3
export PYTHON_EXE ?= $(shell command -v $(PYTHON))
CELLS := ubs_mbedec_1

.PHONY: all setup kit cells block test bench clean
all: kit setup cells block
	@cat UNMET.md

kit:
	@$(PYTHON) -m ubs.kit

setup: kit
	@bash scripts/setup.sh

cells: setup
	@for c in $(CELLS); do $(PYTHON) -m ubs.build $$c --install || exit 1; done

block: cells
	@$(PYTHON) -m ubs.block

test: kit setup
	$(PYTHON) -m pytest -p no:cacheprovider -ra tests

# Speed, measured with /usr/bin/time (never in a timed test): wall time, CPU and peak memory per step.
bench: kit setup
	@for c in $(CELLS); do /usr/bin/time -f "$$c build: %e s wall, %U s user, %M KB peak" \
	  $(PYTHON) -m ubs.build $$c >/dev/null || exit 1; done
	@/usr/bin/time -f "block: %e s wall, %U s user, %M KB peak" $(PYTHON) -m ubs.block build/bench/block >/dev/null

clean:
	rm -rf build
