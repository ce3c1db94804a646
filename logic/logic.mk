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
