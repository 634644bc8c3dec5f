// Calibration controller bench

`timescale 1ns / 1ps

module tb_junctionref_cal #(
    parameter real POLARITY = 1.0
);

    localparam int PERIOD = 1000;
    localparam int HISTORY = 256;
    localparam int DONE_LIMIT = 160;
    localparam int AFTER_DONE = 24;
    localparam int EDGE_LIMIT = 100000;
    localparam int MESSAGE_LIMIT = 20;
    localparam logic [5:0] MID_CODE = 6'b100000;

    typedef enum int {
        CORE_LATE,
        CORE_EARLY,
        DROP_IN_WAIT,
        DROP_IN_SEARCH,
        RESET_IN_SEARCH
    } start_t;

    logic       clk = 1'b0;
    logic       supply_ok = 1'b0;
    logic       core_ok = 1'b0;
    logic       cmp_model;
    logic       cmp_forced = 1'b0;
    logic       force_cmp = 1'b0;
    logic       cmp;
    logic [5:0] trim;
    logic       hold;
    logic       short;
    logic       strobe;
    logic       done;
    real        null_code = 0.0;
    real        offset = 0.0;

    int cases = 0;
    int failures = 0;
    int total_edges = 0;

    bit         recording = 1'b0;
    int         edge_count = 0;
    logic [5:0] trim_at [HISTORY];
    logic       hold_at [HISTORY];
    logic       short_at [HISTORY];
    logic       strobe_at [HISTORY];
    logic       done_at [HISTORY];
    logic       core_at [HISTORY];

    always #(PERIOD / 2) clk = ~clk;

    assign cmp = force_cmp ? cmp_forced : cmp_model;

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

    amplifier_model #(
        .POLARITY (POLARITY)
    ) model (
        .trim      (trim),
        .hold      (hold),
        .strobe    (strobe),
        .null_code (null_code),
        .offset    (offset),
        .cmp       (cmp_model)
    );

    // Count edges and stop a runaway bench
    always @(posedge clk) begin
        total_edges++;
        if (total_edges > EDGE_LIMIT)
            $fatal(1, "bench ran past %0d clock edges", EDGE_LIMIT);
        if (recording && edge_count < HISTORY - 1) begin
            edge_count++;
            core_at[edge_count] = core_ok;
        end
    end

    // Sample the outputs set by the last edge
    always @(negedge clk) begin
        if (recording) begin
            trim_at[edge_count]   = trim;
            hold_at[edge_count]   = hold;
            short_at[edge_count]  = short;
            strobe_at[edge_count] = strobe;
            done_at[edge_count]   = done;
        end
    end

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            if (failures <= MESSAGE_LIMIT)
                $display("case %0d, null %.2f: %s", cases, null_code, what);
            if (failures == MESSAGE_LIMIT)
                $display("further failures are counted, not printed");
        end
    endtask

    task automatic check_reset(input string when);
        check(trim === MID_CODE, $sformatf("trim %b, not mid code, %s", trim, when));
        check(hold === 1'b0 && short === 1'b0 && strobe === 1'b0 && done === 1'b0,
              $sformatf("hold %b short %b strobe %b done %b, %s", hold, short, strobe, done, when));
    endtask

    // Drop supply_ok between edges and check the asynchronous reset
    task automatic reset_controller(input string when);
        @(negedge clk);
        #200;
        supply_ok = 1'b0;
        core_ok = 1'b0;
        force_cmp = 1'b0;
        #10;
        check_reset({"right after supply_ok fell ", when});
        repeat (3) @(posedge clk);
        #10;
        check_reset("with supply_ok held low");
    endtask

    // Wait n edges, then move to a point inside the cycle
    task automatic wait_edges(input int n, input int phase);
        repeat (n) @(posedge clk);
        #(phase);
    endtask

    function automatic int nearest_code(input real t);
        int code;
        code = int'($floor(t + 0.5));
        if (code < 0)
            code = 0;
        if (code > 63)
            code = 63;
        return code;
    endfunction

    function automatic int first_rise_of_hold(input int from, input int to);
        for (int e = from; e <= to; e++)
            if (hold_at[e] && !hold_at[e - 1])
                return e;
        return -1;
    endfunction

    task automatic run_case(input real t, input real comparator_offset, input start_t start);
        int phase;
        int last_rise;
        int drop_edge;
        int hold_edge;
        int short_edge;
        int hold_fall;
        int short_fall;
        int done_edge;
        int last_edge;
        int hold_rises;
        int strobes;
        int strobe_edge [6];
        int expected;
        logic [5:0] final_code;
        logic [5:0] low_mask;

        cases++;
        phase = 50 + (cases * 137) % 900;
        null_code = t;
        offset = comparator_offset;
        reset_controller("before the case");

        // Interrupt a search by supply_ok
        if (start == RESET_IN_SEARCH) begin
            #100;
            supply_ok = 1'b1;
            core_ok = 1'b1;
            wait_edges(30, phase);
            check(hold === 1'b1, "no search running before the supply drop");
            supply_ok = 1'b0;
            #10;
            check_reset("after supply_ok fell during the search");
            reset_controller("after the interrupted search");
        end

        // Record from the supply_ok rise
        #100;
        edge_count = 0;
        trim_at[0] = trim;
        hold_at[0] = hold;
        short_at[0] = short;
        strobe_at[0] = strobe;
        done_at[0] = done;
        core_at[0] = core_ok;
        recording = 1'b1;
        supply_ok = 1'b1;
        if (start == CORE_EARLY)
            core_ok = 1'b1;
        else begin
            wait_edges(5, phase);
            core_ok = 1'b1;
        end

        // Drop core_ok while settling or searching
        if (start == DROP_IN_WAIT) begin
            wait_edges(10, phase);
            core_ok = 1'b0;
            wait_edges(5, phase);
            core_ok = 1'b1;
        end
        if (start == DROP_IN_SEARCH) begin
            wait_edges(26, phase);
            core_ok = 1'b0;
            wait_edges(5, phase);
            core_ok = 1'b1;
        end

        while (done !== 1'b1 && edge_count < DONE_LIMIT)
            @(posedge clk);
        #10;
        check(done === 1'b1, $sformatf("done not raised within %0d cycles", DONE_LIMIT));

        // Toggle core_ok and cmp after done
        @(negedge clk);
        force_cmp = 1'b1;
        for (int i = 0; i < AFTER_DONE; i++) begin
            wait_edges(1, phase);
            cmp_forced = ~cmp_forced;
            if (i % 3 == 0)
                core_ok = ~core_ok;
        end
        @(posedge clk);
        @(negedge clk);
        #10;
        recording = 1'b0;
        last_edge = edge_count;

        // Find the events
        done_edge = -1;
        for (int e = 1; e <= last_edge; e++)
            if (done_at[e] === 1'b1 && done_edge < 0)
                done_edge = e;
        if (done_edge < 0)
            return;

        last_rise = -1;
        for (int e = 1; e <= done_edge; e++)
            if (core_at[e] && (e == 1 || !core_at[e - 1]))
                last_rise = e;
        hold_rises = 0;
        for (int e = 1; e <= done_edge; e++)
            if (hold_at[e] && !hold_at[e - 1])
                hold_rises++;
        hold_edge = first_rise_of_hold(last_rise, done_edge);
        if (last_rise < 0 || hold_edge < 0) begin
            check(1'b0, "no core_ok rise or no hold rise before done");
            return;
        end

        // Check the settling wait and any abort
        check(hold_edge == (last_rise < 3 ? 3 : last_rise) + 17,
              $sformatf("hold rose at edge %0d, core_ok first seen at edge %0d", hold_edge, last_rise));
        check(hold_rises == (start == DROP_IN_SEARCH ? 2 : 1),
              $sformatf("hold rose %0d times", hold_rises));
        for (int e = last_rise; e < hold_edge; e++)
            check(trim_at[e] == MID_CODE && !hold_at[e] && !short_at[e] && !strobe_at[e],
                  $sformatf("not waiting at mid code at edge %0d", e));
        if (start == DROP_IN_SEARCH) begin
            drop_edge = -1;
            for (int e = 2; e < last_rise; e++)
                if (!core_at[e] && core_at[e - 1])
                    drop_edge = e;
            check(drop_edge > 0 && trim_at[drop_edge + 2] == MID_CODE && !hold_at[drop_edge + 2]
                  && !short_at[drop_edge + 2] && !strobe_at[drop_edge + 2] && !done_at[drop_edge + 2],
                  "search not aborted two edges after core_ok fell");
        end

        // Check hold and short
        short_edge = -1;
        hold_fall = -1;
        short_fall = -1;
        for (int e = hold_edge; e <= last_edge; e++) begin
            if (short_at[e] && !short_at[e - 1] && short_edge < 0)
                short_edge = e;
            if (!hold_at[e] && hold_at[e - 1] && hold_fall < 0)
                hold_fall = e;
            if (!short_at[e] && short_at[e - 1] && short_fall < 0)
                short_fall = e;
        end
        check(short_edge == hold_edge + 1,
              $sformatf("short rose at edge %0d, hold at %0d", short_edge, hold_edge));
        check(hold_fall > 0 && short_fall == hold_fall + 1,
              $sformatf("hold fell at edge %0d, short at %0d", hold_fall, short_fall));
        check(done_edge == short_fall,
              $sformatf("done rose at edge %0d, short fell at %0d", done_edge, short_fall));
        check(done_edge - hold_edge == 22,
              $sformatf("calibration took %0d cycles", done_edge - hold_edge));

        // Check the strobes and trial codes
        strobes = 0;
        for (int e = hold_edge; e <= done_edge; e++) begin
            if (strobe_at[e] && !strobe_at[e - 1]) begin
                if (strobes < 6)
                    strobe_edge[strobes] = e;
                strobes++;
                check(!strobe_at[e + 1], $sformatf("strobe at edge %0d longer than a cycle", e));
                check(hold_at[e] && short_at[e], $sformatf("strobe at edge %0d outside hold and short", e));
            end
        end
        check(strobes == 6, $sformatf("%0d strobes", strobes));
        for (int k = 0; k < 6 && k < strobes; k++) begin
            low_mask = 6'(('b1 << (6 - k)) - 1);
            check((trim_at[strobe_edge[k]] & low_mask) == 6'(1 << (5 - k)),
                  $sformatf("trial code %b at strobe %0d", trim_at[strobe_edge[k]], k));
            check(trim_at[strobe_edge[k] - 1] == trim_at[strobe_edge[k]]
                  && trim_at[strobe_edge[k] - 2] == trim_at[strobe_edge[k]],
                  $sformatf("trial code not steady two cycles before strobe %0d", k));
            if (k > 0)
                check(strobe_edge[k] - strobe_edge[k - 1] == 3,
                      $sformatf("strobe %0d %0d cycles after the last", k, strobe_edge[k] - strobe_edge[k - 1]));
        end

        // Check the result
        final_code = trim_at[done_edge];
        expected = nearest_code(t);
        check(int'(final_code) == expected, $sformatf("code %0d, expected %0d", final_code, expected));
        if (t >= 0.0 && t <= 63.0)
            check(real'(final_code) - t <= 0.5 && t - real'(final_code) <= 0.5,
                  $sformatf("code %0d more than half a step from the null", final_code));

        // Check that done freezes the code
        for (int e = done_edge; e <= last_edge; e++)
            check(trim_at[e] == final_code && done_at[e] && !hold_at[e] && !short_at[e] && !strobe_at[e],
                  $sformatf("outputs moved after done at edge %0d", e));
    endtask

    initial begin
        int n;

        $display("logic bench: nulls at n + 0.3 and n + 0.7");
        for (n = 0; n < 64; n++) begin
            run_case(n + 0.3, 0.04 * (n % 3 - 1), n % 4 == 3 ? CORE_EARLY : CORE_LATE);
            run_case(n + 0.7, 0.04 * (n % 3 - 1), n % 4 == 1 ? CORE_EARLY : CORE_LATE);
        end
        $display("logic bench: %0d cases, %0d failures so far", cases, failures);

        $display("logic bench: nulls on whole codes");
        for (n = 0; n < 64; n++)
            run_case(real'(n), 0.04 * ((n + 1) % 3 - 1), n % 4 == 2 ? CORE_EARLY : CORE_LATE);
        $display("logic bench: %0d cases, %0d failures so far", cases, failures);

        $display("logic bench: nulls beyond both ends");
        run_case(-0.7, 0.0, CORE_LATE);
        run_case(-4.0, 0.03, CORE_LATE);
        run_case(-30.0, -0.03, CORE_EARLY);
        run_case(63.6, 0.0, CORE_LATE);
        run_case(64.4, -0.03, CORE_LATE);
        run_case(71.0, 0.03, CORE_EARLY);
        run_case(200.0, 0.0, CORE_LATE);

        $display("logic bench: core_ok drops and supply_ok interrupts");
        run_case(17.3, 0.0, DROP_IN_WAIT);
        run_case(50.7, 0.02, DROP_IN_WAIT);
        run_case(9.7, -0.02, DROP_IN_SEARCH);
        run_case(44.3, 0.0, DROP_IN_SEARCH);
        run_case(28.3, 0.02, RESET_IN_SEARCH);
        run_case(35.7, 0.0, RESET_IN_SEARCH);

        reset_controller("after the last case");

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
