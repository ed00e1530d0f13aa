# makeram build
#   make            the controller for d_cosim, the drawn column, row periphery and core
#   make rows       the row periphery's layout: decoder and detector
#   make core       the core's layout: decoder, 16 columns and detector (build/layout/core.gds)
#   make macro      the macro bench at tt (prints bits_ok and p_macro_uw)
#   make test       the project's tests (pytest)
#   make column_sch regenerate cells/column_sch.spice from the drawn column's extraction
#                   (the wire loads that the wpulse benches copy; no macro bench instantiates it)
#   make png        the column's layout as doc/column.png and doc/column_bottom.png
#   make plots      the datasheet's curves (butterfly, access, write of a one) in doc/
#   make clean      remove what make built

IVERILOG ?= iverilog
MAGIC    ?= magic
PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
SIGNOFF  ?= signoff
BUILD    := build

CTRL_SEQ_SRC := ctrl/ctrl_seq.sv ctrl/ctrl_seq_cosim.sv
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
COLUMN_GDS := $(BUILD)/layout/column.gds
ROWS_GDS := $(BUILD)/layout/decoder.gds
CORE_GDS := $(BUILD)/layout/core.gds

.PHONY: all clean macro test stimulus layout rows core column_sch png plots

all: $(BUILD)/ctrl_seq.vvp layout rows core

# One input vector and one output vector: the wrapper is the root module.
$(BUILD)/ctrl_seq.vvp: $(CTRL_SEQ_SRC)
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -s ctrl_seq_cosim -o $@ $(CTRL_SEQ_SRC)

# Draw the column with Magic's device generators
layout: $(COLUMN_GDS)

$(COLUMN_GDS): layout/column.tcl layout/draw.tcl
	@mkdir -p $(BUILD)/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1 \
	  || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written"; tail -20 $(BUILD)/layout/magic.log; exit 1; }

# Draw the row periphery: row driver tile, predecoders, decoder and far-end detector
rows: $(ROWS_GDS)

$(ROWS_GDS): layout/rows.tcl layout/draw.tcl
	@mkdir -p $(BUILD)/layout
	rm -f $@ $(BUILD)/layout/detector.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/rows.tcl < /dev/null > $(BUILD)/layout/rows.log 2>&1 \
	  || { tail -20 $(BUILD)/layout/rows.log; exit 1; }
	@test -s $@ -a -s $(BUILD)/layout/detector.gds \
	  || { echo "rows: decoder.gds or detector.gds was not written"; tail -20 $(BUILD)/layout/rows.log; exit 1; }

# Place 16 columns between the decoder and the detector
core: $(CORE_GDS)

$(CORE_GDS): layout/core.tcl layout/draw.tcl $(COLUMN_GDS) $(ROWS_GDS)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > $(BUILD)/layout/core.log 2>&1 \
	  || { tail -20 $(BUILD)/layout/core.log; exit 1; }
	@test -s $@ || { echo "core: $@ was not written"; tail -20 $(BUILD)/layout/core.log; exit 1; }

# Extract the drawn column, then write the schematic column with its wire loads. Only the
# wpulse benches use it now, for their row and bitline loads; the macro runs the drawn core.
$(BUILD)/extracted/column.spice: $(COLUMN_GDS) cells/column.spice
	$(SIGNOFF) extract signoff/column.toml column

$(BUILD)/column_sch.spice: tools/column_sch.py cells/column.spice $(BUILD)/extracted/column.spice
	$(PYTHON) tools/column_sch.py cells/column.spice $(BUILD)/extracted/column.spice > $@.tmp
	mv $@.tmp $@

column_sch: $(BUILD)/column_sch.spice
	cp $< cells/column_sch.spice

png: $(COLUMN_GDS)
	$(KLAYOUT_PYTHON) tools/layout_png.py $(COLUMN_GDS) doc/column.png
	$(KLAYOUT_PYTHON) tools/layout_png.py $(COLUMN_GDS) doc/column_bottom.png --width 1000 --span -12 6

# Redraw the datasheet's curves from fresh bench runs (about 10 min on one core)
plots: all
	$(PYTHON) tools/plots.py

# The testbenches' stimulus files are generated from tools/pattern.py and committed.
stimulus:
	$(PYTHON) tools/pattern.py

macro: all
	$(SIGNOFF) sim signoff/makeram.toml macro --corner tt

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)/ctrl_seq.vvp $(BUILD)/layout $(BUILD)/extracted $(BUILD)/column_sch.spice

# controller
#   make ctrl_reset   reset test in Icarus (prints unknown_outputs)
#   make ctrl_bench   testbench on the timed model at tt (prints failures, reads_checked)
#   make ctrl_flow    the OpenROAD flow and its timing and power (prints slack, route_violations, power_uw)
.PHONY: ctrl_reset ctrl_bench ctrl_flow

VVP        ?= vvp
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_SRC    := $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
CTRL_SRC   := ctrl/ctrl.sv ctrl/ctrl_seq.sv ctrl/ctrl_time.sv
CTRL_OUT   := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(BUILD)/ctrl)
CTRL_ICARUS := $(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=
MODEL_PARAMS ?= model/params/tt.txt

# Run a testbench and require its figure line
ctrl_reset:
	@mkdir -p $(CTRL_OUT)
	$(CTRL_ICARUS) -s ctrl_reset_tb -o $(CTRL_OUT)/ctrl_reset.vvp $(KIT_SRC) $(CTRL_SRC) benches/ctrl_reset_tb.sv
	$(VVP) -n $(CTRL_OUT)/ctrl_reset.vvp > $(CTRL_OUT)/ctrl_reset.log; status=$$?; cat $(CTRL_OUT)/ctrl_reset.log; \
	  test $$status -eq 0 && grep -q '^unknown_outputs = [0-9]' $(CTRL_OUT)/ctrl_reset.log

ctrl_bench:
	@mkdir -p $(CTRL_OUT)
	$(CTRL_ICARUS) -s ctrl_bench_tb -o $(CTRL_OUT)/ctrl_bench.vvp $(KIT_SRC) $(CTRL_SRC) model/makeram_model.sv benches/ctrl_bench_tb.sv
	$(VVP) -n $(CTRL_OUT)/ctrl_bench.vvp +makeram_params=$(MODEL_PARAMS) > $(CTRL_OUT)/ctrl_bench.log; status=$$?; \
	  cat $(CTRL_OUT)/ctrl_bench.log; \
	  test $$status -eq 0 && grep -q '^failures = [0-9]' $(CTRL_OUT)/ctrl_bench.log \
	    && grep -q '^reads_checked = [0-9]' $(CTRL_OUT)/ctrl_bench.log

ctrl_flow:
	flow/ctrl_flow.sh
