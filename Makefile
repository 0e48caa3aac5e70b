# Retap: DLL timing-core generators. `make help` lists the targets.
SHELL := /bin/bash
PYTHON_BASE ?= python3
VENV ?= .venv
PY := $(VENV)/bin/python
KIT ?= sky130
RUN ?=
# test workers: the CPUs this process may use (taskset-aware; xdist's 'auto' counts them all)
JOBS ?= $(shell $(PYTHON_BASE) -c 'import os; print(len(os.sched_getaffinity(0)))')
STAMP := $(VENV)/.installed

.PHONY: help venv study test gate test-all characterize signoff check-env clean

help: ## list the targets
	@grep -E '^[a-zA-Z_-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  %-14s %s\n", $$1, $$2}'

$(STAMP): requirements.txt pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	@# the package runs from this checkout: a .pth entry, no build step needed
	$(PY) -c 'import site,os; open(os.path.join(site.getsitepackages()[0],"retap.pth"),"w").write(os.getcwd()+"\n")'
	@touch $@

# klayout-pex (SG13G2 extraction) in its own Python 3.12 venv: retap/signoff/kpex.py knows where
# and which version, and does nothing when it is there. No apt package is used: the EDA tools and
# the kits are the machine's (README, Quick start), Python 3.12 is python3.12 on PATH or pyenv's.
venv: $(STAMP) ## create the virtual environment from pinned requirements, and klayout-pex's
	$(PY) -m retap.signoff.kpex --install

check-env: venv ## check that the kits and tools are there
	$(PY) -m retap doctor

study: venv ## the main job on the default run (SKY130, typical corner), or RUN=file.yaml
	$(PY) -m retap run $(RUN)

test: venv ## the test suite (short forms of every bench, as CI runs it), then the gate over the whole table
	@t0=$$(date +%s); $(PY) -m pytest -n $(JOBS) --dist loadgroup -m "not slow" --durations=40 tests; rc=$$?; \
	echo "stage tests: $$(( $$(date +%s) - t0 )) s"; t1=$$(date +%s); \
	$(PY) -m retap gate; rg=$$?; echo "stage gate: $$(( $$(date +%s) - t1 )) s"; \
	exit $$(( rc != 0 ? rc : rg ))

gate: venv ## hold the figures and planted faults the last test run recorded against the table
	$(PY) -m retap gate

test-all: venv ## the test suite including long forms
	$(PY) -m pytest -n $(JOBS) --dist loadgroup tests

characterize: venv ## characterise a delay cell: KIT=sky130 CELL=starved CORNERS=short
	$(PY) -m retap characterize --kit $(KIT) --cell $(or $(CELL),starved) --corners $(or $(CORNERS),short)

signoff: venv ## DRC, LVS and extraction of every block: KIT=sky130|sg13g2 [BLOCKS="core line32"]
	$(PY) -m retap signoff --kit $(KIT) $(if $(BLOCKS),--block $(BLOCKS),)

clean: ## remove generated files (build/), keep the venv
	rm -rf build

.PHONY: handover
handover: venv ## LEF, symbol, Verilog-A model of the core (datasheet with RESULTS=file): KIT=sky130|sg13g2
	$(PY) -m retap handover --kit $(KIT) $(if $(RESULTS),--results $(RESULTS),)

.PHONY: study-full study-short
study-full: venv ## rank the delay cells on both kits: 45 corners, 40 seeds -> build/study/, docs/study.md
	nice -n 5 $(PY) -m retap study --corners full --seeds 40

study-short: venv ## the study's short form: typical and two extremes, 8 seeds
	nice -n 5 $(PY) -m retap study --corners short --seeds 8

.PHONY: bench-speed
bench-speed: venv ## simulated ns per wall second: line, core, extracted core (EXTRACTED=reduced|all), per kit
	$(PY) -m retap.benches.bench_speed $(if $(KITS),--kits $(KITS),) $(if $(EXTRACTED),--extracted $(EXTRACTED),)
