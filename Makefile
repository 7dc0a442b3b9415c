# OSTRA build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(CELLS))
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/gds/%.gds,$(wildcard layout/*.tcl))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all netlists layout cosim layout-images sine cost blocks test signoff check clean

all: netlists layout cosim

netlists: $(NETLISTS)

# Netlist each leaf cell as a subcircuit. xschem needs its own folder in HOME
# and fails without one, so the rule makes it first.
$(BUILD)/xschem/%.spice: xschem/%.sch | $(BUILD)/xschem
	@mkdir -p "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(BUILD)/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

$(BUILD)/xschem:
	mkdir -p $@

layout: $(LAYOUTS)

cosim: $(BUILD)/cosim/ostra_cal.so

# Compile the calibration controller for d_cosim, with the project's own
# interface to d_cosim. ngspice's vlnggen interface frees the Verilator
# context as soon as it has built the model and keeps one record of the
# outputs for all analyses, and a search runs one transient a trial.
COSIM_SOURCES := rtl/ostra_cal_cosim.sv rtl/ostra_cal.sv
NGSPICE_SOURCES ?= $(abspath $(dir $(shell command -v ngspice))/../share/ngspice/scripts/src)
VERILATOR_ROOT_DIR = $(shell verilator --getenv VERILATOR_ROOT)

$(BUILD)/cosim/ostra_cal.so: $(COSIM_SOURCES) rtl/ostra_cal_cosim.cpp
	@rm -rf $(BUILD)/cosim
	@mkdir -p $(BUILD)/cosim
	verilator --cc --build -j 1 --Mdir $(BUILD)/cosim/model --top-module ostra_cal_cosim \
		-CFLAGS "-fpic" $(COSIM_SOURCES) > $(BUILD)/cosim/verilator.log 2>&1 \
		|| { tail -20 $(BUILD)/cosim/verilator.log; exit 1; }
	g++ -std=c++17 -fpic -Os -c -I $(BUILD)/cosim/model -I $(VERILATOR_ROOT_DIR)/include \
		-I $(VERILATOR_ROOT_DIR)/include/vltstd -I $(NGSPICE_SOURCES) \
		rtl/ostra_cal_cosim.cpp -o $(BUILD)/cosim/ostra_cal_cosim.o
	g++ -shared $(BUILD)/cosim/ostra_cal_cosim.o $(BUILD)/cosim/model/libVostra_cal_cosim.a \
		$(BUILD)/cosim/model/libverilated.a -pthread -latomic -o $@

# Draw each cell from its Magic script. Magic ends a batch run without an
# error status when the script fails, so the rule checks that the GDS came.
$(BUILD)/gds/%.gds: layout/%.tcl
	@mkdir -p $(BUILD)/gds
	@rm -f $@
	$(MAGIC) $< </dev/null
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

# Render the committed layout images in doc/.
layout-images: layout
	@for gds in $(LAYOUTS); do \
		cell=$$(basename $$gds .gds); \
		klayout -zz -rd gds=$$gds -rd png=doc/$$cell.png -r scripts/layout_image.py || exit 1; \
	done

# Convert a -1 dBFS sine at the typical corner and print its codes and power.
# signoff prints only when the run ends, so the run log is shown while it
# runs, with each conversion's input and code as the deck prints it.
SINE_LOG := $(BUILD)/signoff/ostra.sim.power/spec/power/tt/run.log

sine: netlists
	@rm -f $(SINE_LOG)
	@signoff sim signoff/ostra.toml power --corner tt > $(BUILD)/sine.txt 2>&1 & sim=$$!; \
	tail -F -n +1 --pid=$$sim $(SINE_LOG) 2>/dev/null; \
	wait $$sim; status=$$?; \
	cat $(BUILD)/sine.txt; \
	exit $$status

# Convert once at the typical corner and print where ngspice spent its time.
COST_LOG := $(BUILD)/signoff/ostra.sim.cost/spec/cost/tt/run.log

cost: netlists
	signoff sim signoff/ostra.toml cost --corner tt
	@grep -E 'time|Expansion|iterations|equations|timepoints' $(COST_LOG)

# Run the block benches at the typical corner.
blocks: netlists
	@for bench in cdac_steps sar_sequence; do \
		signoff sim signoff/ostra.toml $$bench --corner tt || exit 1; \
	done

test: netlists
	python3 -m pytest -q tests

# Run every configuration whole. Only a last line of SIGNOFF PASS is a
# sign-off; SIGNOFF OPEN means that all that failed is in signoff/pending.
signoff: netlists layout cosim
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf $(BUILD)

# Draw the datasheet's plots into doc/ from a signoff run folder of
# configuration ostra, for example
# make datasheet-plots RUN=build/signoff/ostra LABEL=e9662da
.PHONY: datasheet-plots

datasheet-plots:
	@test -n "$(RUN)" -a -n "$(LABEL)" || { echo "usage: make datasheet-plots RUN=folder LABEL=commit"; exit 1; }
	python3 scripts/datasheet_plots.py $(RUN) --run $(LABEL) --output doc

# Calibration controller
.PHONY: logic flow cal-layout-image

# Run the controller's logic bench and reset test in Icarus.
logic:
	bash scripts/logic_bench.sh

# Run the controller through the OpenROAD flow and print its figures.
flow:
	bash flow/run.sh

# Render the routed controller from the flow's final GDS into doc/.
CAL_GDS := $(BUILD)/flow/results/sky130hd/ostra_cal/base/6_final.gds

cal-layout-image:
	@test -s $(CAL_GDS) || { echo "no $(CAL_GDS), run make flow first"; exit 1; }
	klayout -zz -rd gds=$(CAL_GDS) -rd png=doc/ostra_cal_layout.png -r scripts/layout_image.py

# Model parameters and sweeps. Each corner runs the model bench once without
# mismatch samples, because the bench's block simulations write the
# parameters that the model reads.
MODEL_RUNS := $(BUILD)/signoff/ostra.sim.model/spec/model
MODEL_CORNERS := tt ss ff

.PHONY: model-parameters model-sweeps

# Write model/parameters/{tt,ss,ff}.txt at 27 C, for the logic bench.
model-parameters: netlists layout
	@for corner in $(MODEL_CORNERS); do \
		signoff sim signoff/ostra.toml model --corner $$corner --samples 0 --at temp=27 || exit 1; \
		cp $(MODEL_RUNS)/$${corner}_temp_27.0/parameters.txt model/parameters/$$corner.txt || exit 1; \
	done

# Run the transfer curve, spectrum and calibration on the model at every
# corner at -20 and 85 C, and plot the spectrum and calibration into doc/.
model-sweeps: netlists layout
	@mkdir -p $(BUILD)/model_sweeps/parameters
	@for corner in $(MODEL_CORNERS); do \
		for temp in -20 85; do \
			signoff sim signoff/ostra.toml model --corner $$corner --samples 0 --at temp=$$temp || exit 1; \
			cp $(MODEL_RUNS)/$${corner}_temp_$$temp.0/parameters.txt \
				$(BUILD)/model_sweeps/parameters/$${corner}_$$temp.txt || exit 1; \
		done; \
	done
	python3 model/sweeps.py --output $(BUILD)/model_sweeps --label "at $$(git rev-parse --short HEAD)" \
		$(foreach corner,$(MODEL_CORNERS),$(foreach temp,-20 85,$(corner)_$(temp)C=$(BUILD)/model_sweeps/parameters/$(corner)_$(temp).txt))
