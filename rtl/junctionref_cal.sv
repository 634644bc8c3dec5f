// Calibration controller

module junctionref_cal (
    input  logic       clk,
    input  logic       supply_ok,
    input  logic       core_ok,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       hold,
    output logic       short,
    output logic       strobe,
    output logic       done
);

    localparam logic [5:0] MID_CODE = 6'b100000;
    localparam logic [5:0] WINDOW_MID = 6'd8;
    localparam logic [5:0] WINDOW_LAST_BASE = 6'd48;
    localparam logic [3:0] SETTLE_LAST = 4'd7;
    localparam logic [3:0] RETUNE_LAST = 4'd7;
    localparam logic [3:0] RECOVER_LAST = 4'd11;

    typedef enum logic [3:0] {
        WAIT_CORE,
        HOLD_ON,
        SHORT_ON,
        TRIAL,
        DECIDE,
        FINAL_CODE,
        HOLD_OFF,
        RETUNE,
        RECOVER,
        FINISHED
    } state_t;

    state_t     state;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] core_sync;
    logic       core_good;
    logic [3:0] count;
    logic [2:0] bit_index;
    logic       second;
    logic [5:0] base;
    logic [5:0] fine;
    logic [5:0] decided;
    logic [5:0] next_fine;
    logic [5:0] window_base;
    logic       gated_clk;

    // Stop the clock once done is set
    // The kit's latch-based gate holds every flop still after calibration. It
    // also opens while supply_ok is low, so that flops that power up with done
    // set still see the clock edges that clear them.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (!(done && supply_ok)),
        .GCLK (gated_clk)
    );
`else
    logic gate_open;

    always_latch begin
        if (!clk)
            gate_open = !(done && supply_ok);
    end

    assign gated_clk = clk & gate_open;
`endif

    // Synchronise reset release
    always_ff @(posedge gated_clk or negedge supply_ok) begin
        if (!supply_ok)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Synchronise core_ok
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n)
            core_sync <= 2'b00;
        else
            core_sync <= {core_sync[0], core_ok};
    end

    assign core_good = core_sync[1];

    // Decide the bit under trial and set the next one
    always_comb begin
        decided            = fine;
        decided[bit_index] = cmp;
        next_fine          = decided;
        if (bit_index != 3'd0)
            next_fine[bit_index - 3'd1] = 1'b1;
    end

    // Centre the second search on the first result, inside 0 to 63
    always_comb begin
        if (trim < WINDOW_MID)
            window_base = 6'd0;
        else if (trim - WINDOW_MID > WINDOW_LAST_BASE)
            window_base = WINDOW_LAST_BASE;
        else
            window_base = trim - WINDOW_MID;
    end

    // Sequence and search
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= WAIT_CORE;
            count     <= 4'd0;
            bit_index <= 3'd5;
            second    <= 1'b0;
            base      <= 6'd0;
            fine      <= MID_CODE;
            trim      <= MID_CODE;
            hold      <= 1'b0;
            short     <= 1'b0;
            strobe    <= 1'b0;
            done      <= 1'b0;
        end else if (state != FINISHED && !core_good) begin
            // Abort to mid code when the core leaves its window before done
            state     <= WAIT_CORE;
            count     <= 4'd0;
            bit_index <= 3'd5;
            second    <= 1'b0;
            base      <= 6'd0;
            fine      <= MID_CODE;
            trim      <= MID_CODE;
            hold      <= 1'b0;
            short     <= 1'b0;
            strobe    <= 1'b0;
        end else begin
            case (state)
                WAIT_CORE: begin
                    if (count == SETTLE_LAST) begin
                        hold  <= 1'b1;
                        state <= HOLD_ON;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                HOLD_ON: begin
                    short <= 1'b1;
                    state <= SHORT_ON;
                end

                // The first search covers all six bits from mid code. The
                // second covers the four low bits of a window of 16 codes
                // around the first result, at the loop's current there.
                SHORT_ON: begin
                    if (second) begin
                        base      <= window_base;
                        fine      <= WINDOW_MID;
                        trim      <= window_base + WINDOW_MID;
                        bit_index <= 3'd3;
                    end else begin
                        base      <= 6'd0;
                        fine      <= MID_CODE;
                        trim      <= MID_CODE;
                        bit_index <= 3'd5;
                    end
                    count <= 4'd0;
                    state <= TRIAL;
                end

                TRIAL: begin
                    if (count == 4'd1) begin
                        strobe <= 1'b1;
                        state  <= DECIDE;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                DECIDE: begin
                    strobe <= 1'b0;
                    fine   <= next_fine;
                    if (bit_index == 3'd0) begin
                        trim  <= base + decided;
                        state <= FINAL_CODE;
                    end else begin
                        trim      <= base + next_fine;
                        bit_index <= bit_index - 3'd1;
                        count     <= 4'd0;
                        state     <= TRIAL;
                    end
                end

                // Keep hold one cycle on the final code so that the DAC has
                // settled before the amplifier reconnects to pg.
                FINAL_CODE: begin
                    hold  <= 1'b0;
                    state <= HOLD_OFF;
                end

                HOLD_OFF: begin
                    short <= 1'b0;
                    count <= 4'd0;
                    if (second)
                        state <= RECOVER;
                    else
                        state <= RETUNE;
                end

                // Let the loop settle on the first code before the second search
                RETUNE: begin
                    if (count == RETUNE_LAST) begin
                        second <= 1'b1;
                        hold   <= 1'b1;
                        state  <= HOLD_ON;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                // Raise done only once VREF has recovered from the held level
                RECOVER: begin
                    if (count == RECOVER_LAST) begin
                        done  <= 1'b1;
                        state <= FINISHED;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                default: begin
                end
            endcase
        end
    end

endmodule
