// reset_tb

`timescale 1ns / 1ps

module reset_tb;

    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic [9:0]  code = 'x;
    logic [35:0] d;

    int unknowns = 0;

    soard_decoder dut (
        .clk  (clk),
        .rst_n(rst_n),
        .code (code),
        .d    (d)
    );

    // Count output bits that are x or z
    function automatic int count_unknown(input logic [35:0] value);
        int count = 0;
        for (int k = 0; k < 36; k++)
            if ($isunknown(value[k]))
                count++;
        return count;
    endfunction

    initial begin
        // Show that the outputs start unknown
        #5 $display("reset_tb: unknown bits before reset = %0d", count_unknown(d));

        // Assert reset with clock and code still unknown
        rst_n = 1'b0;
        #5 begin
            $display("reset_tb: unknown bits after reset = %0d", count_unknown(d));
            unknowns += count_unknown(d);
        end

        // Give one clock with reset held and code unknown
        clk = 1'b0;
        #10 clk = 1'b1;
        #5 begin
            $display("reset_tb: unknown bits after the first clock = %0d", count_unknown(d));
            unknowns += count_unknown(d);
        end

        $display("reset_tb: unknowns = %0d", unknowns);
        $finish;
    end

endmodule
