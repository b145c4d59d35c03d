# heskim

SIGNOFF ?= signoff
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIG := signoff/heskim.toml
CORE := signoff/heskim_core.toml
VVP := build/rtl/sequencer.vvp

.PHONY: all sequencer sequencer-bench flow layout layout-picture frame crossings supply-sweep datasheet-data datasheet-plots pytest test lock clean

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

# Put the sequencer through the OpenROAD flow into build/flow
flow:
	flow/run.sh

# Draw the core cells into build/gds
layout:
	$(LAYOUT_PYTHON) layout/core.py build/gds

# Picture of the core for the documents
layout-picture: layout
	$(LAYOUT_PYTHON) layout/plot.py build/gds doc/core_layout.png

# Run one frame pattern of the channel at typical
frame: sequencer layout
	$(SIGNOFF) sim $(CONFIG) frame --corner tt

# Run each block's shortest bench at the corner crossings, one corner at a time
# The bias bench is left out: its DC sweep steps gmin at every point and takes 8 minutes.
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := slow_cold fast_hot_low_supply slow_cold_passives_low fast_hot_passives_high

crossings:
	@status=0; for corner in $(CROSSING_CORNERS); do \
	  for bench in shifter startup range; do \
	    echo "== $$bench at $$corner"; \
	    $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner --out build/crossings/$$bench.$$corner || status=1; \
	  done; \
	  echo "== loop at $$corner"; \
	  $(SIGNOFF) sim $(CROSSINGS) loop --corner $$corner --at iin=20n,1.5u --out build/crossings/loop.$$corner || status=1; \
	  echo "== mirror_loop at $$corner"; \
	  $(SIGNOFF) sim $(CROSSINGS) mirror_loop --corner $$corner --at mirror_current=20n,1.6u --out build/crossings/mirror_loop.$$corner || status=1; \
	  echo "== memory at $$corner"; \
	  $(SIGNOFF) sim $(CROSSINGS) memory --corner $$corner --at stored=150n,2.5u --out build/crossings/memory.$$corner || status=1; \
	done; exit $$status

# Sweep the supply ripple at tt and ff_hot, outside CI
SUPPLY_FREQUENCIES := 30k,100k,300k,600k,800k,1meg,1.37meg,2meg,3meg

supply-sweep: sequencer layout
	$(SIGNOFF) sim $(CONFIG) supply --corner tt,ff_hot --at ripple_frequency=$(SUPPLY_FREQUENCIES) --out build/supply

# Run the benches behind the datasheet's curves, outside CI
DATASHEET := build/datasheet
DATASHEET_BACKGROUNDS := 100n,150n,200n,300n,400n,500n,700n,1u

datasheet-data: sequencer layout
	$(SIGNOFF) sim $(CONFIG) residual --at background=$(DATASHEET_BACKGROUNDS) --out $(DATASHEET)/residual
	$(SIGNOFF) sim $(CONFIG) linearity --out $(DATASHEET)/linearity
	$(SIGNOFF) sim $(CONFIG) noise --out $(DATASHEET)/noise

# Plot the datasheet's curves from those runs
datasheet-plots:
	$(PYTHON) doc/plots.py $(DATASHEET) doc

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
