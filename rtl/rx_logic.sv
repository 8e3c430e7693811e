// ---------------------------------------------------------------------------
// rx_logic.sv    receiver training logic top
// ---------------------------------------------------------------------------

module rx_logic (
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
    output logic [47:0] thr,
    output logic [31:0] word,
    output logic        word_valid,
    output logic        done,
    output logic        fail,
    output logic [2:0]  fail_step,
    output logic [2:0]  fail_slicer
);

    logic        logic_rst_n;
    logic [47:0] dec;
    logic        restart;
    logic        clear;
    logic        clear_counts;
    logic        offset_start;
    // The calibration busy flag is the cal output itself.
    /* verilator lint_off UNUSEDSIGNAL */
    logic        offset_busy;
    /* verilator lint_on UNUSEDSIGNAL */
    logic        offset_done;
    logic        offset_fail;
    logic [2:0]  offset_fail_slicer;
    logic [3:0]  offset_fail_code;
    logic        centre_start;
    logic        scan_start;
    logic        adapt_done;
    logic        adapt_fail;
    logic [2:0]  adapt_fail_slicer;
    logic [3:0]  adapt_fail_code;
    logic        acquire;
    logic        locked;
    logic [5:0]  error;
    logic [95:0] error_count;
    logic        busy;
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
        .dec, .word, .word_valid
    );

    offset_cal offset (
        .clk         (clk1g),
        .rst_n       (logic_rst_n),
        .start       (offset_start),
        .dec,
        .cal,
        .trim,
        .busy        (offset_busy),
        .done        (offset_done),
        .fail        (offset_fail),
        .fail_slicer (offset_fail_slicer),
        .fail_code   (offset_fail_code)
    );

    thr_adapt adapt (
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

    prbs7_check check (
        .clk          (clk1g),
        .rst_n        (logic_rst_n),
        .clear,
        .acquire,
        .count_enable (done),
        .clear_counts,
        .dec,
        .locked,
        .error,
        .error_count
    );

    train_seq sequencer (
        .clk          (clk1g),
        .rst_n        (logic_rst_n),
        .restart,
        .clear,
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
        .done,
        .fail,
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
        .busy,
        .done,
        .fail,
        .locked,
        .step,
        .fail_step,
        .fail_code,
        .fail_slicer,
        .train_cycles,
        .error_count,
        .trim,
        .thr
    );

endmodule
