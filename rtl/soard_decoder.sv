// soard_decoder

module soard_decoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] code,
    output logic [35:0] d
);

    logic [9:0]  code_q;
    logic [30:0] unary;

    // Register the input code
    // Reset is asynchronous so that d is code 0 as soon as rst_n is low, before
    // the clock runs, which is the state the cell latches are started in.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code_q <= '0;
        else
            code_q <= code;
    end

    // Decode the unary cells
    for (genvar k = 0; k < 31; k++) begin : unary_cells
        assign unary[k] = (code_q[9:5] > k);
    end

    // Join unary and binary cells
    assign d = {code_q[4:0], unary};

endmodule
