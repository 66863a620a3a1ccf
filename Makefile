# kiln-sigma: `make` builds and signs off every block (layout, DRC, LVS, extraction, benches on
# schematic and extracted netlists at the CI corners), prints each spec table and then the one
# unmet list (kiln.items: every binding row or cell not met, every item of the brief not built
# or not decided). `make test` runs the same, then the test suite, then prints the list again
# with the tests' records. `make help` lists the targets. Set-up (a venv with the Python
# packages; apt packages if a tool is missing) is a prerequisite of both, so they work on a
# fresh machine.
.DEFAULT_GOAL := all
SHELL := /bin/bash
PY := .venv/bin/python
BLOCKS := gmc_int
KILN := $(wildcard kiln/*.py)
SDM := $(wildcard sdm/*.py)
export NUMBA_CPU_NAME := generic   # never host-tuned code (see sdm/engine.py)
FIXTURES := tests/fixtures/corners.yaml tests/fixtures/test_tone.yaml
# the input path in front of the integrator (pads and mux, schematic level) and its benches
PATHSRC := blocks/path.py $(wildcard blocks/pad/*.py blocks/pad/*.spice blocks/mux/*.py blocks/mux/*.spice)
# the 32-clock model-vs-transistor comparison inside the benches: the model and its stimuli
COSIM := $(SDM) $(wildcard tests/cases/cosim/*.yaml)
FLOW = $(PY) -m kiln.flow
# independent steps side by side (the schematic benches beside DRC, LVS and extraction); each
# step's output in one piece
MAKEFLAGS += --jobs=3 --output-sync=target

.PHONY: all test release unmet attempts convergence setup help clean coeffs model bench $(BLOCKS:%=check-%)
.SECONDARY:
.SECONDEXPANSION:   # blocks/$$*/$$*.spice: a pattern substitutes only its first %

all: $(BLOCKS:%=check-%) model  ## sign off and check every block (spec tables), the behavioural model, the unmet list
	@rm -rf build/items      # the tests' records belong to a test session after this build
	$(PY) -m kiln.items

# the start stamp first (ci.bound: the whole run, set-up included, within the brief's 60 min)
test:  ## `make all`, then the test suite (planted faults, nokit, numerics), then the unmet list
	@mkdir -p build/ci && date +%s > build/ci/start
	$(MAKE) all
	$(PY) -m pytest -q tests
	$(PY) -m kiln.items

unmet: .venv/.done  ## print the one unmet list from what build/ holds now
	$(PY) -m kiln.items

attempts: build/gmc_int/sim_extracted.ok  ## the recorded attempts on the half-width HD3 proof (scripts/halfwidth_attempts.py)
	$(PY) scripts/halfwidth_attempts.py

convergence: build/gmc_int/sim_extracted.ok  ## the 32-clock comparison's transient step and reltol against a run 4x finer (scripts/cosim_convergence.py)
	$(PY) scripts/cosim_convergence.py

release:  ## `make test`, then tag VERSION (e.g. make release VERSION=v0.1) only if the unmet list is empty
	@test -n "$(VERSION)" || { echo "usage: make release VERSION=v0.1" >&2; exit 2; }
	$(MAKE) test
	$(PY) -m kiln.release --tag $(VERSION)

setup: .venv/.done  ## venv with numpy, scipy, pytest, spicelib, klayout, pyyaml, numba, matplotlib; tools via apt if missing

.venv/.done: requirements.txt scripts/setup.sh
	bash scripts/setup.sh
	touch $@

coeffs: .venv/.done  ## print the loop coefficients rescaled to 120 MHz
	$(PY) -m kiln.coeffs

# ---- the behavioural modulator (sdm/): reads the front end's extracted measurements --------
FRONTEND_JSON := $(wildcard build/gmc_int/measure/extracted/*.json)

model: build/model/summary.txt  ## behavioural model: NTF zeros, peak SQNR, test tone, FFT plot, DWA and sensitivity tables
	@cat $<

build/model/summary.txt: $(SDM) kiln/coeffs.py data/coefficients.yaml $(FIXTURES) $(FRONTEND_JSON) | .venv/.done build/gmc_int/sim_extracted.ok
	$(PY) -m sdm.report > /dev/null

bench: .venv/.bench  ## samples/s of the compiled modulator loop against pydsm's simulateDSM
	$(PY) -m sdm.bench

.venv/.bench: requirements-bench.txt scripts/setup.sh .venv/.done
	bash scripts/setup.sh bench
	touch $@

# ---- per block: each rule reads and writes real files under build/<block>/ -------------------
build/%/layout.json: blocks/%/layout.py blocks/$$*/$$*.spice $(KILN) | .venv/.done
	$(FLOW) layout $*

build/%/drc.ok: build/%/layout.json
	$(FLOW) drc $*

build/%/lvs.ok: build/%/layout.json blocks/$$*/$$*.spice
	$(FLOW) lvs $*

build/%/pex.ok: build/%/lvs.ok
	$(FLOW) pex $*

build/%/sim_schematic.ok: blocks/$$*/$$*.spice blocks/%/bench.py blocks/%/bench.yaml blocks/%/spec.yaml $(PATHSRC) $(COSIM) $(FIXTURES) $(KILN) | .venv/.done
	$(FLOW) sim-schematic $*

build/%/sim_extracted.ok: build/%/pex.ok blocks/%/bench.py blocks/%/bench.yaml blocks/%/spec.yaml $(PATHSRC) $(COSIM) $(FIXTURES)
	$(FLOW) sim-extracted $*

# a static pattern rule: make skips implicit-rule search for .PHONY targets
$(BLOCKS:%=check-%): check-%: build/%/drc.ok build/%/lvs.ok build/%/sim_schematic.ok build/%/sim_extracted.ok blocks/%/spec.yaml blocks/%/sizing.py
	$(FLOW) check $*

help:  ## list the targets
	@grep -hE '^[a-z%-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | expand -t 12
	@echo "per block (e.g. gmc_int): build/<block>/{layout.json,drc.ok,lvs.ok,pex.ok,sim_schematic.ok,sim_extracted.ok}, check-<block>"

clean:  ## remove build/ (every generated file)
	rm -rf build
