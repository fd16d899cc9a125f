PYTHON := .venv/bin/python
PDK_ROOT ?= /opt/pdk
BENCHES := sparam_hg sparam_lg noise_hg vce_hg power modes
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all venv rtl logic flow model layout layout-png typical curves datasheet test pytest signoff pending sizing compression sweeps crossed review-cases clean

all: typical

venv: .venv/.installed

.venv/.installed: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# mode controller for ngspice's d_cosim
rtl: build/rtl/lna_ctrl.vvp

build/rtl/lna_ctrl.vvp: rtl/lna_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# self-checking bench and reset test of lna_ctrl
logic:
	benches/logic/run.sh

# lna_ctrl through the stock OpenROAD flow, under build/flow
flow:
	flow/flow.sh

# verilog-a model of both gain ranges
model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	mkdir -p build/model
	openvaf $< -o $@

# drawn core
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout: build/gds/lna_core.gds

build/gds/lna_core.gds: $(wildcard layout/*.py)
	mkdir -p build/gds
	$(KLAYOUT) -r layout/lna_core.py

layout-png: layout
	$(KLAYOUT) -r doc/layout_png.py

# every bench once at the typical corner
typical: venv rtl layout
	@for bench in $(BENCHES); do \
		signoff sim signoff/lna.toml $$bench --corner tt --samples 0 || exit 1; \
	done

# doc/curves.png from the typical runs
curves: typical
	$(PYTHON) doc/curves.py

# doc/datasheet.rst and its curves from a whole signoff run and make sweeps
RUN ?= $(shell git describe --always --dirty)
datasheet: venv
	$(PYTHON) doc/datasheet.py --run $(RUN)

test: pytest signoff pending

pytest: venv
	$(PYTHON) -m pytest -q

signoff: venv rtl model layout
	@for config in $(CONFIGS); do \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

sizing: venv
	$(PYTHON) sizing/q1_sizing.py

# settled compression and p1db at every corner, on the extracted core
compression: venv layout
	signoff extract signoff/lna_core.toml lna_core
	$(PYTHON) sizing/compression.py

# model compression and iip3 over the band at every corner, transistor p1db at tt
sweeps: venv layout
	signoff extract signoff/lna_core.toml lna_core
	$(PYTHON) sizing/sweeps.py

# short benches at corners that cross the locked ones
crossed: venv layout
	$(PYTHON) sizing/crossed_corners.py

# cases r1 and r2 of doc/design_review.rst
review-cases: venv
	$(PYTHON) sizing/review_cases.py

clean:
	rm -rf build
