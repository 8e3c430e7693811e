// ---------------------------------------------------------------------------
// prbs7_check.sv    PRBS7 lock, symbol prediction and per-slicer errors
// ---------------------------------------------------------------------------

module prbs7_check #(
    parameter int LOCK_CYCLES = 16,
    parameter int LOCK_ERRORS = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        acquire,
    input  logic        count_enable,
    input  logic        clear_counts,
    input  logic [47:0] dec,
    output logic        prbs_match,
    output logic        locked,
    output logic [5:0]  error,
    output logic [95:0] error_count
);

    localparam int WINDOW_BITS = $clog2(LOCK_CYCLES + 1);
    localparam int TALLY_BITS  = $clog2(16 * LOCK_CYCLES + 1);

    localparam logic [WINDOW_BITS-1:0] WINDOW_LAST = WINDOW_BITS'(LOCK_CYCLES - 1);
    localparam logic [TALLY_BITS-1:0]  TALLY_LIMIT = TALLY_BITS'(LOCK_ERRORS);

    typedef enum logic [1:0] {IDLE, ACQUIRE, VERIFY, LOCKED} state_t;

    state_t                   state;
    logic [WINDOW_BITS-1:0]   window;
    logic [TALLY_BITS-1:0]    tally;
    logic [63:0]              history;
    logic [79:0]              sequence_bits;
    logic [15:0]              received;
    logic [15:0]              predicted;
    logic [15:0]              expected_lsb;
    logic [TALLY_BITS-1:0]    msb_errors;
    logic [47:0]              expected;
    logic [47:0]              mismatch;
    logic                     flywheel;

    function automatic logic [4:0] count_ones16(input logic [15:0] bits);
        count_ones16 = '0;
        for (int i = 0; i < 16; i++)
            count_ones16 = count_ones16 + {4'b0, bits[i]};
    endfunction

    function automatic logic [3:0] count_ones8(input logic [7:0] bits);
        count_ones8 = '0;
        for (int i = 0; i < 8; i++)
            count_ones8 = count_ones8 + {3'b0, bits[i]};
    endfunction

    // Bit 63 of the history is the symbol just before this cycle's first one.
    function automatic logic [79:0] extend(input logic [63:0] history_bits,
                                           input logic [15:0] received_bits,
                                           input logic        free_running);
        extend[63:0] = history_bits;
        for (int j = 0; j < 16; j++)
            extend[64 + j] = free_running ? extend[57 + j] ^ extend[58 + j] : received_bits[j];
    endfunction

    assign flywheel = state == VERIFY || state == LOCKED;
    assign locked   = state == LOCKED;

    // MSB stream, x^7 + x^6 + 1
    always_comb begin
        for (int j = 0; j < 16; j++)
            received[j] = dec[8*(3*(j % 2) + 1) + j/2];

        sequence_bits = extend(history, received, flywheel);
        for (int j = 0; j < 16; j++)
            predicted[j] = sequence_bits[57 + j] ^ sequence_bits[58 + j];

        // The LSB of symbol j is the MSB of symbol j - 63.
        for (int j = 0; j < 16; j++)
            expected_lsb[j] = sequence_bits[j + 1];

        msb_errors = TALLY_BITS'(count_ones16(received ^ predicted));

        // An all-zero stream also satisfies the recurrence.
        prbs_match = msb_errors == '0 && received != '0;
    end

    // expected thermometer code
    always_comb begin
        for (int m = 0; m < 8; m++) begin
            for (int group = 0; group < 2; group++) begin
                expected[8*(3*group) + m]     = predicted[2*m + group] | expected_lsb[2*m + group];
                expected[8*(3*group + 1) + m] = predicted[2*m + group];
                expected[8*(3*group + 2) + m] = predicted[2*m + group] & ~expected_lsb[2*m + group];
            end
        end
        mismatch = dec ^ expected;
    end

    // symbol history
    always_ff @(posedge clk)
        history <= sequence_bits[79:16];

    // lock
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state  <= IDLE;
            window <= '0;
            tally  <= '0;
        end else if (clear) begin
            state <= IDLE;
        end else if (acquire) begin
            state  <= ACQUIRE;
            window <= '0;
            tally  <= '0;
        end else if (state == ACQUIRE || state == VERIFY) begin
            window <= window + 1'b1;
            tally  <= tally + msb_errors;
            if (window == WINDOW_LAST) begin
                window <= '0;
                tally  <= '0;
                if (tally + msb_errors > TALLY_LIMIT)
                    state <= ACQUIRE;
                else if (state == ACQUIRE)
                    state <= VERIFY;
                else
                    state <= LOCKED;
            end
        end
    end

    // errors per slicer
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            error       <= '0;
            error_count <= '0;
        end else begin
            for (int s = 0; s < 6; s++)
                error[s] <= locked && mismatch[8*s +: 8] != '0;

            if (clear || clear_counts) begin
                error_count <= '0;
            end else if (locked && count_enable) begin
                for (int s = 0; s < 6; s++)
                    if (error_count[16*s +: 16] + {12'b0, count_ones8(mismatch[8*s +: 8])}
                            >= error_count[16*s +: 16])
                        error_count[16*s +: 16] <= error_count[16*s +: 16]
                                                 + {12'b0, count_ones8(mismatch[8*s +: 8])};
                    else
                        error_count[16*s +: 16] <= 16'hffff;
            end
        end
    end

endmodule
