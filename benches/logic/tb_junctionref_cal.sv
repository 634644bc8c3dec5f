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
        DROP_IN_SECOND,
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
    real        second_null = 0.0;
    real        offset = 0.0;

    int cases = 0;
    int failures = 0;
    int total_edges = 0;
    int gated_edges = 0;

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

    // Count the controller's own clock edges
    always @(posedge dut.gated_clk)
        gated_edges++;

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

    // Follow the second null once the first search has released hold
    always @(negedge hold)
        if (recording)
            null_code = second_null;

    function automatic int window_base(input int first_code);
        if (first_code < 8)
            return 0;
        if (first_code > 56)
            return 48;
        return first_code - 8;
    endfunction

    // Find the first rise of hold after edge from, or -1
    function automatic int next_rise_of_hold(input int from, input int to);
        for (int e = from; e <= to; e++)
            if (hold_at[e] && !hold_at[e - 1])
                return e;
        return -1;
    endfunction

    // Check one search: hold, short, strobes and the trial codes
    task automatic check_pass(input int hold_edge, input int bits, input int period, input int base,
                              output logic [5:0] result);
        int strobe_edge;
        int strobes;
        int fall;
        logic [5:0] low_mask;
        logic [5:0] fine;

        check(short_at[hold_edge + 1] && !short_at[hold_edge],
              $sformatf("short did not rise one edge after hold at %0d", hold_edge));
        fall = hold_edge + period * bits + 3;
        check(!hold_at[fall] && hold_at[fall - 1],
              $sformatf("hold did not fall at edge %0d", fall));
        check(!short_at[fall + 1] && short_at[fall],
              $sformatf("short did not fall one edge after hold at %0d", fall));

        strobes = 0;
        for (int e = hold_edge; e <= fall; e++) begin
            if (strobe_at[e] && !strobe_at[e - 1]) begin
                check(e == hold_edge + 1 + period + period * strobes,
                      $sformatf("strobe %0d at edge %0d, hold rose at %0d", strobes, e, hold_edge));
                check(!strobe_at[e + 1], $sformatf("strobe at edge %0d longer than a cycle", e));
                check(hold_at[e] && short_at[e], $sformatf("strobe at edge %0d outside hold and short", e));
                for (int k = 1; k < period; k++)
                    check(trim_at[e - k] == trim_at[e],
                          $sformatf("trial code not steady %0d cycles before strobe at edge %0d", period - 1, e));
                fine = trim_at[e] - 6'(base);
                low_mask = 6'(('b1 << (bits - strobes)) - 1);
                check(int'(trim_at[e]) >= base && int'(fine) < (1 << bits)
                      && (fine & low_mask) == 6'(1 << (bits - 1 - strobes)),
                      $sformatf("trial code %0d at strobe %0d, window from %0d", trim_at[e], strobes, base));
                strobes++;
            end
        end
        check(strobes == bits, $sformatf("%0d strobes, expected %0d", strobes, bits));
        result = trim_at[fall];
        check(trim_at[fall - 1] == result, $sformatf("code moved as hold fell at edge %0d", fall));
    endtask

    task automatic run_case(input real t, input real t_second, input real comparator_offset,
                            input start_t start);
        int phase;
        int last_rise;
        int drop_edge;
        int hold_edge;
        int second_edge;
        int done_edge;
        int last_edge;
        int hold_rises;
        int first_expected;
        int base;
        int expected;
        logic [5:0] first_code;
        logic [5:0] final_code;

        cases++;
        phase = 50 + (cases * 137) % 900;
        null_code = t;
        second_null = t_second;
        offset = comparator_offset;
        reset_controller("before the case");
        null_code = t;

        // Interrupt a search by supply_ok
        if (start == RESET_IN_SEARCH) begin
            #100;
            supply_ok = 1'b1;
            core_ok = 1'b1;
            wait_edges(20, phase);
            check(hold === 1'b1, "no search running before the supply drop");
            supply_ok = 1'b0;
            #10;
            check_reset("after supply_ok fell during the search");
            reset_controller("after the interrupted search");
            null_code = t;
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
            wait_edges(4, phase);
            core_ok = 1'b0;
            wait_edges(5, phase);
            core_ok = 1'b1;
        end
        if (start == DROP_IN_SEARCH || start == DROP_IN_SECOND) begin
            wait_edges(start == DROP_IN_SEARCH ? 20 : 45, phase);
            core_ok = 1'b0;
            wait_edges(5, phase);
            null_code = t;
            core_ok = 1'b1;
        end

        while (done !== 1'b1 && edge_count < DONE_LIMIT)
            @(posedge clk);
        #10;
        check(done === 1'b1, $sformatf("done not raised within %0d cycles", DONE_LIMIT));

        // Toggle core_ok and cmp after done, with the controller's clock stopped
        @(negedge clk);
        gated_edges = 0;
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
        check(gated_edges == 0, $sformatf("controller clock ran %0d edges after done", gated_edges));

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
        hold_edge = next_rise_of_hold(last_rise, done_edge);
        second_edge = hold_edge < 0 ? -1 : next_rise_of_hold(hold_edge + 1, done_edge);
        if (last_rise < 0 || hold_edge < 0 || second_edge < 0) begin
            check(1'b0, "no core_ok rise or fewer than two hold rises before done");
            return;
        end
        hold_rises = 0;
        for (int e = last_rise; e <= done_edge; e++)
            if (hold_at[e] && !hold_at[e - 1])
                hold_rises++;

        // Check the settling wait and any abort
        check(hold_edge == (last_rise < 3 ? 3 : last_rise) + 9,
              $sformatf("hold rose at edge %0d, core_ok first seen at edge %0d", hold_edge, last_rise));
        check(hold_rises == 2, $sformatf("hold rose %0d times after core_ok rose", hold_rises));
        for (int e = last_rise; e < hold_edge; e++)
            check(trim_at[e] == MID_CODE && !hold_at[e] && !short_at[e] && !strobe_at[e],
                  $sformatf("not waiting at mid code at edge %0d", e));
        if (start == DROP_IN_SEARCH || start == DROP_IN_SECOND) begin
            drop_edge = -1;
            for (int e = 2; e < last_rise; e++)
                if (!core_at[e] && core_at[e - 1])
                    drop_edge = e;
            check(drop_edge > 0 && trim_at[drop_edge + 2] == MID_CODE && !hold_at[drop_edge + 2]
                  && !short_at[drop_edge + 2] && !strobe_at[drop_edge + 2] && !done_at[drop_edge + 2],
                  "search not aborted two edges after core_ok fell");
        end

        // Check the first search
        first_expected = nearest_code(t);
        check_pass(hold_edge, 6, 3, 0, first_code);
        check(int'(first_code) == first_expected,
              $sformatf("first code %0d, expected %0d", first_code, first_expected));

        // Check the wait on the first code
        check(second_edge == hold_edge + 30,
              $sformatf("second hold rose at edge %0d, first at %0d", second_edge, hold_edge));
        for (int e = hold_edge + 22; e < second_edge; e++)
            check(trim_at[e] == first_code && !hold_at[e] && !short_at[e] && !strobe_at[e] && !done_at[e],
                  $sformatf("not waiting on the first code at edge %0d", e));

        // Check the second search and the result
        base = window_base(int'(first_code));
        check_pass(second_edge, 4, 3, base, final_code);
        check(done_edge == second_edge + 28,
              $sformatf("done rose at edge %0d, second hold at %0d", done_edge, second_edge));
        check(trim_at[done_edge] == final_code, "code changed as done rose");

        // Check the recovery wait in the closed loop before done
        for (int e = second_edge + 16; e < done_edge; e++)
            check(trim_at[e] == final_code && !hold_at[e] && !short_at[e] && !strobe_at[e] && !done_at[e],
                  $sformatf("not waiting on the final code before done at edge %0d", e));
        expected = nearest_code(t_second);
        if (expected < base)
            expected = base;
        if (expected > base + 15)
            expected = base + 15;
        check(int'(final_code) == expected,
              $sformatf("code %0d, expected %0d, first %0d", final_code, expected, first_code));
        if (t_second >= real'(base) && t_second <= real'(base + 15))
            check(real'(final_code) - t_second <= 0.5 && t_second - real'(final_code) <= 0.5,
                  $sformatf("code %0d more than half a step from the null", final_code));

        // Check that done freezes the code
        for (int e = done_edge; e <= last_edge; e++)
            check(trim_at[e] == final_code && done_at[e] && !hold_at[e] && !short_at[e] && !strobe_at[e],
                  $sformatf("outputs moved after done at edge %0d", e));
    endtask

    initial begin
        int n;
        int b;

        $display("logic bench: nulls at n + 0.3 and n + 0.7");
        for (n = 0; n < 64; n++) begin
            run_case(n + 0.3, n + 0.3, 0.04 * (n % 3 - 1), n % 4 == 3 ? CORE_EARLY : CORE_LATE);
            run_case(n + 0.7, n + 0.7, 0.04 * (n % 3 - 1), n % 4 == 1 ? CORE_EARLY : CORE_LATE);
        end
        $display("logic bench: %0d cases, %0d failures so far", cases, failures);

        $display("logic bench: nulls on whole codes");
        for (n = 0; n < 64; n++)
            run_case(real'(n), real'(n), 0.04 * ((n + 1) % 3 - 1), n % 4 == 2 ? CORE_EARLY : CORE_LATE);
        $display("logic bench: %0d cases, %0d failures so far", cases, failures);

        $display("logic bench: nulls beyond both ends");
        run_case(-0.7, -0.7, 0.0, CORE_LATE);
        run_case(-4.0, -4.0, 0.03, CORE_LATE);
        run_case(-30.0, -30.0, -0.03, CORE_EARLY);
        run_case(63.6, 63.6, 0.0, CORE_LATE);
        run_case(64.4, 64.4, -0.03, CORE_LATE);
        run_case(71.0, 71.0, 0.03, CORE_EARLY);
        run_case(200.0, 200.0, 0.0, CORE_LATE);

        // The null moves between the searches as the loop's current changes
        $display("logic bench: second search across each eight-code boundary");
        for (b = 8; b < 64; b += 8) begin
            run_case(b - 0.7, b + 0.3, 0.02, CORE_LATE);
            run_case(b - 1.3, b + 1.7, -0.02, CORE_EARLY);
            run_case(b + 0.3, b - 0.7, 0.0, CORE_LATE);
            run_case(b + 1.7, b - 2.3, 0.02, CORE_LATE);
        end
        $display("logic bench: %0d cases, %0d failures so far", cases, failures);

        $display("logic bench: second search at the window's ends and the clamps");
        run_case(30.3, 37.3, 0.0, CORE_LATE);
        run_case(30.3, 37.6, 0.0, CORE_LATE);
        run_case(30.3, 41.0, 0.02, CORE_LATE);
        run_case(30.3, 22.3, 0.0, CORE_EARLY);
        run_case(30.3, 21.6, 0.0, CORE_LATE);
        run_case(30.3, 16.0, -0.02, CORE_LATE);
        run_case(3.3, -2.0, 0.0, CORE_LATE);
        run_case(3.3, 14.8, 0.0, CORE_LATE);
        run_case(3.3, 17.0, 0.02, CORE_LATE);
        run_case(7.7, 16.4, 0.0, CORE_LATE);
        run_case(8.7, 0.6, 0.0, CORE_LATE);
        run_case(8.7, 17.3, 0.0, CORE_EARLY);
        run_case(55.7, 47.3, 0.0, CORE_LATE);
        run_case(56.3, 47.6, 0.0, CORE_LATE);
        run_case(56.7, 48.3, -0.02, CORE_LATE);
        run_case(60.3, 63.6, 0.0, CORE_LATE);
        run_case(60.3, 45.0, 0.0, CORE_LATE);
        run_case(60.3, 70.0, 0.02, CORE_EARLY);
        run_case(63.6, 62.3, 0.0, CORE_LATE);
        run_case(0.3, 1.7, 0.0, CORE_LATE);

        $display("logic bench: core_ok drops and supply_ok interrupts");
        run_case(17.3, 17.3, 0.0, DROP_IN_WAIT);
        run_case(50.7, 50.7, 0.02, DROP_IN_WAIT);
        run_case(9.7, 9.7, -0.02, DROP_IN_SEARCH);
        run_case(44.3, 44.3, 0.0, DROP_IN_SEARCH);
        run_case(21.3, 25.7, 0.0, DROP_IN_SECOND);
        run_case(40.7, 36.3, 0.02, DROP_IN_SECOND);
        run_case(28.3, 28.3, 0.02, RESET_IN_SEARCH);
        run_case(35.7, 35.7, 0.0, RESET_IN_SEARCH);

        reset_controller("after the last case");

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
