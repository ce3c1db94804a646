# SAR logic: co-simulation image, mapped netlist and their tests

PDK_ROOT ?= /opt/pdk
LOGIC_BUILD := build/logic
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_RTL := rtl/nssar_sar.sv
IVERILOG := iverilog -g2012

.PHONY: logic logic-test

logic: $(LOGIC_BUILD)/nssar_sar_cosim.vvp $(LOGIC_BUILD)/nssar_logic_mapped.spice

# Kit Verilog
# Icarus rejects the specify blocks of several kit cells, so the RTL runs take only the cells that the RTL names. The
# gate-level run takes every cell with the specify blocks removed and the timing-check copies of the pins tied to the
# pins.
LOGIC_KIT_CELLS := sg13g2_dfrbp_1 sg13g2_lgcp_1 sg13g2_and2_1 sg13g2_nor2b_1 sg13g2_buf_2 sg13g2_buf_4

$(LOGIC_BUILD)/sg13g2_rtl_cells.v: $(STDCELL)/verilog/sg13g2_stdcell.v
	@mkdir -p $(@D)
	awk '/^module ($(subst $() ,|,$(LOGIC_KIT_CELLS))) /,/^endmodule/' $< > $@
	test $$(grep -c endmodule $@) -eq $(words $(LOGIC_KIT_CELLS))

$(LOGIC_BUILD)/sg13g2_functional.v: $(STDCELL)/verilog/sg13g2_stdcell.v
	@mkdir -p $(@D)
	awk '/^[ \t]*specify/ {skip = 1} !skip {print} /^[ \t]*endspecify/ {skip = 0}' $< | sed 's/delayed_//g' > $@

# Co-simulation image for d_cosim
$(LOGIC_BUILD)/nssar_sar_cosim.vvp: rtl/nssar_sar_cosim.sv $(LOGIC_RTL) $(LOGIC_BUILD)/sg13g2_rtl_cells.v
	$(IVERILOG) -Wall -Wno-timescale -s nssar_sar_cosim -o $@ $^ $(STDCELL)/verilog/sg13g2_udp.v

# Mapped netlist
$(LOGIC_BUILD)/nssar_sar_mapped.v: $(LOGIC_RTL) logic/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log -c logic/synth.tcl

$(LOGIC_BUILD)/nssar_logic_mapped.spice: $(LOGIC_BUILD)/nssar_sar_mapped.v logic/verilog_to_spice.tcl \
		spice/nssar_logic_cosim.spice
	tclsh logic/verilog_to_spice.tcl $< $(STDCELL)/spice/sg13g2_stdcell.spice $@ spice/nssar_logic_cosim.spice

# Tests
$(LOGIC_BUILD)/nssar_sar_tb.vvp: tests/logic/nssar_sar_tb.sv $(LOGIC_RTL) $(LOGIC_BUILD)/sg13g2_rtl_cells.v
	$(IVERILOG) -Wall -Wno-timescale -s nssar_sar_tb -o $@ $^ $(STDCELL)/verilog/sg13g2_udp.v

$(LOGIC_BUILD)/nssar_sar_mapped_tb.vvp: tests/logic/nssar_sar_tb.sv $(LOGIC_BUILD)/nssar_sar_mapped.v \
		$(LOGIC_BUILD)/sg13g2_functional.v
	$(IVERILOG) -s nssar_sar_tb -o $@ $^ $(STDCELL)/verilog/sg13g2_udp.v

logic-test: $(LOGIC_BUILD)/nssar_sar_tb.vvp $(LOGIC_BUILD)/nssar_sar_mapped_tb.vvp
	tclsh tests/logic/test_verilog_to_spice.tcl
	vvp -n $(LOGIC_BUILD)/nssar_sar_mapped_tb.vvp
	vvp -n $(LOGIC_BUILD)/nssar_sar_tb.vvp

# Real-number model: Icarus images of its sine and level runs with the default figures
# The model and agreement benches compile their own, with the figures of their corner and sample.
MODEL_BUILD := build/model
MODEL_SOURCES := benches/nssar_model_tb.sv rtl/nssar_model.sv $(LOGIC_RTL) $(LOGIC_BUILD)/sg13g2_rtl_cells.v

.PHONY: model

model: $(MODEL_BUILD)/nssar_model_sine.vvp $(MODEL_BUILD)/nssar_model_levels.vvp

$(MODEL_BUILD)/%.vvp: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -Wall -Wno-timescale -s $* -o $@ $(MODEL_SOURCES) $(STDCELL)/verilog/sg13g2_udp.v

# Placed and routed logic
# The stock flow runs on the mapped netlist above. The power bench reads the routed cells, clock tree included,
# with each net's extracted wire capacitance.
LOGIC_FLOW := $(LOGIC_BUILD)/flow
LOGIC_ROUTED_ODB := $(LOGIC_FLOW)/results/ihp-sg13g2/nssar_sar/base/5_route.odb
LOGIC_FLOW_FILES := logic/flow.tcl logic/config.mk logic/nssar_sar.sdc logic/keep_cells.tcl logic/pre_cts.tcl \
	logic/post_cts.tcl logic/make_tracks.tcl logic/fastroute.tcl \
	logic/cmp_readers.tcl logic/post_floorplan.tcl

.PHONY: logic-flow

logic-flow: $(LOGIC_BUILD)/nssar_logic_routed.spice

$(LOGIC_ROUTED_ODB): $(LOGIC_BUILD)/nssar_sar_mapped.v $(LOGIC_FLOW_FILES)
	tclsh logic/flow.tcl $< $(LOGIC_FLOW)

$(LOGIC_BUILD)/nssar_sar_routed.v $(LOGIC_BUILD)/nssar_sar_routed.spef &: $(LOGIC_ROUTED_ODB) logic/routed_netlist.tcl
	NSSAR_ODB=$< NSSAR_RCX_RULES=$(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules \
	  NSSAR_OUT=$(LOGIC_BUILD)/nssar_sar_routed openroad -no_init -exit logic/routed_netlist.tcl \
	  > $(LOGIC_BUILD)/routed_netlist.log 2>&1 || (tail $(LOGIC_BUILD)/routed_netlist.log; exit 1)
	@test -s $(LOGIC_BUILD)/nssar_sar_routed.v && test -s $(LOGIC_BUILD)/nssar_sar_routed.spef

$(LOGIC_BUILD)/nssar_logic_routed.spice: $(LOGIC_BUILD)/nssar_sar_routed.v $(LOGIC_BUILD)/nssar_sar_routed.spef \
		logic/verilog_to_spice.tcl spice/nssar_logic_cosim.spice
	tclsh logic/verilog_to_spice.tcl -spef $(LOGIC_BUILD)/nssar_sar_routed.spef $< \
	  $(STDCELL)/spice/sg13g2_stdcell.spice $@ spice/nssar_logic_cosim.spice
