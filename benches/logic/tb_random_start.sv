// Power-up from a random controller state

`timescale 1ns / 1ps

module tb_random_start;

    localparam int PERIOD = 1000;
    localparam int RESET_EDGES = 2;
    localparam int DONE_LIMIT = 160;
    localparam logic [5:0] MID_CODE = 6'b100000;

    logic       clk = 1'b0;
    logic       supply_ok = 1'b0;
    logic       core_ok = 1'b0;
    logic       cmp;
    logic [5:0] trim;
    logic       hold;
    logic       short;
    logic       strobe;
    logic       done;
    real        null_code;
    real        no_offset = 0.0;
    int         failures = 0;
    int         edges = 0;

    always #(PERIOD / 2) clk = ~clk;

    junctionref_cal dut (
        .clk       (clk),
        .supply_ok (supply_ok),
        .core_ok   (core_ok),
        .cmp       (cmp),
        .trim      (trim),
        .hold      (hold),
        .short     (short),
        .strobe    (strobe),
        .done      (done)
    );

    amplifier_model model (
        .trim      (trim),
        .hold      (hold),
        .strobe    (strobe),
        .null_code (null_code),
        .offset    (no_offset),
        .cmp       (cmp)
    );

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("random start: %s", what);
        end
    endtask

    initial begin
        int expected;

        // Take the null from the seed, so each seed also searches another code
        null_code = real'($urandom_range(6300)) / 100.0;
        expected = int'($floor(null_code + 0.5));
        $display("random start: outputs before the first edge, done strobe short hold trim %b %b %b %b %b",
                 done, strobe, short, hold, trim);

        // Check the reset while supply_ok is low and the clock runs
        repeat (RESET_EDGES) @(posedge clk);
        #10;
        check(trim === MID_CODE && hold === 1'b0 && short === 1'b0 && strobe === 1'b0 && done === 1'b0,
              $sformatf("not in reset %0d edges into supply_ok low: trim %b hold %b short %b strobe %b done %b",
                        RESET_EDGES, trim, hold, short, strobe, done));

        // Release reset and start the core
        @(negedge clk);
        supply_ok = 1'b1;
        repeat (3) @(posedge clk);
        #200;
        core_ok = 1'b1;

        while (done !== 1'b1 && edges < DONE_LIMIT) begin
            @(posedge clk);
            edges++;
        end
        #10;
        check(done === 1'b1, $sformatf("done not raised within %0d cycles", DONE_LIMIT));
        check(int'(trim) == expected, $sformatf("code %0d for a null at %.2f, expected %0d", trim, null_code, expected));
        $display("random start: null %.2f, code %0d after %0d cycles", null_code, trim, edges);

        $display("random_start_failures = %0d", failures);
        $finish;
    end

endmodule
