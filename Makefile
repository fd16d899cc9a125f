PYTHON := .venv/bin/python
PDK_ROOT ?= /opt/pdk
BENCHES := sparam_hg sparam_lg noise_hg vce_hg power modes
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all venv rtl logic flow model layout layout-png typical curves datasheet test pytest signoff pending sizing compression sweeps crossed review-cases noise-contributions netlist overdrive clean

all: typical

venv: .venv/.installed

.venv/.installed: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# mode controller for ngspice's d_cosim, with the kit's model of its clock gate
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
rtl: build/rtl/lna_ctrl.vvp

build/rtl/lna_ctrl.vvp: rtl/lna_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -s lna_ctrl -o $@ $< -l $(CELL_MODELS)/sg13g2_stdcell.v -l $(CELL_MODELS)/sg13g2_udp.v \
		2>build/rtl/compile.log || { cat build/rtl/compile.log; rm -f $@; exit 1; }
	@grep -v 'sorry: ifnone with an edge-sensitive path is not supported' build/rtl/compile.log || true

# self-checking bench and reset test of lna_ctrl
logic:
	benches/logic/run.sh

# lna_ctrl on the kit's standard cells, for transistor-level benches
netlist: build/logic/lna_ctrl.spice

build/logic/lna_ctrl.spice: rtl/lna_ctrl.sv flow/logic_netlist.tcl flow/logic_netlist.py | venv
	$(PYTHON) flow/logic_netlist.py $@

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
	$(PYTHON) doc/datasheet.py --run $(RUN) $(if $(OVERDRIVE_RUN),--overdrive-run "$(OVERDRIVE_RUN)")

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

# each device's share of the high-gain noise figure at tt, schematic and extracted
noise-contributions: venv layout
	$(PYTHON) sizing/noise_contributions.py

# every overdrive mode at every corner, tabled in build/overdrive (not in CI)
# OVERDRIVE_NETLIST=schematic runs the schematic in place of the extracted core
# the corners run side by side, each in a folder of its own and with a record of its own, and the modes of a
# corner OVERDRIVE_WORKERS at a time; signoff sim fails a corner whose figures miss a row, so the loop goes on,
# and the table checks that every corner and mode landed in the records
OVERDRIVE_NETLIST ?= extracted
OVERDRIVE_WORKERS ?= 5
OVERDRIVE_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot
OVERDRIVE_MODES := high_gain low_gain off power_down supplies_off
overdrive: venv layout
	mkdir -p build/overdrive
	rm -f build/overdrive/$(OVERDRIVE_NETLIST).csv $(foreach corner,$(OVERDRIVE_CORNERS),build/overdrive/$(OVERDRIVE_NETLIST)_$(corner).csv)
	@for corner in $(OVERDRIVE_CORNERS); do \
		OVERDRIVE_MODES="$(OVERDRIVE_MODES)" OVERDRIVE_WORKERS=$(OVERDRIVE_WORKERS) \
		OVERDRIVE_RECORD=$(CURDIR)/build/overdrive/$(OVERDRIVE_NETLIST)_$$corner.csv \
		signoff sim signoff/lna.toml overdrive --corner $$corner --samples 0 --out build/overdrive/$$corner \
			$(if $(filter schematic,$(OVERDRIVE_NETLIST)),--schematic) >build/overdrive/$$corner.log 2>&1 & \
	done; wait
	awk 'FNR == 1 && NR != 1 {next} {print}' build/overdrive/$(OVERDRIVE_NETLIST)_*.csv >build/overdrive/$(OVERDRIVE_NETLIST).csv
	$(PYTHON) benches/overdrive.py $(OVERDRIVE_MODES) --table build/overdrive/$(OVERDRIVE_NETLIST).csv \
		--corners tt ss_cold ss_hot ff_cold ff_hot >build/overdrive/$(OVERDRIVE_NETLIST).md
	@cat build/overdrive/$(OVERDRIVE_NETLIST).md

# cases r1 and r2 of doc/design_review.rst
review-cases: venv
	$(PYTHON) sizing/review_cases.py

clean:
	rm -rf build
