// reset_tb

`timescale 1ns / 1ps

module reset_tb;

    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic [9:0]  code = 'x;
    logic [35:0] d_low;
    logic [35:0] d_high;

    int unknowns = 0;
    int set_bits = 0;

    // One decoder in each mode, with SEQ held
    soard_decoder dut_low (
        .clk  (clk),
        .rst_n(rst_n),
        .seq  (1'b0),
        .code (code),
        .d    (d_low)
    );

    soard_decoder dut_high (
        .clk  (clk),
        .rst_n(rst_n),
        .seq  (1'b1),
        .code (code),
        .d    (d_high)
    );

    // Count output bits that are x or z
    function automatic int count_unknown(input logic [35:0] value);
        int count = 0;
        for (int k = 0; k < 36; k++)
            if ($isunknown(value[k]))
                count++;
        return count;
    endfunction

    // Count output bits that are 1, which code 0 never sets
    function automatic int count_set(input logic [35:0] value);
        int count = 0;
        for (int k = 0; k < 36; k++)
            if (value[k] === 1'b1)
                count++;
        return count;
    endfunction

    // Print and add up the state of both decoders
    task automatic judge(input string when);
        $display("reset_tb: unknown bits %s with seq low = %0d, with seq high = %0d",
                 when, count_unknown(d_low), count_unknown(d_high));
        $display("reset_tb: set bits %s with seq low = %0d, with seq high = %0d",
                 when, count_set(d_low), count_set(d_high));
        unknowns += count_unknown(d_low) + count_unknown(d_high);
        set_bits += count_set(d_low) + count_set(d_high);
    endtask

    initial begin
        // Show that the outputs start unknown
        #5 begin
            $display("reset_tb: unknown bits before reset with seq low = %0d", count_unknown(d_low));
            $display("reset_tb: unknown bits before reset with seq high = %0d", count_unknown(d_high));
        end

        // Assert reset with clock and code still unknown
        rst_n = 1'b0;
        #5 judge("after reset");

        // Give one clock with reset held and code unknown
        clk = 1'b0;
        #10 clk = 1'b1;
        #5 judge("after the first clock");

        $display("reset_tb: unknowns = %0d", unknowns);
        $display("reset_tb: set bits = %0d", set_bits);
        $finish;
    end

endmodule
