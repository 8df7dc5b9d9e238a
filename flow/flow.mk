# ======================================================================
# flow.mk  OpenROAD flow and gate-level image of trim_sar
# ======================================================================

FLOW_WORK     ?= build/flow
FLOW_RESULTS   = $(FLOW_WORK)/results/sky130hd/trim_sar/base
GL_DIR        := build/gl
SKY130_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
GL_CELLS       = $(SKY130_VERILOG)/primitives.v $(SKY130_VERILOG)/sky130_fd_sc_hd.v

# ORFS runs in its work folder with the tools found on PATH, on one thread.
# MAKEFLAGS is cleared so that no variable given to this make (CORNERS, for
# one) reaches the flow.
orfs = { test -f "$(FLOW_HOME)/Makefile" \
        || { echo "flow: FLOW_HOME holds no OpenROAD flow" >&2; exit 1; }; } \
    && mkdir -p $(FLOW_WORK) && cd $(FLOW_WORK) && MAKEFLAGS= $(MAKE) \
    --no-print-directory --file=$(FLOW_HOME)/Makefile \
    DESIGN_CONFIG=$(abspath flow/config.mk) \
    WORK_HOME=$(abspath $(FLOW_WORK)) \
    NUM_CORES=1 \
    YOSYS_EXE=$$(command -v yosys) \
    OPENROAD_EXE=$$(command -v openroad) \
    OPENSTA_EXE=$$(command -v sta) \
    $(1)

.PHONY: flow gl-compare

# ----------------------------------------------------------------------
# Whole flow
# ----------------------------------------------------------------------

flow:
	$(call orfs,finish)

# A setting as the flow sees it (flow-print-CORNERS)
flow-print-%:
	@$(call orfs,print-$*)

# ----------------------------------------------------------------------
# Gate-level image
# ----------------------------------------------------------------------

# ORFS does not track its own settings, so a change here reruns synthesis
$(GL_DIR)/trim_sar.v: rtl/trim_sar.sv flow/config.mk flow/trim_sar.sdc
	$(call orfs,clean_synth)
	$(call orfs,synth)
	mkdir -p $(dir $@)
	cp $(FLOW_RESULTS)/1_2_yosys.v $@

# d_cosim takes its time unit from the module
$(GL_DIR)/timescale.v:
	mkdir -p $(dir $@)
	echo '`timescale 1ns/1ns' > $@

# The kit's cell models set a 1 ps precision, and d_cosim then stops the
# run with "time reversal" whenever ngspice rejects a step by less than
# 1 ns. A run-time copy of the models takes a 1 ns precision instead.
$(GL_DIR)/cells.v: $(GL_CELLS)
	mkdir -p $(dir $@)
	sed 's|^`timescale .*|`timescale 1ns/1ns|' $^ > $@

$(GL_DIR)/trim_sar.vvp: $(GL_DIR)/cells.v $(GL_DIR)/timescale.v $(GL_DIR)/trim_sar.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s trim_sar -o $@ $^
	grep -q '^:vpi_time_precision - 9;' $@

# ----------------------------------------------------------------------
# Gate level against RTL
# ----------------------------------------------------------------------

# Both designs are named trim_sar, so the netlist's copy is renamed
$(GL_DIR)/trim_sar_gl.v: $(GL_DIR)/trim_sar.v
	sed 's/^module trim_sar\b/module trim_sar_gl/' $< > $@

$(GL_DIR)/gl_compare.vvp: tests/cases/gl_compare.sv rtl/trim_sar.sv $(GL_DIR)/timescale.v $(GL_DIR)/trim_sar_gl.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s gl_compare -o $@ $(GL_CELLS) \
	    rtl/trim_sar.sv $(GL_DIR)/timescale.v $(GL_DIR)/trim_sar_gl.v tests/cases/gl_compare.sv

gl-compare: $(GL_DIR)/gl_compare.vvp
	vvp -n $< | tee $(GL_DIR)/gl_compare.log
	grep -q '^gl_compare: PASS' $(GL_DIR)/gl_compare.log
