// ---------------------------------------------------------------------------
// reset_tb.sv    unknown output bits of rx_logic after reset
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module reset_tb;

    localparam int RESET_CYCLES   = 20;
    localparam int OBSERVE_CYCLES = 40;

    logic        clk2g     = 1'b0;
    logic        clk1g     = 1'b0;
    logic        rst_n     = 1'b0;
    logic [23:0] d         = 24'h000001;
    logic [4:0]  reg_addr  = '0;
    logic        reg_write = 1'b0;
    logic [31:0] reg_wdata = '0;

    logic [31:0] reg_rdata;
    logic        cal;
    logic [35:0] trim;
    logic [35:0] trim_b;
    logic [47:0] thr;
    logic [47:0] thr_b;
    logic [31:0] word;
    logic        word_valid;
    logic        done;
    logic        fail;
    logic [2:0]  fail_step;
    logic [2:0]  fail_slicer;

    rx_logic dut (.*);

    // clk1g toggles on each rising edge of clk2g, as the divider gives it
    initial forever begin
        #250 clk2g = 1'b1;
        clk1g = ~clk1g;
        #250 clk2g = 1'b0;
    end

    // decisions from x^24 + x^23 + x^22 + x^17 + 1, launched on the falling edge
    always @(negedge clk2g)
        d <= {d[22:0], d[23] ^ d[22] ^ d[21] ^ d[16]};

    // every register address in turn
    always @(negedge clk1g)
        reg_addr <= reg_addr + 5'd1;

    function automatic int unknown(input logic [255:0] bits, input int width);
        unknown = 0;
        for (int i = 0; i < width; i++)
            if ($isunknown(bits[i]))
                unknown++;
    endfunction

    function automatic int unknown_outputs();
        return unknown(reg_rdata, 32) + unknown(cal, 1) + unknown(trim, 36)
             + unknown(trim_b, 36) + unknown(thr, 48) + unknown(thr_b, 48)
             + unknown(word, 32) + unknown(word_valid, 1)
             + unknown(done, 1) + unknown(fail, 1) + unknown(fail_step, 3)
             + unknown(fail_slicer, 3);
    endfunction

    // Outputs are read at every clk1g edge for 40 ns after release, well
    // past the two cycles that reset_sync holds the registers.
    initial begin
        int count;
        int found;
        count = 0;
        #(RESET_CYCLES * 1000 + 400) rst_n = 1'b1;
        repeat (2 * OBSERVE_CYCLES) begin
            @(clk1g);
            found = unknown_outputs();
            if (found != 0)
                $display("unknown %0d at %0t ps", found, $time);
            count += found;
        end
        $display("unknown_bits %0d", count);
        $finish;
    end

endmodule
