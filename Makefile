# urboothslice: `make` builds and signs off the library, `make test` runs the tests.
# Both set up what they need first. The kit is ihp-sg13g2 under $PDK_ROOT; $PDK on these machines
# says sky130A, so it is set here (a command-line PDK=... still overrides it, and is refused: nokit).
PDK := ihp-sg13g2
export PDK
export TMPDIR := /tmp
export OMP_NUM_THREADS := 1
PYTHON ?= python3
export PYTHON_EXE ?= $(shell command -v $(PYTHON))
PYTEST := $(PYTHON) -m pytest -p no:cacheprovider -ra
STAGES := central sequential other

.PHONY: all setup kit cells lib doc block model unmet test bench clean
all: kit setup cells lib doc block model unmet

kit:
	@$(PYTHON) -m ubs.kit

setup: kit
	@bash scripts/setup.sh

# every cell in cells/, in parallel (one tool run per core), views installed only for cells that signed off
cells: setup
	@$(PYTHON) -m ubs.build $$(ls cells) --install

# the library as a user gets it: lib/ (committed) and build/lib/ubs_stdcell.gds
lib: cells
	@$(PYTHON) -m ubs.views.library

# datasheet pictures and an index in build/doc/
doc: cells
	@$(PYTHON) -m ubs.views.pictures

block: lib
	@$(PYTHON) -m ubs.block

# the radix-4 recoding model against every signed 8-bit product: reports/recoding_model.yaml
model:
	@$(PYTHON) -m ubs.booth

# UNMET.md from spec/release.yaml and what was measured
unmet:
	@$(PYTHON) -m ubs.release
	@cat UNMET.md

# CI's order (spec/release.yaml): each stage only after the one before passed; a stage with no cell yet is
# said and passed over (its cells are rows of UNMET.md)
test: kit setup
	@for stage in $(STAGES); do \
	  names=$$($(PYTHON) -c "from ubs import release; print(' '.join(release.cells_in_stage('$$stage')))") || exit 2; \
	  if [ -z "$$names" ] && [ $$stage != central ]; then echo "== stage $$stage: no cell built yet"; continue; fi; \
	  echo "== stage $$stage: $$names"; \
	  $(PYTEST) --stage $$stage tests || exit 1; \
	done

# CPU seconds of each cell's build and of its tests, with /usr/bin/time; writes reports/bench.yaml
bench: kit setup
	@$(PYTHON) -m ubs.bench

clean:
	rm -rf build
