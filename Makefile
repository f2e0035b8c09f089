CONFIG := signoff/fratick.toml
VENV := build/venv
GDS := build/layout/core.gds build/layout/oscillator.gds build/layout/buffer.gds build/layout/fratick.gds
LEF := build/lef/fratick.lef
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: sim test pytest rules range signoff venv correction plots clean

sim: $(PYTHON) $(GDS)
	signoff sim $(CONFIG) osc --corner typ

test: pytest rules range signoff

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

rules: $(PYTHON) $(GDS)
	$(PYTHON) -m layout.rule_check build/layout/core.gds
	$(PYTHON) -m layout.rule_check build/layout/fratick.gds

# The extraction fails unless the layout matches the schematic, and only its
# netlist shows each finger as drawn, since LVS compares summed widths.
range: $(PYTHON) $(GDS)
	signoff extract signoff/core.toml core
	signoff extract signoff/macro.toml fratick
	$(PYTHON) -m layout.model_range netlist/*.spice build/extracted/core.spice build/extracted/fratick.spice

# The three configurations run side by side, so that the core's and the macro's short
# checks fill the cores that the whole circuit's last long runs leave idle. Each prints
# its report once it ends, and every verdict is printed even when one fails.
SIGNOFF_LOGS := build/signoff/logs

signoff: $(PYTHON) $(GDS) $(LEF)
	mkdir -p $(SIGNOFF_LOGS)
	status=0; \
	signoff run signoff/core.toml > $(SIGNOFF_LOGS)/core.log 2>&1 & core=$$!; \
	signoff run signoff/macro.toml > $(SIGNOFF_LOGS)/macro.log 2>&1 & macro=$$!; \
	signoff run $(CONFIG) > $(SIGNOFF_LOGS)/fratick.log 2>&1 & whole=$$!; \
	wait $$core || status=1; cat $(SIGNOFF_LOGS)/core.log; \
	wait $$macro || status=1; cat $(SIGNOFF_LOGS)/macro.log; \
	wait $$whole || status=1; cat $(SIGNOFF_LOGS)/fratick.log; \
	exit $$status

# fixed correction, refitted from the model and the core's mismatch bench at typ
correction: $(PYTHON) $(GDS)
	rm -rf build/signoff/fratick.sim.model
	signoff sim $(CONFIG) model --corner typ --at temp=27
	signoff sim $(CONFIG) mismatch --corner typ --samples 0
	$(PYTHON) -m model.fit_correction

# datasheet plots, from the last signoff run of the whole macro
plots: $(PYTHON)
	$(PYTHON) -m model.plots build/signoff/fratick

venv: $(PYTHON)

$(PYTHON): requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $(PYTHON)

clean:
	rm -rf build

# LAYOUT
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout lef layout-png

# The planted faults build with make -B layout, which redraws the macro from the core.
layout: $(GDS) $(LEF)

lef: $(LEF)

# One run draws the macro and writes each block's GDS as well. The kit's PCell library
# writes a fixed file name into the temporary folder, so two builds at once (the planted
# faults) each get a folder of their own.
$(GDS) &: layout/draw.py layout/core.py layout/oscillator.py layout/buffer.py layout/fratick.py
	tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/fratick.py; status=$$?; rm -rf $$tmp; exit $$status

$(LEF): build/layout/fratick.gds layout/lef.py $(PYTHON)
	$(PYTHON) -m layout.lef build/layout/fratick.gds $(LEF)

layout-png: doc/core_layout.png doc/macro_layout.png

doc/core_layout.png: build/layout/core.gds layout/plot.py $(PYTHON)
	$(PYTHON) -m layout.plot

doc/macro_layout.png: build/layout/fratick.gds layout/plot.py $(PYTHON)
	$(PYTHON) -m layout.plot build/layout/fratick.gds doc/macro_layout.png

# CROSSINGS
# Block benches at the crossings of the specification's ranges, which CI does
# not run. The whole-circuit benches are too long for this sweep and are left out.
CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_OUT := build/signoff/crossings
CROSSINGS := cross_slow_cold_high cross_fast_hot_low cross_slow_passives_fast cross_fast_passives_slow \
	cross_slow_hot_low cross_sf_hot cross_fs_hot
BLOCK_BENCHES := stack stack_slope cell bias_start bias_leak core loop osc_block leakage reset_length
CELL_CORNERS := $(foreach process,tt ss ff sf fs,cell_$(process)_low cell_$(process)_high)

.PHONY: crossings

# One signoff run a crossing, so that each row is judged at each crossing on its own line
crossings: $(PYTHON) $(GDS)
	mkdir -p $(CROSSINGS_OUT)
	for crossing in $(CROSSINGS); do \
	  echo "running $$crossing"; \
	  signoff sim $(CROSSINGS_CONFIG) $(BLOCK_BENCHES) --corner $$crossing -j 3 --out $(CROSSINGS_OUT)/$$crossing > $(CROSSINGS_OUT)/$$crossing.log 2>&1; \
	  echo $$? > $(CROSSINGS_OUT)/$$crossing.status; \
	done
	for corner in $(CELL_CORNERS); do \
	  signoff sim $(CROSSINGS_CONFIG) cell cell_loop --corner $$corner -j 2 --out $(CROSSINGS_OUT)/$$corner > $(CROSSINGS_OUT)/$$corner.log 2>&1; \
	  echo $$? > $(CROSSINGS_OUT)/$$corner.status; \
	done
	# Both summaries print before the target fails on a missed row.
	status=0; \
	$(PYTHON) crossings/summary.py --config $(CROSSINGS_CONFIG) --out $(CROSSINGS_OUT) --corners "$(CROSSINGS)" $(BLOCK_BENCHES) || status=1; \
	$(PYTHON) crossings/summary.py --config $(CROSSINGS_CONFIG) --out $(CROSSINGS_OUT) --corners "$(CELL_CORNERS)" cell cell_loop || status=1; \
	exit $$status
