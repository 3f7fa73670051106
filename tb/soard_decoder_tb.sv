// soard_decoder_tb

`timescale 1ns / 1ps

module soard_decoder_tb;

    localparam real PERIOD = 20.0;
    localparam int RANDOM_CYCLES = 20000;
    localparam int SEED = 20260101;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [9:0]  code = '0;
    logic [35:0] d;

    logic [9:0]  model_code;
    int          checks = 0;
    int          mismatches = 0;
    int          resets = 0;
    int          seed = SEED;

    soard_decoder dut (
        .clk  (clk),
        .rst_n(rst_n),
        .code (code),
        .d    (d)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Model the input register
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            model_code <= '0;
        else
            model_code <= code;

    // Return the expected outputs for a registered code
    function automatic logic [35:0] expected(input logic [9:0] value);
        logic [30:0] unary;
        unary = (31'd1 << value[9:5]) - 31'd1;
        return {value[4:0], unary};
    endfunction

    // Compare d with the model
    task automatic check(input string where);
        logic [35:0] want;
        want = expected(model_code);
        checks++;
        if (d !== want) begin
            mismatches++;
            if (mismatches <= 10)
                $display("  mismatch at %t (%s): code_q %0d, d %b, expected %b",
                         $time, where, model_code, d, want);
        end
    endtask

    // Check every cycle on the falling edge, where the cell latches take d
    always @(negedge clk) check("falling edge");

    // Present a code after the falling edge for the next rising edge
    task automatic present(input logic [9:0] value);
        @(negedge clk);
        #1 code = value;
    endtask

    // Pulse reset at an arbitrary point of the cycle and check the cleared state
    task automatic pulse_reset(input real offset);
        #(offset) rst_n = 1'b0;
        resets++;
        #1 check("reset asserted");
        @(negedge clk);
        #2 rst_n = 1'b1;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        $display("soard_decoder_tb: reset");
        #3 check("reset at start");
        repeat (2) @(negedge clk);
        #2 rst_n = 1'b1;

        // Walk every code upwards, then downwards
        $display("soard_decoder_tb: all 1024 codes up and down");
        for (int value = 0; value < 1024; value++)
            present(value[9:0]);
        for (int value = 1023; value >= 0; value--)
            present(value[9:0]);

        // Reset in the middle of a high code
        $display("soard_decoder_tb: reset from code 1023");
        present(10'd1023);
        @(posedge clk);
        pulse_reset(3.0);

        // Run random codes with resets in between
        $display("soard_decoder_tb: %0d random codes, seed %0d", RANDOM_CYCLES, SEED);
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            present($random(seed));
            if ($unsigned($random(seed)) % 500 == 0)
                pulse_reset(($unsigned($random(seed)) % 190) / 10.0);
        end

        present(10'd0);
        repeat (2) @(negedge clk);
        $display("soard_decoder_tb: resets = %0d", resets);
        $display("soard_decoder_tb: checks = %0d", checks);
        $display("soard_decoder_tb: mismatches = %0d", mismatches);
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #(PERIOD * (2 * 1024 + 2 * RANDOM_CYCLES + 1000));
        $display("soard_decoder_tb: timeout");
        $fatal(1);
    end

endmodule
