# ======================================================================
# Makefile  Build, test and sign-off targets of decant-hold
# ======================================================================

CONFIG   := signoff/decant-hold.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEEDS    ?= 20
CORNERS  := tt ss_hot ss_cold ff_cold
BENCHES  := convert sfdr nyquist settle supply startup ota dnl switch latch bias
BLOCKS   := ota_core boot_switch flip_hold latch bias decant_hold_analog
RUNS     := runs

.PHONY: all build typ test check corners crossings cal-sweep model power-down clean

all: build

# ----------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------

build: build/rtl/trim_sar.vvp build/gl/trim_sar.vvp $(BLOCKS:%=build/gds/%.gds)

build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Gate-level image from the flow's synthesis, and the flow itself
include flow/flow.mk

# Datasheet plots from a sign-off run
include doc/plots.mk

# ----------------------------------------------------------------------
# Whole circuit at typical
# ----------------------------------------------------------------------

typ: build
	for bench in convert sfdr settle supply; do \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

test: build
	tclsh tests/all.tcl

# The configurations run side by side, so that the core's seeds fill the
# cores that the whole-circuit benches leave idle. A run that leaves no exit
# status counts as failed.
check: test
	mkdir -p build/check
	rm -f build/check/*
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    { signoff run $$config > build/check/$$name.log 2>&1; \
	      echo $$? > build/check/$$name.status; } & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat build/check/$$name.log; \
	    [ "$$(cat build/check/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# First lines of a run record: the command, the date and the commit
record_head = { echo "make $(1)"; \
    date -u +"run of %Y-%m-%d %H:%M UTC"; \
    echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells benches layout meas model rtl signoff sweeps || echo ' with local changes')"; }

# Every transistor bench at every corner: convert over SEEDS mismatch
# samples at each corner, dnl over SEEDS at tt, the rest once a corner.
# signoff sim samples only at tt unless a corner is named, so convert runs
# once a corner, the four side by side on two cores each. Each run's
# figures go to runs/corners.txt with the date and commit.
corners: build
	mkdir -p $(RUNS) build/corners
	record=$(RUNS)/corners.txt; \
	$(call record_head,$@ SEEDS=$(SEEDS)) > $$record; \
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) convert --corner $$corner --samples $(SEEDS) -j 2 \
	        --out build/corners/convert-$$corner > build/corners/convert-$$corner.log 2>&1 & \
	done; \
	wait; \
	for corner in $(CORNERS); do cat build/corners/convert-$$corner.log >> $$record; done; \
	signoff sim $(CONFIG) dnl --corner tt --samples $(SEEDS) --out build/corners/dnl 2>&1 | tee -a $$record; \
	signoff sim $(CONFIG) $(filter-out convert dnl,$(BENCHES)) --samples 0 --out build/corners/benches 2>&1 | tee -a $$record

# Each block's shortest bench at the crossings of the specification's
# ranges (sweeps/crossings.toml), once, with nominal devices
crossings: build
	mkdir -p $(RUNS)
	record=$(RUNS)/crossings.txt; \
	$(call record_head,$@) > $$record; \
	for bench in switch latch bias ota dnl; do \
	    for corner in ss_hv_cold ff_lv_hot; do \
	        signoff sim sweeps/crossings.toml $$bench --corner $$corner --samples 0 --out build/crossings/$$bench-$$corner 2>&1 | tee -a $$record; \
	    done; \
	done

# The held vbpd's drift over 2 ms of power-down at every corner and at ff,
# 1.98 V, 125 C, and the wake bench at that corner too
power-down: build
	mkdir -p $(RUNS)
	record=$(RUNS)/power-down.txt; \
	$(call record_head,$@) > $$record; \
	signoff sim sweeps/power-down.toml droop --corner tt,ss_hot,ss_cold,ff_cold,ff_hv_hot \
	    --out build/power-down/droop 2>&1 | tee -a $$record; \
	signoff sim sweeps/power-down.toml wake --corner ff_hv_hot \
	    --out build/power-down/wake 2>&1 | tee -a $$record

# Trim at one temperature extreme and hold at the other, at ss and ff
cal-sweep: build
	mkdir -p $(RUNS)
	record=$(RUNS)/cal-sweep.txt; \
	$(call record_head,$@) > $$record; \
	for corner in ss_cold ff_cold; do \
	    signoff sim sweeps/cal-sweep.toml cal_sweep --corner $$corner --out build/cal-sweep/$$corner 2>&1 | tee -a $$record; \
	    cat build/cal-sweep/$$corner/spec/cal_sweep/$$corner/command.log >> $$record; \
	done

# Block runs and the real-number model over SEEDS samples at each corner,
# then the model against the transistors at tt
model: build
	mkdir -p $(RUNS)
	record=$(RUNS)/model.txt; \
	$(call record_head,$@ SEEDS=$(SEEDS)) > $$record; \
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --samples $(SEEDS) --out build/model/$$corner 2>&1 | tee -a $$record; \
	done; \
	signoff sim $(CONFIG) model_check --corner tt --out build/model/check 2>&1 | tee -a $$record; \
	cat build/model/check/spec/model_check/tt/command.log >> $$record

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

.PHONY: core layout wires

core: build/gds/ota_core.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/ota_core_layout.png
	signoff run signoff/decant-hold-core.toml

# Every block and its picture
layout: $(BLOCKS:%=build/gds/%.gds)
	for block in $(filter-out decant_hold_analog,$(BLOCKS)); do \
	    $(PYTHON_EXE) layout/plot_layout.py build/gds/$$block.gds doc/$${block}_layout.png || exit 1; \
	done
	$(PYTHON_EXE) layout/plot_layout.py build/gds/decant_hold_analog.gds doc/decant_hold_analog_layout.png 1400 540

# Couplings of x and a in the macro's extraction, and the routing loads
# that benches/wires.inc gives the benches that instance blocks directly
wires: $(BLOCKS:%=build/gds/%.gds)
	mkdir -p $(RUNS)
	signoff extract signoff/decant_hold_analog.toml decant_hold_analog
	signoff extract signoff/decant-hold-core.toml ota_core
	for block in boot_switch flip_hold latch bias; do \
	    signoff extract signoff/$$block.toml $$block || exit 1; \
	done
	record=$(RUNS)/couplings.txt; \
	$(call record_head,$@) > $$record; \
	tclsh layout/couplings.tcl build/extracted benches/wires.inc \
	    "the extraction of commit $$(git rev-parse --short HEAD)" >> $$record

# Magic can stop on a script error without failing, so the GDS is removed
# first and must exist afterwards.
build/gds/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p $(dir $@) build/lef
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< \
	    < /dev/null > build/gds/$*.log 2>&1
	test -s $@

# flip_hold places boot_switch's own cell, and the macro every block's
build/gds/flip_hold.gds: build/gds/boot_switch.gds
build/gds/decant_hold_analog.gds: build/gds/flip_hold.gds build/gds/ota_core.gds \
    build/gds/bias.gds build/gds/latch.gds

clean:
	rm -rf build
