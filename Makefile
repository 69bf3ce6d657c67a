PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= burst
CORNER ?= tt

.PHONY: all rtl layout burst bench unit test clean

all: rtl layout

# RTL
build/rtl/tx_sequencer.vvp: rtl/tx_sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

rtl: build/rtl/tx_sequencer.vvp

# LAYOUT
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/*.py))

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) $< $@

layout: $(LAYOUTS)

# BURST AT ONE CORNER, WITH ITS WAVEFORM
burst: rtl
	signoff sim signoff/zanthra.toml burst --corner $(CORNER) --samples 0 --at temp=$(if $(filter slow,$(CORNER)),-20,$(if $(filter fast,$(CORNER)),85,27)) --out build/burst_$(CORNER)
	$(PYTHON) scripts/plot_burst.py build/burst_$(CORNER)/spec/burst/$(CORNER)*/burst.raw -o build/burst_$(CORNER).png

# ANY BENCH AT ANY CORNER
bench: rtl
	signoff sim signoff/zanthra.toml $(BENCH) --corner $(CORNER) --samples 0 --out build/bench_$(BENCH)_$(CORNER)

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

test: rtl layout unit
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config | tee build/$$(basename $$config .toml).log || status=1; \
	    tail -n 1 build/$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
