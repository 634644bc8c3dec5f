// Controller reset test

`timescale 1ns / 1ps

module reset_test;

    logic       clk = 1'b0;
    logic       supply_ok = 1'bx;
    logic       core_ok = 1'bx;
    logic       cmp = 1'bx;
    logic [5:0] trim;
    logic       hold;
    logic       short;
    logic       strobe;
    logic       done;
    logic [9:0] unknown = 10'b0;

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

    // Mark every output bit that is X or Z
    task automatic mark_unknown(input string when);
        logic [9:0] outputs;
        int count;

        outputs = {done, strobe, short, hold, trim};
        count = 0;
        for (int i = 0; i < 10; i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown[i] = 1'b1;
                count++;
            end
        end
        $display("reset test: %0d unknown output bits %s, done strobe short hold trim read %b %b %b %b %b",
                 count, when, done, strobe, short, hold, trim);
    endtask

    initial begin
        // Assert reset before the clock starts
        #10 supply_ok = 1'b0;
        #10 mark_unknown("on the asynchronous reset");

        // Clock with supply_ok low and the analog inputs unknown
        repeat (8) #500 clk = ~clk;
        mark_unknown("after four cycles in reset");

        // Release with the core still off
        core_ok = 1'b0;
        cmp = 1'b0;
        #100 supply_ok = 1'b1;
        repeat (8) #500 clk = ~clk;
        mark_unknown("four cycles after release");

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
