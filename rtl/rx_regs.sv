// ---------------------------------------------------------------------------
// rx_regs.sv    control and status registers of the training logic
// ---------------------------------------------------------------------------

module rx_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  reg_addr,
    input  logic        reg_write,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] reg_rdata,
    output logic        restart,
    output logic        clear_counts,
    output logic [3:0]  loss_offset,
    input  logic        busy,
    input  logic        done,
    input  logic        fail,
    input  logic        locked,
    input  logic [2:0]  step,
    input  logic [2:0]  fail_step,
    input  logic [3:0]  fail_code,
    input  logic [2:0]  fail_slicer,
    input  logic [31:0] train_cycles,
    input  logic [95:0] error_count,
    input  logic [35:0] trim,
    input  logic [47:0] thr,
    input  logic [2:0]  boost,
    input  logic [2:0]  table_code,
    input  logic [9:0]  rc_sum,
    input  logic [8:0]  count_straight,
    input  logic [8:0]  count_swapped
);

    localparam logic [4:0] ADDR_CONTROL = 5'h00;
    localparam logic [4:0] ADDR_STATUS  = 5'h01;
    localparam logic [4:0] ADDR_CYCLES  = 5'h02;
    localparam logic [4:0] ADDR_ERRORS  = 5'h03;
    localparam logic [4:0] ADDR_CODES   = 5'h09;
    localparam logic [4:0] ADDR_BOOST   = 5'h0F;
    localparam logic [4:0] ADDR_RC      = 5'h10;

    logic [31:0] read_value;

    // read multiplexer
    always_comb begin
        read_value = '0;
        case (reg_addr)
            ADDR_STATUS:
                read_value = {13'b0, fail_slicer, fail_code, 1'b0, fail_step,
                              1'b0, step, locked, fail, done, busy};
            ADDR_CYCLES:
                read_value = train_cycles;
            ADDR_BOOST:
                read_value = {6'b0, rc_sum, 4'b0, loss_offset, 1'b0, table_code, 1'b0, boost};
            ADDR_RC:
                read_value = {7'b0, count_swapped, 7'b0, count_straight};
            default:
                for (int s = 0; s < 6; s++) begin
                    if (reg_addr == ADDR_ERRORS + 5'(s))
                        read_value = {16'b0, error_count[16*s +: 16]};
                    if (reg_addr == ADDR_CODES + 5'(s))
                        read_value = {18'b0, trim[6*s +: 6], thr[8*s +: 8]};
                end
        endcase
    end

    // port
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            reg_rdata    <= '0;
            restart      <= 1'b0;
            clear_counts <= 1'b0;
            loss_offset  <= '0;
        end else begin
            reg_rdata    <= read_value;
            restart      <= reg_write && reg_addr == ADDR_CONTROL && reg_wdata[0];
            clear_counts <= reg_write && reg_addr == ADDR_CONTROL && reg_wdata[1];
            if (reg_write && reg_addr == ADDR_BOOST)
                loss_offset <= reg_wdata[11:8];
        end
    end

endmodule
