# ------------------------------------------------------------------------------
# logic.mk    Calibration logic builds, Icarus benches and flow
# ------------------------------------------------------------------------------

LOGIC_BUILD := build/logic
IVERILOG    := iverilog -g2012 -Wall
VVP         := vvp -n

CAL_RTL     := rtl/chertrim_cal.sv
CAL_BENCHES := chertrim_cal_tb chertrim_cal_reset_tb

# RTL only: the upset bench forces every flop of the controller by name, and
# the routed netlist keeps no such names. The runt bench lists its cases and
# fails only when its calibrations without a runt go wrong.
CAL_UPSET_BENCHES := chertrim_cal_upset_tb
CAL_RUNT_BENCH    := chertrim_cal_runt_tb

.PHONY: logic test-logic flow

# ------------------------------------------------------------------ co-simulation

logic: $(LOGIC_BUILD)/chertrim_cal.vvp

# The d_cosim shim takes the first top-level module, so nothing else is compiled in
$(LOGIC_BUILD)/chertrim_cal.vvp: $(CAL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s chertrim_cal -o $@ $(CAL_RTL)

# ------------------------------------------------------------------ Icarus benches

$(LOGIC_BUILD)/%_tb.vvp: tb/%_tb.sv $(CAL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s $*_tb -o $@ $(CAL_RTL) $<

test-logic: $(CAL_BENCHES:%=$(LOGIC_BUILD)/%.vvp) $(CAL_UPSET_BENCHES:%=$(LOGIC_BUILD)/%.vvp) \
            $(LOGIC_BUILD)/$(CAL_RUNT_BENCH).vvp
	@for bench in $(CAL_BENCHES) $(CAL_UPSET_BENCHES); do \
	    echo "$(VVP) $(LOGIC_BUILD)/$$bench.vvp"; \
	    $(VVP) $(LOGIC_BUILD)/$$bench.vvp > $(LOGIC_BUILD)/$$bench.log 2>&1; \
	    status=$$?; \
	    grep "^$$bench:" $(LOGIC_BUILD)/$$bench.log || echo "$$bench: no summary line"; \
	    if [ $$status -ne 0 ] || ! grep -q "^$$bench:.* failures = 0$$" $(LOGIC_BUILD)/$$bench.log; then \
	        exit 1; \
	    fi; \
	done
	@bench=$(CAL_RUNT_BENCH); \
	echo "$(VVP) $(LOGIC_BUILD)/$$bench.vvp"; \
	$(VVP) $(LOGIC_BUILD)/$$bench.vvp > $(LOGIC_BUILD)/$$bench.log 2>&1; \
	status=$$?; \
	grep "^$$bench case:" $(LOGIC_BUILD)/$$bench.log; \
	grep "^$$bench:" $(LOGIC_BUILD)/$$bench.log || echo "$$bench: no summary line"; \
	if [ $$status -ne 0 ] || ! grep -q "^$$bench:.* failures = 0$$" $(LOGIC_BUILD)/$$bench.log; then \
	    exit 1; \
	fi

# ------------------------------------------------------------------ OpenROAD flow

flow:
	tclsh benches/commands/cal_flow.tcl

# ------------------------------------------------------------------ routed netlist
# Both benches again on the flow's netlist with the kit's cell models
CAL_NETLIST  := build/flow/results/sky130hd/chertrim_cal/base/6_final.v
CELL_MODELS  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: test-netlist

test-netlist: $(CAL_NETLIST)
	@mkdir -p $(LOGIC_BUILD)
	@for bench in $(CAL_BENCHES); do \
	    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s $$bench -o $(LOGIC_BUILD)/$$bench.netlist.vvp \
	        $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v $(CAL_NETLIST) tb/$$bench.sv \
	        2> $(LOGIC_BUILD)/$$bench.netlist.compile.log || exit 1; \
	    $(VVP) $(LOGIC_BUILD)/$$bench.netlist.vvp > $(LOGIC_BUILD)/$$bench.netlist.log 2>&1; \
	    status=$$?; \
	    grep "^$$bench:" $(LOGIC_BUILD)/$$bench.netlist.log || echo "$$bench: no summary line"; \
	    [ $$status -eq 0 ] || exit 1; \
	done
