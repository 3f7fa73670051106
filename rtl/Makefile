# rtl

BUILD   := ../build/rtl
SOURCES := soard_cosim.v soard_decoder.sv
HEADERS := soard_sequence.svh
OBJDIR  := $(BUILD)/soard_cosim_obj_dir
YOSYS   ?= yosys
FLOW    := $(BUILD)/flow
FINAL   := $(FLOW)/results/sky130hd/soard_decoder/base

.PHONY: all cosim cells routed clean

all: cosim cells routed

cosim: $(BUILD)/soard_cosim.so

cells: $(BUILD)/decoder_cells.spice

routed: $(BUILD)/decoder_routed.spice

# Build the d_cosim library
# vlnggen writes into the current folder and names the library after the first
# .v argument, so it runs inside the build folder with soard_cosim.v first.
$(BUILD)/soard_cosim.so: $(SOURCES) $(HEADERS) Makefile
	@echo "vlnggen: building $@"
	@mkdir -p $(BUILD)
	@rm -rf $(OBJDIR) $@
	cd $(BUILD) && ngspice vlnggen -- --top-module soard_cosim -I$(CURDIR) $(addprefix $(CURDIR)/,$(SOURCES)) > vlnggen.log 2>&1 \
	  || { tail -n 30 vlnggen.log; exit 1; }
	@test -s $@ || { tail -n 30 $(BUILD)/vlnggen.log; echo "vlnggen: $@ was not written"; exit 1; }
	@echo "vlnggen: checking the port order"
	@grep '^VL_DATA' $(OBJDIR)/outputs.h | tr -d ' ' > $(BUILD)/outputs.order
	@printf 'VL_DATA(8,out_binary,4,0)\nVL_DATA(,out_unary,30,0)\n' | cmp -s - $(BUILD)/outputs.order \
	  || { cat $(BUILD)/outputs.order; echo "vlnggen: output order is not {out_binary, out_unary}"; rm -f $@; exit 1; }
	@grep '^VL_DATA' $(OBJDIR)/inputs.h | tr -d ' ' > $(BUILD)/inputs.order
	@echo 'VL_DATA(16,in,12,0)' | cmp -s - $(BUILD)/inputs.order \
	  || { cat $(BUILD)/inputs.order; echo "vlnggen: input is not in[12:0]"; rm -f $@; exit 1; }
	@echo "vlnggen: $@ done"

# Map the decoder onto sky130_fd_sc_hd cells
# synth_spice.tcl proves the mapped netlist equal to the RTL and checks every cell's ports
# against the kit's SPICE subcircuits. No bench includes it since the power bench takes the
# routed block, but it checks the RTL against the kit in a second, without the flow.
$(BUILD)/decoder_cells.spice: soard_decoder.sv soard_sequence.svh synth_spice.tcl kit_spice.tcl Makefile
	@echo "yosys: building $@"
	@mkdir -p $(BUILD)
	@rm -f $@
	$(YOSYS) -q -l $(BUILD)/decoder_cells.log -p "tcl synth_spice.tcl soard_decoder.sv $@.tmp" \
	  || { tail -n 30 $(BUILD)/decoder_cells.log; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
	@echo "yosys: $@ done"

# Place and route the decoder, then write the routed block as kit cells for the power bench
# The flow runs in a work folder of its own, because the signoff flow bench empties build/flow
# when it starts. routed_spice.tcl proves the routed netlist equal to the RTL, checks its cells
# against the kit's SPICE and adds each net's wire capacitance from the SPEF.
$(BUILD)/decoder_routed.spice: soard_decoder.sv soard_sequence.svh routed_spice.tcl kit_spice.tcl Makefile \
		$(wildcard ../flow/*.mk ../flow/*.sdc ../flow/*.tcl ../flow/*.sh)
	@echo "flow: placing and routing the decoder in $(FLOW)"
	@mkdir -p $(BUILD)
	@rm -f $@
	FLOW_WORK=$(FLOW) ../flow/run_flow.sh > $(BUILD)/decoder_routed_flow.log 2>&1 \
	  || { tail -n 30 $(BUILD)/decoder_routed_flow.log; exit 1; }
	@sed 's/^/  /' $(BUILD)/decoder_routed_flow.log
	@echo "yosys: building $@"
	$(YOSYS) -q -l $(BUILD)/decoder_routed.log \
	  -p "tcl routed_spice.tcl soard_decoder.sv $(FINAL)/6_final.v $(FINAL)/6_final.spef $@.tmp" \
	  || { tail -n 30 $(BUILD)/decoder_routed.log; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
	@echo "yosys: $@ done"

clean:
	rm -rf $(BUILD)
