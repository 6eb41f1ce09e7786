# ---------------------------------------------------------------------------
# Makefile    simulation, tests and generated files of Deserfront
# ---------------------------------------------------------------------------

CONFIG      := signoff/deserfront.toml
CORE_CONFIG := signoff/tia_core.toml
CORNER      ?= typ
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
BASE_PYTHON ?= /usr/bin/python3
PYTHON_EXE  ?= /opt/eda/bin/python3

# benches and post scripts call python3, which must be the project's own
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: sim test pytest signoff venv gds model logic tables prbs docs records overload bench clean

# main job at typical: transimpedance, bandwidth and the eye
sim: venv gds
	signoff sim $(CONFIG) ac --corner $(CORNER)
	signoff sim $(CONFIG) eye --corner $(CORNER)

# measurement tests, then the whole sign-off of both configurations
test: pytest signoff

pytest: venv model
	$(PYTHON) -m pytest -q tests

signoff: venv gds model
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

# ---------------------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------------------

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV) || { echo "make: $(BASE_PYTHON) cannot make a venv (Debian: apt-get install python3-venv)" >&2; exit 1; }
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# ---------------------------------------------------------------------------
# Layout of the drawn core
# ---------------------------------------------------------------------------

gds: build/gds/tia_core.gds

build/gds/tia_core.gds: layout/tia_core.py $(VENV)/ready
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) layout/tia_core.py --out $@

# ---------------------------------------------------------------------------
# Verilog-A model
# ---------------------------------------------------------------------------

model: build/model/deserfront.osdi

build/model/deserfront.osdi: model/deserfront.va
	mkdir -p $(@D)
	openvaf $< -o $@

# ---------------------------------------------------------------------------
# Working targets
# ---------------------------------------------------------------------------

# one bench at one corner, e.g. make bench BENCH=noise CORNER=slow_hot
bench: venv gds model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

logic:
	bash benches/logic.sh

# generated files
tables: venv
	$(PYTHON) tools/npn_tables.py --out doc/devices --jobs 2

# The guard on RUN stops make while it reads this file, before venv is built.
DOCS_RUN_MISSING := make docs: RUN must name the sign-off run, e.g. make docs RUN="the sign-off run of commit abc1234"
ifneq ($(filter docs,$(MAKECMDGOALS)),)
ifeq ($(strip $(RUN)),)
$(error $(DOCS_RUN_MISSING))
endif
endif

# datasheet tables, model cards and curves from the last sign-off run,
# e.g. make docs RUN="the sign-off run of commit abc1234"
docs: venv
	$(PYTHON) tools/results.py --label "$(RUN)"
	$(PYTHON) tools/plots.py

# recorded runs of the benches that no row uses, one corner a run, two at once
records: venv gds model
	$(PYTHON) tools/records.py run --all --jobs 2
	$(PYTHON) tools/records.py render

# recorded run of the dynamic range of both modes and the low-gain search at
# the corners that the sign-off leaves out, written to doc/dynamic_range.rst
overload: venv gds model
	$(PYTHON) tools/dynamic_range.py run

prbs: venv
	$(PYTHON) -m measure.prbs benches/prbs7_iph.spice
	$(PYTHON) -m measure.prbs benches/prbs7_iph_low.spice --low 266.667e-6 --high 533.333e-6

clean:
	rm -rf build spec
