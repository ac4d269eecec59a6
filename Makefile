# leccount-monitor build and checks

SIGNOFF ?= signoff
CONFIG := signoff/leccount.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/leccount_cosim.vvp

.PHONY: all build test fit-test periods-test measure-test values-test datasheet pins ctrl-check cosim-smoke signoff crossings convergence count calibrate model flow plots clean

# Stop early without the kit, except for the targets that do not use it
KIT_FREE_GOALS := fit-test periods-test measure-test values-test datasheet plots clean
ifeq ($(strip $(PDK_ROOT)),)
ifneq ($(filter-out $(KIT_FREE_GOALS),$(or $(MAKECMDGOALS),all)),)
$(error PDK_ROOT is not set: export PDK_ROOT as the folder that holds the SKY130 kit (sky130A), then run make again)
endif
endif

# Convert six currents through the two-point fit at typical and tabulate the readings.
TRANSFER_OUT := build/make/transfer
TRANSFER_RECORD := $(TRANSFER_OUT)/spec/transfer/tt_temp_27.0/periods.txt

all: build
	rm -f $(TRANSFER_RECORD)
	$(SIGNOFF) sim $(CONFIG) transfer --corner tt --at temp=27 --out $(TRANSFER_OUT)
	@echo "Six currents at tt and 27 C, read through the fit of the two ref points (transfer testbench):"
	@tclsh scripts/leccount_fit.tcl --table $(TRANSFER_RECORD)

# Count a frame with the controller at typical (about 6 minutes).
count: build
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

# Read a device through the two-point calibration at typical (about 12 minutes).
calibrate: build
	$(SIGNOFF) sim $(CONFIG) channel_cal --corner tt

# Fit the channel model at typical and read eight currents through it (about 2 minutes).
model: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# Take the controller through the stock OpenROAD flow and time it at both corners.
flow:
	$(SIGNOFF) sim $(CONFIG) flow

build: $(COSIM) layout

$(COSIM): rtl/leccount_ctrl.sv bench/cosim/leccount_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s leccount_cosim -o $@ bench/cosim/leccount_cosim.sv rtl/leccount_ctrl.sv

test: build fit-test periods-test measure-test values-test cosim-smoke signoff

fit-test:
	tclsh tests/fit_test.tcl

periods-test:
	tclsh tests/periods_test.tcl

measure-test:
	tclsh tests/measure_test.tcl

values-test:
	tclsh tests/values_test.tcl

# Renew the datasheet's characteristics, the README's results and the open items from
# spec/values.csv, which scripts/leccount_values.tcl writes from a whole sign-off run:
#   tclsh scripts/leccount_values.tcl --commit ID --date YYYY-MM-DD --cores N --out spec/values.csv \
#       build/signoff/leccount build/signoff/leccount_clamp build/signoff/leccount_integ
datasheet:
	tclsh scripts/leccount_datasheet.tcl spec/values.csv doc/datasheet.rst README.md signoff/pending

# Print the drawn blocks' areas and pin positions.
pins: layout
	$${PYTHON_EXE:-python3} scripts/layout_pins.py $(sort $(wildcard build/layout/*.gds))

# Run the controller's testbench around the channel model, on the RTL and the gates (under a minute).
ctrl-check:
	mkdir -p build/ctrl
	SIGNOFF_DIR=build/ctrl tclsh scripts/leccount_ctrl.tcl | tee build/ctrl/ctrl.out
	@grep -q '^failures = 0$$' build/ctrl/ctrl.out && grep -q '^unknown_outputs = 0$$' build/ctrl/ctrl.out || { echo "controller testbench failed"; exit 1; }

# Run the controller in d_cosim against a known pulse train.
cosim-smoke: build
	sed 's|$$ROOT|$(CURDIR)|g' bench/cosim_smoke.spice > build/cosim/smoke.spice
	cd build/cosim && ngspice -b smoke.spice > smoke.log 2>&1 || { cat smoke.log; exit 1; }
	@grep -E '^(count_[0-9]|pulses_[0-9]|frames|count_error|failures|first_valid_cycles) = ' build/cosim/smoke.log
	@grep -q '^failures = 0$$' build/cosim/smoke.log || { echo "cosim smoke run failed"; exit 1; }

# Run every configuration whole, and fail on the first that fails.
signoff: build
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# Run each block's shortest testbenches once at every crossing, outside the sign-off run.
CROSSINGS_CONFIG := signoff/crossings/leccount_crossings.toml
CROSSINGS := ss_cold_nominal_passives,ff_hot_low_supply,ss_hot_low_supply,ss_cold_passives_low,ff_hot_passives_high

crossings: build
	mkdir -p build/crossings
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) clamp loop --corner $(CROSSINGS) --at iin=1e-7,2e-6 --samples 0 -j 2 \
		--out build/crossings/clamp > build/crossings/clamp.log 2>&1; status=$$?; cat build/crossings/clamp.log; exit $$status
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) transfer powerdown thresholds --corner $(CROSSINGS) --samples 0 -j 2 \
		--out build/crossings/integ > build/crossings/integ.log 2>&1; status=$$?; cat build/crossings/integ.log; exit $$status
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) integ_modes --corner $(CROSSINGS) --at iin=1e-7,2e-6 --samples 0 -j 2 \
		--out build/crossings/modes > build/crossings/modes.log 2>&1; status=$$?; cat build/crossings/modes.log; exit $$status

# Rerun each period testbench at typical with reltol ten times tighter and with its step
# bound halved, and print the largest change of any period against the usual settings.
# Delete build/convergence to run them again (about an hour on two cores, make -j 2).
CONVERGENCE_BENCHES := transfer charge integ_alone model channel_cal
CONVERGENCE_LIMIT_PCT := 0.01

convergence: $(foreach bench,$(CONVERGENCE_BENCHES),$(foreach variant,base reltol step,build/convergence/$(bench)_$(variant).log))
	@status=0; for bench in $(CONVERGENCE_BENCHES); do \
		for variant in reltol step; do \
			case $$variant in reltol) tag=solver_reltol_1e-06;; step) tag=step_scale_0.5;; esac; \
			for base in $$(find build/convergence/$${bench}_base -name resets.txt | sort); do \
				run=$$(basename $$(dirname $$base)); \
				other=build/convergence/$${bench}_$$variant/spec/$$bench/tt_$$tag$${run#tt_step_scale_1.0}/resets.txt; \
				result=$$(tclsh scripts/leccount_periods.tcl compare $$base $$other $(CONVERGENCE_LIMIT_PCT)) || status=1; \
				echo "$$bench, $$variant, $$run:" $$result; \
			done; \
		done; \
	done; exit $$status

build/convergence/%.log: | build
	@mkdir -p $(dir $@)
	@name=$*; bench=$${name%_*}; variant=$${name##*_}; \
	config=$(CONFIG); if [ $$bench = integ_alone ]; then config=signoff/leccount_integ.toml; fi; \
	case $$variant in base) at=step_scale=1;; reltol) at=solver_reltol=1e-6;; step) at=step_scale=0.5;; esac; \
	echo "convergence: $$bench at tt with $$at"; \
	$(SIGNOFF) sim $$config $$bench --corner tt --samples 0 --at $$at -j 1 --out build/convergence/$$name \
		> $@.part 2>&1 || { cat $@.part; exit 1; }; mv $@.part $@

# Draw every block in layout/ with Magic and render a picture of each.
.PHONY: layout
layout: $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl)) $(patsubst layout/%.tcl,build/layout/%.png,$(wildcard layout/*.tcl))

build/layout/%.gds: layout/%.tcl
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > build/layout/$*.log 2>&1
	@test -s $@ || { grep -i error build/layout/$*.log; exit 1; }
	@grep -E '^(tracks used|wrote)' build/layout/$*.log

build/layout/%.png: build/layout/%.gds scripts/layout_png.py
	$${PYTHON_EXE:-python3} scripts/layout_png.py $< $@ 600

# Renew the committed layout pictures in doc/ from the layouts just built.
.PHONY: pictures
pictures: layout
	cp build/layout/leccount_clamp.png doc/leccount_clamp_layout.png
	cp build/layout/leccount_integ.png doc/leccount_integ_layout.png

# Draw the datasheet plots in doc/ from the signoff build folder under RUN.
RUN ?= build/signoff
PLOTS_VENV := build/plots-venv
MATPLOTLIB_VERSION := 3.11.2

# The plots need the build folder of a whole run of signoff/leccount.toml, which
# 'signoff run signoff/leccount.toml' writes to build/signoff/leccount.
plots:
	@test -f $(RUN)/leccount/report.json || { \
		echo "make plots reads the build folder of a whole sign-off run of signoff/leccount.toml,"; \
		echo "and $(RUN)/leccount/report.json is missing. Make one with"; \
		echo "  signoff run signoff/leccount.toml   (about 50 minutes on two cores)"; \
		echo "or point RUN at the folder that holds such a run's leccount/ (make plots RUN=path)."; \
		exit 1; }
	$(MAKE) --no-print-directory $(PLOTS_VENV)/matplotlib-$(MATPLOTLIB_VERSION)
	$(PLOTS_VENV)/bin/python scripts/leccount_plots.py $(RUN)/leccount doc

$(PLOTS_VENV)/matplotlib-$(MATPLOTLIB_VERSION):
	python3 -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install --quiet matplotlib==$(MATPLOTLIB_VERSION)
	touch $@

clean:
	rm -rf build
