# heskim

SIGNOFF ?= signoff
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIG := signoff/heskim.toml
CORE := signoff/heskim_core.toml
VVP := build/rtl/sequencer.vvp

.PHONY: all sequencer sequencer-bench layout layout-picture frame pytest test lock clean

all: sequencer

# Build the sequencer for d_cosim
$(VVP): rtl/sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/sequencer.sv

sequencer: $(VVP)

# Run the sequencer's own Icarus testbench
sequencer-bench: rtl/sequencer.sv rtl/sequencer_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/sequencer_tb.vvp rtl/sequencer_tb.sv rtl/sequencer.sv
	vvp -n build/rtl/sequencer_tb.vvp

# Draw the core cells into build/gds
layout:
	$(LAYOUT_PYTHON) layout/core.py build/gds

# Picture of the core for the documents
layout-picture: layout
	$(LAYOUT_PYTHON) layout/plot.py build/gds doc/core_layout.png

# Run one frame pattern of the channel at typical
frame: sequencer
	$(SIGNOFF) sim $(CONFIG) frame --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# Everything that CI runs
test: sequencer layout pytest
	$(SIGNOFF) run $(CORE); core=$$?; \
	$(SIGNOFF) run $(CONFIG) -j $$(nproc); status=$$?; \
	[ $$core -eq 0 ] || status=$$core; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec
