Decoder outputs wider than 32 bits
==================================

With one 36-bit output port on the Verilator wrapper, the first d_cosim demonstration deck (the decoder alone with kit buffers, tt) gave the wrong code at 7 of 13 edges (542 in place of 512, for example). The installed ngspice Verilator shim reads output bits with a shift of a plain int, so bits 32 to 35 of a wider port come back as copies of bits 0 to 3.

The wrapper now has two output ports, out_binary (5 bits) and out_unary (31 bits). Verilator lists them in that order, so the d_cosim output vector is still d[35:0], and rtl/Makefile checks the generated port order and deletes the library if it differs.
