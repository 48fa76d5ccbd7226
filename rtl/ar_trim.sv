`timescale 1ns/1ps

module ar_trim #(
    // clock cycles each preset and each trial code is held, the two synchroniser cycles
    // included: 1 us at 20 MHz (notes on the trim search deciding before the tap has settled)
    parameter int SETTLE = 20
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       cmp,
    output logic [4:0] sar,
    output logic       done
);

    localparam logic [4:0] NOMINAL = 5'd16;
    localparam logic [4:0] HIGHEST = 5'd31;
    // each trial is preceded by a code three steps above it, whose lower threshold lies above the
    // trial's upper one for a hysteresis of up to about 2.5 steps (45 mV at VOUT), so the trial
    // starts from run and its tap approaches from below by a small step
    localparam logic [5:0] PRESET_ABOVE = 6'd3;
    localparam int COUNT_BITS = $clog2(SETTLE);
    localparam logic [COUNT_BITS-1:0] LAST_COUNT = COUNT_BITS'(SETTLE - 1);

    typedef enum logic [1:0] {
        IDLE,
        PRESET,
        TRIAL,
        FINISHED
    } state_t;

    // the comparator needs at least one cycle after the synchroniser
    if (SETTLE < 3) begin : settle_check
        $error("ar_trim: SETTLE must be at least 3");
    end

    // reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // input synchronisers
    logic [1:0] test_sync;
    logic [1:0] cmp_sync;
    logic       testing;
    logic       run;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            test_sync <= 2'b00;
            cmp_sync  <= 2'b00;
        end else begin
            test_sync <= {test_sync[0], test};
            cmp_sync  <= {cmp_sync[0], cmp};
        end
    end

    assign testing = test_sync[1];
    assign run     = cmp_sync[1];

    // search
    state_t                state;
    logic [4:0]            code;
    logic [4:0]            result;
    logic [4:0]            trial_bit;
    logic [COUNT_BITS-1:0] count;
    logic                  settled;
    logic [4:0]            decided;

    assign settled = count == LAST_COUNT;

    // run = 0 at the trial code means its upper threshold is at or below VOUT
    assign decided = run ? result : result | trial_bit;

    function automatic logic [4:0] preset_for(input logic [4:0] trial);
        logic [5:0] above;
        above = {1'b0, trial} + PRESET_ABOVE;
        return above > 6'(HIGHEST) ? HIGHEST : above[4:0];
    endfunction

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= IDLE;
            code      <= NOMINAL;
            result    <= 5'd0;
            trial_bit <= 5'd0;
            count     <= '0;
            sar       <= NOMINAL;
        end else if (!testing) begin
            state <= IDLE;
            count <= '0;
            sar   <= code;
        end else begin
            case (state)
                IDLE: begin
                    state     <= PRESET;
                    result    <= 5'd0;
                    trial_bit <= 5'b10000;
                    count     <= '0;
                    sar       <= preset_for(5'b10000);
                end
                PRESET: begin
                    if (settled) begin
                        state <= TRIAL;
                        count <= '0;
                        sar   <= result | trial_bit;
                    end else begin
                        count <= count + 1'b1;
                    end
                end
                TRIAL: begin
                    if (settled) begin
                        result    <= decided;
                        trial_bit <= trial_bit >> 1;
                        count     <= '0;
                        if (trial_bit[0]) begin
                            state <= FINISHED;
                            code  <= decided;
                            sar   <= decided;
                        end else begin
                            state <= PRESET;
                            sar   <= preset_for(decided | (trial_bit >> 1));
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end
                FINISHED: begin
                    sar <= code;
                end
            endcase
        end
    end

    // done rises a cycle after the result reaches sar, and drops with test at once, ahead of
    // the synchroniser
    logic finished;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) finished <= 1'b0;
        else finished <= state == FINISHED;
    end

    assign done = finished && test;

endmodule
