// ---------------------------------------------------------------------------
// reset_tb.sv    unknown output bits of rx_logic after reset
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module reset_tb;

    localparam int RESET_CYCLES = 20;

    logic        clk2g = 1'b0;
    logic        clk1g = 1'b0;
    logic        rst_n = 1'b0;

    // undriven inputs
    logic [23:0] d;
    logic [4:0]  reg_addr;
    logic        reg_write;
    logic [31:0] reg_wdata;

    logic [31:0] reg_rdata;
    logic        cal;
    logic [35:0] trim;
    logic [47:0] thr;
    logic [31:0] word;
    logic        word_valid;
    logic        done;
    logic        fail;
    logic [2:0]  fail_step;
    logic [2:0]  fail_slicer;

    rx_logic dut (.*);

    // aligned clocks
    initial forever begin
        #250 clk2g = 1'b1;
        clk1g = 1'b1;
        #250 clk2g = 1'b0;
        #250 clk2g = 1'b1;
        clk1g = 1'b0;
        #250 clk2g = 1'b0;
    end

    function automatic int unknown(input logic [255:0] bits, input int width);
        unknown = 0;
        for (int i = 0; i < width; i++)
            if ($isunknown(bits[i]))
                unknown++;
    endfunction

    // Outputs are read 200 ps after release, before the next clock edge
    // can move X from the undriven inputs into the flops.
    initial begin
        int count;
        #(RESET_CYCLES * 1000 + 400) rst_n = 1'b1;
        #200;
        count = unknown(reg_rdata, 32) + unknown(cal, 1) + unknown(trim, 36)
              + unknown(thr, 48) + unknown(word, 32) + unknown(word_valid, 1)
              + unknown(done, 1) + unknown(fail, 1) + unknown(fail_step, 3)
              + unknown(fail_slicer, 3);
        $display("unknown_bits %0d", count);
        $finish;
    end

endmodule
