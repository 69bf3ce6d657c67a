PYTHON ?= python3
comma := ,
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= burst
CORNER ?= tt

.PHONY: all rtl layout burst bench unit test clean crossings hd2_sweep plots layout_plots five_leaves ramp_sweep

all: rtl layout

# RTL
build/rtl/tx_sequencer.vvp: rtl/tx_sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

rtl: build/rtl/tx_sequencer.vvp

# LAYOUT
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(filter-out layout/drawing.py,$(wildcard layout/*.py)))

build/gds/%.gds: layout/%.py layout/drawing.py
	mkdir -p build/gds
	$(PYTHON) $< $@

layout: $(LAYOUTS)

# BURST AT ONE CORNER, WITH ITS WAVEFORM
burst: rtl layout
	signoff sim signoff/zanthra.toml burst --corner $(CORNER) --samples 0 --at temp=$(if $(filter slow,$(CORNER)),-20,$(if $(filter fast,$(CORNER)),85,27)) --out build/burst_$(CORNER)
	$(PYTHON) scripts/plot_burst.py build/burst_$(CORNER)/spec/burst/$(CORNER)*/burst.raw -o build/burst_$(CORNER).png

# ANY BENCH AT ANY CORNER
bench: rtl layout
	signoff sim signoff/zanthra.toml $(BENCH) --corner $(CORNER) --samples 0 --out build/bench_$(BENCH)_$(CORNER)

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once, since the block configurations are short beside the pulser's.
test: rtl layout unit
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config > build/$$(basename $$config .toml).log 2>&1 & \
	done; wait; \
	for config in $(CONFIGS); do \
	    log=build/$$(basename $$config .toml).log; \
	    echo "== $$config"; cat $$log; \
	    tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# FIVE LEAVES EXTRACTED
# Outside CI. The burst and start-up with the bias generator extracted as well, at every corner of their rows.
five_leaves: rtl layout
	signoff sim offline/five_leaves.toml burst startup --corner tt,slow,fast --samples 0 -j 6 --out build/five_leaves \
	    > build/five_leaves.log 2>&1; echo "exit status $$?" >> build/five_leaves.log

# VHIGH RAMP TIMES
# Outside CI. The bias generator's ramp bench at fast with vhigh ramping last over 1 to 100 us, without the loss.
ramp_sweep: rtl layout
	signoff sim signoff/cascode_bias.toml bias_ramp --corner fast --samples 0 --at temp=85 --at depth=0 \
	    --at high_ramp=1u,3u,10u,30u,100u -j 5 --out build/ramp_sweep > build/ramp_sweep.log 2>&1; \
	    echo "exit status $$?" >> build/ramp_sweep.log

# CROSSINGS
# Outside CI. A run that fails is recorded in its log with the exit status, and the make goes on.
# Release rawfiles are about 250 MB each and every figure is taken from them at once, so they are dropped.
CROSSING_CORNERS := slow_cold,slow_hot,fast_cold_high,fast_hot_low,split_wide,split_narrow,slow_passives_low,fast_passives_high
# the fourth period starts at 1138.5 ns: one pulse 17.5 ns into each eighth of it
CROSSING_PHASES := 1.156e-6,1.181e-6,1.206e-6,1.231e-6,1.256e-6,1.281e-6,1.306e-6,1.331e-6
CROSSING_SIM := signoff sim crossings/zanthra.toml --samples 0 -j 3

crossings: rtl
	rm -rf build/crossings
	mkdir -p build/crossings
	$(CROSSING_SIM) burst droop bias --corner $(CROSSING_CORNERS) --out build/crossings/blocks \
	    > build/crossings/blocks.log 2>&1; echo "exit status $$?" >> build/crossings/blocks.log
	for bench in high_switch_step low_switch_step; do \
	    if [ -f benches/$$bench.sp ]; then \
	        $(CROSSING_SIM) $$bench --schematic --corner $(CROSSING_CORNERS) --out build/crossings/$$bench \
	            > build/crossings/$$bench.log 2>&1; echo "exit status $$?" >> build/crossings/$$bench.log; \
	    else \
	        echo "benches/$$bench.sp does not exist" > build/crossings/$$bench.log; \
	    fi; \
	done
	for kind in abort reset; do \
	    $(CROSSING_SIM) release --corner slow,fast --at $${kind}_at=$(CROSSING_PHASES) --out build/crossings/$$kind \
	        > build/crossings/$$kind.log 2>&1; echo "exit status $$?" >> build/crossings/$$kind.log; \
	    rm -f build/crossings/$$kind/spec/release/*/release.raw; \
	done
	$(CROSSING_SIM) droop_hold --corner fast --out build/crossings/droop_hold \
	    > build/crossings/droop_hold.log 2>&1; echo "exit status $$?" >> build/crossings/droop_hold.log
	$(PYTHON) scripts/crossings_table.py build/crossings -o build/crossings/tables.md
	cat build/crossings/tables.md

# HD2 AT THE RAIL CROSSINGS
# Outside CI. The model bench runs at each rail crossing (schematic), then the model sweeps
# the high and low width in 5 ns steps with the period held at 200 ns. The transistor burst
# runs beside the model at five crossings that hd2_hot does not hold.
SWEEP_CORNERS := split_wide,split_narrow,tt_wide,tt_narrow,hot_narrow_fast,hot_narrow_fast_low,hot_narrow_slow,hot_narrow_tt,cold_wide_slow,cold_wide_fast
AGREEMENT_CORNERS := split_wide,split_narrow,hot_narrow_tt,cold_wide_slow,cold_wide_fast

hd2_sweep: rtl
	rm -rf build/hd2_sweep build/hd2_agreement
	signoff sim crossings/zanthra.toml model --samples 0 -j 4 --corner $(SWEEP_CORNERS) --out build/hd2_sweep
	signoff sim crossings/zanthra.toml agreement --samples 0 -j 4 --corner $(AGREEMENT_CORNERS) --out build/hd2_agreement
	$(PYTHON) scripts/hd2_sweep.py $(foreach corner,$(subst $(comma), ,$(SWEEP_CORNERS)),$(corner)=build/hd2_sweep/spec/model/$(corner)) \
	    -o build/hd2_sweep/table.md

# LAYOUT PLOTS
layout_plots: layout
	for gds in $(LAYOUTS); do \
	    $(PYTHON) scripts/plot_layout.py $$gds -o doc/layout_$$(basename $$gds .gds).png || exit 1; \
	done

# DATASHEET CURVES
# The burst at the three corners and start-up at tt, high and low switches extracted.
plots: rtl layout
	rm -rf build/plots
	signoff sim signoff/zanthra.toml burst --corner tt --samples 0 -j 1 --at temp=27 --out build/plots/burst_tt
	signoff sim signoff/zanthra.toml burst --corner slow --samples 0 -j 1 --at temp=-20 --out build/plots/burst_slow
	signoff sim signoff/zanthra.toml burst --corner fast --samples 0 -j 1 --at temp=85 --out build/plots/burst_fast
	signoff sim signoff/zanthra.toml startup --corner tt --samples 0 -j 1 --at temp=27 --out build/plots/startup_tt
	$(PYTHON) scripts/plot_datasheet.py --burst tt=build/plots/burst_tt/spec/burst/tt_temp_27.0 \
	    slow=build/plots/burst_slow/spec/burst/slow_temp_-20.0 fast=build/plots/burst_fast/spec/burst/fast_temp_85.0 \
	    --startup build/plots/startup_tt/spec/startup/tt_temp_27.0 --source extracted --output-dir doc
