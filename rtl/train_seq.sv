// ---------------------------------------------------------------------------
// train_seq.sv    training steps, time-outs and failure report
// ---------------------------------------------------------------------------

// rx_logic derives the time-outs from the step lengths.
module train_seq #(
    parameter int CENTRE_TIMEOUT_CYCLES,
    parameter int LOCK_TIMEOUT_CYCLES,
    parameter int SCAN_TIMEOUT_CYCLES
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    output logic        clear,
    output logic        boost_start,
    input  logic        boost_done,
    input  logic        boost_fail,
    input  logic [3:0]  boost_fail_code,
    output logic        offset_start,
    input  logic        offset_done,
    input  logic        offset_fail,
    input  logic [2:0]  offset_fail_slicer,
    input  logic [3:0]  offset_fail_code,
    output logic        centre_start,
    output logic        scan_start,
    input  logic        adapt_done,
    input  logic        adapt_fail,
    input  logic [2:0]  adapt_fail_slicer,
    input  logic [3:0]  adapt_fail_code,
    output logic        acquire,
    input  logic        locked,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [2:0]  step,
    output logic [2:0]  fail_step,
    output logic [3:0]  fail_code,
    output logic [2:0]  fail_slicer,
    output logic [31:0] train_cycles
);

    localparam int TIMER_BITS = $clog2(CENTRE_TIMEOUT_CYCLES + LOCK_TIMEOUT_CYCLES
                                       + SCAN_TIMEOUT_CYCLES + 1);

    localparam logic [TIMER_BITS-1:0] CENTRE_LAST = TIMER_BITS'(CENTRE_TIMEOUT_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] LOCK_LAST   = TIMER_BITS'(LOCK_TIMEOUT_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] SCAN_LAST   = TIMER_BITS'(SCAN_TIMEOUT_CYCLES - 1);

    localparam logic [3:0] CODE_TIMEOUT = 4'd4;
    localparam logic [2:0] NO_SLICER    = 3'd7;

    localparam logic [2:0] STEP_IDLE   = 3'd0;
    localparam logic [2:0] STEP_OFFSET = 3'd1;
    localparam logic [2:0] STEP_CENTRE = 3'd2;
    localparam logic [2:0] STEP_LOCK   = 3'd3;
    localparam logic [2:0] STEP_SCAN   = 3'd4;
    localparam logic [2:0] STEP_DONE   = 3'd5;
    localparam logic [2:0] STEP_BOOST  = 3'd6;

    typedef enum logic [2:0] {START, BOOST, OFFSET, CENTRE, LOCK, SCAN, DONE, FAIL} state_t;

    state_t                 state;
    logic [TIMER_BITS-1:0]  timer;
    logic                   timed_out;

    always_comb begin
        case (state)
            BOOST:   step = STEP_BOOST;
            OFFSET:  step = STEP_OFFSET;
            CENTRE:  step = STEP_CENTRE;
            LOCK:    step = STEP_LOCK;
            SCAN:    step = STEP_SCAN;
            DONE:    step = STEP_DONE;
            FAIL:    step = fail_step;
            default: step = STEP_IDLE;
        endcase

        case (state)
            CENTRE:  timed_out = timer == CENTRE_LAST;
            LOCK:    timed_out = timer == LOCK_LAST;
            SCAN:    timed_out = timer == SCAN_LAST;
            default: timed_out = 1'b0;
        endcase
    end

    assign clear        = state == START;
    assign boost_start  = state == START;
    assign offset_start = state == BOOST && boost_done && !boost_fail;
    assign centre_start = state == OFFSET && offset_done;
    assign acquire      = state == CENTRE && adapt_done && !timed_out;
    assign scan_start   = state == LOCK && locked && !timed_out;
    assign busy         = state != DONE && state != FAIL;
    assign done         = state == DONE;
    assign fail         = state == FAIL;

    // sequence
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state        <= START;
            timer        <= '0;
            fail_step    <= STEP_IDLE;
            fail_code    <= '0;
            fail_slicer  <= NO_SLICER;
            train_cycles <= '0;
        end else if (restart) begin
            state        <= START;
            timer        <= '0;
            fail_step    <= STEP_IDLE;
            fail_code    <= '0;
            fail_slicer  <= NO_SLICER;
            train_cycles <= '0;
        end else begin
            timer <= timer + 1'b1;
            if (busy && train_cycles != '1)
                train_cycles <= train_cycles + 1'b1;

            case (state)
                START:
                    state <= BOOST;

                BOOST:
                    if (boost_fail) begin
                        state       <= FAIL;
                        fail_step   <= STEP_BOOST;
                        fail_code   <= boost_fail_code;
                        fail_slicer <= NO_SLICER;
                    end else if (boost_done) begin
                        state <= OFFSET;
                    end

                OFFSET:
                    if (offset_fail) begin
                        state       <= FAIL;
                        fail_step   <= STEP_OFFSET;
                        fail_code   <= offset_fail_code;
                        fail_slicer <= offset_fail_slicer;
                    end else if (offset_done) begin
                        state <= CENTRE;
                        timer <= '0;
                    end

                CENTRE, SCAN:
                    if (adapt_fail || timed_out) begin
                        state       <= FAIL;
                        fail_step   <= step;
                        fail_code   <= adapt_fail ? adapt_fail_code : CODE_TIMEOUT;
                        fail_slicer <= adapt_fail ? adapt_fail_slicer : NO_SLICER;
                    end else if (adapt_done) begin
                        if (state == CENTRE)
                            state <= LOCK;
                        else
                            state <= DONE;
                        timer <= '0;
                    end

                LOCK:
                    if (timed_out) begin
                        state       <= FAIL;
                        fail_step   <= STEP_LOCK;
                        fail_code   <= CODE_TIMEOUT;
                        fail_slicer <= NO_SLICER;
                    end else if (locked) begin
                        state <= SCAN;
                        timer <= '0;
                    end

                default: ;
            endcase
        end
    end

endmodule
