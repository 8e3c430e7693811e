// ---------------------------------------------------------------------------
// boost_cal.sv    CTLE boost code from the replica RC's two runs
// ---------------------------------------------------------------------------

// rx_logic derives the run time-out from the summed count's upper bound.
module boost_cal #(
    parameter int RESET_CYCLES       = 32,
    parameter int SYNC_LATENCY       = 2,
    parameter int SUM_MIN            = 140,
    parameter int SUM_MAX            = 280,
    parameter int RUN_TIMEOUT_CYCLES = SUM_MAX + 1 + SYNC_LATENCY
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic signed [3:0] loss_offset,
    input  logic              rc_flip,
    output logic              rc_rst,
    output logic              rc_swap,
    output logic [2:0]        boost,
    output logic              done,
    output logic              fail,
    output logic [3:0]        fail_code,
    output logic [8:0]        count_straight,
    output logic [8:0]        count_swapped,
    output logic [9:0]        sum,
    output logic [2:0]        table_code
);

    if (SYNC_LATENCY != 2) begin : sync_check
        $error("boost_cal: the flip synchronizer has two flops");
    end
    if (RESET_CYCLES > 512 || RUN_TIMEOUT_CYCLES > 512) begin : width_check
        $error("boost_cal: the reset or run count does not fit its 9 bits");
    end

    localparam int COUNT_BITS = 9;

    localparam logic [COUNT_BITS-1:0] RESET_LAST  = COUNT_BITS'(RESET_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] RUN_LAST    = COUNT_BITS'(RUN_TIMEOUT_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] LATENCY     = COUNT_BITS'(SYNC_LATENCY);
    localparam logic [9:0]            LOWEST_SUM  = 10'(SUM_MIN);
    localparam logic [9:0]            HIGHEST_SUM = 10'(SUM_MAX);

    // lowest summed count of each code
    localparam logic [9:0] CODE0_FROM = 10'd270;
    localparam logic [9:0] CODE1_FROM = 10'd237;
    localparam logic [9:0] CODE2_FROM = 10'd211;
    localparam logic [9:0] CODE3_FROM = 10'd191;
    localparam logic [9:0] CODE4_FROM = 10'd174;
    localparam logic [9:0] CODE5_FROM = 10'd159;
    localparam logic [9:0] CODE6_FROM = 10'd147;

    localparam logic [2:0] TYPICAL_CODE = 3'd3;

    localparam logic [3:0] CODE_LOW_END    = 4'd1;
    localparam logic [3:0] CODE_HIGH_END   = 4'd2;
    localparam logic [3:0] CODE_TIMEOUT    = 4'd4;
    localparam logic [3:0] CODE_AT_RELEASE = 4'd5;

    typedef enum logic [1:0] {IDLE, HOLD, COUNT, DECIDE} state_t;

    state_t                  state;
    logic                    run;
    logic [COUNT_BITS-1:0]   cycles;
    logic [1:0]              flip_sync;
    logic                    flipped;
    logic signed [3:0]       offset_used;
    logic signed [4:0]       shifted;

    // Flip synchronizer
    // rc_flip comes from the cell's comparator with no relation to clk1g.
    // Its two flops take no reset, since every run first holds the replica
    // far longer than they need to flush.
    always_ff @(posedge clk)
        flip_sync <= {flip_sync[0], rc_flip};

    assign flipped = flip_sync[1] ^ rc_swap;

    // table code and channel-loss shift
    assign sum     = {1'b0, count_straight} + {1'b0, count_swapped};
    assign shifted = $signed({2'b0, table_code}) + $signed({offset_used[3], offset_used});

    always_comb begin
        if (sum >= CODE0_FROM)
            table_code = 3'd0;
        else if (sum >= CODE1_FROM)
            table_code = 3'd1;
        else if (sum >= CODE2_FROM)
            table_code = 3'd2;
        else if (sum >= CODE3_FROM)
            table_code = 3'd3;
        else if (sum >= CODE4_FROM)
            table_code = 3'd4;
        else if (sum >= CODE5_FROM)
            table_code = 3'd5;
        else if (sum >= CODE6_FROM)
            table_code = 3'd6;
        else
            table_code = 3'd7;
    end

    // runs
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state          <= IDLE;
            run            <= 1'b0;
            cycles         <= '0;
            count_straight <= '0;
            count_swapped  <= '0;
            rc_rst         <= 1'b1;
            rc_swap        <= 1'b0;
            boost          <= TYPICAL_CODE;
            done           <= 1'b0;
            fail           <= 1'b0;
            fail_code      <= '0;
            offset_used    <= '0;
        end else if (start) begin
            state          <= HOLD;
            run            <= 1'b0;
            cycles         <= '0;
            count_straight <= '0;
            count_swapped  <= '0;
            rc_rst         <= 1'b1;
            rc_swap        <= 1'b0;
            boost          <= TYPICAL_CODE;
            done           <= 1'b0;
            fail           <= 1'b0;
            fail_code      <= '0;
            offset_used    <= loss_offset;
        end else begin
            case (state)
                HOLD: begin
                    cycles <= cycles + 1'b1;
                    if (cycles == RESET_LAST) begin
                        state  <= COUNT;
                        cycles <= '0;
                        rc_rst <= 1'b0;
                    end
                end

                // A change seen within the synchronizer's latency was
                // sampled at or before the release edge.
                COUNT: begin
                    cycles <= cycles + 1'b1;
                    if (flipped) begin
                        rc_rst <= 1'b1;
                        cycles <= '0;
                        if (cycles < LATENCY) begin
                            state     <= IDLE;
                            fail      <= 1'b1;
                            fail_code <= CODE_AT_RELEASE;
                        end else if (run) begin
                            count_swapped <= cycles - LATENCY;
                            state         <= DECIDE;
                        end else begin
                            count_straight <= cycles - LATENCY;
                            run            <= 1'b1;
                            rc_swap        <= 1'b1;
                            state          <= HOLD;
                        end
                    end else if (cycles == RUN_LAST) begin
                        state     <= IDLE;
                        rc_rst    <= 1'b1;
                        fail      <= 1'b1;
                        fail_code <= CODE_TIMEOUT;
                    end
                end

                DECIDE: begin
                    state <= IDLE;
                    if (sum < LOWEST_SUM) begin
                        fail      <= 1'b1;
                        fail_code <= CODE_LOW_END;
                    end else if (sum > HIGHEST_SUM) begin
                        fail      <= 1'b1;
                        fail_code <= CODE_HIGH_END;
                    end else begin
                        done  <= 1'b1;
                        boost <= shifted < 0 ? 3'd0 : shifted > 7 ? 3'd7 : shifted[2:0];
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
