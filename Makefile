# Build targets of the converter project

IVERILOG ?= iverilog
PYTHON ?= python3
# the layout script needs the klayout module, which the EDA Python has
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PYTHON_PACKAGES := numpy scipy matplotlib pytest
SIM_DIR := build/sim
CONVERT_DIR := build/convert
SEQUENCER_SOURCES := rtl/adc_sequencer.sv sim/adc_sequencer_cosim.sv
CORNERS := tt slow_cold fast_hot
CORNER ?= tt
CORE_CIRCUITS := $(addprefix circuits/,residue_stage.spice sampling_network.spice comparator.spice charging_sources.spice)
CROSSED_DIR := build/crossed
CROSSED_CORNERS := slow_hot,fast_cold,fast_low_hot,slow_cold_low,fast_hot_high
CROSSED_BENCHES := decision headroom switch_ron zeroing stage sub_adc_block
FLOW_WORK ?= build/flow
FLOW_THREADS ?= 4
ORFS = $(MAKE) --no-print-directory -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/flow/config.mk NUM_CORES=$(FLOW_THREADS)

.PHONY: all sim gds extracted test convert crossed flow tools packages clean

all: sim gds extracted

tools:
	@for tool in $(IVERILOG) vvp ngspice signoff $(PYTHON); do \
		command -v $$tool >/dev/null || { echo "make: $$tool is not on the PATH" >&2; exit 1; }; \
	done

packages: tools
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || \
		{ echo "make: $(PYTHON) still lacks one of $(PYTHON_PACKAGES)" >&2; exit 1; }

sim: $(SIM_DIR)/adc_sequencer_cosim.vvp

# Icarus image that ngspice's d_cosim runs through ivlng
$(SIM_DIR)/adc_sequencer_cosim.vvp: $(SEQUENCER_SOURCES) | tools
	mkdir -p $(SIM_DIR)
	$(IVERILOG) -g2012 -s adc_sequencer_cosim -o $@ $(SEQUENCER_SOURCES)

gds: build/gds/residue_stage.gds

build/gds/residue_stage.gds: layout/residue_stage.py $(CORE_CIRCUITS)
	@$(KLAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || \
		{ echo "make: $(KLAYOUT_PYTHON) lacks the klayout module; set PYTHON_EXE or KLAYOUT_PYTHON" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/residue_stage.py

# Magic's extraction of the drawn stage, reduced for the converter runs: parallel fingers merged
# into one device (m = count), couplings under 1 fF moved to ground
extracted: build/reduced/residue_stage.spice

build/reduced/residue_stage.spice: build/gds/residue_stage.gds layout/reduce_extracted.py $(CORE_CIRCUITS)
	signoff extract layout/extract.toml residue_stage
	$(PYTHON) layout/reduce_extracted.py build/extracted/residue_stage.spice $@

test: sim packages
	$(PYTHON) -m pytest -q tests

# One nominal whole-converter run at one corner: power-up, trim, then the eight test inputs.
# signoff sim exits non-zero when a row misses, so success here means the conversion ran;
# the verdict belongs to signoff run.
convert: sim extracted packages
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
		*) echo "make: CORNER must be one of $(CORNERS), not '$(CORNER)'" >&2; exit 2 ;; esac
	@echo "convert: one whole-converter run at $(CORNER), 10 to 20 minutes on one core depending on the load"
	-signoff sim signoff/adc.toml convert --corner $(CORNER) --samples 0 --at fclk=20e6 --out $(CONVERT_DIR)
	@grep -h -E "^(trim inputs|codes|errors|cpu)" $(CONVERT_DIR)/spec/convert/$(CORNER)_fclk_*/command.log || \
		{ echo "make: the conversion did not run; see $(CONVERT_DIR)/spec/convert" >&2; exit 1; }

# Short benches at the five crossed corners of corners/crossed.toml, which CI never runs.
# Misses are expected there, so signoff's exit code is ignored, and the target fails only when
# signoff reports a run at some corner that gave no figures (a crash or a bench's own refusal).
crossed: tools extracted
	@echo "crossed: $(words $(CROSSED_BENCHES)) benches at 5 corners on 3 cores, about 15 minutes"
	mkdir -p $(dir $(CROSSED_DIR))
	signoff sim corners/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) -j 3 --out $(CROSSED_DIR) \
		2>&1 | tee $(CROSSED_DIR).log
	@status=0; for bench in $(CROSSED_BENCHES); do for corner in $$(echo $(CROSSED_CORNERS) | tr , ' '); do \
		grep -q -E "^$$bench $$corner: [a-z_0-9]+=[-+0-9.]" $(CROSSED_DIR).log || \
			{ echo "make: $$bench gave no figures at $$corner" >&2; status=1; }; \
	done; done; exit $$status

# The sequencer through the stock OpenROAD flow on sky130hd, then the antenna check and OpenSTA at
# each corner with that corner's Liberty alone, because the flow's own reports mix the two corners
flow:
	@test -n "$(FLOW_HOME)" -a -n "$(PDK_ROOT)" || { echo "make: FLOW_HOME and PDK_ROOT must be set" >&2; exit 1; }
	mkdir -p $(FLOW_WORK)
	TMPDIR=/tmp $(ORFS)
	$(ORFS) run RUN_SCRIPT=$(CURDIR)/flow/antennas.tcl RUN_LOG_NAME_STEM=7_antennas
	$(ORFS) run RUN_SCRIPT=$(CURDIR)/flow/corner_timing.tcl RUN_LOG_NAME_STEM=7_timing_slow TIMING_CORNER=slow
	$(ORFS) run RUN_SCRIPT=$(CURDIR)/flow/corner_timing.tcl RUN_LOG_NAME_STEM=7_timing_fast TIMING_CORNER=fast

clean:
	rm -rf build
