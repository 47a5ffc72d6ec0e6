CONFIG := signoff/colbond.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
VENV := build/venv
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
RECORDS := build/records
MODEL_RUN := $(RECORDS)/model/spec/model/tt_lbw_0.8n
# Taken once, before a record rewrites a committed plot and leaves the tree dirty
RECORD_COMMIT := $(shell git describe --always --dirty)
MODEL_COMMIT = $$(git log -1 --format=%h -- model benches/model.py benches/model_blocks.sp measure/channel.py measure/fit.py)

.PHONY: setup test model signoff check typical results datasheet datasheet-run tia-block post-amp-block dc-range wire-plot layout pex layout-plot xschem-netlist stress-nodes model-run linearity pulse-train overload clean

setup: $(VENV)/.done

# constraints.txt pins every package of the tested venv, pip and the
# dependencies included, so that a new venv computes as the tested one does
$(VENV)/.done: requirements.txt constraints.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip -c constraints.txt
	$(VENV)/bin/python -m pip install --quiet -r requirements.txt -c constraints.txt
	touch $@

test: setup
	python -m pytest -q tests

model: build/model/colbond_rx.osdi

build/model/colbond_rx.osdi: model/colbond_rx.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# The configurations run side by side, so that each one's tail of long runs
# is filled by the others; their reports follow in order.
signoff: setup layout pex model
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff-$$(basename $$config .toml).log; done; \
	exit $$status

check: setup layout pex model
	$(MAKE) --no-print-directory -j 2 --output-sync=target test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

typical: setup layout pex model
	for bench in ac noise pulse offset tia_loop dc_loop dc_loop_step vtia_loop post_amp_loop startup standby hold open_pins; do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

results: signoff
	python doc/results_table.py README.md "commit $$(git rev-parse --short HEAD), $$(date +%F)" \
		$(foreach config,$(CONFIGS),$(config):build/signoff/$(basename $(notdir $(config)))/spec)

# Reads the runs that `make signoff` leaves in build/signoff/colbond/spec and
# build/signoff/tia_pair/spec; it does not start them, because they take about
# 15 minutes. datasheet-run makes both.
datasheet: setup
	python doc/plots/datasheet.py build/signoff/colbond/spec \
		"signoff run signoff/colbond.toml, commit $$(git rev-parse --short HEAD)" doc
	python doc/results_table.py --datasheet doc/datasheet.rst "commit $$(git rev-parse --short HEAD), $$(date +%F)" \
		signoff/colbond.toml:build/signoff/colbond/spec signoff/tia_pair.toml:build/signoff/tia_pair/spec

datasheet-run: signoff
	$(MAKE) datasheet

tia-block: setup layout pex model
	signoff sim $(CONFIG) tia_block --corner $(CORNER)

post-amp-block: setup layout pex model
	signoff sim $(CONFIG) post_amp_block --corner $(CORNER)

dc-range: setup layout pex model
	signoff sim $(CONFIG) offset --corner $(CORNER) --samples 0 --at idc=0,25u,50u,75u

wire-plot: setup layout pex model
	signoff sim $(CONFIG) ac --corner tt --at lbw=1p,0.72n,0.8n,0.88n
	python doc/plots/wire_sweep.py build/signoff/colbond.sim.ac/spec/ac doc/wire_sweep.png "Colbond, typical corner, extracted TIA pair (make wire-plot)"

# The pulse and standby decks save only the nodes that their stress figures
# read; a test compares the committed list with the cells.
stress-nodes: setup
	python benches/stress_nodes.py benches/stress_nodes.sp

# MODEL RECORDS
# The model decks run outside signoff, so ngspice loads the compiled model
# through a .spiceinit of our own.

$(RECORDS)/.spiceinit: build/model/colbond_rx.osdi
	@mkdir -p $(@D)
	echo "osdi $(CURDIR)/$<" > $@

model-run: setup model
	signoff sim $(CONFIG) model --corner tt --at lbw=0.8n -j 2 --out $(RECORDS)/model

linearity: setup layout pex model-run $(RECORDS)/.spiceinit
	signoff sim $(CONFIG) linearity_check --corner tt --at ipk=1u,50u,1m -j 2 --out $(RECORDS)/check
	SPICE_USERINIT_DIR=$(CURDIR)/$(RECORDS) python doc/plots/linearity.py $(MODEL_RUN) \
		$(RECORDS)/check/spec/linearity_check $(RECORDS)/linearity doc/linearity.png \
		"make linearity at $(RECORD_COMMIT): model of $(MODEL_COMMIT) fitted at tt with 0.8 nH; transistors with the extracted TIA pair"

pulse-train: setup model-run $(RECORDS)/.spiceinit
	SPICE_USERINIT_DIR=$(CURDIR)/$(RECORDS) python doc/plots/pulse_train.py $(MODEL_RUN) $(RECORDS)/pulse_train doc/pulse_train.png \
		"make pulse-train at $(RECORD_COMMIT): model of $(MODEL_COMMIT) fitted at tt with 0.8 nH"

overload: setup layout pex model-run $(RECORDS)/.spiceinit
	signoff sim $(CONFIG) overload_check --corner tt -j 2 --out $(RECORDS)/overload_check
	SPICE_USERINIT_DIR=$(CURDIR)/$(RECORDS) python doc/plots/overload.py $(MODEL_RUN) \
		$(RECORDS)/overload_check/spec/overload_check $(RECORDS)/overload doc/overload.png \
		"make overload at $(RECORD_COMMIT): model of $(MODEL_COMMIT) fitted at tt with 0.8 nH, 1 mA for 50 us; transistors with the extracted TIA pair, 1 mA for 5 us"

BLOCKS := $(basename $(notdir $(wildcard layout/*.py)))

layout: $(BLOCKS:%=build/layout/%.gds)

# The kit's PCell library writes its preprocessed modules into the temporary
# folder and deletes them once loaded, so draws that run side by side (the
# planted faults rebuild layouts in parallel copies) each get a folder.
build/layout/%.gds: layout/%.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "set PYTHON_EXE to a Python with the klayout module"; exit 1; }
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT_PYTHON) $< $@; status=$$?; rm -rf $$tmp; exit $$status

# Netlists extracted from the layouts, with the parallel fingers of each MOS
# merged and the schematic's device names, as the channel benches simulate them.
pex: $(BLOCKS:%=build/pex/%.spice)

build/pex/%.spice: build/layout/%.gds cells/%.sp benches/pex_netlist.py
	signoff extract -D merged= signoff/$*.toml $*
	python3 benches/pex_netlist.py build/extracted/$*.spice cells/$*.sp $* $@

layout-plot: layout
	for block in $(BLOCKS); do $(KLAYOUT_PYTHON) doc/plots/layout.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; done

# XSCHEM VIEW
# The kit's xschemrc puts XSCHEM_USER_LIBRARY_PATH on the symbol search path,
# which is how the testbench finds the channel's symbol. xschem exits 0 with a
# symbol missing, so the netlist is checked for one.

xschem-netlist:
	@test -n "$(PDK_ROOT)" || { echo "set PDK_ROOT to the folder that holds ihp-sg13g2"; exit 1; }
	@mkdir -p build/xschem
	@rm -f build/xschem/colbond_rx_tb.spice
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
		--tcl 'set undo_type memory' -o build/xschem xschem/colbond_rx_tb.sch
	@! grep -H 'IS MISSING' build/xschem/colbond_rx_tb.spice

clean:
	rm -rf build
