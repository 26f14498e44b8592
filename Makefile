# Build targets of the converter project

IVERILOG ?= iverilog
PYTHON ?= python3
SIM_DIR := build/sim
SEQUENCER_SOURCES := rtl/adc_sequencer.sv sim/adc_sequencer_cosim.sv
CORNER ?= tt

.PHONY: all sim test convert tools clean

all: sim

tools:
	@for tool in $(IVERILOG) vvp ngspice signoff $(PYTHON); do \
		command -v $$tool >/dev/null || { echo "make: $$tool is not on the PATH" >&2; exit 1; }; \
	done
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || \
		{ echo "make: $(PYTHON) needs numpy, scipy, matplotlib and pytest" >&2; exit 1; }

sim: $(SIM_DIR)/adc_sequencer_cosim.vvp

# Icarus image that ngspice's d_cosim runs through ivlng
$(SIM_DIR)/adc_sequencer_cosim.vvp: $(SEQUENCER_SOURCES) | tools
	mkdir -p $(SIM_DIR)
	$(IVERILOG) -g2012 -s adc_sequencer_cosim -o $@ $(SEQUENCER_SOURCES)

test: sim
	$(PYTHON) -m pytest -q tests

# whole converter at one corner: trim, then the eight test inputs
convert: sim
	signoff sim signoff/adc.toml convert --corner $(CORNER)

clean:
	rm -rf build
