// soard_cosim

module soard_cosim (
    input  wire [12:0] in,
    output wire [4:0]  out_binary,
    output wire [30:0] out_unary
);

    // Split d into two output ports
    // The ngspice Verilator shim reads port bits with a 32-bit shift, so bits 31
    // and above of a 36-bit port come out wrong. Verilator lists these two ports
    // binary first (narrower and first by name), so the d_cosim output vector is
    // still d[35:0]. The Makefile checks that order.
    wire [35:0] d;

    assign out_binary = d[35:31];
    assign out_unary  = d[30:0];

    // Unpack {clk, rst_n, seq, code[9:0]}
    soard_decoder decoder (
        .clk  (in[12]),
        .rst_n(in[11]),
        .seq  (in[10]),
        .code (in[9:0]),
        .d    (d)
    );

endmodule
