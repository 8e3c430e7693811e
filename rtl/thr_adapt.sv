// ---------------------------------------------------------------------------
// thr_adapt.sv    middle-slicer centring and eye scans of every threshold
// ---------------------------------------------------------------------------

module thr_adapt #(
    parameter int SETTLE_CYCLES    = 36,
    parameter int SCAN_CYCLES      = 16,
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

    // The centring window is 16 cycles of 8 decisions with the last one
    // dropped, which leaves exactly one PRBS7 period of 127 decisions.
    localparam int CENTRE_CYCLES = 16;
    localparam int PHASE_BITS    = $clog2(SETTLE_CYCLES + SCAN_CYCLES + CENTRE_CYCLES + 1);

    localparam logic [PHASE_BITS-1:0] SETTLE_LAST = PHASE_BITS'(SETTLE_CYCLES - 1);
    localparam logic [PHASE_BITS-1:0] SCAN_LAST   = PHASE_BITS'(SCAN_CYCLES - 1);
    localparam logic [PHASE_BITS-1:0] CENTRE_LAST = PHASE_BITS'(CENTRE_CYCLES - 1);
    localparam logic [8:0]            MIN_WIDTH   = 9'(CENTRE_MIN_CODES);

    localparam logic [7:0] HALF_PERIOD  = 8'd64;
    localparam logic [7:0] CODE_ZERO    = 8'h80;
    localparam logic [4:0] LAST_HALVING = 5'd7;
    localparam logic [4:0] LAST_COARSE  = 5'd31;
    localparam logic [4:0] LAST_FINE    = 5'd7;

    // signal check codes, SIGNAL_CODES either side of 0
    localparam logic [7:0] SIGNAL_HIGH = CODE_ZERO + 8'(SIGNAL_CODES);
    localparam logic [7:0] SIGNAL_LOW  = CODE_ZERO - 8'(SIGNAL_CODES);
    localparam logic [4:0] SIGNAL_STEP = 5'((128 + SIGNAL_CODES + 7) / 8);

    localparam logic [3:0] CODE_LOW_END  = 4'd1;
    localparam logic [3:0] CODE_HIGH_END = 4'd2;
    localparam logic [3:0] CODE_NO_RANGE = 4'd3;
    localparam logic [2:0] NO_SLICER     = 3'd7;

    typedef enum logic [2:0] {IDLE, SETTLE, MEASURE, EVALUATE, CHECK, FINISH} state_t;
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
    logic [5:0][4:0]        run_start;
    logic [5:0][5:0]        run_length;
    logic [5:0][4:0]        best_start;
    logic [5:0][5:0]        best_length;

    logic [5:0][3:0]        fault;
    logic [2:0]             first_fault;
    logic [7:0]             window_mask;
    logic                   fine_continues;
    logic                   signal_wait;
    logic                   signal;

    function automatic logic [7:0] count_ones(input logic [7:0] bits);
        count_ones = '0;
        for (int i = 0; i < 8; i++)
            count_ones = count_ones + {7'b0, bits[i]};
    endfunction

    function automatic logic [7:0] midpoint_down(input logic [7:0] a, input logic [7:0] b);
        midpoint_down = 8'(({1'b0, a} + {1'b0, b}) >> 1);
    endfunction

    function automatic logic [7:0] midpoint_up(input logic [7:0] a, input logic [7:0] b);
        midpoint_up = 8'(({1'b0, a} + {1'b0, b} + 9'd1) >> 1);
    endfunction

    // result checks
    always_comb begin
        fault = '0;
        for (int s = 0; s < 6; s++) begin
            case (mode)
                CENTRE_HIGH:
                    if (s == 1 || s == 4) begin
                        if (edge_high[s] < edge_low[s]
                                || {1'b0, edge_high[s]} - {1'b0, edge_low[s]} + 9'd1 < MIN_WIDTH)
                            fault[s] = CODE_NO_RANGE;
                        else if (edge_low[s] == 8'd0)
                            fault[s] = CODE_LOW_END;
                        else if (edge_high[s] == 8'd255)
                            fault[s] = CODE_HIGH_END;
                    end
                COARSE:
                    if (best_length[s] == '0)
                        fault[s] = CODE_NO_RANGE;
                    else if (best_start[s] == '0)
                        fault[s] = CODE_LOW_END;
                FINE_HIGH:
                    if (edge_high[s] == 8'd255)
                        fault[s] = CODE_HIGH_END;
                default: ;
            endcase
        end

        first_fault = NO_SLICER;
        for (int s = 5; s >= 0; s--)
            if (fault[s] != '0)
                first_fault = 3'(s);

        measure_last   = (mode == CENTRE_LOW || mode == CENTRE_HIGH) ? CENTRE_LAST : SCAN_LAST;
        window_mask    = (phase == CENTRE_LAST) ? 8'h7f : 8'hff;
        fine_continues = step != LAST_FINE && (active & clean) != '0;
    end

    // A one at or above SIGNAL_HIGH or a zero at or below SIGNAL_LOW shows
    // a signal.
    always_comb begin
        signal = 1'b0;
        for (int s = 0; s < 6; s++)
            if ((code[s] >= SIGNAL_HIGH && dec[8*s +: 8] != '0)
                    || (code[s] <= SIGNAL_LOW && dec[8*s +: 8] != '1))
                signal = 1'b1;

        signal_wait = (mode == CENTRE_LOW && step == '0)
                   || (mode == COARSE && step == SIGNAL_STEP);
    end

    // search and scan
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state       <= IDLE;
            mode        <= CENTRE_LOW;
            phase       <= '0;
            step        <= '0;
            code        <= {6{CODE_ZERO}};
            edge_low    <= '0;
            edge_high   <= '0;
            bound_low   <= '0;
            bound_high  <= '0;
            ones        <= '0;
            clean       <= '0;
            active      <= '0;
            run_start   <= '0;
            run_length  <= '0;
            best_start  <= '0;
            best_length <= '0;
            done        <= 1'b0;
            fail        <= 1'b0;
            fail_slicer <= NO_SLICER;
            fail_code   <= '0;
        end else if (clear) begin
            state       <= IDLE;
            code        <= {6{CODE_ZERO}};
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
                code[3*i + 1]   <= midpoint_down(8'd0, 8'd255);
                code[3*i + 2]   <= SIGNAL_HIGH;
            end
        end else if (start_scan) begin
            state       <= SETTLE;
            mode        <= COARSE;
            phase       <= '0;
            step        <= '0;
            code        <= '0;
            run_start   <= '0;
            run_length  <= '0;
            best_start  <= '0;
            best_length <= '0;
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

                MEASURE: begin
                    phase <= phase + 1'b1;
                    for (int i = 0; i < 2; i++)
                        ones[i] <= ones[i] + count_ones(dec[8*(3*i + 1) +: 8] & window_mask);
                    clean <= clean & ~error;
                    if (phase == measure_last)
                        state <= EVALUATE;
                end

                EVALUATE: begin
                    state <= SETTLE;
                    phase <= '0;
                    step  <= step + 1'b1;

                    case (mode)
                        // lowest code, at most 64 ones
                        CENTRE_LOW: begin
                            for (int i = 0; i < 2; i++) begin
                                if (ones[i] <= HALF_PERIOD) begin
                                    bound_high[i]     <= code[3*i + 1];
                                    edge_low[3*i + 1] <= code[3*i + 1];
                                    code[3*i + 1]     <= midpoint_down(bound_low[i], code[3*i + 1]);
                                end else begin
                                    bound_low[i]      <= code[3*i + 1] + 8'd1;
                                    edge_low[3*i + 1] <= code[3*i + 1] + 8'd1;
                                    code[3*i + 1]     <= midpoint_down(code[3*i + 1] + 8'd1,
                                                                       bound_high[i]);
                                end
                            end
                            if (step == LAST_HALVING) begin
                                mode <= CENTRE_HIGH;
                                step <= '0;
                                for (int i = 0; i < 2; i++) begin
                                    bound_low[i]  <= 8'd0;
                                    bound_high[i] <= 8'd255;
                                    code[3*i + 1] <= midpoint_up(8'd0, 8'd255);
                                end
                            end
                        end

                        // highest code, at least 64 ones
                        CENTRE_HIGH: begin
                            for (int i = 0; i < 2; i++) begin
                                if (ones[i] >= HALF_PERIOD) begin
                                    bound_low[i]       <= code[3*i + 1];
                                    edge_high[3*i + 1] <= code[3*i + 1];
                                    code[3*i + 1]      <= midpoint_up(code[3*i + 1], bound_high[i]);
                                end else begin
                                    bound_high[i]      <= code[3*i + 1] - 8'd1;
                                    edge_high[3*i + 1] <= code[3*i + 1] - 8'd1;
                                    code[3*i + 1]      <= midpoint_up(bound_low[i],
                                                                      code[3*i + 1] - 8'd1);
                                end
                            end
                            if (step == LAST_HALVING)
                                state <= CHECK;
                        end

                        // widest clean coarse run
                        COARSE: begin
                            for (int s = 0; s < 6; s++) begin
                                if (clean[s]) begin
                                    if (run_length[s] == '0)
                                        run_start[s] <= step;
                                    run_length[s] <= run_length[s] + 1'b1;
                                    if (run_length[s] + 6'd1 > best_length[s]) begin
                                        best_length[s] <= run_length[s] + 6'd1;
                                        best_start[s]  <= (run_length[s] == '0) ? step
                                                                               : run_start[s];
                                    end
                                end else begin
                                    run_length[s] <= '0;
                                end
                                code[s] <= {step + 5'd1, 3'b000};
                            end
                            if (step == LAST_COARSE)
                                state <= CHECK;
                        end

                        // run edges code by code
                        FINE_LOW: begin
                            for (int s = 0; s < 6; s++) begin
                                if (active[s] && clean[s]) begin
                                    edge_low[s] <= code[s];
                                    code[s]     <= code[s] - 8'd1;
                                end else begin
                                    active[s] <= 1'b0;
                                end
                            end
                            if (!fine_continues) begin
                                mode   <= FINE_HIGH;
                                step   <= 5'd1;
                                active <= '1;
                                for (int s = 0; s < 6; s++)
                                    code[s] <= edge_high[s] + 8'd1;
                            end
                        end

                        FINE_HIGH: begin
                            for (int s = 0; s < 6; s++) begin
                                if (active[s] && clean[s]) begin
                                    edge_high[s] <= code[s];
                                    if (code[s] != 8'd255)
                                        code[s] <= code[s] + 8'd1;
                                    else
                                        active[s] <= 1'b0;
                                end else begin
                                    active[s] <= 1'b0;
                                end
                            end
                            if (!fine_continues)
                                state <= CHECK;
                        end

                        default: state <= IDLE;
                    endcase
                end

                CHECK: begin
                    phase <= '0;
                    if (first_fault != NO_SLICER) begin
                        state       <= IDLE;
                        fail        <= 1'b1;
                        fail_slicer <= first_fault;
                        fail_code   <= fault[first_fault];
                    end else if (mode == COARSE) begin
                        state  <= SETTLE;
                        mode   <= FINE_LOW;
                        step   <= 5'd1;
                        active <= '1;
                        for (int s = 0; s < 6; s++) begin
                            edge_low[s]  <= {best_start[s], 3'b000};
                            edge_high[s] <= {best_start[s] + 5'(best_length[s]) - 5'd1, 3'b000};
                            code[s]      <= {best_start[s], 3'b000} - 8'd1;
                        end
                    end else begin
                        state <= FINISH;
                        for (int s = 0; s < 6; s++)
                            if (mode == FINE_HIGH || s == 1 || s == 4)
                                code[s] <= midpoint_down(edge_low[s], edge_high[s]);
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
        end
    end

    always_comb
        for (int s = 0; s < 6; s++)
            thr[8*s +: 8] = code[s] ^ CODE_ZERO;

endmodule
