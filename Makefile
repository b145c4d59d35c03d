# heskim

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/heskim.toml
VVP := build/rtl/sequencer.vvp

.PHONY: all sequencer sequencer-bench frame pytest test lock clean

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

# Run one frame pattern of the channel at typical
frame: sequencer
	$(SIGNOFF) sim $(CONFIG) frame --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# Everything that CI runs
test: sequencer pytest
	$(SIGNOFF) run $(CONFIG) -j $$(nproc); status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec
