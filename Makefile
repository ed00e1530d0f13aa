# makeram: builds what the benches need, and runs the main job and the tests.
#   make        build/ctrl_seq.vvp: ctrl_seq for ngspice's d_cosim (Icarus, ivlng)
#   make macro  the main job: the macro bench at tt (prints bits_ok and p_macro_uw)
#   make test   the project's tests (pytest)
#   make clean  removes what make built

IVERILOG ?= iverilog
BUILD    := build

CTRL_SEQ_SRC := ctrl/ctrl_seq.sv ctrl/ctrl_seq_cosim.sv

PYTHON   ?= python3
SIGNOFF  ?= signoff

.PHONY: all clean macro test stimulus

all: $(BUILD)/ctrl_seq.vvp

# One input vector and one output vector: the wrapper is the root module.
$(BUILD)/ctrl_seq.vvp: $(CTRL_SEQ_SRC)
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -s ctrl_seq_cosim -o $@ $(CTRL_SEQ_SRC)

# The benches' stimulus files are generated from tools/pattern.py and committed.
stimulus:
	$(PYTHON) tools/pattern.py

macro: all
	$(SIGNOFF) sim signoff/makeram.toml macro --corner tt

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -f $(BUILD)/ctrl_seq.vvp
