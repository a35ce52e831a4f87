# the Python 3.12 interpreter that creates .venv
PYTHON_BASE ?= /root/.pyenv/versions/3.12.1/bin/python
VENV := .venv
PYTHON := $(VENV)/bin/python
SITE := $(VENV)/lib/python3.12/site-packages
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MITE_EXAMPLES := geomean sqrecip
MITE_NETLISTS := $(MITE_EXAMPLES:%=build/netlist/%.spice)
MITE_SOURCES := $(wildcard virtloop/mite/*.py virtloop/mite/*.j2)

.PHONY: all build test signoff clean

all: build

# the project is put on the path by a .pth file, because the venv holds no build backend
$(VENV)/installed: requirements.lock
	test -x $(PYTHON) || { $(PYTHON_BASE) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' \
		|| { echo "make: PYTHON_BASE=$(PYTHON_BASE) is not a Python 3.12 interpreter"; exit 1; }; \
		$(PYTHON_BASE) -m venv $(VENV); }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-deps -r requirements.lock
	echo "$(CURDIR)" > $(SITE)/virtloop.pth
	touch $@

build: $(VENV)/installed $(MITE_NETLISTS)
	$(PYTHON) -m virtloop.build

# the loops of the published examples, written from their network descriptions
build/netlist/%.spice: examples/%.toml $(MITE_SOURCES) $(VENV)/installed
	@mkdir -p $(@D)
	$(PYTHON) -m virtloop.mite $< --netlist $@

# the kit's antenna deck, which signoff does not run, on every built cell
test: build
	$(PYTHON) -m virtloop.checks.antenna build/gds/*.gds
	$(PYTHON) -m pytest -q

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

CELL ?= muldiv
PEX_NET ?= X
PEX_SIGNOFF ?= signoff/muldiv.toml
PEX_BENCHES ?= transfer divide ac
# takes muldiv's wired netlist away, so that signoff extract writes Magic's
PEX_DEFINES ?= -D wired=

.PHONY: pex

# klayout-pex extraction of one cell, its capacitance against signoff's and its benches at the typical corner
pex: $(VENV)/installed
	$(PYTHON) -m virtloop.build $(CELL)
	PDK=ihp-sg13g2 $(PYTHON) -m virtloop.pex $(CELL)
	PDK=ihp-sg13g2 signoff extract $(PEX_SIGNOFF) $(CELL) $(PEX_DEFINES)
	@status=0; \
	$(PYTHON) -m virtloop.pex $(CELL) --compare $(PEX_NET) || status=1; \
	for bench in $(PEX_BENCHES); do \
		PDK=ihp-sg13g2 $(PYTHON) -m virtloop.pex $(CELL) --simulate $$bench || status=1; \
	done; \
	exit $$status

JOBS ?= $(shell nproc)
MC_SAMPLES ?= 300
MC_SIGNOFF_SAMPLES ?= 40

.PHONY: mc crossings

# the large mismatch run of the cell, checked against the sign-off run's samples
mc: build
	PDK=ihp-sg13g2 signoff sim signoff/muldiv.toml mc --corner typical --samples $(MC_SAMPLES) -j $(JOBS) --out build/mc/$(MC_SAMPLES)
	PDK=ihp-sg13g2 signoff sim signoff/muldiv.toml mc --corner typical --samples $(MC_SIGNOFF_SAMPLES) -j $(JOBS) --out build/mc/$(MC_SIGNOFF_SAMPLES)
	$(PYTHON) -m virtloop.checks.samples build/mc/$(MC_SAMPLES) build/mc/$(MC_SIGNOFF_SAMPLES) \
		--samples $(MC_SAMPLES) $(MC_SIGNOFF_SAMPLES) --report build/mc/report.md --values build/mc/samples.csv

CROSSINGS_IBIAS ?= 4u,5u,6u
CROSSINGS_IBIAS_LIMITS ?= 4u,6u

# the transfer bench at the crossings that the nine corners do not hold, over IBIAS, and the benches
# that CI runs at IBIAS = 5 uA alone at every corner at the IBIAS limits
# Ignore signoff's exit status, because a missed row sets it too. The report fails on a run without its figures.
crossings: build
	PDK=ihp-sg13g2 signoff sim crossings/muldiv.toml transfer -j $(JOBS) --out build/crossings/runs \
		--corner $$($(PYTHON) -m virtloop.crossings --names --config crossings/muldiv.toml) \
		--at ibias=$(CROSSINGS_IBIAS) || true
	$(PYTHON) -m virtloop.crossings build/crossings/runs --config crossings/muldiv.toml --ibias $(CROSSINGS_IBIAS) \
		--report build/crossings/report.md
	PDK=ihp-sg13g2 signoff sim signoff/muldiv.toml line wide mc chained -j $(JOBS) --out build/crossings/ibias \
		--at ibias=$(CROSSINGS_IBIAS_LIMITS) || true
	$(PYTHON) -m virtloop.checks.table build/crossings/ibias/spec/table.md

SOURCE ?=
MC_SOURCE ?= make mc
CROSSINGS_SOURCE ?= make crossings
COMPLIANCE_SOURCE ?= signoff sim doc/muldiv.toml compliance

.PHONY: datasheet

# the compliance run, then the datasheet's tables and plots from the last sign-off, mc and crossings runs
datasheet: build
	@test -n "$(SOURCE)" || { echo "make datasheet: set SOURCE to the words that name the sign-off run"; exit 1; }
	PDK=ihp-sg13g2 signoff sim doc/muldiv.toml compliance --corner typical,slow_cold,fast_hot_high -j $(JOBS) \
		--out build/datasheet
	$(PYTHON) -m virtloop.datasheet --source "$(SOURCE)" --mc-source "$(MC_SOURCE)" \
		--crossings-source "$(CROSSINGS_SOURCE)" --compliance-source "$(COMPLIANCE_SOURCE)"
