// ---------------------------------------------------------------------------
// rx_logic.sv    receiver training logic top
// ---------------------------------------------------------------------------

module rx_logic #(
    parameter int SETTLE_CYCLES = 36,
    parameter int VOTE_CYCLES   = 16,
    parameter int SCAN_CYCLES   = 16,
    parameter int LOCK_CYCLES   = 16
) (
    input  logic        clk2g,
    input  logic        clk1g,
    input  logic        rst_n,
    input  logic [23:0] d,
    input  logic [4:0]  reg_addr,
    input  logic        reg_write,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,
    output logic        cal,
    output logic [35:0] trim,
    output logic [35:0] trim_b,
    output logic [47:0] thr,
    output logic [47:0] thr_b,
    output logic [31:0] word,
    output logic        word_valid,
    output logic        done,
    output logic        fail,
    output logic [2:0]  fail_step,
    output logic [2:0]  fail_slicer,
    input  logic        rc_flip,
    output logic        rc_rst,
    output logic        rc_swap,
    output logic [2:0]  boost
);

    // Counts of the searches, passed to the blocks that run them. Each is
    // set once here, and every step length below follows from them.
    localparam int TRIM_BITS       = 6;
    localparam int CENTRE_WINDOW   = 16;
    localparam int HALVINGS        = 8;
    localparam int COARSE_CODES    = 32;
    localparam int FINE_CODES      = 7;
    localparam int EVALUATE_CYCLES = 6;

    // RC calibration. The replica discharges with a time constant of at
    // most 0.4 ns, so 20 ns would do, and 32 cycles also cover the
    // comparator's return and the synchronizer's flush. A run still
    // counting past the sum's upper bound already puts the sum outside the
    // count table, so its time-out ends it there.
    localparam int RC_RESET_CYCLES = 32;
    localparam int RC_SYNC_LATENCY = 2;
    localparam int RC_SUM_MIN      = 140;
    localparam int RC_SUM_MAX      = 280;

    // Step lengths in clk1g cycles. A threshold slot ends in an evaluate
    // pass, and a search ends in a check pass and an apply pass, each of
    // EVALUATE_CYCLES, then a settling count and the cycle that hands over.
    localparam int OFFSET_SLOT = SETTLE_CYCLES + VOTE_CYCLES + 1;
    localparam int CENTRE_SLOT = SETTLE_CYCLES + CENTRE_WINDOW + EVALUATE_CYCLES;
    localparam int SCAN_SLOT   = SETTLE_CYCLES + SCAN_CYCLES + EVALUATE_CYCLES;
    localparam int RESULT_PASS = 2 * EVALUATE_CYCLES;

    localparam int OFFSET_LENGTH = TRIM_BITS * OFFSET_SLOT + SETTLE_CYCLES + 1;
    localparam int CENTRE_LENGTH = 2 * HALVINGS * CENTRE_SLOT + RESULT_PASS + SETTLE_CYCLES + 1;
    localparam int LOCK_LENGTH   = 2 * LOCK_CYCLES + 1;
    localparam int SCAN_LENGTH   = (COARSE_CODES + 2 * FINE_CODES) * SCAN_SLOT
                                 + 2 * RESULT_PASS + SETTLE_CYCLES + 1;

    // Time-outs leave two measurement slots beyond the longest length,
    // room for a settling wait repeated while a step waits for its input.
    // Lock has no fixed length, as a failed window starts it again, so its
    // time-out allows sixteen attempts.
    localparam int LOCK_ATTEMPTS = 16;

    // Each RC run ends at its flip or its own time-out, so the step's
    // longest length, two runs that reach it and the cycle that decides
    // the code, is its time-out.
    localparam int RC_RUN_TIMEOUT_CYCLES = RC_SUM_MAX + 1 + RC_SYNC_LATENCY;
    localparam int BOOST_TIMEOUT_CYCLES  = 2 * (RC_RESET_CYCLES + RC_RUN_TIMEOUT_CYCLES) + 1;

    localparam int OFFSET_TIMEOUT_CYCLES = OFFSET_LENGTH + 2 * OFFSET_SLOT;
    localparam int CENTRE_TIMEOUT_CYCLES = CENTRE_LENGTH + 2 * CENTRE_SLOT;
    localparam int LOCK_TIMEOUT_CYCLES   = LOCK_ATTEMPTS * LOCK_LENGTH;
    localparam int SCAN_TIMEOUT_CYCLES   = SCAN_LENGTH + 2 * SCAN_SLOT;

    // training budget, 10.7 us against the 20 us limit
    localparam int BOOST_BUDGET_CYCLES  = 1000;
    localparam int OFFSET_BUDGET_CYCLES = 1000;
    localparam int CENTRE_BUDGET_CYCLES = 1200;
    localparam int LOCK_BUDGET_CYCLES   = 1000;
    localparam int SCAN_BUDGET_CYCLES   = 6500;

    if (BOOST_TIMEOUT_CYCLES > BOOST_BUDGET_CYCLES) begin : boost_budget_check
        $error("rx_logic: the RC calibration's time-out exceeds its budget");
    end
    if (OFFSET_TIMEOUT_CYCLES > OFFSET_BUDGET_CYCLES) begin : offset_budget_check
        $error("rx_logic: the offset time-out exceeds the offset budget");
    end
    if (CENTRE_TIMEOUT_CYCLES > CENTRE_BUDGET_CYCLES) begin : centre_budget_check
        $error("rx_logic: the centring time-out exceeds the centring budget");
    end
    if (LOCK_TIMEOUT_CYCLES > LOCK_BUDGET_CYCLES) begin : lock_budget_check
        $error("rx_logic: the lock time-out exceeds the lock budget");
    end
    if (SCAN_TIMEOUT_CYCLES > SCAN_BUDGET_CYCLES) begin : scan_budget_check
        $error("rx_logic: the scan time-out exceeds the scan budget");
    end

    logic        logic_rst_n;
    logic [47:0] dec;
    logic        restart;
    logic        clear;
    logic        clear_counts;
    logic        boost_start;
    logic        boost_done;
    logic        boost_fail;
    logic [3:0]  boost_fail_code;
    logic        rc_hold;
    logic        rc_swapped;
    logic [2:0]  boost_code;
    logic [3:0]  loss_offset;
    logic [8:0]  count_straight;
    logic [8:0]  count_swapped;
    logic [9:0]  rc_sum;
    logic [2:0]  table_code;
    logic        offset_start;
    // The calibration busy flag is calibrating, which drives cal.
    /* verilator lint_off UNUSEDSIGNAL */
    logic        offset_busy;
    /* verilator lint_on UNUSEDSIGNAL */
    logic        offset_done;
    logic        offset_fail;
    logic        calibrating;
    logic [2:0]  offset_fail_slicer;
    logic [3:0]  offset_fail_code;
    logic        centre_start;
    logic        scan_start;
    logic        adapt_done;
    logic        adapt_fail;
    logic [2:0]  adapt_fail_slicer;
    logic [3:0]  adapt_fail_code;
    logic        acquire;
    logic        prbs_match;
    logic        locked;
    logic [5:0]  error;
    logic [95:0] error_count;
    logic        busy;
    logic        word_ready;
    logic        trained;
    logic        failed;
    logic [2:0]  step;
    logic [3:0]  fail_code;
    logic [31:0] train_cycles;

    reset_sync reset (
        .clk        (clk1g),
        .rst_n,
        .sync_rst_n (logic_rst_n)
    );

    rx_deser deser (
        .clk2g, .clk1g, .d,
        .rst_n (logic_rst_n),
        .dec, .word,
        .word_valid (word_ready)
    );

    boost_cal #(
        .RESET_CYCLES       (RC_RESET_CYCLES),
        .SYNC_LATENCY       (RC_SYNC_LATENCY),
        .SUM_MIN            (RC_SUM_MIN),
        .SUM_MAX            (RC_SUM_MAX),
        .RUN_TIMEOUT_CYCLES (RC_RUN_TIMEOUT_CYCLES)
    ) rc (
        .clk         (clk1g),
        .rst_n       (logic_rst_n),
        .start       (boost_start),
        .loss_offset (loss_offset),
        .rc_flip,
        .rc_rst      (rc_hold),
        .rc_swap     (rc_swapped),
        .boost       (boost_code),
        .done        (boost_done),
        .fail        (boost_fail),
        .fail_code   (boost_fail_code),
        .count_straight,
        .count_swapped,
        .sum         (rc_sum),
        .table_code
    );

    offset_cal #(
        .SETTLE_CYCLES  (SETTLE_CYCLES),
        .VOTE_CYCLES    (VOTE_CYCLES),
        .TRIM_BITS      (TRIM_BITS),
        .TIMEOUT_CYCLES (OFFSET_TIMEOUT_CYCLES)
    ) offset (
        .clk         (clk1g),
        .rst_n       (logic_rst_n),
        .start       (offset_start),
        .dec,
        .prbs_match,
        .cal         (calibrating),
        .trim,
        .busy        (offset_busy),
        .done        (offset_done),
        .fail        (offset_fail),
        .fail_slicer (offset_fail_slicer),
        .fail_code   (offset_fail_code)
    );

    thr_adapt #(
        .SETTLE_CYCLES   (SETTLE_CYCLES),
        .SCAN_CYCLES     (SCAN_CYCLES),
        .CENTRE_CYCLES   (CENTRE_WINDOW),
        .HALVINGS        (HALVINGS),
        .COARSE_CODES    (COARSE_CODES),
        .FINE_CODES      (FINE_CODES),
        .EVALUATE_CYCLES (EVALUATE_CYCLES)
    ) adapt (
        .clk          (clk1g),
        .rst_n        (logic_rst_n),
        .clear,
        .start_centre (centre_start),
        .start_scan   (scan_start),
        .dec,
        .error,
        .thr,
        .done         (adapt_done),
        .fail         (adapt_fail),
        .fail_slicer  (adapt_fail_slicer),
        .fail_code    (adapt_fail_code)
    );

    prbs7_check #(
        .LOCK_CYCLES (LOCK_CYCLES)
    ) check (
        .clk          (clk1g),
        .rst_n        (logic_rst_n),
        .clear,
        .acquire,
        .count_enable (trained),
        .clear_counts,
        .dec,
        .prbs_match,
        .locked,
        .error,
        .error_count
    );

    train_seq #(
        .CENTRE_TIMEOUT_CYCLES (CENTRE_TIMEOUT_CYCLES),
        .LOCK_TIMEOUT_CYCLES   (LOCK_TIMEOUT_CYCLES),
        .SCAN_TIMEOUT_CYCLES   (SCAN_TIMEOUT_CYCLES)
    ) sequencer (
        .clk          (clk1g),
        .rst_n        (logic_rst_n),
        .restart,
        .clear,
        .boost_start,
        .boost_done,
        .boost_fail,
        .boost_fail_code,
        .offset_start,
        .offset_done,
        .offset_fail,
        .offset_fail_slicer,
        .offset_fail_code,
        .centre_start,
        .scan_start,
        .adapt_done,
        .adapt_fail,
        .adapt_fail_slicer,
        .adapt_fail_code,
        .acquire,
        .locked,
        .busy,
        .done         (trained),
        .fail         (failed),
        .step,
        .fail_step,
        .fail_code,
        .fail_slicer,
        .train_cycles
    );

    rx_regs regs (
        .clk          (clk1g),
        .rst_n        (logic_rst_n),
        .reg_addr,
        .reg_write,
        .reg_wdata,
        .reg_rdata,
        .restart,
        .clear_counts,
        .loss_offset,
        .busy,
        .done         (trained),
        .fail         (failed),
        .locked,
        .step,
        .fail_step,
        .fail_code,
        .fail_slicer,
        .train_cycles,
        .error_count,
        .trim,
        .thr,
        .boost       (boost_code),
        .table_code,
        .rc_sum,
        .count_straight,
        .count_swapped
    );

    // Status outputs
    // The divider holds the clocks while rst_n is low, so the registers
    // behind these outputs take their reset only on the first clk1g edge
    // after release. The retimed reset falls at once with rst_n and holds
    // the outputs low until then.
    assign cal        = calibrating && logic_rst_n;
    assign word_valid = word_ready && logic_rst_n;
    assign done       = trained && logic_rst_n;
    assign fail       = failed && logic_rst_n;

    // The replica stays held and the code typical in the same window.
    assign rc_rst  = rc_hold || !logic_rst_n;
    assign rc_swap = rc_swapped && logic_rst_n;
    assign boost   = logic_rst_n ? boost_code : 3'd3;

    // Every DAC code bit is driven in both polarities, so the DAC legs
    // need no code inverters of their own.
    assign trim_b = ~trim;
    assign thr_b  = ~thr;

endmodule
