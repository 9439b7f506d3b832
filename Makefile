# slewlab: two commands on a fresh machine of the `chip` kind.
#   make        set up the venv, generate every cell, verify it, print the summary table
#   make test   set up, generate, run the test suite (what CI runs)
PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
JOBS   ?= $(shell nproc)
# OpenROAD runs with jemalloc preloaded (src/slewlab/verify/tools.py JEMALLOC, the same path)
JEMALLOC := /usr/lib/x86_64-linux-gnu/libjemalloc.so.2
SUDO   := $(if $(filter 0,$(shell id -u)),,sudo)

.PHONY: all setup cells build test clean lef
all: build

setup: $(VENV)/.installed $(JEMALLOC)
$(JEMALLOC):
	$(SUDO) env DEBIAN_FRONTEND=noninteractive apt-get install -y -q libjemalloc2 || \
	  { $(SUDO) apt-get update -q && $(SUDO) env DEBIAN_FRONTEND=noninteractive apt-get install -y -q libjemalloc2; }
	test -f $@
$(VENV)/.installed: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q -r requirements.txt
	$(BIN)/pip install -q --no-deps -e .
	touch $@

# generate the layouts only (the tests verify them)
cells: setup
	$(BIN)/slewlab build --no-verify -j $(JOBS)

# generate and verify, with the summary table
build: setup
	$(BIN)/slewlab build -j $(JOBS)

# regenerate the committed LEF view views/slewlab.lef from the generated cells
# (`make test` checks it is up to date; it does not rewrite it)
lef: cells
	$(BIN)/slewlab lef

# setup, generation and the suite, each timed (tests/run_stages.sh prints the table)
test:
	./tests/run_stages.sh

# the suite alone, on the cells already built (.ci/run times setup, cells and suite apart)
.PHONY: suite
suite:
	$(BIN)/python -m pytest -q -n $(JOBS) --maxschedchunk 1

clean:
	rm -rf build

# every library view: views/slewlab.{v,spice,lef}, views/slewlab__<corner>.lib, build/slewlab.gds
.PHONY: views
views: cells
	$(BIN)/slewlab views -j $(JOBS)

# re-measure the labs' reference cells, rewrite labs/*/report.md
.PHONY: lab-report
lab-report: cells
	$(BIN)/slewlab lab-report

# place and route slewlab_block, sign it off, compare with sky130hd (block/report.md)
.PHONY: block
block: cells
	$(BIN)/slewlab block -j $(JOBS)
