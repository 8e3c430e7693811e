// ---------------------------------------------------------------------------
// offset_cal.sv    successive-approximation trim of six slicer offsets
// ---------------------------------------------------------------------------

// The default time-out serves the block built alone. rx_logic sets the
// same one from its own step lengths.
module offset_cal #(
    parameter int SETTLE_CYCLES  = 36,
    parameter int VOTE_CYCLES    = 16,
    parameter int TRIM_BITS      = 6,
    parameter int TIMEOUT_CYCLES = (TRIM_BITS + 2) * (SETTLE_CYCLES + VOTE_CYCLES + 1)
                                 + SETTLE_CYCLES + 1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [47:0] dec,
    input  logic        prbs_match,
    output logic        cal,
    output logic [35:0] trim,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [2:0]  fail_slicer,
    output logic [3:0]  fail_code
);

    if (TRIM_BITS != 6) begin : trim_check
        $error("offset_cal: the trim search does not fit the 6-bit trim code");
    end

    localparam int PHASE_BITS = $clog2(SETTLE_CYCLES + VOTE_CYCLES + 1);
    localparam int VOTE_BITS  = $clog2(8 * VOTE_CYCLES + 1);
    localparam int TIME_BITS  = $clog2(TIMEOUT_CYCLES + 1);

    localparam logic [PHASE_BITS-1:0] SETTLE_LAST = PHASE_BITS'(SETTLE_CYCLES - 1);
    localparam logic [PHASE_BITS-1:0] VOTE_LAST   = PHASE_BITS'(VOTE_CYCLES - 1);
    localparam logic [VOTE_BITS-1:0]  HALF_VOTES  = VOTE_BITS'(4 * VOTE_CYCLES);
    localparam logic [TIME_BITS-1:0]  TIME_LAST   = TIME_BITS'(TIMEOUT_CYCLES - 1);

    localparam logic [3:0] CODE_LOW_END  = 4'd1;
    localparam logic [3:0] CODE_HIGH_END = 4'd2;
    localparam logic [3:0] CODE_TIMEOUT  = 4'd4;
    localparam logic [2:0] NO_SLICER     = 3'd7;
    localparam logic [2:0] FIRST_BIT     = 3'(TRIM_BITS - 1);

    typedef enum logic [2:0] {IDLE, SETTLE, VOTE, DECIDE, FINISH} state_t;

    state_t                       state;
    logic [PHASE_BITS-1:0]        phase;
    logic [TIME_BITS-1:0]         elapsed;
    logic [2:0]                   bit_index;
    logic [5:0][5:0]              code;
    logic [5:0][VOTE_BITS-1:0]    votes;
    logic [5:0]                   low_end;
    logic [5:0]                   high_end;
    logic [2:0]                   first_saturated;
    logic [5:0]                   trial_bit;

    function automatic logic [3:0] count_ones(input logic [7:0] bits);
        count_ones = '0;
        for (int i = 0; i < 8; i++)
            count_ones = count_ones + {3'b0, bits[i]};
    endfunction

    assign trial_bit = 6'b1 << bit_index;

    // saturated slicers
    always_comb begin
        first_saturated = NO_SLICER;
        for (int s = 5; s >= 0; s--) begin
            low_end[s]  = code[s] == 6'd0;
            high_end[s] = code[s] == 6'd63;
            if (low_end[s] || high_end[s])
                first_saturated = 3'(s);
        end
    end

    // search
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state       <= IDLE;
            phase       <= '0;
            elapsed     <= '0;
            bit_index   <= '0;
            code        <= {6{6'b100000}};
            votes       <= '0;
            done        <= 1'b0;
            fail        <= 1'b0;
            fail_slicer <= NO_SLICER;
            fail_code   <= '0;
        end else if (start) begin
            state       <= SETTLE;
            phase       <= '0;
            elapsed     <= '0;
            bit_index   <= FIRST_BIT;
            code        <= {6{6'b100000}};
            done        <= 1'b0;
            fail        <= 1'b0;
            fail_slicer <= NO_SLICER;
            fail_code   <= '0;
        end else if (state != IDLE) begin
            elapsed <= elapsed + 1'b1;
            phase   <= phase + 1'b1;

            if (elapsed == TIME_LAST) begin
                state       <= IDLE;
                fail        <= 1'b1;
                fail_code   <= CODE_TIMEOUT;
                fail_slicer <= NO_SLICER;
            end else begin
                case (state)
                    // The first vote waits while the middle slicers still
                    // follow the training pattern, as the input short has not
                    // taken effect. A short that never does ends in the time-out.
                    SETTLE:
                        if (phase == SETTLE_LAST) begin
                            phase <= '0;
                            if (bit_index != FIRST_BIT || !prbs_match) begin
                                state <= VOTE;
                                votes <= '0;
                            end
                        end
                    VOTE: begin
                        for (int s = 0; s < 6; s++)
                            votes[s] <= votes[s] + VOTE_BITS'(count_ones(dec[8*s +: 8]));
                        if (phase == VOTE_LAST)
                            state <= DECIDE;
                    end
                    DECIDE: begin
                        for (int s = 0; s < 6; s++)
                            code[s] <= (votes[s] > HALF_VOTES ? code[s] : code[s] & ~trial_bit)
                                     | (trial_bit >> 1);
                        if (bit_index == 3'd0)
                            state <= FINISH;
                        else
                            state <= SETTLE;
                        bit_index <= bit_index - 3'd1;
                        phase     <= '0;
                    end
                    FINISH:
                        if (phase == SETTLE_LAST) begin
                            state <= IDLE;
                            if (first_saturated != NO_SLICER) begin
                                fail        <= 1'b1;
                                fail_slicer <= first_saturated;
                                fail_code   <= low_end[first_saturated] ? CODE_LOW_END
                                                                        : CODE_HIGH_END;
                            end else begin
                                done <= 1'b1;
                            end
                        end
                    default: state <= IDLE;
                endcase
            end
        end
    end

    assign busy = state != IDLE;
    assign cal  = busy;

    always_comb
        for (int s = 0; s < 6; s++)
            trim[6*s +: 6] = code[s] ^ 6'b100000;

endmodule
