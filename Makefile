# Build targets of the converter project

IVERILOG ?= iverilog
VERILATOR ?= verilator
PYTHON ?= python3
# the layout script needs the klayout module, which the EDA Python has
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PYTHON_PACKAGES := numpy scipy matplotlib pytest
SIM_DIR := build/sim
CONVERT_DIR := build/convert
SEQUENCER_SOURCES := rtl/adc_sequencer.sv sim/adc_sequencer_cosim.sv
MODEL_SOURCES := rtl/adc_sequencer.sv model/adc_model.sv
MODEL_DIR := build/model
# one job, so that a compile takes one core
VERILATOR_FLAGS := --binary --timing -j 1
# Under signoff the testbench builds in the bench's own run folder.
SEQUENCER_TB_DIR ?= $(or $(SIGNOFF_DIR),build)/sequencer_tb
CORNERS := tt slow_cold fast_hot
CORNER ?= tt
CORE_CIRCUITS := $(addprefix circuits/,residue_stage.spice sampling_network.spice comparator.spice charging_sources.spice)
RECORDS_DIR := build/records
RECORD_CORNER := tt
CROSSED_DIR := build/crossed
CROSSED_CORNERS := slow_hot,fast_cold,fast_low_hot,slow_cold_low,fast_hot_high
CROSSED_BENCHES := decision headroom switch_ron zeroing stage sub_adc_block convert
FAST_CLOCK_DIR := build/fast_clock
FLOW_WORK ?= build/flow
FLOW_THREADS ?= 4
ORFS = $(MAKE) --no-print-directory -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/flow/config.mk NUM_CORES=$(FLOW_THREADS)

.PHONY: all sim model sequencer-tb histogram spectrum gds extracted test convert fast-clock crossed output-window flow tools packages clean

all: sim model gds extracted

tools:
	@for tool in $(IVERILOG) vvp $(VERILATOR) ngspice signoff $(PYTHON); do \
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

# The real-number model around the sequencer, run by the model bench. Its delays are run-time
# values (the clock period and the input's step), which Verilator warns of.
model: $(MODEL_DIR)/adc_model_run

$(MODEL_DIR)/adc_model_run: $(MODEL_SOURCES) model/adc_model_run.sv | tools
	rm -rf $(MODEL_DIR)/obj
	mkdir -p $(MODEL_DIR)
	$(VERILATOR) $(VERILATOR_FLAGS) -Wno-ZERODLY --Mdir $(MODEL_DIR)/obj --top-module adc_model_run -o adc_model_run \
		$(MODEL_SOURCES) model/adc_model_run.sv > $(MODEL_DIR)/build.log 2>&1 || \
		{ cat $(MODEL_DIR)/build.log >&2; exit 1; }
	cp $(MODEL_DIR)/obj/adc_model_run $@

# Self-checking testbench of the sequencer around the model, with ideal parameters. It fails
# on any failed check, and also when the run ends without its `failures = N` line.
sequencer-tb: tools
	@rm -rf $(SEQUENCER_TB_DIR)
	@mkdir -p $(SEQUENCER_TB_DIR)
	@$(VERILATOR) $(VERILATOR_FLAGS) --Mdir $(SEQUENCER_TB_DIR) --top-module tb_adc_model -o tb_adc_model \
		$(MODEL_SOURCES) tests/sv/tb_adc_model.sv > $(SEQUENCER_TB_DIR)/build.log 2>&1 || \
		{ cat $(SEQUENCER_TB_DIR)/build.log >&2; echo "make: the model testbench did not build" >&2; exit 1; }
	@$(SEQUENCER_TB_DIR)/tb_adc_model > $(SEQUENCER_TB_DIR)/run.log 2>&1; status=$$?; \
		grep -v "^- " $(SEQUENCER_TB_DIR)/run.log; \
		grep -q -E "^failures = [0-9]+$$" $(SEQUENCER_TB_DIR)/run.log || \
			{ echo "make: the model testbench ended without its failure count" >&2; exit 1; }; \
		grep -q -E "^failures = 0$$" $(SEQUENCER_TB_DIR)/run.log && exit $$status; exit 1

gds: build/gds/residue_stage.gds

build/gds/residue_stage.gds: layout/residue_stage.py $(CORE_CIRCUITS)
	@$(KLAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || \
		{ echo "make: $(KLAYOUT_PYTHON) lacks the klayout module; set PYTHON_EXE or KLAYOUT_PYTHON" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/residue_stage.py

# Magic's extraction of the drawn stage, reduced for the converter runs: parallel fingers merged
# into one device (m = count), couplings under 1 fF moved to ground unless they touch TA or TB
extracted: build/reduced/residue_stage.spice

build/reduced/residue_stage.spice: build/gds/residue_stage.gds layout/reduce_extracted.py $(CORE_CIRCUITS)
	signoff extract layout/extract.toml residue_stage
	$(PYTHON) layout/reduce_extracted.py build/extracted/residue_stage.spice $@

test: sim model packages
	$(PYTHON) -m pytest -q tests

# One nominal whole-converter run at one corner: the trim, the eight test inputs, then the block runs
# and the model's own production test for the agreement.
# signoff sim exits non-zero when a row misses, so success here means the conversion ran;
# the verdict belongs to signoff run.
convert: sim model extracted packages
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
		*) echo "make: CORNER must be one of $(CORNERS), not '$(CORNER)'" >&2; exit 2 ;; esac
	@echo "convert: one whole-converter run at $(CORNER) with the model's block runs, 25 to 45 minutes on one core depending on the load"
	-signoff sim signoff/adc.toml convert --corner $(CORNER) --samples 0 --at fclk=20e6 --out $(CONVERT_DIR)
	@grep -h -E "^(trim inputs|codes|errors|cpu|model)" $(CONVERT_DIR)/spec/convert/$(CORNER)_fclk_*/command.log || \
		{ echo "make: the conversion did not run; see $(CONVERT_DIR)/spec/convert" >&2; exit 1; }

# Long records on the model at tt, which CI never runs: a ramp histogram for DNL and INL, and a
# long spectrum. Each runs the block characterisation at the corner first. The record goes to
# model/records/ and its picture to doc/, and a failed run leaves a record that says so.
histogram spectrum: model extracted packages
	@echo "$@: block runs at $(RECORD_CORNER), then the long model record, 5 to 10 minutes on one core"
	@mkdir -p model/records $(RECORDS_DIR)
	@run=$(RECORDS_DIR)/$@/spec/model_$@/$(RECORD_CORNER); record=model/records/$@_$(RECORD_CORNER).txt; \
	if signoff sim model/records.toml model_$@ --corner $(RECORD_CORNER) --samples 0 --out $(RECORDS_DIR)/$@ \
			> $(RECORDS_DIR)/$@.log 2>&1 && [ -f $$run/$@_$(RECORD_CORNER).txt ]; then \
		cp $$run/$@_$(RECORD_CORNER).txt $$record; \
		cp $$run/model_$@_$(RECORD_CORNER).png doc/; \
		grep " = " $$record; \
	else \
		{ echo "# $@ of the real-number model at $(RECORD_CORNER), written by make $@: the run failed"; \
		  tail -n 20 $(RECORDS_DIR)/$@.log; } > $$record; \
		cat $$record >&2; exit 1; \
	fi

# The 40 MHz mode, trimmed in that mode, with nominal devices at the three locked corners. CI runs
# it at tt alone, as a stretch row.
fast-clock: sim extracted packages
	@echo "fast-clock: three whole-converter runs at 40 MHz on 3 cores, 20 to 40 minutes"
	-signoff sim signoff/adc.toml convert --corner $(shell echo $(CORNERS) | tr " " ,) --samples 0 --at fclk=40e6 \
		-j 3 --out $(FAST_CLOCK_DIR)
	@status=0; for corner in $(CORNERS); do \
		log=$(FAST_CLOCK_DIR)/spec/convert/$${corner}_fclk_40000000.0/command.log; \
		echo "== $$corner"; grep -h -E "^(trim inputs|codes|errors|offset|trim_code|code_error)" $$log || \
			{ echo "make: the conversion at $$corner did not run; see $$log" >&2; status=1; }; \
	done; exit $$status

# Short benches and a nominal whole-converter run at the five crossed corners of
# corners/crossed.toml, which CI never runs. Misses are expected there, so signoff's exit code is
# ignored, and the target fails only when signoff reports a run at some corner that gave no
# figures (a crash or a bench's own refusal).
crossed: tools sim model extracted packages
	@echo "crossed: $(words $(CROSSED_BENCHES)) benches at 5 corners on 3 cores, about 90 minutes"
	mkdir -p $(dir $(CROSSED_DIR))
	signoff sim corners/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) -j 3 --out $(CROSSED_DIR) \
		2>&1 | tee $(CROSSED_DIR).log
	@status=0; for bench in $(CROSSED_BENCHES); do for corner in $$(echo $(CROSSED_CORNERS) | tr , ' '); do \
		grep -q -E "^$$bench $$corner: [a-z_0-9]+=[-+0-9.]" $(CROSSED_DIR).log || \
			{ echo "make: $$bench gave no figures at $$corner" >&2; status=1; }; \
	done; done; exit $$status

# Latest arrival of each sequencer control output after CLK that leaves the stage unchanged at
# slow_cold, which sets the flow's output constraint. CI never runs it.
OUTPUT_WINDOW_DIR := build/output_window
output-window: sim extracted packages
	@echo "output-window: about 35 runs of a short frame at slow_cold, two at a time, 30 to 60 minutes"
	-signoff sim flow/output_window.toml output_window --corner slow_cold --samples 0 --out $(OUTPUT_WINDOW_DIR)
	@grep -h -E "^(reference|cpu|shortest|window_)|: window|ns: " \
		$(OUTPUT_WINDOW_DIR)/spec/output_window/slow_cold/command.log && \
		grep -q -E "^window_ns = [0-9.]+$$" $(OUTPUT_WINDOW_DIR)/spec/output_window/slow_cold/command.log || \
		{ echo "make: the output window was not measured; see $(OUTPUT_WINDOW_DIR)/spec/output_window" >&2; exit 1; }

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
