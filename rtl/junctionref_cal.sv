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
    localparam logic [3:0] SETTLE_LAST = 4'd15;

    typedef enum logic [2:0] {
        WAIT_CORE,
        HOLD_ON,
        SHORT_ON,
        TRIAL,
        DECIDE,
        FINAL_CODE,
        HOLD_OFF,
        FINISHED
    } state_t;

    state_t     state;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] core_sync;
    logic       core_good;
    logic [3:0] count;
    logic [2:0] bit_index;

    // Synchronise reset release
    always_ff @(posedge clk or negedge supply_ok) begin
        if (!supply_ok)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Synchronise core_ok
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            core_sync <= 2'b00;
        else
            core_sync <= {core_sync[0], core_ok};
    end

    assign core_good = core_sync[1];

    // Sequence and search
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= WAIT_CORE;
            count     <= 4'd0;
            bit_index <= 3'd5;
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

                SHORT_ON: begin
                    trim      <= MID_CODE;
                    bit_index <= 3'd5;
                    count     <= 4'd0;
                    state     <= TRIAL;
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
                    strobe          <= 1'b0;
                    trim[bit_index] <= cmp;
                    if (bit_index == 3'd0) begin
                        state <= FINAL_CODE;
                    end else begin
                        trim[bit_index - 3'd1] <= 1'b1;
                        bit_index              <= bit_index - 3'd1;
                        count                  <= 4'd0;
                        state                  <= TRIAL;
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
                    done  <= 1'b1;
                    state <= FINISHED;
                end

                default: begin
                end
            endcase
        end
    end

endmodule
