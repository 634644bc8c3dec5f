# junctionref build

BUILD := build
COSIM := $(BUILD)/cosim
ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CONTROLLER_RTL := rtl/junctionref_cal_cosim.sv rtl/junctionref_cal.sv
CONFIG ?= signoff/junctionref.toml
PYTHON ?= python3
TYPICAL_VDD := 1.8
RUN := $(BUILD)/run
RAMP := $(BUILD)/ramp_1ms
GDS := $(BUILD)/gds
PYTHON_EXE ?= /opt/eda/bin/python3
RAMP_CORNERS := tt=1.8 slow_cold=1.62 fast_hot=1.98

.PHONY: cosim cosim-smoke logic run test ramp-1ms crossings layout layout-plot model yield-200 datasheet

cosim: $(COSIM)/junctionref_cal_cosim.so

# vlnggen names the library after its first .v argument and leaves a bare .so
# for SystemVerilog sources, so rename it. Fail on -march=native in the log.
$(COSIM)/junctionref_cal_cosim.so: $(CONTROLLER_RTL)
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	cd $(COSIM) && ngspice vlnggen -- --top-module junctionref_cal_cosim -j 2 \
		$(addprefix $(ROOT)/,$(CONTROLLER_RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@if grep -q -e '-march=native' $(COSIM)/vlnggen.log; then \
		echo "error: -march=native reached the compiler, see $(COSIM)/vlnggen.log"; exit 1; fi
	@test -f $(COSIM)/.so || { cat $(COSIM)/vlnggen.log; \
		echo "error: vlnggen built no library, see $(COSIM)/vlnggen.log"; exit 1; }
	mv $(COSIM)/.so $@

cosim-smoke: cosim
	rm -rf $(BUILD)/smoke
	mkdir -p $(BUILD)/smoke
	sed 's|\$$ROOT|$(ROOT)|g' benches/controller.spice > $(BUILD)/smoke/controller.spice
	sed 's|\$$ROOT/benches/controller.spice|$(ROOT)/$(BUILD)/smoke/controller.spice|' \
		tests/cases/controller_smoke.sp > $(BUILD)/smoke/controller_smoke.sp
	cd $(BUILD)/smoke && ngspice -b controller_smoke.sp > controller_smoke.log 2>&1 \
		|| { cat controller_smoke.log; exit 1; }
	@grep -E '^(done_us|code|expected_code|smoke_failures) = ' $(BUILD)/smoke/controller_smoke.log \
		|| { cat $(BUILD)/smoke/controller_smoke.log; echo "error: smoke run printed no figures"; exit 1; }
	@grep -q '^smoke_failures = 0$$' $(BUILD)/smoke/controller_smoke.log

logic:
	benches/logic/run.sh

# Run the power-up at typical, print its figures and plot it
# signoff sim exits 1 on an unmet row, so plot first and then pass its status on.
run: cosim layout model
	rm -rf $(RUN)
	signoff sim $(CONFIG) powerup --corner tt -j 1 --out $(RUN)/signoff; status=$$?; \
	$(PYTHON) tools/plot_powerup.py $(RUN)/signoff/spec/powerup/tt \
		--vdd $(TYPICAL_VDD) --output $(RUN)/powerup.png || exit 1; \
	exit $$status

test:
	$(PYTHON) -m pytest

# Write runs/ramp_1ms.txt even when a run fails, then fail
# The 1 ms ramp is a recorded run, not a row, so its deck, made from the
# power-up deck, and its bench go into build/ and CI never runs them.
ramp-1ms: cosim layout
	mkdir -p $(BUILD)
	$(PYTHON) tools/ramp_deck.py benches/powerup.sp $(RAMP).sp
	printf 'include = "%s"\n\n[[bench]]\nname = "ramp_1ms"\ndeck = "%s"\npost = "%s"\n' \
		$(CONFIG) $(RAMP).sp 'python3 -m measure.powerup $$SIGNOFF_DIR/ramp_1ms.data --start 0 --vdd $$SIGNOFF_VDD' \
		> $(RAMP).toml
	$(PYTHON) tools/record_ramp.py --config $(RAMP).toml --build $(RAMP) \
		--output runs/ramp_1ms.txt $(foreach corner,$(RAMP_CORNERS),--corner $(corner)) \
		--make-command "make ramp-1ms CONFIG=$(CONFIG)"

# Run the shortest bench of each block at the crossings and record them
# The record is written even when a run fails, and then the target fails.
crossings: cosim layout
	$(PYTHON) tools/run_crossings.py --config runs/crossings.toml --output runs/crossings.md --workers 4

# Compile the Verilog-A model
model: $(BUILD)/model/junctionref.osdi

$(BUILD)/model/junctionref.osdi: model/junctionref.va
	mkdir -p $(BUILD)/model
	openvaf model/junctionref.va -o $@ > $(BUILD)/model/openvaf.log 2>&1 \
		|| { cat $(BUILD)/model/openvaf.log; exit 1; }

# Run 200 parts a corner through calibration on the model and record them
yield-200: cosim layout model
	$(PYTHON) tools/yield_200.py --config $(CONFIG) --output runs/yield_200.md --plot doc/yield_200.png \
		--make-command "make yield-200 CONFIG=$(CONFIG)"

# Write the datasheet's curves and the results tables from a CI run
# REVISION names the revision whose CI run left SPEC and runs/signoff_table.md.
SPEC ?= $(BUILD)/signoff/junctionref/spec
datasheet:
	@test -n "$(REVISION)" || { echo "error: give REVISION, the revision of the CI run in $(SPEC)"; exit 1; }
	$(PYTHON) tools/plot_datasheet.py --spec $(SPEC) --revision $(REVISION) --output doc
	$(PYTHON) tools/datasheet_tables.py

# Draw the bandgap core
layout: $(GDS)/bgr_core.gds

$(GDS)/bgr_core.gds: layout/bgr_core.py
	$(PYTHON_EXE) layout/bgr_core.py --output $@

# Plot the drawn core for the documentation
layout-plot: layout
	$(PYTHON) tools/plot_layout.py $(GDS)/bgr_core.gds --output doc/bgr_core_layout.png
