// ---------------------------------------------------------------------------
// thr_adapt.sv    middle-slicer centring and eye scans of every threshold
// ---------------------------------------------------------------------------

// rx_logic sets every count that a step's length depends on, so its derived
// time-outs follow any change here.
module thr_adapt #(
    parameter int SETTLE_CYCLES    = 36,
    parameter int SCAN_CYCLES      = 16,
    parameter int CENTRE_CYCLES    = 16,
    parameter int HALVINGS         = 8,
    parameter int COARSE_CODES     = 32,
    parameter int FINE_CODES       = 7,
    parameter int EVALUATE_CYCLES  = 6,
    parameter int CENTRE_MIN_CODES = 4,
    parameter int SIGNAL_CODES     = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        start_centre,
    input  logic        start_scan,
    input  logic [47:0] dec,
    input  logic [5:0]  error,
    output logic [47:0] thr,
    output logic        done,
    output logic        fail,
    output logic [2:0]  fail_slicer,
    output logic [3:0]  fail_code
);

    localparam int SLICERS = 6;

    // The centring window of 16 cycles of 8 decisions, less the last one,
    // is exactly one PRBS7 period. Halvings and coarse codes span the
    // 8-bit code, and a fine walk stays within one coarse step.
    if (CENTRE_CYCLES != 16 || HALVINGS != 8 || COARSE_CODES != 32
            || FINE_CODES < 1 || FINE_CODES > 7) begin : search_check
        $error("thr_adapt: the search counts do not fit the 8-bit code");
    end
    if (EVALUATE_CYCLES < SLICERS) begin : evaluate_check
        $error("thr_adapt: the evaluate pass is shorter than the slicers it serves");
    end

    localparam int PHASE_BITS = $clog2(SETTLE_CYCLES + SCAN_CYCLES + CENTRE_CYCLES
                                       + EVALUATE_CYCLES + 1);

    localparam logic [PHASE_BITS-1:0] SETTLE_LAST   = PHASE_BITS'(SETTLE_CYCLES - 1);
    localparam logic [PHASE_BITS-1:0] SCAN_LAST     = PHASE_BITS'(SCAN_CYCLES - 1);
    localparam logic [PHASE_BITS-1:0] CENTRE_LAST   = PHASE_BITS'(CENTRE_CYCLES - 1);
    localparam logic [PHASE_BITS-1:0] EVALUATE_LAST = PHASE_BITS'(EVALUATE_CYCLES - 1);
    localparam logic [8:0]            MIN_WIDTH     = 9'(CENTRE_MIN_CODES);

    localparam logic [7:0] HALF_PERIOD  = 8'd64;
    localparam logic [7:0] CODE_ZERO    = 8'h80;
    localparam logic [4:0] LAST_HALVING = 5'(HALVINGS - 1);
    localparam logic [4:0] LAST_COARSE  = 5'(COARSE_CODES - 1);
    localparam logic [4:0] LAST_FINE    = 5'(FINE_CODES);

    // signal check codes, SIGNAL_CODES either side of 0
    localparam logic [7:0] SIGNAL_HIGH = CODE_ZERO + 8'(SIGNAL_CODES);
    localparam logic [7:0] SIGNAL_LOW  = CODE_ZERO - 8'(SIGNAL_CODES);
    localparam logic [4:0] SIGNAL_STEP = 5'((128 + SIGNAL_CODES + 7) / 8);

    localparam logic [3:0] CODE_LOW_END  = 4'd1;
    localparam logic [3:0] CODE_HIGH_END = 4'd2;
    localparam logic [3:0] CODE_NO_RANGE = 4'd3;
    localparam logic [2:0] NO_SLICER     = 3'd7;

    typedef enum logic [2:0] {IDLE, SETTLE, MEASURE, EVALUATE, CHECK, APPLY, FINISH} state_t;
    typedef enum logic [2:0] {CENTRE_LOW, CENTRE_HIGH, COARSE, FINE_LOW, FINE_HIGH} mode_t;

    state_t                 state;
    mode_t                  mode;
    logic [PHASE_BITS-1:0]  phase;
    logic [PHASE_BITS-1:0]  measure_last;
    logic [4:0]             step;

    // Codes are offset binary inside the block, so code 128 is threshold 0.
    logic [5:0][7:0]        code;
    logic [5:0][7:0]        edge_low;
    logic [5:0][7:0]        edge_high;
    logic [1:0][7:0]        bound_low;
    logic [1:0][7:0]        bound_high;
    logic [1:0][7:0]        ones;
    logic [5:0]             clean;
    logic [5:0]             active;
    logic [5:0]             in_run;
    logic [5:0][4:0]        run_start;

    logic [7:0]             window_mask;
    logic                   runs_open;
    logic                   fine_continues;
    logic                   signal_wait;
    logic                   signal;

    // served slicer and its next state
    logic [2:0]             slicer;
    logic                   serving;
    logic [7:0]             served_code;
    logic [7:0]             served_low;
    logic [7:0]             served_high;
    logic                   served_active;
    logic                   served_clean;
    logic                   served_in_run;
    logic [4:0]             served_run_start;
    logic                   group;
    logic                   middle;
    logic [7:0]             next_code;
    logic [7:0]             next_low;
    logic [7:0]             next_high;
    logic [7:0]             next_bound_low;
    logic [7:0]             next_bound_high;
    logic                   next_active;
    logic                   next_in_run;
    logic [4:0]             next_run_start;
    logic [3:0]             fault;

    logic [7:0]             nudge_base;
    logic                   nudge_down;
    logic [7:0]             nudged;
    logic [7:0]             sum_a;
    logic [7:0]             sum_b;
    logic                   round_up;
    logic [7:0]             midpoint;
    logic [4:0]             run_first;
    logic                   run_wider;

    function automatic logic [7:0] count_ones(input logic [7:0] bits);
        count_ones = '0;
        for (int i = 0; i < 8; i++)
            count_ones = count_ones + {7'b0, bits[i]};
    endfunction

    always_comb begin
        measure_last   = (mode == CENTRE_LOW || mode == CENTRE_HIGH) ? CENTRE_LAST : SCAN_LAST;
        window_mask    = (phase == CENTRE_LAST) ? 8'h7f : 8'hff;
        fine_continues = step != LAST_FINE && runs_open;
    end

    // A one at or above SIGNAL_HIGH or a zero at or below SIGNAL_LOW shows
    // a signal.
    always_comb begin
        signal = 1'b0;
        for (int s = 0; s < SLICERS; s++)
            if ((code[s] >= SIGNAL_HIGH && dec[8*s +: 8] != '0)
                    || (code[s] <= SIGNAL_LOW && dec[8*s +: 8] != '1))
                signal = 1'b1;

        signal_wait = (mode == CENTRE_LOW && step == '0)
                   || (mode == COARSE && step == SIGNAL_STEP);
    end

    assign slicer  = 3'(phase);
    assign serving = phase < PHASE_BITS'(SLICERS);
    assign group   = slicer >= 3'd3;
    assign middle  = slicer == 3'd1 || slicer == 3'd4;

    // The code stays with its slicer's DAC, and the rest of the served
    // slicer's state turns through position 0.
    assign served_code        = code[slicer];
    assign served_low         = edge_low[0];
    assign served_high        = edge_high[0];
    assign served_active      = active[0];
    assign served_clean       = clean[0];
    assign served_in_run      = in_run[0];
    assign served_run_start   = run_start[0];

    // The widest run so far is held as its first and last coarse code in
    // the run edges, and a new run must be strictly wider.
    assign run_first = served_in_run ? served_run_start : step;
    assign run_wider = !served_active
                    || step - run_first > served_high[7:3] - served_low[7:3];

    // Evaluate, check and apply each serve one slicer a cycle, the one
    // numbered by the phase, through a single datapath.
    always_comb begin
        next_code        = served_code;
        next_low         = served_low;
        next_high        = served_high;
        next_bound_low   = bound_low[group];
        next_bound_high  = bound_high[group];
        next_active      = served_active;
        next_in_run      = served_in_run;
        next_run_start   = served_run_start;
        fault            = '0;

        // shared arithmetic
        nudge_base = served_code;
        nudge_down = 1'b0;
        case (mode)
            CENTRE_HIGH:
                nudge_down = 1'b1;
            COARSE:
                if (state != EVALUATE) begin
                    nudge_base = served_low;
                    nudge_down = 1'b1;
                end
            FINE_LOW:
                if (fine_continues)
                    nudge_down = 1'b1;
                else
                    nudge_base = served_high;
            default: ;
        endcase
        nudged = nudge_base + (nudge_down ? 8'hff : 8'h01);

        sum_a    = served_low;
        sum_b    = served_high;
        round_up = 1'b0;
        if (state == EVALUATE && mode == CENTRE_LOW) begin
            if (ones[group] <= HALF_PERIOD) begin
                sum_a = bound_low[group];
                sum_b = served_code;
            end else begin
                sum_a = nudged;
                sum_b = bound_high[group];
            end
        end else if (state == EVALUATE && mode == CENTRE_HIGH) begin
            round_up = 1'b1;
            if (ones[group] >= HALF_PERIOD) begin
                sum_a = served_code;
                sum_b = bound_high[group];
            end else begin
                sum_a = bound_low[group];
                sum_b = nudged;
            end
        end
        midpoint = 8'(({1'b0, sum_a} + {1'b0, sum_b} + {8'b0, round_up}) >> 1);


        case (state)
            EVALUATE:
                case (mode)
                    // lowest code, at most 64 ones
                    CENTRE_LOW:
                        if (middle) begin
                            if (ones[group] <= HALF_PERIOD) begin
                                next_bound_high = served_code;
                                next_low        = served_code;
                            end else begin
                                next_bound_low = nudged;
                                next_low       = nudged;
                            end
                            next_code = midpoint;
                            if (step == LAST_HALVING) begin
                                next_bound_low  = 8'd0;
                                next_bound_high = 8'd255;
                                next_code       = CODE_ZERO;
                            end
                        end

                    // highest code, at least 64 ones
                    CENTRE_HIGH:
                        if (middle) begin
                            if (ones[group] >= HALF_PERIOD) begin
                                next_bound_low = served_code;
                                next_high      = served_code;
                            end else begin
                                next_bound_high = nudged;
                                next_high       = nudged;
                            end
                            next_code = midpoint;
                        end

                    // widest clean coarse run, active once one is found
                    COARSE: begin
                        next_in_run    = served_clean;
                        next_run_start = run_first;
                        if (served_clean && run_wider) begin
                            next_low    = {run_first, 3'b000};
                            next_high   = {step, 3'b000};
                            next_active = 1'b1;
                        end
                        next_code = {step + 5'd1, 3'b000};
                    end

                    // run edges code by code
                    FINE_LOW: begin
                        if (served_active && served_clean) begin
                            next_low  = served_code;
                            next_code = nudged;
                        end else begin
                            next_active = 1'b0;
                        end
                        if (!fine_continues) begin
                            next_active = 1'b1;
                            next_code   = nudged;
                        end
                    end

                    FINE_HIGH:
                        if (served_active && served_clean) begin
                            next_high = served_code;
                            if (served_code != 8'd255)
                                next_code = nudged;
                            else
                                next_active = 1'b0;
                        end else begin
                            next_active = 1'b0;
                        end

                    default: ;
                endcase

            // result checks
            CHECK:
                case (mode)
                    CENTRE_HIGH:
                        if (middle) begin
                            if (served_high < served_low
                                    || {1'b0, served_high} - {1'b0, served_low}
                                       + 9'd1 < MIN_WIDTH)
                                fault = CODE_NO_RANGE;
                            else if (served_low == 8'd0)
                                fault = CODE_LOW_END;
                            else if (served_high == 8'd255)
                                fault = CODE_HIGH_END;
                        end
                    COARSE:
                        if (!served_active)
                            fault = CODE_NO_RANGE;
                        else if (served_low == 8'd0)
                            fault = CODE_LOW_END;
                    FINE_HIGH:
                        if (served_high == 8'd255)
                            fault = CODE_HIGH_END;
                    default: ;
                endcase

            // fine pass start or centre
            APPLY:
                if (mode == COARSE) begin
                    next_code   = nudged;
                    next_active = 1'b1;
                end else if (mode == FINE_HIGH || middle) begin
                    next_code = midpoint;
                end

            default: ;
        endcase
    end

    // search and scan
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state       <= IDLE;
            mode        <= CENTRE_LOW;
            phase       <= '0;
            step        <= '0;
            code        <= {SLICERS{CODE_ZERO}};
            done        <= 1'b0;
            fail        <= 1'b0;
            fail_slicer <= NO_SLICER;
            fail_code   <= '0;
        end else if (clear) begin
            state       <= IDLE;
            code        <= {SLICERS{CODE_ZERO}};
            done        <= 1'b0;
            fail        <= 1'b0;
            fail_slicer <= NO_SLICER;
            fail_code   <= '0;
        end else if (start_centre) begin
            state       <= SETTLE;
            mode        <= CENTRE_LOW;
            phase       <= '0;
            step        <= '0;
            done        <= 1'b0;
            fail        <= 1'b0;
            fail_slicer <= NO_SLICER;
            fail_code   <= '0;
            for (int i = 0; i < 2; i++) begin
                bound_low[i]    <= 8'd0;
                bound_high[i]   <= 8'd255;
                code[3*i]       <= SIGNAL_LOW;
                code[3*i + 1]   <= 8'd127;
                code[3*i + 2]   <= SIGNAL_HIGH;
            end
        end else if (start_scan) begin
            state       <= SETTLE;
            mode        <= COARSE;
            phase       <= '0;
            step        <= '0;
            code        <= '0;
            active      <= '0;
            in_run      <= '0;
            done        <= 1'b0;
            fail        <= 1'b0;
            fail_slicer <= NO_SLICER;
            fail_code   <= '0;
        end else begin
            case (state)
                // Centring and the coarse scan each wait once for a signal,
                // and a signal that never comes ends in the time-out. Scan
                // errors without a signal would read as a closed eye.
                SETTLE: begin
                    phase <= phase + 1'b1;
                    if (phase == SETTLE_LAST) begin
                        phase <= '0;
                        if (!signal_wait || signal) begin
                            state <= MEASURE;
                            ones  <= '0;
                            clean <= '1;
                        end
                    end
                end

                // The fine pass's decision to go on is taken here, before
                // the evaluate pass changes any slicer's active flag.
                MEASURE: begin
                    phase <= phase + 1'b1;
                    for (int i = 0; i < 2; i++)
                        ones[i] <= ones[i] + count_ones(dec[8*(3*i + 1) +: 8] & window_mask);
                    clean <= clean & ~error;
                    if (phase == measure_last) begin
                        state     <= EVALUATE;
                        phase     <= '0;
                        runs_open <= (active & clean & ~error) != '0;
                    end
                end

                EVALUATE: begin
                    phase <= phase + 1'b1;
                    if (serving) begin
                        code[slicer] <= next_code;
                        if (middle) begin
                            bound_low[group]  <= next_bound_low;
                            bound_high[group] <= next_bound_high;
                        end
                    end

                    if (phase == EVALUATE_LAST) begin
                        state <= SETTLE;
                        phase <= '0;
                        step  <= step + 1'b1;
                        case (mode)
                            CENTRE_LOW:
                                if (step == LAST_HALVING) begin
                                    mode <= CENTRE_HIGH;
                                    step <= '0;
                                end
                            CENTRE_HIGH:
                                if (step == LAST_HALVING)
                                    state <= CHECK;
                            COARSE:
                                if (step == LAST_COARSE)
                                    state <= CHECK;
                            FINE_LOW:
                                if (!fine_continues) begin
                                    mode <= FINE_HIGH;
                                    step <= 5'd1;
                                end
                            FINE_HIGH:
                                if (!fine_continues)
                                    state <= CHECK;
                            default: state <= IDLE;
                        endcase
                    end
                end

                // Every slicer is checked before any result is applied,
                // so a failure leaves every code as the search left it.
                // The lowest failing slicer is named.
                CHECK: begin
                    phase <= phase + 1'b1;
                    if (serving && fault != '0 && fail_slicer == NO_SLICER) begin
                        fail_slicer <= slicer;
                        fail_code   <= fault;
                    end
                    if (phase == EVALUATE_LAST) begin
                        phase <= '0;
                        if (fail_slicer != NO_SLICER || (serving && fault != '0)) begin
                            state <= IDLE;
                            fail  <= 1'b1;
                        end else begin
                            state <= APPLY;
                        end
                    end
                end

                APPLY: begin
                    phase <= phase + 1'b1;
                    if (serving)
                        code[slicer] <= next_code;
                    if (phase == EVALUATE_LAST) begin
                        phase <= '0;
                        if (mode == COARSE) begin
                            state <= SETTLE;
                            mode  <= FINE_LOW;
                            step  <= 5'd1;
                        end else begin
                            state <= FINISH;
                        end
                    end
                end

                FINISH: begin
                    phase <= phase + 1'b1;
                    if (phase == SETTLE_LAST) begin
                        state <= IDLE;
                        done  <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase

            // The served slicer's state sits at position 0. Each served
            // cycle turns the states by one, and a pass turns them once
            // round, back to the slicers' own positions.
            if ((state == EVALUATE || state == CHECK || state == APPLY) && serving) begin
                edge_low    <= {next_low, edge_low[5:1]};
                edge_high   <= {next_high, edge_high[5:1]};
                active      <= {next_active, active[5:1]};
                clean       <= {clean[0], clean[5:1]};
                in_run      <= {next_in_run, in_run[5:1]};
                run_start   <= {next_run_start, run_start[5:1]};
            end
        end
    end

    always_comb
        for (int s = 0; s < SLICERS; s++)
            thr[8*s +: 8] = code[s] ^ CODE_ZERO;

endmodule
