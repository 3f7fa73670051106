// soard_decoder

module soard_decoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       seq,
    input  logic [9:0] code,
    output logic [35:0] d
);

`include "soard_sequence.svh"

    logic [9:0]  code_q;
    logic        seq_q;
    logic [30:0] unary;
    logic [30:0] sequenced;

    // Register the code and the sequence mode
    // Reset is asynchronous so that d is code 0 as soon as rst_n is low, before
    // the clock runs, which is the state the cell latches are started in.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_q <= '0;
            seq_q  <= 1'b0;
        end else begin
            code_q <= code;
            seq_q  <= seq;
        end
    end

    // Decode the thermometer steps
    for (genvar k = 0; k < 31; k++) begin : unary_cells
        assign unary[k] = (code_q[9:5] > k);
    end

    // Give step k to unary cell sequence_cell(k)
    always_comb begin
        sequenced = '0;
        for (int step = 0; step < 31; step++)
            sequenced[sequence_cell(5'(step))] = unary[step];
    end

    // Join unary and binary cells
    assign d = {code_q[4:0], seq_q ? sequenced : unary};

endmodule
