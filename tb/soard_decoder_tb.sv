// soard_decoder_tb

`timescale 1ns / 1ps

module soard_decoder_tb;

    localparam real PERIOD = 20.0;
    localparam int RANDOM_CYCLES = 20000;
    localparam int SEED = 20260101;
    localparam int CELLS = 31;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        seq = 1'b0;
    logic [9:0]  code = '0;
    logic [35:0] d;

    logic [9:0]  model_code;
    logic        model_seq;
    int          checks = 0;
    int          checks_low = 0;
    int          checks_high = 0;
    int          mismatches = 0;
    int          shown = 0;
    bit          failed = 1'b0;
    int          resets = 0;
    int          toggles = 0;
    int          steps = 0;
    int          seed = SEED;

    // Unary cell of each step, from the generator's order file
    int          order_cell [CELLS];
    bit          order_valid = 1'b0;

    // Last SEQ-high state, for the step checks
    bit          last_valid = 1'b0;
    logic [30:0] last_cells;
    int          last_count;

    // Cell added at each step of the SEQ-high walk
    bit          walking = 1'b0;
    int          walk_cell [CELLS];

    soard_decoder dut (
        .clk  (clk),
        .rst_n(rst_n),
        .seq  (seq),
        .code (code),
        .d    (d)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Model the input register
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            model_code <= '0;
            model_seq  <= 1'b0;
        end else begin
            model_code <= code;
            model_seq  <= seq;
        end

    // Mark the running check failed and show the first few reasons
    task automatic fail(input string where, input string what);
        failed = 1'b1;
        shown++;
        if (shown <= 12)
            $display("  mismatch at %t (%s): %s", $time, where, what);
    endtask

    // Close a check, counting it once however many reasons it failed for
    task automatic close_check();
        checks++;
        if (failed)
            mismatches++;
        failed = 1'b0;
    endtask

    // Tell whether a line holds only white space
    function automatic bit blank(input string line);
        for (int k = 0; k < line.len(); k++)
            if (line[k] != " " && line[k] != "\t" && line[k] != "\n" && line[k] != "\r")
                return 1'b0;
        return 1'b1;
    endfunction

    // Read the order file into order_cell
    // The file is the generator's own record, so the sequenced outputs are judged without the
    // RTL's table. A file that is missing or does not hold each cell once counts as a failure.
    task automatic read_order();
        string path;
        string line;
        int    handle;
        int    step;
        int    listed;
        int    entries = 0;
        int    uses [CELLS];

        foreach (uses[k])
            uses[k] = 0;
        if (!$value$plusargs("sequence=%s", path)) begin
            fail("order file", "no +sequence=FILE given");
            return;
        end
        handle = $fopen(path, "r");
        if (handle == 0) begin
            fail("order file", $sformatf("cannot open %s", path));
            return;
        end
        while ($fgets(line, handle) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line.substr(0, 3) == "step")
                continue;
            if ($sscanf(line, "%d %d", step, listed) != 2) begin
                if (!blank(line))
                    fail("order file", $sformatf("unreadable line: %s", line));
                continue;
            end
            if (step != entries || listed < 0 || listed >= CELLS) begin
                fail("order file", $sformatf("bad entry %0d %0d at line %0d", step, listed, entries));
                continue;
            end
            order_cell[step] = listed;
            uses[listed]++;
            entries++;
        end
        $fclose(handle);
        if (entries != CELLS) begin
            fail("order file", $sformatf("%0d steps in place of %0d", entries, CELLS));
            return;
        end
        foreach (uses[k])
            if (uses[k] != 1) begin
                fail("order file", $sformatf("cell %0d named %0d times", k, uses[k]));
                return;
            end
        order_valid = 1'b1;
    endtask

    // Return the expected outputs with SEQ low
    function automatic logic [35:0] expected(input logic [9:0] value);
        logic [30:0] unary;
        unary = (31'd1 << value[9:5]) - 31'd1;
        return {value[4:0], unary};
    endfunction

    // Return the expected unary outputs with SEQ high, from the order file
    function automatic logic [30:0] expected_sequenced(input logic [9:0] value);
        logic [30:0] cells = '0;
        for (int step = 0; step < value[9:5]; step++)
            cells[order_cell[step]] = 1'b1;
        return cells;
    endfunction

    // Judge a thermometer step against the last SEQ-high state
    task automatic check_step(input string where, input logic [30:0] cells, input int count);
        logic [30:0] added;
        logic [30:0] removed;
        logic [30:0] grown;
        logic [30:0] shrunk;

        if (!last_valid || (count != last_count + 1 && count != last_count - 1))
            return;
        steps++;
        added   = cells & ~last_cells;
        removed = last_cells & ~cells;
        grown   = (count > last_count) ? added : removed;
        shrunk  = (count > last_count) ? removed : added;
        if ($countones(grown) != 1 || shrunk != '0) begin
            fail(where, $sformatf("step %0d to %0d changed cells %b to %b",
                                  last_count, count, last_cells, cells));
            return;
        end
        if (walking && count > last_count)
            for (int k = 0; k < CELLS; k++)
                if (added[k])
                    walk_cell[last_count] = k;
    endtask

    // Judge the SEQ-high outputs without the RTL's table
    task automatic check_sequenced(input string where);
        logic [30:0] cells;
        int          count;

        cells = d[30:0];
        count = model_code[9:5];
        if (d[35:31] !== model_code[4:0])
            fail(where, $sformatf("code_q %0d, binary cells %b", model_code, d[35:31]));
        if ($isunknown(cells)) begin
            fail(where, $sformatf("code_q %0d, unknown unary cells %b", model_code, cells));
            last_valid = 1'b0;
            return;
        end
        if ($countones(cells) != count)
            fail(where, $sformatf("code_q %0d, %0d unary cells on in place of %0d",
                                  model_code, $countones(cells), count));
        check_step(where, cells, count);
        if (order_valid && cells !== expected_sequenced(model_code))
            fail(where, $sformatf("code_q %0d, unary cells %b, order file gives %b",
                                  model_code, cells, expected_sequenced(model_code)));
        last_valid = 1'b1;
        last_cells = cells;
        last_count = count;
    endtask

    // Compare d with the model
    task automatic check(input string where);
        logic [35:0] want;

        if (model_seq) begin
            checks_high++;
            check_sequenced(where);
        end else begin
            checks_low++;
            last_valid = 1'b0;
            want = expected(model_code);
            if (d !== want)
                fail(where, $sformatf("code_q %0d, d %b, expected %b", model_code, d, want));
        end
        close_check();
    endtask

    // Check every cycle on the falling edge, where the cell latches take d
    always @(negedge clk) check("falling edge");

    // Present a code after the falling edge for the next rising edge
    task automatic present(input logic [9:0] value);
        @(negedge clk);
        #1 code = value;
    endtask

    // Walk every code upwards, then downwards
    // With SEQ high the walk upwards also records the cell that each step adds.
    task automatic walk_codes();
        walking = seq;
        for (int value = 0; value < 1024; value++)
            present(value[9:0]);
        walking = 1'b0;
        if (seq)
            check_walk();
        for (int value = 1023; value >= 0; value--)
            present(value[9:0]);
    endtask

    // Check that the SEQ-high walk turned each cell on at exactly one step
    task automatic check_walk();
        int uses [CELLS];

        foreach (uses[k])
            uses[k] = 0;
        for (int step = 0; step < CELLS; step++) begin
            if (walk_cell[step] < 0)
                fail("walk", $sformatf("step %0d turned no single cell on", step));
            else
                uses[walk_cell[step]]++;
            close_check();
        end
        foreach (uses[k]) begin
            if (uses[k] != 1)
                fail("walk", $sformatf("cell %0d turned on at %0d steps", k, uses[k]));
            close_check();
        end
    endtask

    // Pulse reset at an arbitrary point of the cycle and check the cleared state
    task automatic pulse_reset(input real offset);
        #(offset) rst_n = 1'b0;
        resets++;
        #1 check("reset asserted");
        @(negedge clk);
        #2 rst_n = 1'b1;
    endtask

    // Run random codes with resets in between
    task automatic random_codes();
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            present($random(seed));
            if ($unsigned($random(seed)) % 500 == 0)
                pulse_reset(($unsigned($random(seed)) % 190) / 10.0);
        end
    endtask

    // Toggle SEQ with the code held
    // d must keep the old mapping until the rising edge and take the new one right after it,
    // with the binary cells unchanged.
    task automatic toggle_seq(input logic [9:0] value);
        logic [4:0] binary;

        present(value);
        for (int turn = 0; turn < 2; turn++) begin
            @(negedge clk);
            #1 seq = ~seq;
            binary = d[35:31];
            #(PERIOD / 2 - 2) check("before the rising edge after SEQ toggled");
            #2 check("after the rising edge after SEQ toggled");
            toggles++;
            if (d[35:31] !== binary)
                fail("SEQ toggle", $sformatf("code %0d, binary cells went %b to %b",
                                             value, binary, d[35:31]));
            close_check();
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        foreach (walk_cell[k])
            walk_cell[k] = -1;

        $display("soard_decoder_tb: reading the order file");
        read_order();
        close_check();
        $display("soard_decoder_tb: reset");
        #3 check("reset at start");
        repeat (2) @(negedge clk);
        #2 rst_n = 1'b1;

        // Walk every code in each mode
        $display("soard_decoder_tb: all 1024 codes up and down, SEQ low");
        walk_codes();
        $display("soard_decoder_tb: all 1024 codes up and down, SEQ high");
        present(10'd0);
        #1 seq = 1'b1;
        repeat (2) @(negedge clk);
        walk_codes();

        // Reset in the middle of a high code in each mode
        $display("soard_decoder_tb: reset from code 1023, SEQ high and low");
        present(10'd1023);
        @(posedge clk);
        pulse_reset(3.0);
        present(10'd1023);
        #1 seq = 1'b0;
        @(posedge clk);
        pulse_reset(3.0);

        // Run random codes in each mode
        $display("soard_decoder_tb: %0d random codes, SEQ low, seed %0d", RANDOM_CYCLES, SEED);
        random_codes();
        $display("soard_decoder_tb: %0d random codes, SEQ high", RANDOM_CYCLES);
        @(negedge clk);
        #1 seq = 1'b1;
        random_codes();

        // Switch modes on every code
        $display("soard_decoder_tb: SEQ toggled on each of the 1024 codes");
        @(negedge clk);
        #1 seq = 1'b0;
        for (int value = 0; value < 1024; value++)
            toggle_seq(value[9:0]);

        present(10'd0);
        repeat (2) @(negedge clk);
        $display("soard_decoder_tb: checks with seq low = %0d", checks_low);
        $display("soard_decoder_tb: checks with seq high = %0d", checks_high);
        $display("soard_decoder_tb: thermometer steps = %0d", steps);
        $display("soard_decoder_tb: seq toggles = %0d", toggles);
        $display("soard_decoder_tb: resets = %0d", resets);
        $display("soard_decoder_tb: checks = %0d", checks);
        $display("soard_decoder_tb: mismatches = %0d", mismatches);
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #(PERIOD * (4 * 1024 + 2 * RANDOM_CYCLES + 3 * 1024 + 2000));
        $display("soard_decoder_tb: timeout");
        $fatal(1);
    end

endmodule
