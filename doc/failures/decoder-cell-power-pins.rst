Decoder cells written without power pins
========================================

The first netlist that Yosys's write_spice made of the mapped decoder had every cell's VPWR, VGND, VPB and VNB on a net of its own (_NC0 to _NC215), which ngspice would have left floating, and no port list. read_verilog makes an empty module a black box, ``add -global_input`` joins no pin of a black-box cell, and write_spice writes the cells of the top module bare.

rtl/synth_spice.tcl now reads one port stub a cell, in the order of the kit's SPICE subcircuit, with ``read_verilog -noblackbox``, joins the four pins to ports of the same names with ``add -global_input``, and only then marks the stubs as black boxes and clears the top module's top attribute, so that write_spice writes the subcircuit decoder_cells. It fails when a cell port is left unconnected, when a power pin sits on another net, or when a cell's node count differs from its kit subcircuit.
